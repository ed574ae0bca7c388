# ----------------------------------------------------------------------------
# vco_lib.py  --  oscillator testbench decks and measurements
# ----------------------------------------------------------------------------
"""Deck builder and runner for the oscillator testbench.

One deck holds the oscillator, its coil and the bias cell, loaded by
div_quad with its real loads. Every operating point is one transient in a
single ngspice process, so the PDK is parsed once per run.
"""

import hashlib
import math
import os
import re
import subprocess
import tempfile

import spice

STDCELLS = ("sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
STDCELL_NAMES = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkinv_8")
MEAS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "build", "bin", "swarq-meas")

# ============================================================================
# Transient timing
# ============================================================================
# The kick is a 0.9 pC current pulse across the tank, which starts it within
# a few percent of its final swing, so the count window of about 6 cycles can
# start at 1 ns. In bands 0 and 7 at typical it read within 0.8 MHz of the
# frequency from 6 to 8 ns. In band 7 at -40 C and 1.71 V the gain ratio over
# the lock region came to 1.108 against 1.107 from 6 to 8 ns, where a 0.2 pC
# kick with a window from 1.5 to 4.5 ns read 1.139 because the swing was still
# growing. The model bench compares one point with a 200 ns run at every corner.
T_STEP = 5e-12
T_FROM = 1.0e-9
T_STOP = 2.5e-9


BenchError = spice.BenchError


# ============================================================================
# Deck
# ============================================================================
kit_file = spice.kit_file


def stdcell_text(names=STDCELL_NAMES):
    return spice.kit_cells(names)


# The operating point goes from Newton straight to source stepping. At ff and
# -40 C both gmin stepping methods failed at every point before source
# stepping found it, about 1.4 s lost a point; at tt and ss, where dynamic
# gmin stepping found it, source stepping takes a little longer and the
# admittances moved by 2e-4 at most (admittance deck, 2026-12-23).
OPERATING_POINT = "gminsteps=0"


def circuit(header, netlist, stdcells, vdd, lanes="caps", blocks="all"):
    """The testbench circuit, without analyses.

    blocks "taps" leaves out the dividers and buffers, and "core" keeps
    div_quad alone as the oscillator's load.
    """
    lines = f"""* vco testbench
.include {header}
.include {netlist}
.include {stdcells}
.option method=trap klu {OPERATING_POINT}

* ============================================================================
* Supplies
* ============================================================================
Vss      vss      0        0
Vsupply  vdd      0        {vdd}
Vlane    vdd_lane 0        {vdd}

* ============================================================================
* Static codes through kit buffers
* ============================================================================
Ven      en_src   0        {vdd}
Xbuf_en  en_src   vss vss vdd vdd en    sky130_fd_sc_hd__buf_2
"""
    for k in range(4):
        lines += (f"Vband{k}   band{k}_src 0      0\n"
                  f"Xbuf_b{k}  band{k}_src vss vss vdd vdd band{k} sky130_fd_sc_hd__buf_2\n")
    lines += f"""
* ============================================================================
* Control voltage through the filter's output resistance
* ============================================================================
Vtune    vtune_src 0       dc 0.9 ac 1
Rtune    vtune_src vtune   4k

* ============================================================================
* Bias, oscillator and coil
* ============================================================================
Xbias    vdd vss en ib_vco ib_dq ib_d2 ib_pb0 ib_pb1 ib_pb2 ib_pb3 ib_cp vb_var en bias
Xvco     vdd vss en 0 ib_vco vtune vb_var band0 band1 band2 band3 outp outn vco
Xcoil    outp outn vdd vss coil

* The pump's bias input stands in as a diode of the same kind.
Xcp_diode ib_cp   ib_cp  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up kick, 0.9 pC across the tank
Ikick    outn     outp     PULSE(0 8m 20p 10p 10p 100p 1)
"""
    if blocks == "taps":
        return lines + TAP_LOADS
    if blocks == "core":
        return lines + CORE_LOADS
    if blocks != "all":
        raise BenchError(f"no testbench blocks {blocks!r}")
    lines += f"""
* ============================================================================
* Dividers and phase buffers
* ============================================================================
Xquad    vdd vss ib_dq outp outn ip in qp qn div_quad
Xcml2    vdd vss ib_d2 ip in div1g div_cml2
Xdummy   vdd vss ib_d2 qp qn dummy_out div_cml2
Xph0     vdd vss ib_pb0 ip in ph0 phase_buffer
Xph1     vdd vss ib_pb1 qp qn ph1 phase_buffer
Xph2     vdd vss ib_pb2 in ip ph2 phase_buffer
Xph3     vdd vss ib_pb3 qn qp ph3 phase_buffer

* div_tspc input, estimated
Cin_tspc div1g    vss      5f

* ============================================================================
* Lane spines, 90 fF and 30 ohm in three pi sections, four lane inputs each
* ============================================================================
"""
    if lanes != "cells":
        lines += ("* Each lane input is its clkinv_8 pin capacitance (20.2 fF in the tt Liberty).\n"
                  "* The 16 cells made a point five times slower and moved the tank by 0.001 %.\n\n")
    for p in range(4):
        nodes = [f"ph{p}", f"sp{p}a", f"sp{p}b", f"sp{p}c"]
        lines += f"* phase {p}\n"
        lines += f"Csp{p}_0  {nodes[0]:<8} vss      15f\n"
        for s in range(3):
            lines += f"Rsp{p}_{s + 1}  {nodes[s]:<8} {nodes[s + 1]:<8} 10\n"
            c = "30f" if s < 2 else "15f"
            lines += f"Csp{p}_{s + 1}  {nodes[s + 1]:<8} vss      {c}\n"
        for lane in range(4):
            if lanes == "cells":
                lines += (f"Xlane{p}_{lane} {nodes[3]:<8} vss vss vdd_lane vdd_lane lane{p}_{lane} "
                          f"sky130_fd_sc_hd__clkinv_8\n")
            else:
                lines += f"Clane{p}_{lane} {nodes[3]:<8} vss      20f\n"
        lines += "\n"
    lines += """* ============================================================================
* Estimated wiring between blocks
* ============================================================================
Cw_tankp outp     vss      15f
Cw_tankn outn     vss      15f
Cw_ip    ip       vss      20f
Cw_in    in       vss      20f
Cw_qp    qp       vss      20f
Cw_qn    qn       vss      20f
Cw_div1g div1g    vss      6f
Cw_vbvar vb_var   vss      20f
Cw_ibvco ib_vco   vss      20f
Cw_ibdq  ib_dq    vss      20f
Cw_ibd2  ib_d2    vss      20f
Cw_ibcp  ib_cp    vss      20f
"""
    return lines


# The tap deck is for operating points alone. The dividers and buffers reach
# the oscillator only through capacitors, so their bias inputs stand in as
# diodes of their input devices' size.
TAP_LOADS = """
* ============================================================================
* Bias inputs of the dividers and buffers
* ============================================================================
Xdq_diode ib_dq   ib_dq  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
Xd2_diode ib_d2   ib_d2  vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
Xpb0_diode ib_pb0 ib_pb0 vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xpb1_diode ib_pb1 ib_pb1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xpb2_diode ib_pb2 ib_pb2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xpb3_diode ib_pb3 ib_pb3 vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ============================================================================
* Estimated wiring
* ============================================================================
Cw_tankp outp     vss      15f
Cw_tankn outn     vss      15f
Cw_vbvar vb_var   vss      20f
Cw_ibvco ib_vco   vss      20f
Cw_ibdq  ib_dq    vss      20f
Cw_ibd2  ib_d2    vss      20f
Cw_ibcp  ib_cp    vss      20f
"""


# The core deck keeps the divider that the tank drives, with the estimated
# wiring of its outputs as its load, and the other bias outputs as diodes.
CORE_LOADS = """
* ============================================================================
* Divider on the tank
* ============================================================================
Xquad    vdd vss ib_dq outp outn ip in qp qn div_quad
Cw_ip    ip       vss      20f
Cw_in    in       vss      20f
Cw_qp    qp       vss      20f
Cw_qn    qn       vss      20f
""" + TAP_LOADS.replace(
    "Xdq_diode ib_dq   ib_dq  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2\n", "")


def range_margin(freqs, low=3.90e9, high=4.10e9):
    """Least margin in % of the lowest frequency below low and the highest above high."""
    freqs = list(freqs)
    if not freqs or not all(isinstance(f, (int, float)) and math.isfinite(f) and f > 0 for f in freqs):
        raise BenchError(f"garbled frequencies for the range margin: {freqs}")
    fmin, fmax = min(freqs), max(freqs)
    below = (low - fmin) / low * 100
    above = (fmax - high) / high * 100
    return min(below, above), fmin, fmax


def set_point(point, vdd_nominal):
    """Control lines that move the sources to one operating point."""
    vdd = point.get("vdd", vdd_nominal)
    lines = [f"alter vsupply dc = {vdd:.4f}", f"alter ven dc = {vdd:.4f}",
             f"alter vtune dc = {point['vtune']:.4f}"]
    for k in range(4):
        level = vdd if (point["band"] >> k) & 1 else 0.0
        lines.append(f"alter vband{k} dc = {level:.4f}")
    return lines


