# ----------------------------------------------------------------------------
# spice.py  --  ngspice runner, kit cells and plain decks
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import tempfile
from pathlib import Path

KIT_LIBRARY = ("sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
KIT_NAMES   = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkinv_8")
FAILURES    = ("Timestep too small", "simulation(s) aborted", "doAnalyses:", "no such vector",
               "Error:", "ERROR", "singular matrix", "op failed")


class BenchError(RuntimeError):
    pass


# ============================================================================
# Kit cells
# ============================================================================
def kit_file(parts=KIT_LIBRARY):
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    path = Path(root).joinpath(*parts)
    if not path.is_file():
        raise BenchError(f"missing {path}")
    return path


def kit_cells(names=KIT_NAMES):
    """The named standard cells, cut from the kit's library, parallel fingers merged."""
    path = kit_file()
    text = path.read_text()
    out = []
    for name in names:
        match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends\b.*?$", text, re.S | re.M | re.I)
        if not match:
            raise BenchError(f"{name} not found in {path}")
        out.append(merge_fingers(match.group(0)))
    return "\n\n".join(out) + "\n"


# A clkinv_8 is 20 transistors in two groups on the same nets. Each group
# becomes one instance with m (its current) and mult (the kit's mismatch
# scales with the square root of mult), exact without mismatch and the same
# spread with it, and the lane loads simulate about a third faster.
DEVICE_LINE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\w*[np]fet\w*)\s+(.*)$", re.I)


def merge_fingers(cell):
    """A kit cell's subcircuit with transistors on the same four nets and sizes made one instance."""
    lines = cell.splitlines()
    groups, order, kept = {}, [], []
    for line in lines[1:-1]:
        match = DEVICE_LINE.match(line.strip())
        if not match:
            if line.strip().startswith("+") or re.search(r"\b(m|mult)\s*=", line, re.I):
                raise BenchError(f"kit cell line not merged: {line.strip()}")
            kept.append(line)
            continue
        device, drain, gate, source, bulk, model, sizes = match.groups()
        if re.search(r"\b(m|mult)\s*=", sizes, re.I):
            raise BenchError(f"kit cell device already repeated: {line.strip()}")
        key = (frozenset((drain, source)), gate, bulk, model.lower(), " ".join(sizes.split()))
        if key not in groups:
            groups[key] = [line.rstrip(), 0]
            order.append(key)
        groups[key][1] += 1
    merged = [groups[key][0] + (f" mult={groups[key][1]} m={groups[key][1]}" if groups[key][1] > 1 else "")
              for key in order]
    return "\n".join([lines[0], *kept, *merged, lines[-1]])


# ============================================================================
# Runner
# ============================================================================
def run(deck_path, log_path=None):
    """Run one deck in its own folder; its log is returned and checked with its errors."""
    deck_path = Path(deck_path).resolve()
    log_path = Path(log_path) if log_path else deck_path.with_suffix(".log")
    error_path = log_path.with_suffix(".err")
    with open(log_path, "w") as log, open(error_path, "w") as errors:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], stdout=log, stderr=errors,
                                cwd=deck_path.parent)
    text = log_path.read_text(errors="replace")
    both = text + error_path.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exit {result.returncode}, see {log_path}")
    for bad in FAILURES:
        if bad in both:
            raise BenchError(f"'{bad}' in {log_path} or {error_path}")
    return text


def check_wave(path, t_stop):
    """The wrdata file exists and reaches the end of the transient."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing {path}")
    last = None
    with open(path) as wave:
        for line in wave:
            if line.strip():
                last = line
    try:
        end = float(last.split()[0])
    except (AttributeError, ValueError, IndexError):
        raise BenchError(f"garbled {path}")
    if end < t_stop * 0.999:
        raise BenchError(f"{path} ends at {end:.3e} s")


# ============================================================================
# Plain decks
# ============================================================================
# A bench's deck is a plain .sp file beside its script. It includes
# header.spice (models and temperature) and cells.spice from its own folder,
# and the script sets its .param lines by name before each run.
PARAM_LINE = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)(.*)$", re.I)


def joined_lines(text):
    """A netlist's lines with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def set_params(text, values):
    """The deck with the named .param lines set; a name the deck lacks is an error."""
    found, out = set(), []
    for line in text.splitlines():
        match = PARAM_LINE.match(line)
        if match and match.group(1) in values:
            name = match.group(1)
            line = f".param {name} = {format_value(values[name])}{match.group(3)}"
            found.add(name)
        out.append(line)
    missing = sorted(set(values) - found)
    if missing:
        raise BenchError(f"the deck has no .param line for {', '.join(missing)}")
    return "\n".join(out) + "\n"


