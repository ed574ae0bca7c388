#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# summary.py  crossing run table for doc/crossings.rst
# ----------------------------------------------------------------------------
"""Writes the crossing corners' datasheet page from runs of make crossings.

    python3 signoff/crossings/summary.py RUN_FOLDER [RUN_FOLDER ...] doc/crossings.rst
    python3 signoff/crossings/summary.py test

A later run folder replaces the earlier ones' figures of each row and corner it holds.
"""

import datetime
import json
import math
import re
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "crossings" / "crossings.toml"


class SummaryError(RuntimeError):
    pass


# ============================================================================
# Inputs
# ============================================================================
def read_config(path):
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SummaryError(f"cannot read {path}: {error}")
    corners = config.get("corner", [])
    rows = config.get("spec", [])
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    if not corners or not rows:
        raise SummaryError(f"{path} has no corners or no rows")
    for row in rows:
        if row["figure"].split(".")[0] not in benches:
            raise SummaryError(f"row {row['name']} names no bench of {path}")
    return corners, rows, benches


def run_folders(run, bench, corner, sampled):
    """Run folders of a bench at a corner, one a mismatch sample for a sampled row."""
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        return []
    if sampled:
        return sorted(path for path in folder.iterdir() if path.is_dir() and path.name.startswith(corner + "_sample_"))
    return [folder / corner] if (folder / corner).is_dir() else []


def read_figure(folder, name):
    """Every value a run printed as 'name = number', from its command or deck log."""
    for log in ("command.log", "run.log"):
        path = folder / log
        if path.is_file():
            break
    else:
        raise SummaryError(f"{folder} has no command.log or run.log")
    values = []
    for raw in path.read_text(errors="replace").splitlines():
        match = re.match(rf"^\s*{re.escape(name)}\s*=\s*(.*?)\s*$", raw)
        if match:
            try:
                value = float(match.group(1))
            except ValueError:
                raise SummaryError(f"{path}: '{raw.strip()}' is not a number")
            if not math.isfinite(value):
                raise SummaryError(f"{path}: '{raw.strip()}' is not a number")
            values.append(value)
    return values


def read_values(run, corners, rows):
    """{(row, corner): ([values], runs, runs without a value, [their last log lines])} of one run."""
    if not (Path(run) / "spec").is_dir():
        raise SummaryError(f"{run}/spec is missing")
    found = {}
    for row in rows:
        bench, name = row["figure"].split(".", 1)
        for corner in corners:
            folders = run_folders(run, bench, corner["name"], "samples" in row)
            if not folders:
                continue
            values, lost = [], []
            for folder in folders:
                printed = read_figure(folder, name)
                values += printed
                if not printed:
                    lost.append(f"{folder.name}: {last_line(folder)}")
            found[(row["name"], corner["name"])] = (values, len(folders), len(lost), lost)
    return found


def last_line(folder):
    for log in ("command.log", "run.log"):
        path = folder / log
        if path.is_file():
            lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
            # Paths of the machine are cut back to the run's own folders
            return re.sub(r"\S*/(?=spec/)", "", lines[-1]) if lines else "empty log"
    return "no log"


def read_notes(run):
    """Failure text of every spec row that did not pass, by row name.

    A folder of signoff sim has no report.json, only its spec/table.md, and
    gives no text; its runs' own logs are named in the page instead."""
    report_path = Path(run) / "report.json"
    if not report_path.is_file():
        if (Path(run) / "spec" / "table.md").is_file():
            return {}
        raise SummaryError(f"{run} has neither report.json nor spec/table.md")
    try:
        report = json.loads(report_path.read_text())
        items = report["checks"]["spec"]["items"]
    except (ValueError, KeyError, TypeError) as error:
        raise SummaryError(f"{report_path} has no spec items: {error}")
    return {item["name"]: item.get("text", "") for item in items if item.get("status") != "pass"}


def read_inputs(run):
    """{path: sha256} of the cell netlists and benches a run of signoff run read."""
    report_path = Path(run) / "report.json"
    if not report_path.is_file():
        return {}
    try:
        inputs = json.loads(report_path.read_text())["inputs"]
    except (ValueError, KeyError, TypeError) as error:
        raise SummaryError(f"{report_path} has no inputs: {error}")
    return {path: digest for path, digest in inputs.items() if path.startswith(("cells/", "benches/", "build/gds/"))}