# ============================================================================
# Stress pairs
# ============================================================================
DEVICE_PORTS = {
    "sky130_fd_pr__nfet_01v8": 4, "sky130_fd_pr__nfet_01v8_lvt": 4,
    "sky130_fd_pr__pfet_01v8": 4, "sky130_fd_pr__cap_mim_m3_1": 2,
}


def vco_devices(netlist):
    """Ports of the vco subcircuit and its kit devices as (name, nets, model)."""
    text = open(netlist).read()
    text = re.sub(r"\n\+", " ", text)
    match = re.search(r"^\.subckt\s+vco\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise BenchError("no vco subcircuit in " + netlist)
    ports = match.group(1).split()
    devices = []
    for line in match.group(2).splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        for model, count in DEVICE_PORTS.items():
            if model in words:
                index = words.index(model)
                if index == count + 1:
                    devices.append((words[0], words[1:index], model))
    if not devices:
        raise BenchError("no oscillator devices found in " + netlist)
    return ports, devices


def vco_ports_and_devices(netlist):
    """Ports of the vco subcircuit and the terminal nets of its devices."""
    ports, devices = vco_devices(netlist)
    return ports, [(name, nets) for name, nets, _ in devices]


def top_net(net, ports):
    """A vco net as the testbench names it."""
    if net in ports:
        return "0" if net in ("vss", "precharge") else net   # the bench ties precharge low
    return "xvco." + net


def stress_pairs(netlist):
    """Unique net pairs across any two terminals of an oscillator device."""
    ports, devices = vco_ports_and_devices(netlist)
    pairs = {}
    for name, nets in devices:
        nets = [top_net(n, ports) for n in nets]
        for i in range(len(nets)):
            for j in range(i + 1, len(nets)):
                a, b = sorted((nets[i], nets[j]))
                if a != b:
                    pairs.setdefault((a, b), name)
    return pairs


def varactors(netlist):
    """Gate-varactor pfets of the vco as dicts of name, gate, well and vth vector."""
    ports, devices = vco_devices(netlist)
    found = []
    for name, (drain, gate, source, body), model in (
            (n, nets, m) for n, nets, m in devices if m == "sky130_fd_pr__pfet_01v8"):
        if drain == source == body and gate != body:
            found.append({"name": name, "gate": top_net(gate, ports), "well": top_net(body, ports),
                          "vth": f"@m.xvco.{name.lower()}.m{model}[vth]"})
    return found


def voltage(net):
    return "0" if net == "0" else f"v({net})"


# ============================================================================
# Runner
# ============================================================================
def run_ngspice(deck_path, log_path):
    return spice.run(deck_path, log_path)


check_wave = spice.check_wave


def swarq_meas(args):
    result = subprocess.run([MEAS] + args, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"swarq-meas {' '.join(args)}: {result.stderr.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def frequency(wave, t_from=T_FROM, t_stop=T_STOP):
    figures = swarq_meas(["freq", "--file", wave, "--signal", "v(outp)", "--minus", "v(outn)",
                          "--level", "0", "--from", f"{t_from:g}", "--to", f"{t_stop:g}"])
    if "frequency_hz" not in figures:
        raise BenchError("no frequency from " + wave)
    return figures["frequency_hz"]


def write_deck(run_dir, name, header, netlist, vdd, control, lanes="caps", blocks="all", nodesets=()):
    """Testbench circuit plus control lines in run_dir/name.cir; ngspice is run on it."""
    run_dir = os.path.abspath(run_dir)
    os.makedirs(run_dir, exist_ok=True)
    stdcells = os.path.join(run_dir, "stdcells.spice")
    if not os.path.exists(stdcells):
        with open(stdcells, "w") as out:
            out.write(stdcell_text())
    deck = circuit(os.path.abspath(header), os.path.abspath(netlist), stdcells, vdd, lanes, blocks)
    if nodesets:
        deck += "\n* operating point seed\n" + "\n".join(nodesets) + "\n"

    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=7"]
    lines += control + ["quit", ".endc", ".end"]

    deck_path = os.path.join(run_dir, name + ".cir")
    with open(deck_path, "w") as out:
        out.write(deck + "\n" + "\n".join(lines) + "\n")
    return run_ngspice(deck_path, os.path.join(run_dir, name + ".log"))


# ============================================================================
# Operating point seed
# ============================================================================
# Source stepping from the junction start took 500 to 1,200 iterations a
# point, a quarter of each point's time. Decks of many points start instead
# from nodesets taken from one point of the same folder, header and supply,
# solved the usual way in a process of its own, and Newton then converges in
# about 10 iterations. At 27 and 125 C every figure of the vco bench came out
# the same (signoff sim at typical, 2026-12-24). Nodes that only leakage
# defines, such as the stack node of two gates that are off, settle up to
# 25 mV apart, as they do between points solved by source stepping.
#
# At -40 C source stepping alone stops short of the solution: vt3 and the
# varactor gates behind it sat 11 mV low, with 0.8 mV across gate resistors
# that carry no current. A seeded start finds the solution, which holds at a
# relative tolerance of 1e-6, and moves every cold frequency by about -1 MHz
# (band 0 at 1.26 V and 1.71 V, typical, 2026-12-24), so the cold figures are
# taken from it as well (SWARQ design failures, section 1.121). At fast,
# Newton from the seed fails at every cold point and source stepping takes over.
SEED_ANALYSES = 4
SEED_FROM_C   = -40.0


def read_operating_point(path):
    """Node voltages by node name from an ASCII raw file of one operating point."""
    if not os.path.isfile(path):
        raise BenchError("missing " + path)
    lines = open(path, errors="replace").read().splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path} is not an ASCII raw file")
    if points != 1:
        raise BenchError(f"{path} holds {points} points, not one operating point")
    variables = [l.split() for l in lines[first:first + count]]
    words = " ".join(lines[values_at:]).split()
    if len(variables) != count or any(len(v) != 3 for v in variables) or len(words) != count + 1:
        raise BenchError(f"{path} is truncated or garbled")
    found = {}
    for (_, name, kind), word in zip(variables, words[1:]):
        try:
            value = float(word)
        except ValueError:
            raise BenchError(f"{path}: {name} is not a number")
        if not math.isfinite(value):
            raise BenchError(f"{path}: {name} is not finite")
        if kind == "voltage" and name.startswith("v(") and name.endswith(")"):
            found[name[2:-1]] = value
    if not found:
        raise BenchError(f"{path} holds no node voltage")
    return found


def source_nodes(deck):
    """Nodes of the deck's own voltage sources, which take no nodeset under KLU."""
    nodes = set()
    for line in deck.splitlines():
        words = line.split()
        if len(words) > 2 and words[0][0] in "Vv":
            nodes.update(words[1:3])
    return nodes


def nodeset_lines(voltages, held):
    """.nodeset lines of every node but device-internal ones and those held by sources."""
    lines = [f".nodeset v({node})={value:.9g}" for node, value in sorted(voltages.items())
             if "#" not in node and node not in held]
    if not lines:
        raise BenchError("no node left to seed")
    return lines


def seed_path(run_dir, header, netlist, vdd, lanes="caps", blocks="all"):
    """Seed file of one folder, keyed by the header's and netlist's text, the supply and the deck."""
    text = "\n".join([open(header).read(), open(netlist).read(), repr(vdd), lanes, blocks])
    key = hashlib.sha1(text.encode()).hexdigest()[:10]
    return os.path.join(os.path.abspath(run_dir), f"seed_{key}")


def operating_seed(run_dir, header, netlist, vdd, point, lanes="caps", blocks="all"):
    """Nodesets for the decks of one folder, header and supply, solved once at point."""
    path = seed_path(run_dir, header, netlist, vdd, lanes, blocks)
    if os.path.isfile(path + ".spice"):
        return open(path + ".spice").read().splitlines()
    control = set_point(point, vdd) + ["op", "set filetype=ascii", f"write {path}.raw all"]
    write_deck(run_dir, os.path.basename(path), header, netlist, vdd, control, lanes, blocks)
    held = source_nodes(circuit(header, netlist, "stdcells", vdd, lanes, blocks))
    lines = nodeset_lines(read_operating_point(path + ".raw"), held)
    with open(path + ".spice", "w") as out:
        out.write("\n".join(lines) + "\n")
    return lines


def header_temperature(header):
    """Temperature of the last .temp line in the header itself, None without one."""
    found = re.findall(r"(?im)^\.temp\s+(\S+)\s*$", open(header).read())
    try:
        return float(found[-1]) if found else None
    except ValueError:
        raise BenchError(f"garbled .temp line in {header}")


def deck_seed(run_dir, header, netlist, vdd, point, analyses, lanes="caps"):
    """Nodesets of a deck; one too small to pay for a seed run takes a seed already there or none."""
    temp = header_temperature(header)
    if temp is None or temp < SEED_FROM_C:
        return []
    if analyses >= SEED_ANALYSES:
        return operating_seed(run_dir, header, netlist, vdd, point, lanes)
    path = seed_path(run_dir, header, netlist, vdd, lanes) + ".spice"
    return open(path).read().splitlines() if os.path.isfile(path) else []


def read_echo(log, tag, count, keys=2, fields=1):
    """Values echoed as 'TAG key... value...'; every one must be there and be a number."""
    found = {}
    for match in re.finditer(rf"^{tag} (.*)$", log, re.M):
        words = match.group(1).split()
        if len(words) != keys + fields:
            raise BenchError(f"garbled {tag} line: {match.group(0)}")
        try:
            key = tuple(int(w) for w in words[:keys])
            values = [float(w) for w in words[keys:]]
        except ValueError:
            raise BenchError(f"{tag} measure failed: {match.group(0)}")
        found[key if keys > 1 else key[0]] = values if fields > 1 else values[0]
    if len(found) != count:
        raise BenchError(f"{len(found)} of {count} {tag} measures found")
    return found


def run_points(run_dir, name, header, netlist, vdd, points, pairs=None, cap_points=(), lanes="caps",
               t_from=T_FROM, t_stop=T_STOP, blocks="all"):
    """Run every point in one ngspice process and return their results.

    Each point is a dict with band, vtune and optionally vdd, stress and
    inversion. The result holds the frequency of every point, the peak
    stress of each pair, the least gate-to-well voltage of each varactor and
    its threshold (inversion points), and the vtune capacitance at cap_points.
    Waves are kept from t_from on.
    """
    run_dir = os.path.abspath(run_dir)
    gates = varactors(netlist) if any(p.get("inversion") for p in points) else []
    if any(p.get("inversion") for p in points) and not gates:
        raise BenchError("no varactors found in " + netlist)

    control = []
    waves = []
    for index, point in enumerate(points):
        wave = os.path.join(run_dir, f"{name}_{index:03d}.txt")
        waves.append(wave)
        control += [f"* point {index}: band {point['band']} vtune {point['vtune']:.3f}"
                    f" vdd {point.get('vdd', vdd):.3f}"]
        control += set_point(point, vdd)
        if point.get("inversion"):
            control += ["op"]
            for k, device in enumerate(gates):
                control += [f"let vth_{k} = {device['vth']}", f"echo \"VTH {index} {k} $&vth_{k}\""]
            control += ["destroy all"]
        control += [f"tran {T_STEP:g} {t_stop:g} {t_from - 0.1e-9:g} {T_STEP:g}",
                    f"wrdata {wave} v(outp) v(outn)"]
        if point.get("stress") and pairs:
            for k, (a, b) in enumerate(pairs):
                control += [f"let stress_d = abs({voltage(a)} - {voltage(b)})",
                            f"meas tran stress_{k} max stress_d from={t_from:g} to={t_stop:g}",
                            f"echo \"STRESS {index} {k} $&stress_{k}\""]
        if point.get("inversion"):
            for k, device in enumerate(gates):
                control += [f"let gate_well = {voltage(device['gate'])} - {voltage(device['well'])}",
                            f"meas tran gate_{k} min gate_well from={t_from:g} to={t_stop:g}",
                            f"echo \"GATE {index} {k} $&gate_{k}\""]
        control += ["destroy all"]
    for index, point in enumerate(cap_points):
        control += [f"* vtune capacitance {index}: band {point['band']} vtune {point['vtune']:.3f}"]
        control += set_point(point, vdd)
        control += ["ac lin 1 10meg 10meg",
                    "let vtune_cap = imag(-i(vtune) / v(vtune)) / (2 * 3.14159265 * 1e7)",
                    f"echo \"VTUNECAP {index} $&vtune_cap\"", "destroy all"]
    control += ["rusage totiter traniter tranpoints trantime"]
    first = (list(points) + list(cap_points))[0]
    nodesets = deck_seed(run_dir, header, netlist, vdd, first, len(points) + len(cap_points), lanes) \
        if blocks == "all" else []
    log = write_deck(run_dir, name, header, netlist, vdd, control, lanes, blocks, nodesets=nodesets)

    result = {"freq": [], "stress": {}, "cap": {}, "gate": {}, "vth": {}, "varactors": gates}
    for wave in waves:
        check_wave(wave, t_stop)
        result["freq"].append(frequency(wave, t_from, t_stop))

    stress_count = sum(len(pairs) for p in points if p.get("stress")) if pairs else 0
    result["stress"] = read_echo(log, "STRESS", stress_count)
    inversion_count = sum(len(gates) for p in points if p.get("inversion"))
    result["gate"] = read_echo(log, "GATE", inversion_count)
    result["vth"] = read_echo(log, "VTH", inversion_count)
    result["cap"] = read_echo(log, "VTUNECAP", len(cap_points), keys=1)
    return result


# ============================================================================
# Functions for the model testbench
# ============================================================================
def tuning_map(run_dir, header, netlist, vdd, points):
    """Frequency of every point (dicts of band and vtune), one ngspice process."""
    points = [{"band": p["band"], "vtune": p["vtune"]} for p in points]
    return run_points(run_dir, "tuning", header, netlist, vdd, points)["freq"]


def vtune_admittance(run_dir, header, netlist, vdd, vtunes, freqs, band=8):
    """Small-signal admittance into vtune as (vtune, f, G, C), Y = G + j 2 pi f C.

    Taken by .ac at the operating point, so the tank is at rest and the
    varactors see their bias without the swing.
    """
    control = []
    for i, vtune in enumerate(vtunes):
        control += set_point({"band": band, "vtune": vtune}, vdd)
        for j, freq in enumerate(freqs):
            control += [f"ac lin 1 {freq:g} {freq:g}",
                        "let admittance = -i(vtune) / v(vtune)",
                        "let conductance = real(admittance)",
                        f"let capacitance = imag(admittance) / (2 * 3.14159265358979 * {freq:g})",
                        f"echo \"ADMITTANCE {i} {j} $&conductance $&capacitance\"", "destroy all"]
    nodesets = deck_seed(run_dir, header, netlist, vdd, {"band": band, "vtune": vtunes[0]},
                         len(vtunes) * len(freqs))
    log = write_deck(run_dir, "admittance", header, netlist, vdd, control, nodesets=nodesets)
    found = read_echo(log, "ADMITTANCE", len(vtunes) * len(freqs), fields=2)
    rows = []
    for i, vtune in enumerate(vtunes):
        for j, freq in enumerate(freqs):
            conductance, capacitance = found[(i, j)]
            rows.append((vtune, freq, conductance, capacitance))
    return rows


def settled_frequency(run_dir, header, netlist, vdd, band, vtune, t_stop=200e-9):
    """Frequency over the last 20 ns of one long transient."""
    point = {"band": band, "vtune": vtune}
    result = run_points(run_dir, f"settled_b{band}", header, netlist, vdd, [point],
                        t_from=t_stop - 20e-9, t_stop=t_stop)
    return result["freq"][0]


# ============================================================================
# Tuning gain and inversion margin
# ============================================================================
def lock_region(vmid, span=0.25, step=0.05):
    """Control voltages from vmid - span to vmid + span in equal steps."""
    count = int(round(2 * span / step))
    return [round(vmid - span + k * step, 4) for k in range(count + 1)]


def local_gains(table, band, vtunes):
    """Slopes in Hz/V between adjacent control voltages of one band."""
    gains = []
    for low, high in zip(vtunes, vtunes[1:]):
        if (band, low) not in table or (band, high) not in table:
            raise BenchError(f"band {band} has no point at {low:g} or {high:g} V")
        gains.append((table[(band, high)] - table[(band, low)]) / (high - low))
    return gains


def gain_ratio(gains):
    """Largest over least local gain; infinite when the gain folds or changes sign."""
    if not gains:
        raise BenchError("no tuning gains")
    least, most = min(gains), max(gains)
    if least <= 0 or most <= 0:
        return float("inf")
    return most / least


def inversion_margin(gate_minimum, thresholds):
    """Least distance of the gate-to-well voltage above the pfet inversion threshold.

    Both are dicts keyed alike. The threshold is taken as a magnitude, because
    the kit reports it positive for the pfet.
    """
    if not gate_minimum or set(gate_minimum) != set(thresholds):
        raise BenchError("gate minima and thresholds do not match")
    return min(gate_minimum[key] + abs(thresholds[key]) for key in gate_minimum)


# ============================================================================
# Band reach and the logic's cold start
# ============================================================================
COUNT_TARGET = 320                     # half-counts a search window at 4.0 GHz
COUNT_HZ     = 4.0e9 / COUNT_TARGET    # 12.5 MHz a half-count


def reaching_bands(table, vtunes, target=4.0e9):
    """Bands whose frequencies at vtunes span the target, in code order."""
    found = []
    for band in sorted({band for band, _ in table}):
        freqs = []
        for vtune in vtunes:
            if (band, vtune) not in table or not math.isfinite(table[(band, vtune)]):
                raise BenchError(f"band {band} has no frequency at {vtune:g} V")
            freqs.append(table[(band, vtune)])
        if min(freqs) <= target <= max(freqs):
            found.append(band)
    return found


def region_reach(ends, target=4.0e9):
    """Bands that reach the target inside the lock region, and the bands to run next.

    ends maps each band run so far to its frequencies at the two ends of the
    lock region. The frequency falls with the code at every control voltage,
    so once a band misses the target on one side, every band further that
    way misses it too. Returns (reaching, more): more holds the next codes
    on each side of the run bands that can still reach.
    """
    if not ends:
        raise BenchError("no band run at the ends of the lock region")
    for band, pair in ends.items():
        if band not in range(16) or len(pair) != 2:
            raise BenchError(f"band {band!r} needs a frequency at both ends of the lock region")
        for freq in pair:
            if not (isinstance(freq, (int, float)) and math.isfinite(freq) and freq > 0):
                raise BenchError(f"band {band} has no usable frequency: {freq!r}")
    reaching = [band for band in sorted(ends) if min(ends[band]) <= target <= max(ends[band])]
    lowest, highest = min(ends), max(ends)
    more = []
    # a faster lowest code than the target, or a reaching one, leaves the code below open
    if lowest > 0 and (lowest in reaching or max(ends[lowest]) < target):
        more.append(lowest - 1)
    if highest < 15 and (highest in reaching or min(ends[highest]) > target):
        more.append(highest + 1)
    return reaching, more


def half_count(freq):
    """Half-counts of one search window, rounded as the model bench does."""
    return int(round(freq / COUNT_HZ))


def cold_start_band(mid_freqs, target=COUNT_TARGET):
    """The band that pll_ctrl's search keeps, from every band's frequency at vdd/2.

    Binary from the MSB, starting at band 8, where a count above the target
    moves to a higher code. The untried neighbour of the fourth band is
    counted and the nearer count kept, ties to the lower code. Band 15 above
    the target has no slower neighbour and is kept alone.
    """
    if sorted(mid_freqs) != list(range(16)):
        raise BenchError("the cold start needs the mid-control frequency of bands 0 to 15")
    for band, freq in mid_freqs.items():
        if not (isinstance(freq, (int, float)) and math.isfinite(freq) and freq > 0):
            raise BenchError(f"band {band} has no usable frequency: {freq!r}")
    count = {band: half_count(freq) for band, freq in mid_freqs.items()}

    band = 8
    for bit in (4, 2, 1):
        fast = count[band] > target
        band = (band & ~(2 * bit)) | (2 * bit if fast else 0) | bit
    fast = count[band] > target
    if fast and band == 15:
        return band
    neighbour = band + 1 if fast else band - 1
    first, last = abs(count[band] - target), abs(count[neighbour] - target)
    if first < last or (first == last and band < neighbour):
        return band
    return neighbour


def pushing_slopes(rows):
    """Supply pushing in Hz/V of each (band, vtune) from rows of (band, vtune, vdd, freq)."""
    grouped = {}
    for band, vtune, supply, freq in rows:
        if not all(math.isfinite(x) for x in (vtune, supply, freq)):
            raise BenchError(f"pushing row of band {band} is not finite")
        grouped.setdefault((band, vtune), []).append((supply, freq))
    slopes = {}
    for key, pair in grouped.items():
        if len(pair) != 2 or pair[0][0] == pair[1][0]:
            raise BenchError(f"band {key[0]} at {key[1]:g} V needs two supplies")
        (v0, f0), (v1, f1) = sorted(pair)
        slopes[key] = (f1 - f0) / (v1 - v0)
    if not slopes:
        raise BenchError("no pushing rows")
    return slopes


# ============================================================================
# Temperature
# ============================================================================
def temperature_tag(temp):
    """Name part for a temperature: -40 is m40c, 125 is 125c."""
    if not math.isfinite(temp) or temp != round(temp):
        raise BenchError(f"temperature {temp!r} is not a whole number of degrees")
    return f"{'m' if temp < 0 else ''}{abs(int(round(temp)))}c"


def temperature_header(run_dir, header, temp):
    """A header that includes the corner's own and then sets another temperature.

    ngspice takes the last .temp line, so every deck that includes this file
    runs at temp with the corner's process, supply and models.
    """
    if not os.path.isfile(header):
        raise BenchError(f"no header {header}")
    os.makedirs(run_dir, exist_ok=True)
    path = os.path.join(os.path.abspath(run_dir), f"header_{temperature_tag(temp)}.spice")
    with open(path, "w") as out:
        out.write(f"* corner header at {temp:g} C\n.include {os.path.abspath(header)}\n.temp {temp:g}\n")
    return path


def analysis_temperatures(log):
    """Temperatures of the analyses in one ngspice log, in their order."""
    return [float(t) for t in re.findall(r"Doing analysis at TEMP = (\S+)", log)]


def check_analysis_order(log, asked, name="log"):
    """Fail unless the log holds exactly one analysis at each asked temperature, in order."""
    ran = analysis_temperatures(log)
    if len(ran) != len(asked) or any(abs(a - b) > 1e-6 for a, b in zip(ran, asked)):
        raise BenchError(f"{name}: analyses at {ran} C, {asked} C asked")


def check_temperature(folder, temp):
    """Fail unless every ngspice log under folder ran at temp, and at least one did."""
    found = []
    for root, _, names in os.walk(folder):
        for name in names:
            if name.endswith(".log"):
                with open(os.path.join(root, name), errors="replace") as log:
                    found += [float(t) for t in re.findall(r"Doing analysis at TEMP = (\S+)", log.read())]
    if not found:
        raise BenchError(f"no analysis temperature in the logs under {folder}")
    wrong = sorted({t for t in found if abs(t - temp) > 1e-6})
    if wrong:
        raise BenchError(f"analyses at {wrong} C under {folder}, {temp:g} C asked")


# ============================================================================
# Tap operating points under mismatch
# ============================================================================
TAPS = ("vt1", "vt2", "vt3")


def mismatch_header(run_dir, header, seed):
    """The corner's header with the kit's mismatch switched on and its own seed.

    ngspice draws every mismatch value once, when it reads the circuit, and
    keeps it across reset, so each sample needs a process of its own.
    """
    if not os.path.isfile(header):
        raise BenchError(f"no header {header}")
    if not (isinstance(seed, int) and seed > 0):
        raise BenchError(f"seed {seed!r} is not a positive whole number")
    text = open(header).read()
    text, switched = re.subn(r"(?im)^(\.param\s+mc_mm_switch\s*=\s*)0(\s*)$", r"\g<1>1\g<2>", text)
    if switched != 1:
        raise BenchError(f"{header} does not switch the kit's mismatch off exactly once")
    text, seeded = re.subn(r"(?im)^(\.options?\s.*?\bseed\s*=\s*)\d+\b", rf"\g<1>{seed}", text)
    if seeded != 1:
        raise BenchError(f"{header} does not set the seed exactly once")
    os.makedirs(run_dir, exist_ok=True)
    path = os.path.join(os.path.abspath(run_dir), f"header_seed{seed}.spice")
    with open(path, "w") as out:
        out.write(f"* corner header with mismatch, seed {seed}\n" + text)
    return path


def tap_operating_points(run_dir, name, header, netlist, vdd, conditions, nodesets=()):
    """Taps and varactor gates at the operating point, tank at rest, one process.

    conditions is a list of (temperature, supply); each is run at the top of
    that supply's window in band 0. Returns one dict a condition of every tap,
    vb_var and every varactor gate (by device name) in volts.
    """
    gates = varactors(netlist)
    if not gates:
        raise BenchError("no varactors found in " + netlist)
    nets = [("xvco." + tap, tap) for tap in TAPS] + [("vb_var", "vb_var")]
    nets += [(g["gate"], g["name"]) for g in gates]
    control = []
    for index, (temp, supply) in enumerate(conditions):
        point = {"band": 0, "vtune": round(supply - 0.45, 4), "vdd": supply}
        control += [f"* condition {index}: {temp:g} C, {supply:.3f} V", f"option temp={temp:g}"]
        control += set_point(point, vdd)
        control += ["op"]
        for k, (net, _) in enumerate(nets):
            control += [f"let node_{k} = {voltage(net)}", f"echo \"NODE {index} {k} $&node_{k}\""]
        control += ["destroy all"]
    log = write_deck(run_dir, name, header, netlist, vdd, control, blocks="taps", nodesets=nodesets)
    check_analysis_order(log, [temp for temp, _ in conditions], name)
    found = read_echo(log, "NODE", len(conditions) * len(nets))
    return [{label: found[(index, k)] for k, (_, label) in enumerate(nets)}
            for index in range(len(conditions))]


def tap_spread(nominal, samples, names=TAPS):
    """Largest |sample - nominal| and the sigma over samples of each named node.

    nominal maps names to volts, samples maps seeds to such dicts. The sigma
    is taken about the samples' own mean, with n - 1.
    """
    if len(samples) < 2:
        raise BenchError("a spread needs at least two samples")
    spread = {}
    for node in names:
        if node not in nominal or not math.isfinite(nominal[node]):
            raise BenchError(f"no nominal value of {node}")
        values = []
        for seed, sample in samples.items():
            if node not in sample or not math.isfinite(sample[node]):
                raise BenchError(f"sample {seed} has no value of {node}")
            values.append(sample[node])
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
        spread[node] = {"largest": max(abs(v - nominal[node]) for v in values), "sigma": sigma}
    return spread


def worst_sample_margin(margins, nominal, samples):
    """Least inversion margin with each gate shifted to a sample, and that sample.

    margins maps each varactor to its least margin without mismatch (swing
    included), nominal its gate's operating point without mismatch, and
    samples maps seeds to the same gates' operating points in each sample.
    A gate that sits higher is further from inversion, so its shift adds.
    Returns (margin, seed, varactor).
    """
    if not margins or not samples:
        raise BenchError("no margins or no samples")
    worst = None
    for seed in sorted(samples):
        sample = samples[seed]
        for device, margin in margins.items():
            if device not in nominal or device not in sample:
                raise BenchError(f"no operating point of {device} in sample {seed}")
            value = margin + sample[device] - nominal[device]
            if not math.isfinite(value):
                raise BenchError(f"margin of {device} in sample {seed} is not finite")
            if worst is None or value < worst[0]:
                worst = (value, seed, device)
    return worst


def device_margins(gate_minimum, thresholds, names):
    """Least margin of each varactor over the points, from dicts keyed (point, device index)."""
    if not gate_minimum or set(gate_minimum) != set(thresholds):
        raise BenchError("gate minima and thresholds do not match")
    found = {}
    for key in gate_minimum:
        k = key[-1]
        if not 0 <= k < len(names):
            raise BenchError(f"no varactor {k}")
        margin = gate_minimum[key] + abs(thresholds[key])
        found[names[k]] = min(found.get(names[k], margin), margin)
    return found


def largest(values):
    """The key and value of the largest finite figure in a dict."""
    if not values:
        raise BenchError("no figures to compare")
    for key, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise BenchError(f"figure of {key} is not a number: {value!r}")
    key = max(values, key=values.get)
    return key, values[key]


# ============================================================================
# Tuning step response
# ============================================================================
STEP_EDGE    = 100e-12
STEP_FROM    = 30e-9                   # waves kept from here, after the kick
STEP_MISFIT  = 0.05                    # rms residual over the frequency step


def step_source(vtune, step, t_settle):
    """The vtune source line of the circuit, stepped by a real edge."""
    return (f"Vtune    vtune_src 0       PULSE({vtune:.4f} {vtune + step:.4f} {t_settle:g} "
            f"{STEP_EDGE:g} {STEP_EDGE:g} 1 2)")


def read_columns(path, names):
    """Columns of a wrdata file by name; each must be there and every value a number."""
    if not os.path.isfile(path):
        raise BenchError("missing " + path)
    with open(path) as wave:
        heading = wave.readline().split()
        missing = [name for name in names if name not in heading]
        if missing:
            raise BenchError(f"{path} has no column {' '.join(missing)}")
        index = [heading.index(name) for name in names]
        columns = [[] for _ in names]
        for count, line in enumerate(wave, 2):
            words = line.split()
            if not words:
                continue
            try:
                values = [float(words[i]) for i in index]
            except (ValueError, IndexError):
                raise BenchError(f"{path}:{count}: garbled line")
            if not all(math.isfinite(v) for v in values):
                raise BenchError(f"{path}:{count}: value not finite")
            for column, value in zip(columns, values):
                column.append(value)
    if len(columns[0]) < 2:
        raise BenchError(f"{path} holds no waveform")
    return columns


def period_frequencies(times, signal):
    """Frequency of every whole period between rising zero crossings, at the period's middle."""
    crossings = []
    for k in range(1, len(times)):
        if signal[k - 1] < 0 <= signal[k]:
            share = -signal[k - 1] / (signal[k] - signal[k - 1])
            crossings.append(times[k - 1] + share * (times[k] - times[k - 1]))
    if len(crossings) < 3:
        raise BenchError("fewer than two periods in the waveform")
    return ([0.5 * (a + b) for a, b in zip(crossings, crossings[1:])],
            [1.0 / (b - a) for a, b in zip(crossings, crossings[1:])])


def resample(times, values, at):
    """Linear interpolation of a rising time series at rising times."""
    out, k = [], 0
    for t in at:
        while k + 2 < len(times) and times[k + 1] < t:
            k += 1
        span = times[k + 1] - times[k]
        share = (t - times[k]) / span if span > 0 else 0.0
        out.append(values[k] + share * (values[k + 1] - values[k]))
    return out


def lagged(times, values, tau):
    """values through a first-order lag of time constant tau, exact for piecewise-linear input."""
    out = [values[0]]
    for k in range(1, len(times)):
        h = times[k] - times[k - 1]
        decay = math.exp(-h / tau)
        ramp = 1 - tau / h * (1 - decay) if h > 0 else 0.0
        out.append(out[-1] * decay + values[k - 1] * (1 - decay) + (values[k] - values[k - 1]) * ramp)
    return out


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting on a small dense system."""
    n = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(n)]
    for col in range(n):
        pivot = max(range(col, n), key=lambda r: abs(rows[r][col]))
        if abs(rows[pivot][col]) < 1e-300:
            raise BenchError("singular fit")
        rows[col], rows[pivot] = rows[pivot], rows[col]
        for r in range(n):
            if r != col:
                factor = rows[r][col] / rows[col][col]
                rows[r] = [x - factor * y for x, y in zip(rows[r], rows[col])]
    return [rows[i][n] / rows[i][i] for i in range(n)]


def least_squares(basis, target):
    """Coefficients and residual sum of squares of target over the basis columns."""
    n = len(basis)
    normal = [[sum(x * y for x, y in zip(basis[i], basis[j])) for j in range(n)] for i in range(n)]
    right = [sum(x * y for x, y in zip(basis[i], target)) for i in range(n)]
    # Columns are scaled to unit length first, because they differ by many decades
    scale = [math.sqrt(normal[i][i]) or 1.0 for i in range(n)]
    normal = [[normal[i][j] / (scale[i] * scale[j]) for j in range(n)] for i in range(n)]
    right = [right[i] / scale[i] for i in range(n)]
    coefficients = [c / s for c, s in zip(solve(normal, right), scale)]
    residual = [y - sum(c * b[k] for c, b in zip(coefficients, basis)) for k, y in enumerate(target)]
    return coefficients, sum(r * r for r in residual)


def fit_step(times, freqs, vtune_times, vtune, t_step, tau_low=1e-9, tau_high=300e-9):
    """Fit f = f0 + c e^(-t/tau) + k_dc (a u + (1 - a) lag(u)) to per-period frequencies.

    u is the measured vtune less its level before the step, and the term in c
    takes up the gate drift left from start-up, which settles through the same
    bias resistors. Returns k_dc in Hz/V, a, tau_s
    and misfit, the rms residual over the frequency step.
    """
    if len(times) != len(freqs) or len(times) < 20:
        raise BenchError("too few frequency points to fit")
    before = [v for t, v in zip(vtune_times, vtune) if t < t_step]
    if not before or vtune_times[-1] < times[-1]:
        raise BenchError("vtune does not cover the frequency record")
    level = before[-1]
    u = resample(vtune_times, [v - level for v in vtune], times)
    step = max(u, key=abs)
    if abs(step) < 1e-4:
        raise BenchError("vtune did not step")

    def fit(tau):
        w = lagged(times, u, tau)
        drift = [math.exp(-(t - times[0]) / tau) for t in times]
        return least_squares([[1.0] * len(times), drift, u, w], freqs)

    # Golden section on log tau
    ratio = (math.sqrt(5) - 1) / 2
    low, high = math.log(tau_low), math.log(tau_high)
    inner = [high - ratio * (high - low), low + ratio * (high - low)]
    cost = [fit(math.exp(x))[1] for x in inner]
    for _ in range(60):
        if cost[0] < cost[1]:
            high = inner[1]
            inner = [high - ratio * (high - low), inner[0]]
            cost = [fit(math.exp(inner[0]))[1], cost[0]]
        else:
            low = inner[0]
            inner = [inner[1], low + ratio * (high - low)]
            cost = [cost[1], fit(math.exp(inner[1]))[1]]
    tau = math.exp(0.5 * (low + high))
    if tau < 1.01 * tau_low or tau > 0.99 * tau_high:
        raise BenchError(f"time constant {tau:.3g} s at the end of the search range")
    (_, _, fast, slow), residual = fit(tau)
    k_dc = fast + slow
    if k_dc == 0:
        raise BenchError("no frequency step")
    return {"k_dc": k_dc, "a": fast / k_dc, "tau_s": tau,
            "misfit": math.sqrt(residual / len(times)) / abs(k_dc * step)}


def tuning_step(run_dir, header, netlist, vdd, band, vtune, step=0.02, t_settle=50e-9, t_after=60e-9):
    """Tuning gain of one band against time after a step of vtune, one transient.

    50 ns before and 60 ns after the step (about 16 time constants) fit a and
    tau within 2 % of 80 and 100 ns, at 0.65 and 0.9 V in band 7 at typical;
    40 and 40 ns moved a by 7 % at 0.65 V.

    Returns k_dc in Hz/V, a (gain just after the step over k_dc), tau_s and
    the fit's misfit.
    """
    run_dir = os.path.abspath(run_dir)
    os.makedirs(run_dir, exist_ok=True)
    name = f"step_b{band}_{vtune:.3f}"
    stdcells = os.path.join(run_dir, "stdcells.spice")
    if not os.path.exists(stdcells):
        with open(stdcells, "w") as out:
            out.write(stdcell_text())
    deck = circuit(os.path.abspath(header), os.path.abspath(netlist), stdcells, vdd)
    source = "Vtune    vtune_src 0       dc 0.9 ac 1"
    if deck.count(source) != 1:
        raise BenchError("vtune source not found in the testbench circuit")
    deck = deck.replace(source, step_source(vtune, step, t_settle))

    t_stop = t_settle + t_after
    wave = os.path.join(run_dir, name + ".txt")
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    lines += [line for line in set_point({"band": band, "vtune": vtune}, vdd) if "vtune" not in line]
    lines += [f"tran {T_STEP:g} {t_stop:g} {STEP_FROM:g} {T_STEP:g}",
              f"wrdata {wave} v(outp) v(outn) v(vtune)", "quit", ".endc", ".end"]
    deck_path = os.path.join(run_dir, name + ".cir")
    with open(deck_path, "w") as out:
        out.write(deck + "\n" + "\n".join(lines) + "\n")
    run_ngspice(deck_path, os.path.join(run_dir, name + ".log"))

    check_wave(wave, t_stop)
    result = step_result(wave, t_settle)
    if result["misfit"] > STEP_MISFIT:
        raise BenchError(f"step response of band {band} at {vtune} V does not fit one time constant "
                         f"(misfit {result['misfit']:.3f})")
    return result


def step_result(wave, t_settle):
    """Fit of one step wave written with v(outp), v(outn) and v(vtune)."""
    times, outp, outn, vtune = read_columns(wave, ["time", "v(outp)", "v(outn)", "v(vtune)"])
    mids, freqs = period_frequencies(times, [p - n for p, n in zip(outp, outn)])
    return fit_step(mids, freqs, times, vtune, t_settle)


# ============================================================================
# Self-test
# ============================================================================
def self_test():
    failures = []

    def expect(condition, text):
        if not condition:
            failures.append(text)

    # lock region centred on the middle, both ends included
    region = lock_region(0.855)
    expect(len(region) == 11 and region[0] == 0.605 and region[-1] == 1.105, "lock_region ends")

    # a straight band of 100 MHz/V and a bent one
    vtunes = [0.8, 0.85, 0.9, 0.95]
    table = {(3, v): 4e9 + 1e8 * v for v in vtunes}
    table.update({(4, 0.8): 4.0e9, (4, 0.85): 4.005e9, (4, 0.9): 4.015e9, (4, 0.95): 4.020e9})
    straight = local_gains(table, 3, vtunes)
    expect(all(abs(k - 1e8) < 1 for k in straight), "local_gains of a straight band")
    expect(abs(gain_ratio(straight) - 1) < 1e-9, "gain_ratio of a straight band")
    bent = local_gains(table, 4, vtunes)
    expect(abs(gain_ratio(bent) - 2) < 1e-9, "gain_ratio of 100 and 200 MHz/V")
    expect(abs(gain_ratio(list(reversed(bent))) - 2) < 1e-9, "gain_ratio in the other order")
    expect(gain_ratio([1e8, -1e8]) == float("inf"), "gain_ratio of a fold")
    expect(gain_ratio([-1e8, -2e8]) == float("inf"), "gain_ratio of a falling band")
    try:
        local_gains(table, 5, vtunes)
        failures.append("local_gains without points")
    except BenchError:
        pass

    # margin above a threshold reported positive, worst device in both orders
    margin = inversion_margin({(0, 0): -0.5, (0, 1): -0.7}, {(0, 0): 0.98, (0, 1): 0.98})
    expect(abs(margin - 0.28) < 1e-9, "inversion_margin picks the lower gate")
    margin = inversion_margin({(0, 0): -0.7, (0, 1): -0.5}, {(0, 0): 0.98, (0, 1): -0.98})
    expect(abs(margin - 0.28) < 1e-9, "inversion_margin in the other order and sign")
    for gate, vth in (({}, {}), ({(0, 0): -0.5}, {(0, 1): 0.9})):
        try:
            inversion_margin(gate, vth)
            failures.append("inversion_margin with missing values")
        except BenchError:
            pass

    # echoed values, garbled and missing ones
    expect(read_echo("GATE 0 1 -0.5\nGATE 1 0 -0.25\n", "GATE", 2) == {(0, 1): -0.5, (1, 0): -0.25},
           "read_echo values")
    for log in ("GATE 0 1 $&gate_1\n", "GATE 0 1 -0.5\n", "GATE 0 -0.5\nGATE 1 0 -0.2\n"):
        try:
            read_echo(log, "GATE", 2)
            failures.append("read_echo accepted " + log.strip())
        except BenchError:
            pass

    # kit path without PDK_ROOT and with a kit that is not there
    saved = os.environ.pop("PDK_ROOT", None)
    for root, parts in ((None, STDCELLS), ("/", ("nokit", "libs.ref", "cells.spice"))):
        if root:
            os.environ["PDK_ROOT"] = root
        try:
            kit_file(parts)
            failures.append(f"kit_file found {parts} under {root}")
        except BenchError:
            pass
    os.environ.pop("PDK_ROOT", None)
    if saved is not None:
        os.environ["PDK_ROOT"] = saved

    # missing and cut-short waves
    path = os.path.join(os.environ.get("TMPDIR", "/tmp"), f"vco_lib_short_{os.getpid()}.txt")
    with open(path, "w") as out:
        out.write("time v(outp) v(outn)\n0 0 0\n1e-9 0.1 -0.1\n")
    for wave in (path, path + ".none"):
        try:
            check_wave(wave, T_STOP)
            failures.append("check_wave accepted " + wave)
        except BenchError:
            pass
    os.remove(path)

    # frequency of a known sine, by the same measure the bench uses
    for hertz in (4.0e9, 3.7e9):
        path = os.path.join(os.environ.get("TMPDIR", "/tmp"), f"vco_lib_sine_{os.getpid()}.txt")
        with open(path, "w") as out:
            out.write("time v(outp) v(outn)\n")
            for k in range(int(T_STOP / 1e-12) + 1):
                t = k * 1e-12
                value = 0.3 * math.sin(2 * math.pi * hertz * t)
                out.write(f"{t:.6e} {value:.6e} {-value:.6e}\n")
        measured = frequency(path)
        os.remove(path)
        expect(abs(measured / hertz - 1) < 1e-4, f"frequency of a {hertz:g} Hz sine")

    # step fit on a known response, both shares and two time constants
    def step_record(a, tau, spacing=0.25e-9, t_end=330e-9):
        vtune_times = [30e-9 + k * 0.1e-9 for k in range(int((t_end - 30e-9) / 0.1e-9) + 1)]
        vtune = [0.9 + (0.02 * -math.expm1(-(t - 80e-9) / 4e-9) if t > 80e-9 else 0.0) for t in vtune_times]
        lag = lagged(vtune_times, [v - 0.9 for v in vtune], tau)
        times = [30e-9 + k * spacing for k in range(int((t_end - 30e-9) / spacing))]
        rise = resample(vtune_times, [v - 0.9 for v in vtune], times)
        slow = resample(vtune_times, lag, times)
        freqs = [4e9 - 2e6 * math.exp(-(t - 30e-9) / tau) + 140e6 * (a * x + (1 - a) * y)
                 for t, x, y in zip(times, rise, slow)]
        return times, freqs, vtune_times, vtune

    for a, tau in ((0.7, 20e-9), (0.3, 20e-9), (0.7, 40e-9)):
        fit = fit_step(*step_record(a, tau), 80e-9)
        name = f"step fit at a {a} tau {tau * 1e9:.0f} ns"
        expect(abs(fit["a"] - a) < 0.005, f"{name}: a {fit['a']:.4f}")
        expect(abs(fit["tau_s"] / tau - 1) < 0.01, f"{name}: tau {fit['tau_s']:.4g}")
        expect(abs(fit["k_dc"] / 140e6 - 1) < 0.005, f"{name}: k_dc {fit['k_dc']:.4g}")
        expect(fit["misfit"] < 1e-3, f"{name}: misfit {fit['misfit']:.3g}")
    times, freqs, vtune_times, vtune = step_record(0.7, 20e-9)
    try:
        fit_step(times, freqs, vtune_times, [0.9] * len(vtune), 80e-9)
        failures.append("step fit without a step")
    except BenchError:
        pass

    # the same response as a waveform of outp - outn
    path = os.path.join(os.environ.get("TMPDIR", "/tmp"), f"vco_lib_step_{os.getpid()}.txt")
    times, freqs, vtune_times, vtune = step_record(0.6, 30e-9, spacing=5e-12, t_end=250e-9)
    with open(path, "w") as out:
        out.write("time v(outp) v(outn) v(vtune)\n")
        phase, k = 0.0, 0
        for index, t in enumerate(times):
            if index:
                phase += 0.5 * (freqs[index] + freqs[index - 1]) * (t - times[index - 1])
            while k + 1 < len(vtune_times) and vtune_times[k + 1] <= t:
                k += 1
            value = 0.3 * math.sin(2 * math.pi * phase)
            out.write(f"{t:.9e} {value:.6e} {-value:.6e} {vtune[k]:.6e}\n")
    fit = step_result(path, 80e-9)
    expect(abs(fit["a"] - 0.6) < 0.01 and abs(fit["tau_s"] / 30e-9 - 1) < 0.03
           and abs(fit["k_dc"] / 140e6 - 1) < 0.01,
           f"step fit from a waveform: a {fit['a']:.4f} tau {fit['tau_s']:.4g} k_dc {fit['k_dc']:.4g}")
    with open(path) as source:
        lines = source.readlines()
    for name, text in (("garbled", lines[0] + "".join(lines[1:5000]) + "3e-8 0.1 x 0.9\n" + "".join(lines[5000:])),
                       ("no vtune", "time v(outp) v(outn)\n" + "".join(" ".join(l.split()[:3]) + "\n" for l in lines[1:])),
                       ("empty", lines[0])):
        with open(path, "w") as out:
            out.write(text)
        try:
            step_result(path, 80e-9)
            failures.append(f"step_result accepted a {name} waveform")
        except BenchError:
            pass
    os.remove(path)
    try:
        step_result(path, 80e-9)
        failures.append("step_result accepted a missing waveform")
    except BenchError:
        pass

    def refused(action, text):
        try:
            action()
            failures.append(text)
        except BenchError:
            pass

    # bands spanning the target, falling ones too, and a missing point
    reach = {(0, 0.45): 4.10e9, (0, 1.35): 4.25e9, (1, 0.45): 3.95e9, (1, 1.35): 4.08e9,
             (2, 0.45): 3.90e9, (2, 1.35): 4.00e9, (3, 0.45): 4.02e9, (3, 1.35): 3.90e9,
             (4, 0.45): 3.80e9, (4, 1.35): 3.99e9}
    expect(reaching_bands(reach, (0.45, 1.35)) == [1, 2, 3], "reaching_bands")
    del reach[(4, 1.35)]
    refused(lambda: reaching_bands(reach, (0.45, 1.35)), "reaching_bands without a point")

    # lock region reach: 40 MHz a code, 70 MHz over the region, 4.0 GHz in bands 7 and 8
    ramp = {band: (4.30e9 - 40e6 * band - 35e6, 4.30e9 - 40e6 * band + 35e6) for band in range(16)}
    expect(region_reach({b: ramp[b] for b in (6, 7, 8)}) == ([7, 8], [9]), "region_reach both run")
    expect(region_reach({b: ramp[b] for b in (7, 8, 9)}) == ([7, 8], [6]), "region_reach opens below")
    expect(region_reach({b: ramp[b] for b in (6, 7, 8, 9)}) == ([7, 8], []), "region_reach closed")
    expect(region_reach({b: ramp[b] for b in (2, 3)}) == ([], [4]), "region_reach all fast")
    expect(region_reach({b: ramp[b] for b in (11, 12)}) == ([], [10]), "region_reach all slow")
    expect(region_reach({15: ramp[15]}, 3.70e9) == ([15], [14]), "region_reach at band 15")
    expect(region_reach({0: ramp[0]}, 4.30e9) == ([0], [1]), "region_reach at band 0")
    expect(region_reach({7: (4.035e9, 3.965e9)}) == ([7], [6, 8]), "region_reach falling gain")
    refused(lambda: region_reach({}), "region_reach without bands")
    refused(lambda: region_reach({7: (4.0e9,)}), "region_reach with one end")
    refused(lambda: region_reach({7: (4.0e9, float("nan"))}), "region_reach with a garbled end")
    refused(lambda: region_reach({16: (4.0e9, 4.1e9)}), "region_reach with band 16")

    # half-counts of 12.5 MHz, rounded
    expect([half_count(f) for f in (4.0e9, 4.006e9, 4.007e9, 2.0e9)] == [320, 320, 321, 160], "half_count")

    # cold start on even maps, where the band nearest 4.0 GHz is kept
    for wanted in range(16):
        even = {band: 4.0e9 + 40e6 * (wanted - band) + 3e6 for band in range(16)}
        expect(cold_start_band(even) == wanted, f"cold_start_band keeps band {wanted}")
    fast = {band: 5.0e9 - 10e6 * band for band in range(16)}
    slow = {band: 3.0e9 - 10e6 * band for band in range(16)}
    expect(cold_start_band(fast) == 15 and cold_start_band(slow) == 0, "cold_start_band at the ends")

    # the search ends at band 7 (3.95 GHz) and counts band 6 (4.01 GHz), which is nearer
    step = {band: 4.30e9 - 50e6 * band for band in range(16)}
    step[6] = 4.01e9
    expect(cold_start_band(step) == 6, "cold_start_band keeps the nearer neighbour")
    # with band 6 at 3.94 GHz it ends at band 5 (4.05 GHz), nearer than band 6
    step[6] = 3.94e9
    expect(cold_start_band(step) == 5, "cold_start_band keeps the last band")
    # equal distances keep the lower code, whichever of the two was counted last
    step[5], step[6] = 4.025e9, 3.975e9
    expect(cold_start_band(step) == 5, "cold_start_band tie kept in the last band")
    step[6], step[7] = 4.025e9, 3.975e9
    expect(cold_start_band(step) == 6, "cold_start_band tie kept in the neighbour")

    # half-count rounding: 4.020 and 3.980 GHz tie at 322 and 318, 3.990 GHz is 319
    near = {band: 4.30e9 - 40e6 * band for band in range(16)}
    expect(cold_start_band(near) == 7, "cold_start_band on 4.020 and 3.980 GHz")
    near[8] = 3.990e9
    expect(cold_start_band(near) == 8, "cold_start_band on 4.020 and 3.990 GHz")

    for garbled in ({band: 4.0e9 for band in range(15)},
                    {**{band: 4.0e9 for band in range(16)}, 3: float("nan")},
                    {**{band: 4.0e9 for band in range(16)}, 9: -4.0e9},
                    {**{band: 4.0e9 for band in range(16)}, 16: 4.0e9},
                    {**{band: 4.0e9 for band in range(16)}, 2: "4e9"}):
        refused(lambda: cold_start_band(garbled), f"cold_start_band accepted {sorted(garbled)}")

    # pushing with its sign, both supply orders, and rows that do not pair
    slopes = pushing_slopes([(0, 0.45, 1.85, 4.2955e9), (0, 0.45, 1.75, 4.3e9),
                             (8, 0.9, 1.75, 4.0e9), (8, 0.9, 1.85, 4.006e9)])
    expect(abs(slopes[(0, 0.45)] + 45e6) < 1 and abs(slopes[(8, 0.9)] - 60e6) < 1, "pushing_slopes")
    refused(lambda: pushing_slopes([(0, 0.45, 1.75, 4.3e9)]), "pushing_slopes with one supply")
    refused(lambda: pushing_slopes([(0, 0.45, 1.75, 4.3e9), (0, 0.45, 1.75, 4.31e9)]),
            "pushing_slopes with a repeated supply")
    refused(lambda: pushing_slopes([(0, 0.45, 1.75, 4.3e9), (0, 0.45, 1.85, float("nan"))]),
            "pushing_slopes with a missing frequency")
    refused(lambda: pushing_slopes([]), "pushing_slopes without rows")

    # operating point seed: voltages by node, and nodesets without forced or internal nodes
    raw = ("Title: * seed\nPlotname: Operating Point\nFlags: real\nNo. Variables: 6\nNo. Points: 1\n"
           "Variables:\n\t0\tv(vdd)\tvoltage\n\t1\tv(xvco.tg)\tvoltage\n\t2\tv(outp)\tvoltage\n"
           "\t3\tv(m.xvco.xm1.msky130_fd_pr__nfet_01v8#body)\tvoltage\n\t4\ti(vsupply)\tcurrent\n"
           "\t5\tv(vtune_src)\tvoltage\nValues:\n 0\t1.8e+00\n\t6.25e-01\n\t1.2e+00\n\t-1e-3\n"
           "\t-2.5e-02\n\t9.0e-01\n")
    with tempfile.TemporaryDirectory() as scratch:
        path = os.path.join(scratch, "op.raw")
        with open(path, "w") as out:
            out.write(raw)
        found = read_operating_point(path)
        expect(found == {"vdd": 1.8, "xvco.tg": 0.625, "outp": 1.2, "m.xvco.xm1.msky130_fd_pr__nfet_01v8#body": -1e-3,
                         "vtune_src": 0.9}, f"read_operating_point: {found}")
        held = source_nodes("* deck\nVsupply  vdd      0        1.8\nVtune    vtune_src 0  dc 0.9 ac 1\n"
                            "Rtune    vtune_src vtune   4k\n")
        expect(held == {"vdd", "0", "vtune_src"}, f"source_nodes: {held}")
        expect(nodeset_lines(found, held) == [".nodeset v(outp)=1.2", ".nodeset v(xvco.tg)=0.625"],
               f"nodeset_lines: {nodeset_lines(found, held)}")
        refused(lambda: nodeset_lines({"vdd": 1.8}, held), "nodeset_lines with every node held")
        for name, text in (("truncated", raw.rsplit("\n", 3)[0] + "\n"),
                           ("garbled", raw.replace("1.2e+00", "1.2x+00")),
                           ("two points", raw.replace("No. Points: 1", "No. Points: 2")),
                           ("no values", raw.split("Values:")[0]),
                           ("not finite", raw.replace("6.25e-01", "nan")),
                           ("empty", "")):
            with open(path, "w") as out:
                out.write(text)
            refused(lambda: read_operating_point(path), f"read_operating_point accepted a {name} file")
        refused(lambda: read_operating_point(os.path.join(scratch, "absent.raw")),
                "read_operating_point without a file")

        # the header's own last .temp line decides whether a deck is seeded
        for text, temp in ((".include corner.spice\n.temp 27\n.temp -40\n", -40.0), (".TEMP 125\n", 125.0),
                           ("* none\n.include x.spice\n", None)):
            with open(path, "w") as out:
                out.write(text)
            expect(header_temperature(path) == temp, f"header_temperature of {text!r}")
        with open(path, "w") as out:
            out.write(".temp cold\n")
        refused(lambda: header_temperature(path), "header_temperature of a garbled line")

    # temperature names, header and the log check
    expect(temperature_tag(-40.0) == "m40c" and temperature_tag(125) == "125c", "temperature_tag")
    refused(lambda: temperature_tag(27.5), "temperature_tag of 27.5")
    refused(lambda: temperature_tag(float("nan")), "temperature_tag of nan")
    with tempfile.TemporaryDirectory() as scratch:
        corner = os.path.join(scratch, "corner.spice")
        with open(corner, "w") as out:
            out.write(".temp 27\n")
        path = temperature_header(scratch, corner, -40.0)
        expect(open(path).read().splitlines()[-2:] == [f".include {corner}", ".temp -40"], "temperature_header")
        refused(lambda: temperature_header(scratch, os.path.join(scratch, "absent.spice"), 125.0),
                "temperature_header without a header")

        runs = os.path.join(scratch, "runs")
        os.makedirs(os.path.join(runs, "fine"))
        refused(lambda: check_temperature(runs, 125.0), "check_temperature without logs")
        for name in ("a.log", os.path.join("fine", "b.log")):
            with open(os.path.join(runs, name), "w") as out:
                out.write("Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n")
        try:
            check_temperature(runs, 125.0)
        except BenchError as error:
            failures.append(f"check_temperature: {error}")
        refused(lambda: check_temperature(runs, -40.0), "check_temperature at the wrong temperature")
        with open(os.path.join(runs, "fine", "c.log"), "w") as out:
            out.write("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
        refused(lambda: check_temperature(runs, 125.0), "check_temperature with one log at 27 C")

    # analysis temperatures in their order, and none in a log without analyses
    text = ("Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"
            "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n")
    expect(analysis_temperatures(text) == [-40.0, 125.0], "analysis_temperatures")
    expect(analysis_temperatures("no analysis\n") == [], "analysis_temperatures of no analysis")
    try:
        check_analysis_order(text, [-40.0, 125.0])
    except BenchError as error:
        failures.append(f"check_analysis_order: {error}")
    refused(lambda: check_analysis_order(text, [125.0, -40.0]), "check_analysis_order in the wrong order")
    refused(lambda: check_analysis_order(text, [-40.0]), "check_analysis_order with an analysis too many")
    refused(lambda: check_analysis_order("", [27.0]), "check_analysis_order without analyses")

    # mismatch header: switch and seed set once, a header without them refused
    with tempfile.TemporaryDirectory() as scratch:
        corner = os.path.join(scratch, "corner.spice")
        with open(corner, "w") as out:
            out.write("* typical\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n"
                      ".option seed=1 reltol=1e-4\n.temp 27\n")
        lines = open(mismatch_header(scratch, corner, 17)).read().splitlines()
        expect(".param MC_MM_SWITCH=1" in lines and ".param MC_PR_SWITCH=0" in lines
               and ".option seed=17 reltol=1e-4" in lines and ".param MC_MM_SWITCH=0" not in lines,
               "mismatch_header switches the mismatch on with the seed")
        for text in ("* no switch\n.option seed=1\n", "* no seed\n.param MC_MM_SWITCH=0\n",
                     "* twice\n.param MC_MM_SWITCH=0\n.param mc_mm_switch=0\n.option seed=1\n",
                     "* on already\n.param MC_MM_SWITCH=1\n.option seed=1\n"):
            with open(corner, "w") as out:
                out.write(text)
            refused(lambda: mismatch_header(scratch, corner, 3), "mismatch_header accepted " + text.splitlines()[0])
        refused(lambda: mismatch_header(scratch, corner + ".none", 3), "mismatch_header without a header")
        refused(lambda: mismatch_header(scratch, corner, 0), "mismatch_header with seed 0")

    # tap spread: largest shift either side of nominal, sigma about the samples' mean
    nominal = {"vt1": 1.60, "vt2": 1.20, "vt3": 0.80}
    samples = {1: {"vt1": 1.601, "vt2": 1.21, "vt3": 0.788},
               2: {"vt1": 1.603, "vt2": 1.19, "vt3": 0.806},
               3: {"vt1": 1.602, "vt2": 1.20, "vt3": 0.806}}
    spread = tap_spread(nominal, samples)
    expect(abs(spread["vt1"]["largest"] - 0.003) < 1e-9 and abs(spread["vt1"]["sigma"] - 0.001) < 1e-9,
           "tap_spread of vt1")
    expect(abs(spread["vt2"]["largest"] - 0.01) < 1e-9 and abs(spread["vt2"]["sigma"] - 0.01) < 1e-9,
           "tap_spread of vt2")
    expect(abs(spread["vt3"]["largest"] - 0.012) < 1e-9 and abs(spread["vt3"]["sigma"] - math.sqrt(108e-6)) < 1e-9,
           "tap_spread of vt3, largest below nominal")
    reversed_samples = {seed: samples[4 - seed] for seed in samples}
    expect(tap_spread(nominal, reversed_samples) == spread, "tap_spread in the other order")
    refused(lambda: tap_spread(nominal, {1: samples[1]}), "tap_spread of one sample")
    refused(lambda: tap_spread({"vt1": 1.6, "vt2": 1.2}, samples), "tap_spread without a nominal tap")
    refused(lambda: tap_spread(nominal, {**samples, 4: {"vt1": 1.6, "vt2": 1.2}}), "tap_spread with a missing tap")
    refused(lambda: tap_spread(nominal, {**samples, 4: {**samples[1], "vt3": float("nan")}}),
            "tap_spread with a garbled tap")

    # worst sample: a gate that falls loses margin, one that rises gains it
    margins = {"XMvp2": 0.30, "XMvp3": 0.25}
    nominal = {"XMvp2": 1.20, "XMvp3": 0.80}
    samples = {1: {"XMvp2": 1.18, "XMvp3": 0.81}, 2: {"XMvp2": 1.21, "XMvp3": 0.78}}
    margin, seed, device = worst_sample_margin(margins, nominal, samples)
    expect(abs(margin - 0.23) < 1e-9 and seed == 2 and device == "XMvp3", "worst_sample_margin")
    margin, seed, device = worst_sample_margin(margins, nominal, {1: samples[2], 2: samples[1]})
    expect(abs(margin - 0.23) < 1e-9 and seed == 1 and device == "XMvp3", "worst_sample_margin in the other order")
    margin, _, device = worst_sample_margin({"XMvp2": 0.25, "XMvp3": 0.30}, nominal, samples)
    expect(abs(margin - 0.23) < 1e-9 and device == "XMvp2", "worst_sample_margin with the devices swapped")
    margin, _, _ = worst_sample_margin({"XMvp3": 0.25}, nominal, {1: {"XMvp3": 0.85}})
    expect(abs(margin - 0.30) < 1e-9, "worst_sample_margin of a rising gate")
    refused(lambda: worst_sample_margin(margins, nominal, {}), "worst_sample_margin without samples")
    refused(lambda: worst_sample_margin(margins, nominal, {1: {"XMvp2": 1.2}}),
            "worst_sample_margin with a missing gate")
    refused(lambda: worst_sample_margin(margins, nominal, {1: {"XMvp2": 1.2, "XMvp3": float("nan")}}),
            "worst_sample_margin with a garbled gate")

    # least margin of each varactor over the points
    found = device_margins({(0, 0): -0.5, (1, 0): -0.6, (0, 1): -0.7}, {(0, 0): 0.9, (1, 0): -0.9, (0, 1): 0.9},
                           ["XMvp1", "XMvp2"])
    expect(abs(found["XMvp1"] - 0.3) < 1e-9 and abs(found["XMvp2"] - 0.2) < 1e-9 and len(found) == 2,
           "device_margins")
    found = device_margins({(4.0, 8, 0): -0.6, (4.0, 0, 0): -0.5}, {(4.0, 8, 0): 0.9, (4.0, 0, 0): 0.9}, ["XMvp1"])
    expect(abs(found["XMvp1"] - 0.3) < 1e-9, "device_margins in the other order with longer keys")
    refused(lambda: device_margins({(0, 2): -0.5}, {(0, 2): 0.9}, ["XMvp1", "XMvp2"]), "device_margins off the list")
    refused(lambda: device_margins({(0, 0): -0.5}, {(0, 1): 0.9}, ["XMvp1", "XMvp2"]),
            "device_margins with unmatched keys")

    # largest figure over conditions
    expect(largest({"corner": 12.0, "cold": 31.5, "hot": 20.0}) == ("cold", 31.5), "largest")
    expect(largest({"hot": 20.0, "cold": 31.5, "corner": 12.0}) == ("cold", 31.5), "largest in the other order")
    refused(lambda: largest({}), "largest of nothing")
    refused(lambda: largest({"cold": float("nan"), "hot": 1.0}), "largest with a garbled figure")

    # range margin
    margin, fmin, fmax = range_margin([3.80e9, 4.0e9, 4.20e9])
    expect(abs(margin - 100 * 0.1 / 4.1) < 1e-9 and fmin == 3.80e9 and fmax == 4.20e9, "range_margin")
    margin, _, _ = range_margin([4.30e9, 3.85e9])
    expect(abs(margin - 100 * 0.05 / 3.9) < 1e-9, "range_margin with fmin the worse, in the other order")
    margin, _, _ = range_margin([3.95e9, 4.05e9])
    expect(margin < 0, "range_margin of a range inside the limits")
    refused(lambda: range_margin([]), "range_margin of nothing")
    refused(lambda: range_margin([3.8e9, float("nan")]), "range_margin with a garbled frequency")
    refused(lambda: range_margin([3.8e9, "4.2e9"]), "range_margin with a string")

    for text in failures:
        print("FAIL " + text)
    print(f"vco_lib self-test: {len(failures)} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    raise SystemExit(self_test())
