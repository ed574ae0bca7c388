#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# datasheet_tables_test.py   Tests of the datasheet table generator
# ---------------------------------------------------------------------------
import contextlib
import io
import shutil
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "plots"))
import datasheet_tables  # noqa: E402
import plots  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASE = "tests/cases/datasheet"
failures = []


def check(name, condition, detail=""):
    print(("pass  " if condition else "FAIL  ") + name + (f": {detail}" if detail and not condition else ""))
    if not condition:
        failures.append(name)


def generate(folder, *extra, run_folder=None):
    out = folder / "results.rst"
    out.unlink(missing_ok=True)
    args = ["--run", "test run", "--root", str(ROOT), "--config", f"{CASE}/config.toml",
            "--signoff", str(run_folder or ROOT / CASE / "run"), "--pending", f"{CASE}/pending",
            "--out", str(out), *extra]
    errors = io.StringIO()
    with contextlib.redirect_stderr(errors):
        status = datasheet_tables.main(args)
    text = out.read_text() if out.is_file() else ""
    return status, text, errors.getvalue()


def cells(text, key):
    # Cells of the grid row that starts with key, wrapped lines joined
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.startswith(f"| {key} ") or line.startswith(f"| ``{key}`` "):
            joined = [cell.strip() for cell in line.strip("|").split("|")]
            for more in lines[index + 1:]:
                if not more.startswith("|"):
                    break
                parts = [cell.strip() for cell in more.strip("|").split("|")]
                joined = [f"{old} {new}".strip() for old, new in zip(joined, parts)]
            return ["-" if cell == "\\-" else cell for cell in joined]
    return []


def band_line(text, band):
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == str(band) and len(words) == 10:
            return words
    return []


