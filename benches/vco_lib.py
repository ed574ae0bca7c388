# ----------------------------------------------------------------------------
# vco_lib.py  --  oscillator testbench decks and measurements
# ----------------------------------------------------------------------------
"""Deck builder and runner for the oscillator testbench.

One deck holds the oscillator, its coil and the bias cell, loaded by
div_quad with its real loads. Every operating point is one transient in a
single ngspice process, so the PDK is parsed once per run.
"""

import os
import re
import subprocess

STDCELLS = "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
STDCELL_NAMES = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkinv_8")
MEAS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "build", "bin", "swarq-meas")

# ============================================================================
# Transient timing
# ============================================================================
# The kick is a 0.2 pC current pulse across the tank. The count window
# starts once the amplitude has settled (0.03 MHz from the final value at
# 4 GHz) and holds about 18 cycles.
T_STEP = 5e-12
T_FROM = 1.5e-9
T_STOP = 6.0e-9


class BenchError(RuntimeError):
    pass


# ============================================================================
# Deck
# ============================================================================
def stdcell_text():
    """The two standard cells the deck uses, cut from the library."""
    keep, out = False, []
    with open(STDCELLS) as library:
        for line in library:
            words = line.split()
            if words[:1] == [".subckt"] and words[1] in STDCELL_NAMES:
                keep = True
            if keep:
                out.append(line.rstrip("\n"))
            if keep and words[:1] == [".ends"]:
                keep = False
                out.append("")
    if sum(1 for line in out if line.startswith(".subckt")) != len(STDCELL_NAMES):
        raise BenchError("standard cells missing from " + STDCELLS)
    return "\n".join(out)