def format_value(value):
    if isinstance(value, str):
        return value
    return f"{value:.9g}"


def write_deck(template, folder, values, header=None, netlist=None, name=None):
    """Copy a plain deck into a run folder with its .params set, and the two
    files it includes pointing at the run's models and cells."""
    template = Path(template)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # signoff keeps its own header.spice and cells.spice in the bench's folder,
    # and a copy that includes itself crashes ngspice.
    for source, kept in ((header, "header.spice"), (netlist, "cells.spice")):
        if source and Path(source).resolve() == (folder / kept).resolve():
            raise BenchError(f"{folder} holds {kept} itself; write the deck in a folder of its own")
    if header:
        (folder / "header.spice").write_text(f".include {Path(header).resolve()}\n")
    if netlist:
        (folder / "cells.spice").write_text(f".include {Path(netlist).resolve()}\n")
    if not template.is_file():
        raise BenchError(f"missing {template}")
    deck = folder / (name or template.name)
    deck.write_text(set_params(template.read_text(), values))
    return deck


# ============================================================================
# Self-test
# ============================================================================
def self_test():
    text = ".title t\n.param lead = 1n  $ reference ahead\n.param vctrl = 0.9\nR1 a 0 1k\n"
    out = set_params(text, {"lead": 2e-10, "vctrl": "1.1"})
    assert ".param lead = 2e-10  $ reference ahead" in out, out
    assert ".param vctrl = 1.1" in out, out
    try:
        set_params(text, {"band": 3})
    except BenchError:
        pass
    else:
        raise AssertionError("a missing .param passed")
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        template = folder / "bench.sp"
        template.write_text(text)
        (folder / "header.spice").write_text(".temp 27\n")
        try:
            write_deck(template, folder, {}, folder / "header.spice")
        except BenchError:
            pass
        else:
            raise AssertionError("a header that would include itself passed")
        deck = write_deck(template, folder / "run", {"vctrl": 1.2}, folder / "header.spice")
        assert ".param vctrl = 1.2" in deck.read_text()
        assert (folder / "run" / "header.spice").read_text().startswith(".include ")
    assert joined_lines("X1 a b\n+ c\n+ d\nR2 a 0 1k\n") == ["X1 a b  c  d", "R2 a 0 1k"]
    assert joined_lines("+ c\nX1 a\n") == ["+ c", "X1 a"]
    cell = (".subckt inv8 A VGND VNB VPB VPWR Y\n"
            "X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n"
            "X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n"
            "X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n"
            "X3 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n"
            "X4 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
            "X5 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n"
            ".ends\n")
    merged = merge_fingers(cell).splitlines()
    assert len(merged) == 6, merged
    assert merged[1].endswith("mult=2 m=2") and "pfet" in merged[1], merged
    assert merged[2].endswith("mult=2 m=2") and "w=420000u" in merged[2], merged
    assert merged[3].endswith("w=650000u l=150000u") and merged[4].split()[2] == "B", merged
    for bad in ("X9 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2\n",
                "X9 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1\n+ l=0.15\n"):
        try:
            merge_fingers(cell.replace(".ends\n", bad + ".ends\n"))
        except BenchError:
            pass
        else:
            raise AssertionError(f"a line that can't be merged passed: {bad!r}")
    inverter = kit_cells(("sky130_fd_sc_hd__clkinv_8",))
    assert inverter.count("sky130_fd_pr__") == 2 and "mult=12 m=12" in inverter and "mult=8 m=8" in inverter, inverter
    print("spice self-test passed")


if __name__ == "__main__":
    self_test()