with tempfile.TemporaryDirectory() as temporary:
    folder = Path(temporary)

    # corner columns and margins
    status, text, errors = generate(folder, "--draft")
    check("draft run exits 0", status == 0, errors)
    row = cells(text, "vco_fmin")
    check("max row: values land in typical, slow, fast", row[3:6] == ["3.70", "3.50", "3.85"], row)
    check("max row: margin from the fast corner, positive", row[6:8] == ["+0.05", "met"], row)
    row = cells(text, "vco_fmax")
    check("min row: values land in typical, slow, fast", row[3:6] == ["4.30", "4.05", "4.60"], row)
    check("min row: margin from the slow corner, negative", row[6:8] == ["-0.05", "missed"], row)
    row = cells(text, "lock_time")
    check("max row with its worst at fast: margin 0.5", row[6] == "+0.5", row)
    row = cells(text, "quadrature")
    check("samples: worst of each corner, in both orders", row[3:6] == ["2.5", "3.5", "2"], row)
    check("samples: margin from the worst sample", row[6:8] == ["-0.5", "missed"], row)
    row = cells(text, "stress")
    check("stretch row is marked", row[2] == "at most 1.95 V (stretch)" and row[7] == "missed (stretch)", row)
    row = cells(text, "logic_cases")
    check("typical-only row: other corners dashed", row[3:6] == ["24", "-", "-"], row)
    row = cells(text, "jitter")
    check("missing figure written as such", row[3:6] == ["-", "not in this run", "-"], row)
    check("schematic with a drawn cell named extracted", "div_quad extracted" in " ".join(cells(text, "vco_fmin")))
    check("model figure named model", "model" in cells(text, "lock_time")[-1], cells(text, "lock_time"))
    check("band map: slow column holds the slow curve", band_line(text, 0)[4:7] == ["3.900", "3.950", "4.000"],
          band_line(text, 0))
    check("band map: fast column holds the fast curve", band_line(text, 1)[7:10] == ["3.900", "3.950", "4.000"],
          band_line(text, 1))
    row = cells(text, "Oscillator (devices, tail, varactor bias")
    check("jitter budget: oscillator at typical", row[1:3] == ["0.6", "0.40"], row)
    row = cells(text, "Pump, filter resistors, detector and")
    check("jitter budget: pump and filter summed in squares", row[2] == "0.500", row)
    row = cells(text, "Bias start-up, to preset")
    check("lock budget: preset at 0.50 us", row[2] == "0.50", row)
    row = cells(text, "Acquisition and lock detection, to the")
    check("lock budget: acquisition from pump enable to lock", row[2] == "2.52", row)
    check("unmet list holds the pending row with its worst figure", "4.05 GHz" in " ".join(cells(text, "demo:spec:vco_fmax")))
    views = text.split(".. begin views")[-1].split(".. end views")[0]
    row = cells(views, "div_quad")
    check("views: drawn cell has its script, extraction and abstract",
          row[2:5] == ["layout/div_quad.py", "Magic, capacitance only", "build/lef/div_quad.lef"], row)
    check("views: drawn cell's benches simulate the extraction", row[5:7] == ["vco quadrature", "extraction"], row)
    row = cells(views, "vco")
    check("views: cell not drawn is simulated from its schematic",
          row[1:5] == ["cells/vco.spice", "not drawn", "-", "-"] and row[6] == "schematic", row)
    case = folder / "views"
    (case / "cells").mkdir(parents=True)
    (case / "cells" / "ring.spice").write_text(".subckt ring a b\n.ends\n")
    config = {"library": {"cells": ["ring"]}, "cell": [{"name": "ring", "layout": "build/gds/ring.gds"}]}
    for label, configs in (("drawn cell without its layout script", [config]),
                           ("cell without its schematic", [{"library": {"cells": ["ring", "gone"]}}])):
        try:
            datasheet_tables.views_block(configs, case)
            check(f"views: {label} fails", False)
        except datasheet_tables.InputError as error:
            check(f"views: {label} fails", "missing" in str(error), str(error))
    check("first line says generated", text.startswith(".. Generated by doc/datasheet_tables.py"))

    # crossings page copied in under the datasheet's section
    status, text, errors = generate(folder, "--draft", "--crossings", f"{CASE}/crossings.rst")
    crossings = text[text.index(".. begin crossings"):text.index(".. end crossings")]
    check("crossings: headings numbered under section 9", "9.1 Corners\n-----------\n" in crossings
          and "9.2 Misses\n----------\n" in crossings, crossings)
    check("crossings: page title and comments left out", "SWARQ crossing corners" not in crossings
          and "Made-up" not in crossings, crossings)
    check("crossings: table kept", "slow_cold  ss" in crossings, crossings)

    # missing figures fail without --draft
    status, text, errors = generate(folder)
    check("missing figure fails without --draft", status == 1)
    check("missing figure listed on stderr", "demo:spec:jitter at slow" in errors, errors)
    check("missing figure leaves the tables unwritten", text == "")

    # garbled and missing inputs
    run = folder / "run"
    shutil.copytree(ROOT / CASE / "run", run)
    values = run / "demo" / "spec" / "values.csv"
    good = values.read_text()
    values.write_text(good.replace("vco_fmin,slow,3.50,", "vco_fmin,slow,3.5O,"))
    status, _, errors = generate(folder, "--draft", run_folder=run)
    check("garbled value fails", status == 1 and "not a number" in errors, errors)
    values.write_text(good.replace("vco_fmin,fast,3.85,GHz,schematic", "vco_fmin,fast,3.85"))
    status, _, errors = generate(folder, "--draft", run_folder=run)
    check("short values line fails", status == 1 and "fields" in errors, errors)
    values.write_text(good.replace("row,where,value", "row,corner,value"))
    status, _, errors = generate(folder, "--draft", run_folder=run)
    check("wrong header fails", status == 1, errors)
    values.unlink()
    status, _, errors = generate(folder, "--draft", run_folder=run)
    check("missing values file fails", status == 1 and "missing" in errors, errors)

    # README results block: the specification's rows alone, between the markers
    readme = folder / "README.md"
    readme.write_text("# Demo\n\nintro\n\n" + datasheet_tables.README_BEGIN + "\nold\n"
                      + datasheet_tables.README_END + "\n\n## 2 Next\n")
    status, _, errors = generate(folder, "--draft", "--readme", str(readme))
    text = readme.read_text()
    line = next((line for line in text.splitlines() if line.startswith("| `vco_fmin` |")), "")
    fields = [field.strip() for field in line.strip("|").split("|")]
    check("readme: row with its corners, worst and margin", fields[1:8] == ["at most 3.9 GHz", "3.70", "3.50", "3.85",
                                                                              "3.85", "+0.05", "met"], fields)
    line = next((line for line in text.splitlines() if line.startswith("| `vco_fmax` |")), "")
    fields = [field.strip() for field in line.strip("|").split("|")]
    check("readme: min row's worst is the least", fields[5:8] == ["4.05", "-0.05", "missed"], fields)
    check("readme: old block replaced, text around kept", "\nold\n" not in text and text.startswith("# Demo")
          and text.endswith("## 2 Next\n"), text)
    readme.write_text("# Demo\n")
    status, _, errors = generate(folder, "--draft", "--readme", str(readme))
    check("readme without markers fails", status == 1 and "markers" in errors, errors)

    # phase noise file of the plots
    noise = ROOT / CASE / "phase_noise.txt"
    columns = plots.read_phase_noise(noise)
    check("phase noise: columns by name", columns["pump"][0] == -112.0 and columns["reference"][-1] == -150.0,
          columns)
    good = noise.read_text()
    for name, text in [
        ("garbled level", good.replace("-118.0", "-11B.0")),
        ("short row", good.replace("-133.0  -150.0", "-133.0")),
        ("swapped header", good.replace("vco pump", "pump vco")),
        ("falling frequency", good.replace("3.0e7", "3.0e6")),
        ("level in dB", good.replace("-103.0", "103.0")),
    ]:
        broken = folder / "phase_noise.txt"
        broken.write_text(text)
        try:
            plots.read_phase_noise(broken)
            check(f"phase noise: {name} fails", False)
        except plots.InputError:
            check(f"phase noise: {name} fails", True)

print(f"{len(failures)} failed")
sys.exit(1 if failures else 0)