def circuit(header, netlist, stdcells, vdd, lanes="caps"):
    """The testbench circuit, without analyses."""
    lines = f"""* vco testbench
.include {header}
.include {netlist}
.include {stdcells}
.option method=trap klu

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
Xbias    vdd vss en ib_vco ib_dq ib_d2 ib_pb0 ib_pb1 ib_pb2 ib_pb3 ib_cp vb_var bias
Xvco     vdd vss en ib_vco vtune vb_var band0 band1 band2 band3 outp outn vco
Xcoil    outp outn vdd vss coil

* The pump's bias input stands in as a diode of the same kind.
Xcp_diode ib_cp   ib_cp  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up kick, 0.2 pC across the tank
Ikick    outn     outp     PULSE(0 2m 20p 10p 10p 100p 1)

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


def vco_ports_and_devices(netlist):
    """Ports of the vco subcircuit and the terminal nets of its devices."""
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
                    devices.append((words[0], words[1:index]))
    if not devices:
        raise BenchError("no oscillator devices found in " + netlist)
    return ports, devices


def stress_pairs(netlist):
    """Unique net pairs across any two terminals of an oscillator device."""
    ports, devices = vco_ports_and_devices(netlist)

    def top(net):
        if net in ports:
            return "0" if net == "vss" else net
        return "xvco." + net

    pairs = {}
    for name, nets in devices:
        nets = [top(n) for n in nets]
        for i in range(len(nets)):
            for j in range(i + 1, len(nets)):
                a, b = sorted((nets[i], nets[j]))
                if a != b:
                    pairs.setdefault((a, b), name)
    return pairs


def junction_models(netlist):
    """Kit models of the deep n-well junction diodes inside the vco."""
    text = open(netlist).read()
    match = re.search(r"^\.subckt\s+vco\s.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    models = []
    for line in match.group(1).splitlines():
        words = line.split()
        if len(words) > 3 and words[0].lower().startswith("x"):
            if words[3] == "sky130_fd_pr__model__parasitic__diode_pw2dn":
                models.append(f"xvco.{words[0].lower()}:diodeint")
            elif words[3] == "sky130_fd_pr__model__parasitic__diode_ps2dn":
                models.append(f"xvco.{words[0].lower()}:sky130_fd_pr__model__parasitic__diode_ps2dn_diode")
    return models


def voltage(net):
    return "0" if net == "0" else f"v({net})"


# ============================================================================
# Runner
# ============================================================================
def run_ngspice(deck_path, log_path):
    """Run one deck. Its standard output is returned and checked with its errors."""
    error_path = log_path[:-4] + ".err" if log_path.endswith(".log") else log_path + ".err"
    with open(log_path, "w") as log, open(error_path, "w") as errors:
        result = subprocess.run(["ngspice", "-b", os.path.abspath(deck_path)], stdout=log,
                                stderr=errors, cwd=os.path.dirname(os.path.abspath(deck_path)))
    text = open(log_path, errors="replace").read()
    both = text + open(error_path, errors="replace").read()
    if result.returncode != 0:
        raise BenchError(f"ngspice exit {result.returncode}, see {log_path}")
    for bad in ("Timestep too small", "simulation(s) aborted", "doAnalyses:", "no such vector",
                "Error:", "ERROR"):
        if bad in both:
            raise BenchError(f"'{bad}' in {log_path} or {error_path}")
    return text


def check_wave(path, t_stop):
    """The wrdata file exists and reaches the end of the transient."""
    if not os.path.isfile(path):
        raise BenchError("missing " + path)
    last = None
    with open(path) as wave:
        for line in wave:
            if line.strip():
                last = line
    try:
        end = float(last.split()[0])
    except (AttributeError, ValueError, IndexError):
        raise BenchError("garbled " + path)
    if end < t_stop * 0.999:
        raise BenchError(f"{path} ends at {end:.3e} s")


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


def frequency(wave):
    figures = swarq_meas(["freq", "--file", wave, "--signal", "v(outp)", "--minus", "v(outn)",
                          "--level", "0", "--from", f"{T_FROM:g}", "--to", f"{T_STOP:g}"])
    if "frequency_hz" not in figures:
        raise BenchError("no frequency from " + wave)
    return figures["frequency_hz"]


def run_points(run_dir, name, header, netlist, vdd, points, pairs=None, cap_points=(), lanes="caps"):
    """Run every point in one ngspice process and return their results.

    Each point is a dict with band, vtune and optionally vdd and stress. The
    result holds the frequency of every point, the worst stress over the
    points that ask for it, and the vtune capacitance at cap_points.
    """
    run_dir = os.path.abspath(run_dir)
    stdcells = os.path.join(run_dir, "stdcells.spice")
    if not os.path.exists(stdcells):
        with open(stdcells, "w") as out:
            out.write(stdcell_text())
    deck = circuit(os.path.abspath(header), os.path.abspath(netlist), stdcells, vdd, lanes)

    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               "option numdgt=7"]
    # The deep n-well junction models carry a series resistance of 9e-10 ohm
    # per unit area, which leaves the matrix near singular and stops the
    # transient at random steps. Zero removes the internal node and nothing else.
    for model in junction_models(netlist):
        control.append(f"altermod {model} rs = 0")
    waves = []
    for index, point in enumerate(points):
        wave = os.path.join(run_dir, f"{name}_{index:03d}.txt")
        waves.append(wave)
        control += [f"* point {index}: band {point['band']} vtune {point['vtune']:.3f}"
                    f" vdd {point.get('vdd', vdd):.3f}"]
        control += set_point(point, vdd)
        control += [f"tran {T_STEP:g} {T_STOP:g} 0 {T_STEP:g}",
                    f"wrdata {wave} v(outp) v(outn)"]
        if point.get("stress") and pairs:
            for k, (a, b) in enumerate(pairs):
                control += [f"let stress_d = abs({voltage(a)} - {voltage(b)})",
                            f"meas tran stress_{k} max stress_d from={T_FROM:g} to={T_STOP:g}",
                            f"echo \"STRESS {index} {k} $&stress_{k}\""]
        control += ["destroy all"]
    for index, point in enumerate(cap_points):
        control += [f"* vtune capacitance {index}: band {point['band']} vtune {point['vtune']:.3f}"]
        control += set_point(point, vdd)
        control += ["ac lin 1 10meg 10meg",
                    "let vtune_cap = imag(-i(vtune) / v(vtune)) / (2 * 3.14159265 * 1e7)",
                    f"echo \"VTUNECAP {index} $&vtune_cap\"", "destroy all"]
    control += ["quit", ".endc", ".end"]

    deck_path = os.path.join(run_dir, name + ".cir")
    with open(deck_path, "w") as out:
        out.write(deck + "\n" + "\n".join(control) + "\n")
    log = run_ngspice(deck_path, os.path.join(run_dir, name + ".log"))

    result = {"freq": [], "stress": {}, "cap": {}}
    for wave in waves:
        check_wave(wave, T_STOP)
        result["freq"].append(frequency(wave))

    for match in re.finditer(r"^STRESS (\d+) (\d+) (\S+)\s*$", log, re.M):
        index, k, value = int(match.group(1)), int(match.group(2)), match.group(3)
        try:
            result["stress"][(index, k)] = float(value)
        except ValueError:
            raise BenchError(f"stress measure {k} of point {index} failed")
    expected = sum(len(pairs) for p in points if p.get("stress")) if pairs else 0
    if len(result["stress"]) != expected:
        raise BenchError(f"{len(result['stress'])} of {expected} stress measures found")

    for match in re.finditer(r"^VTUNECAP (\d+) (\S+)\s*$", log, re.M):
        try:
            result["cap"][int(match.group(1))] = float(match.group(2))
        except ValueError:
            raise BenchError("vtune capacitance measure failed")
    if len(result["cap"]) != len(cap_points):
        raise BenchError("vtune capacitance measures missing")
    return result