def run_date(run):
    for name in ("report.json", "spec/table.md"):
        path = Path(run) / name
        if path.is_file():
            stamp = path.stat().st_mtime
            return datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).date().isoformat()
    raise SummaryError(f"{run} has neither report.json nor spec/table.md")


# ============================================================================
# Judgement
# ============================================================================
def worst(values, row):
    """Worst value against the row's bound: the highest under a max, the lowest under a min."""
    if "max" in row:
        return max(values)
    return min(values)


def meets(value, row):
    if "max" in row and value > row["max"]:
        return False
    if "min" in row and value < row["min"]:
        return False
    return True


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def judge(corners, rows, values):
    """[(row, {corner: (value, runs, runs without a value, verdict)})] over the corners each row names."""
    table = []
    for row in rows:
        cells = {}
        for corner in corners:
            name = corner["name"]
            if "corners" in row and name not in row["corners"]:
                continue
            found, runs, empty, _ = values.get((row["name"], name), ([], 0, 0, []))
            if not found:
                cells[name] = (None, runs, max(empty, 1), "missed")
                continue
            value = worst(found, row)
            verdict = "met" if meets(value, row) and empty == 0 else "missed"
            cells[name] = (value, runs, empty, verdict)
        table.append((row, cells))
    return table


# ============================================================================
# Page
# ============================================================================
def rst_table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    out += ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    return out + [rule, ""]


def source_of(bench):
    cells = bench.get("cell", [])
    cells = [cells] if isinstance(cells, str) else cells
    return "schematic, div_quad extracted" if "div_quad" in cells else "schematic"


def cell_text(cell):
    value, runs, empty, verdict = cell
    if value is None:
        return "no value, missed"
    text = f"{value:g} {verdict}"
    if runs > 1:
        text += f" (worst of {runs - empty}" + (f", {empty} without a value)" if empty else ")")
    return text


def page(runs, corners, rows, benches, table, notes, lost, inputs):
    folders = " and ".join(f"{Path(run).name} ({date})" for run, date in runs)
    lines = [".. Generated by signoff/crossings/summary.py (make crossings) from the runs named below.",
             ".. Do not edit; run 'make crossings' again.", "",
             "SWARQ crossing corners", "======================", "",
             "The rows below were run outside CI at the crossings of process, supply, temperature "
             f"and passives, in the runs {folders} of make crossings. A later run replaces the figures of an "
             "earlier one for the rows and crossings it holds. Every figure comes from transistors, "
             "with the blocks from their schematics and div_quad from its extraction where the bench holds it.", "",
             "1 Corners", "---------", "",
             "The crossings are given in the following table.", ""]
    lines += rst_table(["Corner", "Process", "Supply (V)", "Temperature (C)", "Resistors and capacitors"],
                       [[c["name"], c["process"], f"{c['vdd']:.2f}", f"{c['temp']:g}",
                         c.get("res", "typical") if c.get("res") == c.get("cap") else
                         f"R {c.get('res', 'typical')}, C {c.get('cap', 'typical')}"] for c in corners])

    lines += ["2 Benches", "---------", "",
              "Each block is held by at least one of the following benches.", ""]
    used = []
    for row in rows:
        name = row["figure"].split(".")[0]
        if name not in used:
            used.append(name)
    lines += rst_table(["Bench", "Blocks", "Source"],
                       [[name, " ".join(benches[name]["cell"]), source_of(benches[name])] for name in used])

    names = [c["name"] for c in corners]
    lines += ["3 Results", "---------", "",
              "The following table gives the worst figure of each row at each crossing against the "
              "specification's limit. A dash marks a crossing that the row does not name, and stretch "
              "rows are marked.", ""]
    body = []
    for row, cells in table:
        label = row["name"] + (" (stretch)" if row.get("stretch") else "")
        body.append([label, row["figure"].split(".")[0], limit_text(row), row.get("unit", "")]
                    + [cell_text(cells[n]) if n in cells else "-" for n in names])
    lines += rst_table(["Row", "Bench", "Limit", "Unit"] + names, body)

    missed = [(row, cells) for row, cells in table
              if any(cell[3] != "met" for cell in cells.values())]
    lines += ["4 Misses", "--------", ""]
    if not missed:
        lines += ["Every row was met at every crossing it names.", ""]
    else:
        lines += ["The following rows were missed or gave no value. The last column gives the last line of "
                  "each run that printed no value, or else the words of the run's report.", ""]
        lines += rst_table(["Row", "Crossings", "Run"],
                           [[row["name"] + (" (stretch)" if row.get("stretch") else ""),
                             " ".join(n for n in names if n in cells and cells[n][3] != "met"),
                             " ".join(lost.get(row["name"]) or [notes.get(row["name"], "").replace("\n", " ")])]
                            for row, cells in missed])
    if inputs:
        unlisted = [run.name for run, _ in runs if run not in {listed for listed, _ in inputs}]
        lines += ["5 Inputs", "--------", ""]
        if unlisted:
            lines += [f"The folders {' and '.join(unlisted)} were made by signoff sim, which lists no inputs. "
                      "Their cells are those of the working tree when they started, and their own "
                      "cells.spice holds the netlists they ran.", ""]
        lines += ["The runs of signoff run read the following files, named by the first 16 digits of their SHA-256.", ""]
        lines += rst_table(["Run", "File", "SHA-256"],
                           [[run.name, path, digest[:16]] for run, files in inputs for path, digest in sorted(files.items())])

    return "\n".join(lines)


