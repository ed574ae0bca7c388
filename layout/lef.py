#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# lef.py   LEF abstracts of the drawn cells, written by Magic and read back
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib

sys.dont_write_bytecode = True


class LefError(Exception):
    pass


# ---------------------------------------------------------------------------
# Writing
# ---------------------------------------------------------------------------

def magic_script(gds, cell, lef):
    # lef write -hide covers everything but the pins with obstructions.
    return (f"gds read {gds}\n"
            f"load {cell}\n"
            "select top cell\n"
            f"lef write {lef} -hide\n"
            "quit -noprompt\n")


def write(cells, gds_dir, lef_dir):
    """One LEF a cell from build/gds/CELL.gds, through Magic."""
    rcfile = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    if not os.path.isfile(rcfile):
        raise LefError(f"no Magic startup file for the kit: {rcfile}")
    if shutil.which("magic") is None:
        raise LefError("magic is not on the path")
    os.makedirs(lef_dir, exist_ok=True)
    for cell in cells:
        gds = os.path.abspath(os.path.join(gds_dir, cell + ".gds"))
        lef = os.path.abspath(os.path.join(lef_dir, cell + ".lef"))
        if not os.path.isfile(gds):
            raise LefError(f"no layout for {cell}: {gds}")
        if os.path.exists(lef):
            os.remove(lef)
        with tempfile.TemporaryDirectory() as work:
            script = os.path.join(work, "lef.tcl")
            with open(script, "w") as out:
                out.write(magic_script(gds, cell, lef))
            run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, script],
                                 cwd=work, capture_output=True, text=True, timeout=600)
        if run.returncode != 0 or not os.path.isfile(lef):
            raise LefError(f"Magic wrote no LEF for {cell} (exit {run.returncode}):\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
        print(f"lef: {cell} -> {os.path.relpath(lef)}")


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def subckt_ports(text, cell):
    """Ports of .subckt cell in a SPICE file, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = [w for w in words[2:] if "=" not in w]
            if not ports:
                raise LefError(f".subckt {cell} has no ports")
            return ports
    raise LefError(f"no .subckt {cell}")


def read_macro(text, cell):
    """Pins of one MACRO with the layers of their shapes, and whether it has obstructions."""
    macro = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$",
                      text, re.M | re.S)
    if not macro:
        raise LefError(f"no MACRO {cell}")
    body = macro.group(1)
    if not re.search(r"^\s*SIZE\s+[\d.]+\s+BY\s+[\d.]+\s*;", body, re.M):
        raise LefError(f"MACRO {cell} has no SIZE")
    pins = {}
    for found in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+(\S+)\s*$", body, re.M | re.S):
        name, inner, end = found.groups()
        if end != name:
            raise LefError(f"PIN {name} closed by END {end}")
        layers, current = set(), None
        for line in inner.splitlines():
            words = line.replace(";", " ; ").split()
            if words[:1] == ["LAYER"]:
                current = words[1]
            elif words[:1] == ["RECT"]:
                if current is None:
                    raise LefError(f"PIN {name}: RECT before any LAYER")
                try:
                    x0, y0, x1, y1 = (float(w) for w in words[1:5])
                except ValueError:
                    raise LefError(f"PIN {name}: unreadable RECT: {line.strip()}")
                if x1 <= x0 or y1 <= y0:
                    raise LefError(f"PIN {name}: empty RECT: {line.strip()}")
                layers.add(current)
        if not layers:
            raise LefError(f"PIN {name} has no shape")
        pins[name] = layers
    obstructed = bool(re.search(r"^\s*OBS\s*$.*?\bRECT\b.*?^\s*END\s*$", body, re.M | re.S))
    return pins, obstructed


def check(cell, lef_text, spice_text):
    """Every port of the cell is a pin on metal, no pin is extra, and the rest is obstructed."""
    ports = subckt_ports(spice_text, cell)
    pins, obstructed = read_macro(lef_text, cell)
    missing = [p for p in ports if p not in pins]
    extra = sorted(set(pins) - set(ports))
    if missing:
        raise LefError(f"{cell}: ports without a pin: {' '.join(missing)}")
    if extra:
        raise LefError(f"{cell}: pins that are no port: {' '.join(extra)}")
    off_metal = [p for p, layers in pins.items() if not all(re.fullmatch(r"met[1-5]", l) for l in layers)]
    if off_metal:
        raise LefError(f"{cell}: pins not on metal: {' '.join(off_metal)}")
    if not obstructed:
        raise LefError(f"{cell}: no obstruction")
    return len(ports)


def check_files(cells, lef_dir, cell_dir):
    for cell in cells:
        paths = (os.path.join(lef_dir, cell + ".lef"), os.path.join(cell_dir, cell + ".spice"))
        for path in paths:
            if not os.path.isfile(path):
                raise LefError(f"missing {path}")
        with open(paths[0]) as lef, open(paths[1]) as spice:
            count = check(cell, lef.read(), spice.read())
        print(f"lef: {cell} has its {count} ports as pins on metal")


def drawn_cells(config_dir):
    drawn = set()
    for name in sorted(os.listdir(config_dir)):
        if not name.endswith(".toml") or name.endswith(".limits.toml"):
            continue
        with open(os.path.join(config_dir, name), "rb") as handle:
            try:
                config = tomllib.load(handle)
            except tomllib.TOMLDecodeError as error:
                raise LefError(f"{name}: {error}") from None
        drawn |= {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}
        if config.get("library", {}).get("layout"):
            drawn |= set(config["library"].get("cells", []))
    return drawn


def check_drawn(cells, config_dir):
    # A drawn cell left out of the list would have no abstract
    missing = sorted(drawn_cells(config_dir) - set(cells))
    if missing:
        raise LefError(f"drawn in signoff but given no abstract: {' '.join(missing)}")


# ---------------------------------------------------------------------------
# Self-test
# ---------------------------------------------------------------------------

SPICE_CASE = """* case
.subckt other a b
.ends other
.subckt cellx vdd vss in
+ out
R1 in out 1k
.ends cellx
"""

LEF_CASE = """VERSION 5.7 ;
MACRO cellx
  CLASS BLOCK ;
  SIZE 10.000 BY 5.000 ;
  PIN vdd
    PORT
      LAYER met1 ;
        RECT 0.000 4.000 10.000 5.000 ;
    END
  END vdd
  PIN vss
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 10.000 1.000 ;
    END
  END vss
  PIN in
    PORT
      LAYER met2 ;
        RECT 0.000 2.000 0.500 2.500 ;
    END
  END in
  PIN out
    PORT
      LAYER met3 ;
        RECT 9.500 2.000 10.000 2.500 ;
    END
  END out
  OBS
      LAYER met1 ;
        RECT 1.000 1.000 9.000 4.000 ;
  END
END cellx
END LIBRARY
"""


def self_test():
    failed = []

    def expect(condition, what):
        if not condition:
            failed.append(what)

    def refused(action, what):
        try:
            action()
        except LefError:
            return
        failed.append(what + " was accepted")

    expect(subckt_ports(SPICE_CASE, "cellx") == ["vdd", "vss", "in", "out"], "ports with a continuation line")
    expect(check("cellx", LEF_CASE, SPICE_CASE) == 4, "a complete abstract")
    pins, obstructed = read_macro(LEF_CASE, "cellx")
    expect(pins["out"] == {"met3"} and obstructed, "pin layers and obstruction")

    without_out = re.sub(r"  PIN out.*?END out\n", "", LEF_CASE, flags=re.S)
    refused(lambda: check("cellx", without_out, SPICE_CASE), "a missing pin")
    refused(lambda: check("cellx", LEF_CASE.replace("PIN in\n", "PIN inx\n").replace("END in\n", "END inx\n"),
                          SPICE_CASE), "a renamed pin")
    refused(lambda: check("cellx", LEF_CASE, SPICE_CASE.replace("+ out", "+ out extra")), "a port with no pin")
    refused(lambda: check("cellx", LEF_CASE.replace("LAYER met2", "LAYER poly"), SPICE_CASE), "a pin on poly")
    refused(lambda: check("cellx", re.sub(r"  OBS.*?  END\n", "", LEF_CASE, flags=re.S), SPICE_CASE),
            "no obstruction")
    refused(lambda: check("cellx", LEF_CASE.replace("RECT 9.500 2.000 10.000 2.500", "RECT 9.5 2.0 x 2.5"),
                          SPICE_CASE), "a garbled RECT")
    refused(lambda: check("cellx", LEF_CASE.replace("SIZE 10.000 BY 5.000 ;", ""), SPICE_CASE), "no SIZE")
    refused(lambda: check("celly", LEF_CASE, SPICE_CASE), "a cell with no MACRO")
    refused(lambda: check("cellx", "", SPICE_CASE), "an empty abstract")
    refused(lambda: subckt_ports(SPICE_CASE, "nocell"), "a cell with no .subckt")
    refused(lambda: check_files(["cellx"], "/nonexistent", "/nonexistent"), "missing files")

    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, "top.toml"), "w") as handle:
            handle.write('[[cell]]\nname = "cellx"\nlayout = "build/gds/cellx.gds"\n')
        with open(os.path.join(folder, "celly.toml"), "w") as handle:
            handle.write('[library]\ncells = ["celly"]\nlayout = "build/gds/celly.gds"\n')
        expect(drawn_cells(folder) == {"cellx", "celly"}, "drawn cells from both kinds of configuration")
        check_drawn(["cellx", "celly"], folder)
        refused(lambda: check_drawn(["cellx"], folder), "a drawn cell with no abstract")
        with open(os.path.join(folder, "bad.toml"), "w") as handle:
            handle.write("[[cell]\n")
        refused(lambda: drawn_cells(folder), "a garbled configuration")

    for what in failed:
        print("FAIL", what)
    print(f"lef self-test: {len(failed)} failures")
    return 1 if failed else 0


def main(argv):
    if argv[:1] == ["test"]:
        return self_test()
    if len(argv) >= 2 and argv[0] in ("write", "check"):
        try:
            if argv[0] == "write":
                write(argv[1:], "build/gds", "build/lef")
            else:
                check_drawn(argv[1:], "signoff")
                check_files(argv[1:], "build/lef", "cells")
        except LefError as error:
            print(f"lef: {error}", file=sys.stderr)
            return 1
        return 0
    print("usage: lef.py write CELL... | check CELL... | test", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
