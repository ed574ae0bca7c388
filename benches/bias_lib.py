# ----------------------------------------------------------------------------
# bias_lib.py  --  bias start-up testbench decks and measurements
# ----------------------------------------------------------------------------
"""Decks and measurements of the bias start-up testbench (raise BenchError)."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
BUFFER = "sky130_fd_sc_hd__buf_2"

# ============================================================================
# Stimuli
# ============================================================================
T_RAMP_SHORT = 1e-6
T_RAMP_LONG  = 20e-6
T_EN         = 3e-6          # en step, 2 us after a 1 us supply ramp
T_EN_EDGE    = 100e-12       # en source edge ahead of the kit buffer
T_CHECK      = 5e-6          # after the end of each stimulus
T_SETTLED    = 15e-6         # after the en step
T_MAX_STEP   = 50e-9
T_TAIL       = 0.1e-6        # recorded past the last reading
T_OFF        = T_EN + T_SETTLED + T_TAIL   # en falls again
T_PARK       = 1e-6          # recorded after en falls
TEMPERATURES = (-40, 125)

# supply steps for the vb_var supply sensitivity, at the corner's own temperature
SUPPLY_STEP   = 0.05                  # either side of vdd
T_POINTS      = (5e-6, 8e-6, 11e-6)   # readings at vdd, vdd - step, vdd + step
T_SUPPLY_EDGE = 10e-9

# divider enable, at the corner's own temperature and both extremes
GATE_TEMPERATURES = ("cold", "hot", "own")
T_GATE_BASE  = 6e-6          # 5 us after the 1 us supply ramp, as T_CHECK
T_GATE_STEP  = 2e-6          # between the two readings
T_GATE_EDGE  = 50e-9         # after the first reading, where en_div falls
T_GATE_MEAN  = 0.5e-6        # each reading is the mean over this span before it
GATED        = ("ib_dq", "ib_d2", "ib_pb0", "ib_pb1", "ib_pb2", "ib_pb3")

FAIL_RATIO   = 0.5
START_LEVEL  = 0.9
PARK_LEVEL   = 0.1           # of the swing from the on value to the parked one

# ============================================================================
# Outputs
# ============================================================================
# Design values, from the bias cell's mirror units (10 uA a unit) and its
# varactor reference. They serve only when a sample's own settled value is
# missing, see reference_values.
DESIGN = {
    "ib_vco": 100e-6,
    "ib_dq":  50e-6,
    "ib_d2":  100e-6,
    "ib_pb0": 50e-6,
    "ib_pb1": 50e-6,
    "ib_pb2": 50e-6,
    "ib_pb3": 50e-6,
    "ib_cp":  20e-6,
    "vb_var": 1.2,
}
CURRENTS = [name for name in DESIGN if name.startswith("ib_")]
OUTPUTS = list(DESIGN)

# Gates of the bias cell that en parks, and the rail each one parks at
GATES = {"pg": "vdd", "ng": "vss", "nc": "vss", "nb": "vss", "vb_var": "vss"}

# The vco is placed whole with its enable low, as at bias start-up, so its
# tail diode loads ib_vco and its tap network loads vb_var. Every other
# consumer is cut down to the devices on its bias input.
WHOLE = {"vco", "coil"}
WHOLE_NETS = {"vss": "0", "vdd": "vdd", "en_vco": "0", "precharge": "0", "vtune": "vtune",
              "band0": "0", "band1": "0", "band2": "0", "band3": "vdd",
              "outp": "outp", "outn": "outn"}


BenchError = spice.BenchError


# ============================================================================
# Netlist reading
# ============================================================================
def logical_lines(text):
    """Lines with continuations joined and comments dropped, lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError("continuation with no line before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def subckt(text, name):
    """Ports and body lines of one subcircuit."""
    ports, body, inside = None, [], False
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif inside and words[0] == ".ends":
            return ports, body
        elif inside:
            body.append(line)
    raise BenchError(f"no subcircuit {name}")


def kit_device(line):
    """(name, nets, model, parameters) of a kit device line, or None."""
    words = line.split()
    if not words[0].startswith("x"):
        return None
    for index, word in enumerate(words[1:], 1):
        if word.startswith("sky130_fd_pr__"):
            return words[0], words[1:index], word, words[index + 1:]
        if "=" in word:
            break
    return None


def device_kind(model):
    if "fet" in model:
        return "mos", 4
    if "__res_" in model:
        return "res", 3
    if "__cap_mim" in model:
        return "cap", 2
    return "other", 0


def bias_consumers(pll_text, bias_ports, read_cell=None):
    """The pll instances on each bias output: {output: [(instance, cell, port)]}, wiring caps."""
    ports, body = subckt(pll_text, "pll")
    bias_line = [line.split() for line in body if line.split()[-1] == "bias"]
    if len(bias_line) != 1:
        raise BenchError(f"{len(bias_line)} bias instances in pll")
    nets = bias_line[0][1:-1]
    if len(nets) != len(bias_ports):
        raise BenchError("the pll bias instance does not match the bias ports")
    by_net = {net: port for net, port in zip(nets, bias_ports) if port in DESIGN}
    missing = [name for name in DESIGN if name not in by_net.values()]
    if missing:
        raise BenchError("bias has no output " + " ".join(missing))

    read_cell = read_cell or cell_text
    consumers = {port: [] for port in by_net.values()}
    wiring = []
    cell_ports = {}
    for line in body:
        words = line.split()
        if words[0].startswith("x") and words[-1] != "bias":
            cell = words[-1]
            for position, net in enumerate(words[1:-1]):
                if net in by_net:
                    if cell not in cell_ports:
                        cell_ports[cell] = subckt(read_cell(cell), cell)[0]
                    if len(cell_ports[cell]) != len(words) - 2:
                        raise BenchError(f"{words[0]} does not match the ports of {cell}")
                    consumers[by_net[net]].append((words[0], cell, cell_ports[cell][position]))
        elif words[0].startswith("c") and len(words) == 4:
            for net in words[1:3]:
                if net in by_net:
                    wiring.append((words[0], by_net[net], words[3]))
    for port, users in consumers.items():
        if not users:
            raise BenchError(f"nothing in pll takes {port}")
    return consumers, wiring


def cell_text(cell):
    path = CELLS / f"{cell}.spice"
    if not path.is_file():
        raise BenchError(f"missing {path}")
    return path.read_text()


def input_devices(text, cell, port, prefix, node):
    """Device lines of one consumer's bias input, renamed for the bench.

    The input net grows through resistors. A device with its gate on that
    net keeps its size, a drain off the net goes to vdd, where the mirror's
    own load would hold it in saturation, so the gate sees the same
    capacitance. Sources and bodies must be on a rail."""
    _, body = subckt(text, cell)
    devices = []
    for line in body:
        device = kit_device(line)
        if device:
            devices.append(device)
    cluster = {port}
    grown = True
    while grown:
        grown = False
        for name, nets, model, _ in devices:
            if device_kind(model)[0] == "res" and len(nets) == 3:
                ends = set(nets[:2]) - {"vss", "vdd"}
                if ends & cluster and not ends <= cluster:
                    cluster |= ends
                    grown = True

    def rename(net, drain=False):
        if net == port:
            return node
        if net in cluster:
            return f"{prefix}_{net}"
        if net == "vss":
            return "0"
        if net == "vdd" or drain:
            return "vdd"
        raise BenchError(f"{cell}: {net} on a device of {port} is not a rail")

    lines = []
    for name, nets, model, parameters in devices:
        kind, count = device_kind(model)
        if not set(nets) & cluster:
            continue
        if kind == "other" or len(nets) != count:
            raise BenchError(f"{cell}: {name} on {port} is not a kit MOSFET, resistor or MIM")
        if kind == "mos":
            drain, gate, source, bulk = nets
            if gate not in cluster:
                raise BenchError(f"{cell}: {name} has its drain or source on {port} but not its gate")
            mapped = [rename(drain, drain=True), rename(gate), rename(source), rename(bulk)]
        else:
            mapped = [rename(net) for net in nets]
        lines.append(" ".join([f"x{prefix}_{name[1:]}"] + mapped + [model] + parameters))
    if not any(line.split()[2] == node or line.split()[1] == node for line in lines):
        raise BenchError(f"{cell}: no device on {port}")
    return lines


def kit_buffer(folder):
    """The kit buffer that drives en, copied into the run folder."""
    path = Path(folder) / "kit_buffer.spice"
    path.write_text(spice.kit_cells((BUFFER,)))
    return path


# ============================================================================
# Deck
# ============================================================================
STIMULI = ("ramp_1us", "ramp_20us", "en_step")
GATE_NETS = ("en_div",)


def stimulus(name, vdd):
    """(supply PWL, en source PWL, stimulus end, run length)."""
    if name == "ramp_1us":
        supply = [(0, 0), (T_RAMP_SHORT, vdd)]
        return supply, supply, T_RAMP_SHORT, T_RAMP_SHORT + T_CHECK + T_TAIL
    if name == "ramp_20us":
        supply = [(0, 0), (T_RAMP_LONG, vdd)]
        return supply, supply, T_RAMP_LONG, T_RAMP_LONG + T_CHECK + T_TAIL
    if name == "en_step":
        supply = [(0, 0), (T_RAMP_SHORT, vdd)]
        enable = [(0, 0), (T_EN, 0), (T_EN + T_EN_EDGE, vdd),
                  (T_OFF, vdd), (T_OFF + T_EN_EDGE, 0)]
        return supply, enable, T_EN, T_OFF + T_PARK
    if name == "gating":
        supply = [(0, 0), (T_RAMP_SHORT, vdd)]
        return supply, supply, T_GATE_BASE, gate_times()[-1] + T_TAIL
    if name == "points":
        supply = [(0, 0), (T_RAMP_SHORT, vdd), (T_POINTS[0], vdd),
                  (T_POINTS[0] + T_SUPPLY_EDGE, vdd - SUPPLY_STEP), (T_POINTS[1], vdd - SUPPLY_STEP),
                  (T_POINTS[1] + T_SUPPLY_EDGE, vdd + SUPPLY_STEP)]
        enable = [(0, 0), (T_RAMP_SHORT, vdd)]
        return supply, enable, T_POINTS[0], T_POINTS[2] + T_TAIL
    raise BenchError(f"no stimulus {name}")


def gate_times():
    """Readings with en_div high and with en_div low."""
    return [T_GATE_BASE + k * T_GATE_STEP for k in range(2)]


def gate_lines(name, vdd):
    """PWL points of en_div for one stimulus.

    en_div follows en, except in the gating run, where it falls after the
    first reading."""
    supply, enable, _, _ = stimulus(name, vdd)
    if name != "gating":
        return {"en_div": enable}
    fall = gate_times()[0] + T_GATE_EDGE
    return {"en_div": enable + [(fall, vdd), (fall + T_EN_EDGE, 0)]}


def pwl(points):
    return " ".join(f"{t:g} {v:g}" for t, v in points)


def circuit(header, netlist, buffer, vdd):
    bias_ports = subckt(Path(netlist).read_text(), "bias")[0]
    pll_text = cell_text("pll")
    consumers, wiring = bias_consumers(pll_text, bias_ports)
    _, pll_body = subckt(pll_text, "pll")

    missing = [port for port in ("en",) + GATE_NETS if port not in bias_ports]
    if missing:
        raise BenchError("bias has no port " + " ".join(missing))

    supply, enable, _, _ = stimulus(STIMULI[0], vdd)
    gates = gate_lines(STIMULI[0], vdd)
    lines = ["* bias start-up testbench",
             f".include {os.path.abspath(header)}",
             f".include {os.path.abspath(netlist)}",
             f".include {os.path.abspath(buffer)}",
             "",
             "* supply, and en through a kit buffer",
             f"Vvdd     vdd      0        pwl({pwl(supply)})",
             f"Ven      en_src   0        pwl({pwl(enable)})",
             f"Xbuf_en  en_src   0 0 vdd vdd en {BUFFER}",
             "",
             "* divider enable through a kit buffer"]
    for net in GATE_NETS:
        lines += [f"V{net:<7} {net}_src 0 pwl({pwl(gates[net])})",
                  f"Xbuf_{net} {net}_src 0 0 vdd vdd {net} {BUFFER}"]
    lines += ["",
              "Xbias    " + " ".join({"vdd": "vdd", "vss": "0"}.get(p, p) for p in bias_ports)
              + " bias",
             "",
             "* a zero-volt source on each current output measures it"]
    for name in CURRENTS:
        lines.append(f"Vam_{name:<8} {name:<8} ld_{name:<8} 0")
    lines += ["", "* wiring of pll"]
    for element, net, value in wiring:
        lines.append(f"{element} {net} 0 {value}")

    lines += ["", "* consumers"]
    whole = []
    for output in OUTPUTS:
        node = f"ld_{output}" if output in CURRENTS else output
        for instance, cell, port in consumers[output]:
            if cell in WHOLE:
                whole.append(instance)
                continue
            lines.append(f"* {instance} ({cell}) on {output}")
            lines += input_devices(cell_text(cell), cell, port, f"ld{instance[1:]}", node)
    for line in pll_body:
        words = line.split()
        if words[-1] in WHOLE and (words[0] in whole or words[-1] != "vco"):
            nets = []
            for net in words[1:-1]:
                if net in DESIGN:
                    nets.append(f"ld_{net}" if net in CURRENTS else net)
                elif net in WHOLE_NETS:
                    nets.append(WHOLE_NETS[net])
                else:
                    raise BenchError(f"no bench net for {net} of {words[0]}")
            lines.append(" ".join([words[0]] + nets + [words[-1]]))
    if not whole:
        raise BenchError("no vco on the bias outputs")
    # vtune is held at mid-supply, as the pump presets it, by kit resistors
    lines += ["XRvt1    vdd vtune 0 sky130_fd_pr__res_high_po w=0.35 l=100",
              "XRvt2    vtune 0 0 sky130_fd_pr__res_high_po w=0.35 l=100", ""]
    return "\n".join(lines)


def control(netlist, vdd, corner_temp, wave_prefix):
    """Every stimulus at every temperature, then the corner's operating point."""
    saves = (["v(vdd)", "v(en)", "v(vb_var)"] + [f"i(vam_{name})" for name in CURRENTS]
             + [f"v(xbias.{gate})" for gate in GATES if gate != "vb_var"])
    lines = [".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames",
             "option numdgt=7 method=gear"]
    lines += ["save " + " ".join(saves)]

    def run(name, wave):
        supply, enable, _, length = stimulus(name, vdd)
        gates = gate_lines(name, vdd)
        return ([f"alter @vvdd[pwl] = [ {pwl(supply)} ]",
                 f"alter @ven[pwl] = [ {pwl(enable)} ]"]
                + [f"alter @v{net}[pwl] = [ {pwl(gates[net])} ]" for net in GATE_NETS]
                + [f"tran 1n {length:g} 0 {T_MAX_STEP:g}",
                   f"wrdata {wave} " + " ".join(saves),
                   "destroy all"])

    for temp, label in zip(TEMPERATURES, GATE_TEMPERATURES):
        lines.append(f"option temp={temp}")
        for name in STIMULI:
            lines += run(name, f"{wave_prefix}_{name}_{temp}.txt")
        lines += run("gating", f"{wave_prefix}_gating_{label}.txt")
    # The supply points come from one transient with supply steps, because an
    # op from scratch can take minutes to find the started state, or not.
    lines += [f"option temp={corner_temp}"]
    lines += run("points", f"{wave_prefix}_points.txt")
    lines += run("gating", f"{wave_prefix}_gating_{GATE_TEMPERATURES[-1]}.txt")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run_ngspice(deck, log):
    """Run one deck; its standard output is returned and checked with its errors."""
    return spice.run(deck, log)


# ============================================================================
# Measurements
# ============================================================================
def read_wave(path, t_stop, gates=False):
    """Time and every output of one run, named as the outputs; it must reach t_stop.

    With gates, the bias cell's own gates are read too."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing {path}")
    with open(path) as wave:
        heading = wave.readline().split()
        columns = {"time": "time", "vb_var": "v(vb_var)"}
        for name in CURRENTS:
            columns[name] = f"i(vam_{name})"
        for gate in GATES:
            if gate != "vb_var" and gates:
                columns[gate] = f"v(xbias.{gate})"
        index = {}
        for name, vector in columns.items():
            found = [k for k, word in enumerate(heading) if word.lower() in (vector, f"vam_{name}#branch")]
            if len(found) != 1:
                raise BenchError(f"{path} has no column {vector}")
            index[name] = found[0]
        data = {name: [] for name in columns}
        for count, line in enumerate(wave, 2):
            words = line.split()
            if not words:
                continue
            try:
                values = {name: float(words[k]) for name, k in index.items()}
            except (ValueError, IndexError):
                raise BenchError(f"{path}:{count}: garbled line")
            if not all(math.isfinite(value) for value in values.values()):
                raise BenchError(f"{path}:{count}: value not finite")
            for name, value in values.items():
                data[name].append(value)
    times = data["time"]
    if len(times) < 2:
        raise BenchError(f"{path} holds no waveform")
    if any(b < a for a, b in zip(times, times[1:])):
        raise BenchError(f"{path}: time runs backwards")
    if times[-1] < t_stop * (1 - 1e-6):
        raise BenchError(f"{path} ends at {times[-1]:.4g} s, before {t_stop:.4g} s")
    return data


def value_at(times, values, t):
    """Linear interpolation; t must lie within the record."""
    if not times or t < times[0] or t > times[-1]:
        raise BenchError(f"{t:.4g} s is outside the record")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= t:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span <= 0:
        return values[low]
    return values[low] + (values[high] - values[low]) * (t - times[low]) / span


def reference_values(settled):
    """Each output's reference: its settled value, or its design value if that never came up.

    The settled value is the sample's own value long after the en step at the
    same temperature. Where it is below half the design value, the en step
    itself never started the bias, and every run at that temperature is
    judged against the design value instead."""
    reference = {}
    for name in OUTPUTS:
        if name not in settled:
            raise BenchError(f"no settled value of {name}")
        value = settled[name]
        reference[name] = value if value >= FAIL_RATIO * DESIGN[name] else DESIGN[name]
    return reference


def judge(wave, t_check, reference):
    """(failed, ratios) of one run: every output at t_check against its reference."""
    ratios = {}
    for name in OUTPUTS:
        if reference.get(name, 0) <= 0:
            raise BenchError(f"no positive reference for {name}")
        ratios[name] = value_at(wave["time"], wave[name], t_check) / reference[name]
    failed = any(ratio < FAIL_RATIO for ratio in ratios.values())
    return failed, ratios


def start_time(wave, name, t_from, t_to, target):
    """Time from t_from until the output last rises to START_LEVEL of its target, within t_to."""
    times, values = wave["time"], wave[name]
    if not times or t_from < times[0] or t_to > times[-1] or t_to <= t_from:
        raise BenchError(f"window {t_from:.4g} to {t_to:.4g} s is outside the record")
    level = START_LEVEL * target
    if value_at(times, values, t_to) < level:
        return t_to - t_from
    last = t_from
    previous_t, previous_v = t_from, value_at(times, values, t_from)
    for t, v in zip(times, values):
        if t <= t_from:
            continue
        if t > t_to:
            break
        if previous_v < level <= v:
            last = previous_t + (level - previous_v) * (t - previous_t) / (v - previous_v)
        previous_t, previous_v = t, v
    return last - t_from


def supply_points(wave):
    """Outputs at vdd, vdd - SUPPLY_STEP and vdd + SUPPLY_STEP, and the vb_var sensitivity in V/V."""
    points = [{name: value_at(wave["time"], wave[name], t) for name in OUTPUTS} for t in T_POINTS]
    sensitivity = (points[2]["vb_var"] - points[1]["vb_var"]) / (2 * SUPPLY_STEP)
    return points, sensitivity


def mean_between(times, values, start, stop):
    """Mean of a record from start to stop, by the trapezoid rule over its points."""
    if stop <= start:
        raise BenchError(f"empty span {start:.4g} to {stop:.4g} s")
    points = [(start, value_at(times, values, start))]
    points += [(t, v) for t, v in zip(times, values) if start < t < stop]
    points.append((stop, value_at(times, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def gate_readings(wave):
    """Every output at the two readings of the gating run: base and gated.

    Each reading is a mean, because the trapezoid rule rings from point to
    point after an edge."""
    labels = ("base", "gated")
    return {label: {name: mean_between(wave["time"], wave[name], t - T_GATE_MEAN, t) for name in OUTPUTS}
            for label, t in zip(labels, gate_times())}


def gate_figures(readings):
    """The largest gated current and the largest move of any output that
    must hold with en_div low."""
    if set(readings) != {"base", "gated"}:
        raise BenchError(f"gating readings {sorted(readings)}, base and gated expected")
    base = readings["base"]
    for name in OUTPUTS:
        if not base[name] > 0:
            raise BenchError(f"{name} is {base[name]:.3g} with en_div high")
    gated = max(abs(readings["gated"][name]) for name in GATED)
    moved = max(abs(readings["gated"][name] / base[name] - 1) for name in OUTPUTS if name not in GATED)
    return {"gated": gated, "moved": moved}


def park_time(wave, t_off, rail):
    """Time after t_off until every gate stays within PARK_LEVEL of its parked value.

    A gate's parked value is the rail it parks at and its swing runs from its
    value at t_off to that rail. A gate that is still out at the end of the
    record fails."""
    times = wave["time"]
    if t_off < times[0] or t_off >= times[-1]:
        raise BenchError(f"en falls at {t_off:.4g} s, outside the record")
    latest = 0.0
    for gate, parked in GATES.items():
        if gate not in wave:
            raise BenchError(f"no record of {gate}")
        target = rail if parked == "vdd" else 0.0
        values = wave[gate]
        swing = abs(value_at(times, values, t_off) - target)
        if swing < 0.1:
            raise BenchError(f"{gate} was not on before en fell ({swing:.3g} V from its parked value)")
        band = PARK_LEVEL * swing
        if abs(values[-1] - target) > band:
            raise BenchError(f"{gate} is not parked {times[-1] - t_off:.3g} s after en fell")
        last = t_off
        previous_t, previous_v = t_off, value_at(times, values, t_off)
        for t, v in zip(times, values):
            if t <= t_off:
                continue
            if abs(previous_v - target) > band >= abs(v - target):
                last = previous_t + (t - previous_t) * (abs(previous_v - target) - band) / (
                    abs(previous_v - target) - abs(v - target))
            previous_t, previous_v = t, v
        latest = max(latest, last - t_off)
    return latest


def peak_ratio(wave, name, t_to, target):
    """Largest value of an output up to t_to against its target."""
    values = [v for t, v in zip(wave["time"], wave[name]) if t <= t_to]
    if not values:
        raise BenchError(f"no record of {name} before {t_to:.4g} s")
    return max(values) / target


# ============================================================================
# Self-test
# ============================================================================
def _expect_error(function, *args):
    try:
        function(*args)
    except BenchError:
        return
    raise AssertionError(f"{function.__name__} did not fail")


def _wave(folder, name, rows, heading=None):
    path = Path(folder) / name
    heading = heading or (["time", "v(vdd)", "v(en)", "v(vb_var)"]
                          + [f"i(vam_{output})" for output in CURRENTS])
    with open(path, "w") as out:
        out.write(" ".join(heading) + "\n")
        for row in rows:
            out.write(" ".join(f"{value:.6e}" if isinstance(value, float) else str(value)
                               for value in row) + "\n")
    return path


def self_test(folder):
    """Known answers of the failure decision, the start time and the readers."""
    os.makedirs(folder, exist_ok=True)

    # an exponential start with a 1 us time constant from t = 1 us
    times = [k * 0.05e-6 for k in range(201)]
    rise = [0.0 if t < 1e-6 else 1 - math.exp(-(t - 1e-6) / 1e-6) for t in times]
    rows = [[t, 1.8, 1.8, 1.2 * r] + [DESIGN[n] * r for n in CURRENTS] for t, r in zip(times, rise)]
    path = _wave(folder, "rise.txt", rows)
    wave = read_wave(path, 10e-6)
    assert abs(value_at(wave["time"], wave["ib_dq"], 2e-6) - 50e-6 * (1 - math.exp(-1))) < 0.3e-6
    assert abs(start_time(wave, "vb_var", 1e-6, 10e-6, 1.2) - 1e-6 * math.log(10)) < 0.02e-6
    assert abs(start_time(wave, "ib_cp", 0.0, 10e-6, 20e-6) - (1e-6 + 1e-6 * math.log(10))) < 0.02e-6
    assert start_time(wave, "ib_cp", 1e-6, 2e-6, 20e-6) == 1e-6
    assert abs(peak_ratio(wave, "ib_vco", 10e-6, 50e-6) - 2 * (1 - math.exp(-9))) < 1e-3

    # half the settled value is the boundary, both ways, on any one output
    settled = dict(DESIGN)
    reference = reference_values(settled)
    failed, ratios = judge(wave, 1e-6 + 1e-6 * math.log(2) + 0.02e-6, reference)
    assert not failed and min(ratios.values()) > 0.5
    failed, ratios = judge(wave, 1e-6 + 1e-6 * math.log(2) - 0.02e-6, reference)
    assert failed and max(ratios.values()) < 0.5
    raised = dict(settled, ib_pb2=1.6 * DESIGN["ib_pb2"])
    failed, ratios = judge(wave, 4e-6, reference_values(raised))
    assert not failed
    failed, ratios = judge(wave, 2e-6, reference_values(raised))
    assert failed and min(ratios, key=ratios.get) == "ib_pb2", ratios
    assert abs(ratios["ib_pb2"] - (1 - math.exp(-1)) / 1.6) < 0.01

    # one output stuck low fails the run whichever it is
    for stuck in ("vb_var", "ib_cp"):
        column = 3 if stuck == "vb_var" else 4 + CURRENTS.index(stuck)
        low = [row[:column] + [row[column] * 0.3] + row[column + 1:] for row in rows]
        failed, ratios = judge(read_wave(_wave(folder, "low.txt", low), 10e-6), 9e-6, reference)
        assert failed and min(ratios, key=ratios.get) == stuck, (stuck, ratios)

    # a current read with the wrong sign never passes
    flipped = [row[:4] + [-value for value in row[4:]] for row in rows]
    wave_flipped = read_wave(_wave(folder, "flipped.txt", flipped), 10e-6)
    settled_flipped = {n: value_at(wave_flipped["time"], wave_flipped[n], 10e-6) for n in OUTPUTS}
    failed, ratios = judge(wave_flipped, 9e-6, reference_values(settled_flipped))
    assert failed and ratios["ib_vco"] < 0 and ratios["vb_var"] > 0.99, ratios

    # a settled value that never came up gives way to the design value
    dead = dict(settled, ib_dq=1e-9)
    assert reference_values(dead)["ib_dq"] == DESIGN["ib_dq"]
    assert reference_values(dict(settled, ib_dq=0.6 * DESIGN["ib_dq"]))["ib_dq"] == 0.6 * DESIGN["ib_dq"]
    _expect_error(reference_values, {n: v for n, v in settled.items() if n != "ib_cp"})
    _expect_error(judge, wave, 2e-6, dict(reference, ib_cp=0.0))
    _expect_error(judge, wave, 11e-6, reference)

    # missing, short and garbled records fail
    _expect_error(read_wave, Path(folder) / "absent.txt", 1e-6)
    _expect_error(read_wave, path, 20e-6)
    heading = ["time", "v(vb_var)"] + [f"i(vam_{n})" for n in CURRENTS if n != "ib_d2"]
    _expect_error(read_wave, _wave(folder, "column.txt", [r[:3] + r[4:] for r in rows], heading), 1e-6)
    garbled = [list(row) for row in rows]
    garbled[50][5] = "nan"
    _expect_error(read_wave, _wave(folder, "nan.txt", garbled), 1e-6)
    garbled[50][5] = "1.0e-"
    _expect_error(read_wave, _wave(folder, "text.txt", garbled), 1e-6)
    _expect_error(read_wave, _wave(folder, "empty.txt", []), 1e-6)

    # supply points: 2 mV over 0.1 V is 0.02 V/V, and a falling vb_var is negative
    steps = [0.0, 1e-6, T_POINTS[0], T_POINTS[0] + T_SUPPLY_EDGE, T_POINTS[1],
             T_POINTS[1] + T_SUPPLY_EDGE, T_POINTS[2] + T_TAIL]
    levels = [0.0, 1.2, 1.2, 1.199, 1.199, 1.201, 1.201]
    supply = [[s, 1.8, 1.8, v] + [DESIGN[n] * v / 1.2 for n in CURRENTS] for s, v in zip(steps, levels)]
    points, sensitivity = supply_points(read_wave(_wave(folder, "points.txt", supply), T_POINTS[2]))
    assert abs(sensitivity - 0.02) < 1e-9 and abs(points[0]["ib_cp"] - 20e-6) < 1e-12, sensitivity
    falling = [row[:3] + [2.4 - row[3]] + row[4:] if row[0] > 1e-6 else row for row in supply]
    assert abs(supply_points(read_wave(_wave(folder, "falling.txt", falling), T_POINTS[2]))[1] + 0.02) < 1e-9
    _expect_error(read_wave, _wave(folder, "short.txt", supply[:-1]), T_POINTS[2])

    # parking: each gate falls with a 20 ns time constant from 1 us, pg rises
    # to vdd, and the 10 % point is 20 ns * ln(10) after en falls
    heading = (["time", "v(vb_var)"] + [f"i(vam_{n})" for n in CURRENTS]
               + [f"v(xbias.{g})" for g in GATES if g != "vb_var"])
    on = {"vb_var": 1.2, "pg": 0.9, "ng": 0.5, "nc": 0.7, "nb": 0.75}

    def parking(slow_gate=None, stuck_gate=None):
        rows = []
        for k in range(301):
            t = k * 5e-9
            decay = 1.0 if t < 1e-6 else math.exp(-(t - 1e-6) / 20e-9)
            row = {}
            for gate, value in on.items():
                tau = 40e-9 if gate == slow_gate else 20e-9
                fall = 1.0 if t < 1e-6 else math.exp(-(t - 1e-6) / tau)
                if gate == stuck_gate:
                    fall = 1.0 if t < 1e-6 else 0.5
                row[gate] = 1.8 - (1.8 - value) * fall if gate == "pg" else value * fall
            rows.append([t, row["vb_var"]] + [DESIGN[n] * decay for n in CURRENTS]
                        + [row[g] for g in GATES if g != "vb_var"])
        return read_wave(_wave(folder, "park.txt", rows, heading), 1.5e-6, gates=True)

    assert abs(park_time(parking(), 1e-6, 1.8) - 20e-9 * math.log(10)) < 2e-9
    for gate in ("pg", "nb", "vb_var"):
        assert abs(park_time(parking(slow_gate=gate), 1e-6, 1.8) - 40e-9 * math.log(10)) < 2e-9, gate
    _expect_error(park_time, parking(stuck_gate="ng"), 1e-6, 1.8)
    _expect_error(park_time, parking(stuck_gate="pg"), 1e-6, 1.8)
    _expect_error(park_time, parking(), 2e-6, 1.8)
    _expect_error(park_time, parking(), 0.5e-6, 0.9)
    _expect_error(park_time, read_wave(_wave(folder, "rise_gates.txt", rows), 10e-6), 1e-6, 1.8)
    _expect_error(read_wave, _wave(folder, "no_gates.txt", rows), 10e-6, True)

    # means: an alternating record averages to its middle, a ramp to its midpoint
    ringing = [1e-6 * k for k in range(11)]
    assert abs(mean_between(ringing, [10 + (-1) ** k for k in range(11)], 1e-6, 9e-6) - 10) < 1e-9
    assert abs(mean_between(ringing, [2.0 * k for k in range(11)], 2.5e-6, 4.5e-6) - 7.0) < 1e-9
    _expect_error(mean_between, ringing, [0.0] * 11, 3e-6, 3e-6)
    _expect_error(mean_between, ringing, [0.0] * 11, 9e-6, 11e-6)

    # gating figures: the largest gated current, the largest move either way
    def readings(gated=0.0, moved=1.0):
        base = dict(DESIGN)
        return {"base": base,
                "gated": dict(base, ib_vco=moved * base["ib_vco"], **{name: gated for name in GATED})}

    exact = gate_figures(readings())
    assert exact["gated"] == 0 and exact["moved"] < 1e-12, exact
    assert abs(gate_figures(readings(gated=-2e-6))["gated"] - 2e-6) < 1e-15
    assert abs(gate_figures(readings(gated=3e-9))["gated"] - 3e-9) < 1e-18
    assert abs(gate_figures(readings(moved=0.97))["moved"] - 0.03) < 1e-9
    assert abs(gate_figures(readings(moved=1.05))["moved"] - 0.05) < 1e-9
    dropped = readings()
    dropped["gated"]["ib_cp"] = 0.0
    assert abs(gate_figures(dropped)["moved"] - 1.0) < 1e-9
    dead = readings()
    dead["base"] = dict(dead["base"], ib_cp=0.0)
    _expect_error(gate_figures, dead)
    _expect_error(gate_figures, {"base": dict(DESIGN)})

    # the gating run's en_div: high at the first reading, low at the second
    lines = gate_lines("gating", 1.8)
    base_t, gated_t = gate_times()

    def level(points, t):
        if t >= points[-1][0]:
            return points[-1][1]
        return value_at([p[0] for p in points], [p[1] for p in points], t)

    for t_read, expect in ((base_t, 1.8), (gated_t, 0)):
        for span in (0, T_GATE_MEAN):
            assert level(lines["en_div"], t_read - span) == expect, (t_read, span)
    assert gate_lines("en_step", 1.8)["en_div"] == stimulus("en_step", 1.8)[1]

    # the consumers' input devices
    cell = """.subckt load vdd vss ib x
xmd   ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2
xr    ib t  vss     sky130_fd_pr__res_high_po w=0.35 l=10
xc    t  vss        sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xmt   y  t  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ m=36
xmo   x  y  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends load
"""
    lines = input_devices(cell, "load", "ib", "ldq", "ld_ib_dq")
    assert len(lines) == 4, lines
    assert lines[0].split()[:5] == ["xldq_md", "ld_ib_dq", "ld_ib_dq", "0", "0"], lines
    assert lines[3].split()[:5] == ["xldq_mt", "vdd", "ldq_t", "0", "0"] and lines[3].endswith("m=36")
    _expect_error(input_devices, cell.replace("xmd   ib ib", "xmd   ib en"), "load", "ib", "ldq", "n")
    _expect_error(input_devices, cell.replace("xmt   y  t  vss", "xmt   y  t  s"), "load", "ib", "ldq", "n")
    _expect_error(input_devices, cell, "load", "absent", "ldq", "n")
    _expect_error(input_devices, cell, "other", "ib", "ldq", "n")

    pll = """.subckt pll vdd vss en
xbias vdd vss en a b c d e f g h vb bias
xq vdd vss b p q div_quad
xm1 vdd vss c p q o div_cml2
xm2 vdd vss c r s o2 div_cml2
xu vdd vss a vb x div_two
xp0 vdd vss d e f g h div_four
cw_b b vss 20f
.ends pll
"""
    ports = ["vdd", "vss", "en"] + OUTPUTS
    cells = {"div_quad": ".subckt div_quad vdd vss ib_dq clkp clkn\n.ends\n",
             "div_cml2": ".subckt div_cml2 vdd vss ib_d2 clkp clkn out\n.ends\n",
             "div_two": ".subckt div_two vdd vss ib_vco vb_var out\n.ends\n",
             "div_four": ".subckt div_four vdd vss i0 i1 i2 i3 i4\n.ends\n"}

    def read(name):
        if name not in cells:
            raise BenchError(f"no cell {name}")
        return cells[name]

    consumers, wiring = bias_consumers(pll, ports, read)
    assert consumers["ib_dq"] == [("xq", "div_quad", "ib_dq")], consumers
    assert consumers["ib_d2"] == [("xm1", "div_cml2", "ib_d2"), ("xm2", "div_cml2", "ib_d2")]
    assert consumers["vb_var"] == [("xu", "div_two", "vb_var")]
    assert consumers["ib_cp"] == [("xp0", "div_four", "i4")]
    assert wiring == [("cw_b", "ib_dq", "20f")]
    _expect_error(bias_consumers, pll.replace("xq vdd vss b", "xq vdd vss z"), ports, read)
    _expect_error(bias_consumers, pll.replace("xm1 vdd vss c p q o", "xm1 vdd vss c p q"), ports, read)
    _expect_error(bias_consumers, pll, ports[:-1], read)
    _expect_error(bias_consumers, pll.replace("div_cml2\nxm2", "div_six\nxm2"), ports, read)

if __name__ == "__main__":
    self_test(sys.argv[1] if len(sys.argv) > 1 else str(ROOT / "build" / "bias_selftest"))
    print("bias_lib self-test passed")