def summarise(runs, out, config=CONFIG):
    """Judge the runs and write the page; a later run replaces earlier figures
    of each row and corner it holds, and the report text of a row it holds."""
    corners, rows, benches = read_config(config)
    values, notes, dated, inputs = {}, {}, [], []
    for run in runs:
        run = Path(run).resolve()
        found = read_values(run, corners, rows)
        for row in {key[0] for key in found}:
            notes.pop(row, None)
        values.update(found)
        notes.update(read_notes(run))
        dated.append((run, run_date(run)))
        files = read_inputs(run)
        if files:
            inputs.append((run, files))
    lost = {}
    for (row, _), (_, _, _, lines) in values.items():
        lost.setdefault(row, []).extend(lines)
    table = judge(corners, rows, values)
    Path(out).write_text(page(dated, corners, rows, benches, table, notes, lost, inputs))
    return table


# ============================================================================
# Self-test
# ============================================================================
CONFIG_TEXT = """
[[corner]]
name = "cold"
process = "ss"
vdd = 1.71
temp = -40
[[corner]]
name = "hot"
process = "ff"
vdd = 1.71
temp = 125
[[bench]]
name = "spur"
cell = ["pfd"]
[[bench]]
name = "phase"
cell = ["div_quad", "bias"]
[[spec]]
name = "low_spur"
figure = "spur.spur_dbc"
max = -42
[[spec]]
name = "margin"
figure = "phase.margin_v"
min = 0.2
corners = ["cold"]
[[spec]]
name = "spacing"
figure = "phase.error_deg"
max = 3
samples = 3
"""


def self_test():
    failures = []
    checks = [0]

    def check(condition, what):
        checks[0] += 1
        if not condition:
            failures.append(what)

    def raises(action, what):
        checks[0] += 1
        try:
            action()
        except SummaryError:
            return
        failures.append(what + " did not fail")

    def write_run(run, logs):
        for (bench, folder, log), text in logs.items():
            path = run / "spec" / bench / folder
            path.mkdir(parents=True, exist_ok=True)
            (path / log).write_text(text)

    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        config = folder / "config.toml"
        config.write_text(CONFIG_TEXT)
        run = folder / "run"
        report = {"checks": {"spec": {"items": [{"name": "low_spur", "status": "fail", "text": "-40 at hot"},
                                                {"name": "margin", "status": "pass", "text": ""}]}},
                  "inputs": {"cells/pfd.spice": "ab" * 32, "signoff/x.toml": "cd" * 32}}
        write_run(run, {("spur", "cold", "command.log"): "note\nspur_dbc = -50\n",
                        ("spur", "hot", "command.log"): "spur_dbc = -40\nlow_spur_dbc = -90\n",
                        ("phase", "cold", "run.log"): "margin_v   =  1.900000e-01\n",
                        ("phase", "cold_sample_0", "command.log"): "error_deg = 2.5\n",
                        ("phase", "cold_sample_1", "command.log"): "error_deg = 3.5\n",
                        ("phase", "cold_sample_2", "command.log"): "error_deg = 1.0\n",
                        ("phase", "hot_sample_0", "command.log"): "error_deg = 1.0\n",
                        ("phase", "hot_sample_1", "command.log"): "error_deg = 2.9\n",
                        ("phase", "hot_sample_2", "command.log"): "failed\n"})
        (run / "report.json").write_text(json.dumps(report))
        out = folder / "page.rst"
        table = {row["name"]: cells for row, cells in summarise([run], out, config)}
        check(table["low_spur"]["cold"][3] == "met", "-50 dBc against at most -42")
        check(table["low_spur"]["hot"][:1] == (-40,) and table["low_spur"]["hot"][3] == "missed",
              f"-40 dBc against at most -42, another figure's line ignored {table['low_spur']['hot']}")
        check(table["margin"]["cold"][3] == "missed", "0.19 V against at least 0.2")
        check("hot" not in table["margin"], "a row naming one corner judged at another")
        check(table["spacing"]["cold"] == (3.5, 3, 0, "missed"), f"worst of three samples {table['spacing']['cold']}")
        check(table["spacing"]["hot"] == (2.9, 3, 1, "missed"), f"a sample without a value {table['spacing']['hot']}")
        text = out.read_text()
        check(text.startswith(".. Generated by signoff/crossings/summary.py"), "first line")
        check("schematic, div_quad extracted" in text, "source of a bench holding div_quad")
        check("-40 at hot" in text, "failure text of the run")
        check("2.9 missed (worst of 2, 1 without a value)" in text, "a sample without a value printed")
        check("hot_sample_2: failed" in text, "last log line of a run without a value")
        check("cells/pfd.spice  " + "ab" * 8 in text and "signoff/x.toml" not in text, "inputs of the run")

        check(worst([1.0, 3.0], {"max": 2}) == 3.0 and worst([3.0, 1.0], {"max": 2}) == 3.0, "worst under a max")
        check(worst([1.0, 3.0], {"min": 2}) == 1.0 and worst([3.0, 1.0], {"min": 2}) == 1.0, "worst under a min")

        later = folder / "later"
        write_run(later, {("phase", "hot_sample_0", "command.log"): "error_deg = 2.0\n",
                          ("phase", "hot_sample_1", "command.log"): "error_deg = 2.8\n"})
        (later / "spec" / "table.md").write_text("| Row |\n")
        table = {row["name"]: cells for row, cells in summarise([run, later], out, config)}
        check(table["spacing"]["hot"] == (2.8, 2, 0, "met"), f"a later run's samples {table['spacing']['hot']}")
        check(table["spacing"]["cold"][:2] == (3.5, 3), "an earlier run's corner kept")

        for path in (run / "spec" / "spur" / "hot").iterdir():
            path.unlink()
        (run / "spec" / "spur" / "hot").rmdir()
        table = {row["name"]: cells for row, cells in summarise([run], out, config)}
        check(table["low_spur"]["hot"][0] is None and table["low_spur"]["hot"][3] == "missed",
              "a crossing without a run")
        check("no value, missed" in out.read_text(), "a missing value printed as missed")

        (run / "spec" / "spur" / "cold" / "command.log").write_text("spur_dbc = nan\n")
        raises(lambda: summarise([run], out, config), "a value of nan")
        (run / "spec" / "spur" / "cold" / "command.log").write_text("spur_dbc = -50 dBc\n")
        raises(lambda: summarise([run], out, config), "a garbled value")
        (run / "spec" / "spur" / "cold" / "command.log").unlink()
        raises(lambda: summarise([run], out, config), "a run folder without a log")
        (run / "spec" / "spur" / "cold" / "command.log").write_text("spur_dbc = -50\n")
        (run / "report.json").write_text("{}")
        raises(lambda: summarise([run], out, config), "a report without spec items")
        raises(lambda: summarise([folder / "none"], out, config), "a missing run folder")

    for failure in failures:
        print(f"FAIL  {failure}")
    print(f"{checks[0] - len(failures)} passed, {len(failures)} failed")
    return 1 if failures else 0


def main():
    if sys.argv[1:] == ["test"]:
        return self_test()
    if len(sys.argv) < 3:
        raise SummaryError(__doc__)
    summarise(sys.argv[1:-1], sys.argv[-1])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SummaryError, OSError, KeyError) as error:
        print(f"summary: {error}", file=sys.stderr)
        sys.exit(1)
