# ----------------------------------------------------------------------------
# startup_lib.py  --  tap start-up decks and count-window errors
# ----------------------------------------------------------------------------
"""Runner and measurements of the start-up testbench."""

import math
import os
import re
import sys

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice    # noqa: E402
import vco_lib  # noqa: E402

HERE      = os.path.dirname(os.path.abspath(__file__))
TAPS_DECK = os.path.join(HERE, "startup_taps.sp")
OSC_DECK  = os.path.join(HERE, "startup_osc.sp")
BUFFER    = "sky130_fd_sc_hd__buf_2"

BenchError = spice.BenchError

# ============================================================================
# Sequencer timing
# ============================================================================
# From an Icarus trace of rtl/pll_ctrl.sv with fbc at 62.5 MHz: en_vco rises
# BIAS_CYCLES clk cycles after en_bias, precharge is high for the 20 cycles of PRESET,
# and the rising counter's enable, two fbc flops behind window_en, is high
# from 451 ns to 3,011 ns after en_vco. The handshake returned 5 cycles after
# each window, so the next window opens 174 cycles (2.784 us) later.
CLK          = 16e-9
T_BIAS       = 100e-9                  # en_bias rises in the deck
BIAS_CYCLES  = 96                      # pll_ctrl's BIAS state, checked by the self-test
PRESET_CYCLES = 20                     # pll_ctrl's OSC_START_CYCLES
T_VCO        = T_BIAS + BIAS_CYCLES * CLK     # en_vco and precharge
T_RELEASE    = T_VCO + PRESET_CYCLES * CLK    # precharge falls
WINDOW_OPEN  = 451e-9                  # first window, after en_vco
WINDOW_SPAN  = 160 * CLK
WINDOW_PITCH = 174 * CLK
WINDOWS      = 5
T_RECORD     = WINDOW_OPEN + (WINDOWS - 1) * WINDOW_PITCH + WINDOW_SPAN
T_STOP       = T_VCO + T_RECORD + 0.1e-6
T_MAX_STEP   = 4e-9

NETS      = ("vt1", "vt2", "vt3", "vb_var")
COLUMNS   = ("v(xvco.vt1)", "v(xvco.vt2)", "v(xvco.vt3)", "v(vb_var)")
OSC_KEYS  = ("vt1", "vt2", "vt3", "vb")
OSC_POINTS = 6
REST_LIMIT = 0.01            # largest |outp - outn| of a tank at rest, V
NUDGE      = 0.02            # step of each forced net for the pulls, V


def windows():
    """(opening, closing) of every count window, s after en_vco."""
    return [(WINDOW_OPEN + k * WINDOW_PITCH, WINDOW_OPEN + k * WINDOW_PITCH + WINDOW_SPAN)
            for k in range(WINDOWS)]


# ============================================================================
# Decks
# ============================================================================
def prepare(folder, template, values, header, netlist):
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "kit_cells.spice"), "w") as out:
        out.write(spice.kit_cells((BUFFER,)))
    return spice.write_deck(template, folder, values, header, netlist)


def drop_points(text, count):
    """The oscillator deck without the transients of points count and above."""
    for k in range(count, OSC_POINTS):
        block = re.compile(rf"^\* point {k}\n(?:(?!\* point |quit\n).*\n)*?destroy all\n", re.M)
        text, found = block.subn("", text)
        if found != 1:
            raise BenchError(f"the oscillator deck has {found} blocks for point {k}")
    return text


def parse_settled(log):
    """Settled vt1, vt2, vt3 and vb_var from the SETTLED line."""
    found = vco_lib.read_echo(log, "SETTLED", 1, keys=1, fields=len(NETS))
    return dict(zip(NETS, found[0]))


def parse_rest(log):
    """Largest |outp - outn| of the taps' run, which must show a tank at rest."""
    swing = vco_lib.read_echo(log, "REST", 1, keys=1)[0]
    if not swing < REST_LIMIT:
        raise BenchError(f"the tank did not stay at rest ({swing:.3g} V across it)")
    return swing


def run_taps(folder, header, netlist, vdd):
    """The taps' transient from en_bias with the tank at rest.

    Returns times (s after en_vco), one list of volts for each of NETS, the
    settled values and the largest swing across the tank.
    """
    values = {"vdd": vdd, "t_bias": T_BIAS, "t_vco": T_VCO, "t_release": T_RELEASE,
              "t_stop": T_STOP, "t_max": T_MAX_STEP}
    deck = prepare(folder, TAPS_DECK, values, header, netlist)
    log = spice.run(deck)
    wave = os.path.join(os.path.dirname(deck), "taps_tran.txt")
    spice.check_wave(wave, T_STOP)
    columns = vco_lib.read_columns(wave, ["time"] + list(COLUMNS))
    times = [t - T_VCO for t in columns[0]]
    return {"time": times, "taps": dict(zip(NETS, columns[1:])), "settled": parse_settled(log),
            "rest": parse_rest(log)}


def run_points(folder, header, netlist, vdd, points):
    """Frequency of the oscillator with its taps and vb_var forced, one per point.

    Each point is a dict of NETS in volts; at most OSC_POINTS in one run.
    """
    if not 0 < len(points) <= OSC_POINTS:
        raise BenchError(f"{len(points)} forced points, 1 to {OSC_POINTS} a run")
    values = {"vdd": vdd}
    for k in range(OSC_POINTS):
        point = points[min(k, len(points) - 1)]
        for net, key in zip(NETS, OSC_KEYS):
            if not math.isfinite(point[net]):
                raise BenchError(f"forced {net} of point {k} is not a number")
            values[f"p{k}_{key}"] = round(point[net], 6)
    deck = prepare(folder, OSC_DECK, values, header, netlist)
    deck.write_text(drop_points(deck.read_text(), len(points)))
    spice.run(deck)
    freqs = []
    for k in range(len(points)):
        wave = os.path.join(os.path.dirname(deck), f"osc_{k}.txt")
        spice.check_wave(wave, vco_lib.T_STOP)
        freqs.append(vco_lib.frequency(wave))
    return freqs


# ============================================================================
# Measurements
# ============================================================================
def mean_over(times, values, start, stop):
    """Time average of a sampled waveform from start to stop, linear between samples."""
    if not (len(times) == len(values) and len(times) >= 2):
        raise BenchError("a waveform needs matching times and values")
    if not (times[0] <= start < stop <= times[-1]):
        raise BenchError(f"{start:.4g} to {stop:.4g} s lies outside the record")
    area = 0.0
    for k in range(1, len(times)):
        a, b = max(times[k - 1], start), min(times[k], stop)
        if b <= a:
            continue
        span = times[k] - times[k - 1]
        va = values[k - 1] + (values[k] - values[k - 1]) * (a - times[k - 1]) / span
        vb = values[k - 1] + (values[k] - values[k - 1]) * (b - times[k - 1]) / span
        area += 0.5 * (va + vb) * (b - a)
    return area / (stop - start)


def value_at(times, values, at):
    """Linear interpolation of a sampled waveform at one time."""
    if not (times[0] <= at <= times[-1]):
        raise BenchError(f"{at:.4g} s lies outside the record")
    for k in range(1, len(times)):
        if times[k] >= at:
            span = times[k] - times[k - 1]
            share = (at - times[k - 1]) / span if span > 0 else 1.0
            return values[k - 1] + share * (values[k] - values[k - 1])
    return values[-1]


def window_means(record):
    """Each net's mean over each count window, as a list of point dicts."""
    return [{net: mean_over(record["time"], record["taps"][net], a, b) for net in NETS}
            for a, b in windows()]


def window_errors(freqs, settled):
    """Frequency error of each window in Hz against the settled frequency."""
    if not freqs or not all(math.isfinite(f) and f > 0 for f in list(freqs) + [settled]):
        raise BenchError("window frequencies must be positive numbers")
    return [f - settled for f in freqs]


def largest_error(errors):
    """The error of largest magnitude, with its sign."""
    if not errors or not all(math.isfinite(e) for e in errors):
        raise BenchError("no window errors")
    return max(errors, key=abs)


def pulls(base, nudged, step=NUDGE):
    """Frequency per volt of each forced net from the base and one nudged frequency each."""
    if len(nudged) != len(NETS) or not step:
        raise BenchError(f"a pull needs {len(NETS)} nudged frequencies")
    return {net: (f - base) / step for net, f in zip(NETS, nudged)}


def relative_record(record, gains, settled_freq, t_end=T_RECORD):
    """[(time after en_vco, relative error)] from the taps' deviations and each net's pull."""
    if not settled_freq > 0:
        raise BenchError("no settled frequency")
    out = []
    for k, t in enumerate(record["time"]):
        if t < 0 or t > t_end:
            continue
        shift = sum(gains[net] * (record["taps"][net][k] - record["settled"][net]) for net in NETS)
        out.append((t, shift / settled_freq))
    if not out or out[0][0] > 1e-9 or out[-1][0] < t_end * 0.999:
        raise BenchError("the taps' record does not span en_vco to the last window's end")
    return out


# ============================================================================
# For the model testbench
# ============================================================================
def error_record(run_dir, header, netlist, vdd):
    """Relative frequency error of band 8 against time after en_vco, at mid control.

    The bias and oscillator start at the sequencer's timing (en_bias, then
    en_vco and precharge BIAS_CYCLES clk cycles later, precharge for 20 cycles), with
    the tank at rest, and the taps and vb_var are recorded from en_vco to the
    end of the fifth count window. The error is the sum of each net's
    deviation from its settled value times its pull on the frequency, from
    one oscillator run with each net nudged by 20 mV in turn, over the settled
    frequency. Runs at the header's own temperature. Being linear in the
    deviations, it overstates the error while a tap is hundreds of millivolts
    away (+3.6 % at en_vco against +1.6 % measured over the first window on
    the cell without precharge, typical).

    Returns a list of (t, e): t in seconds after en_vco, rising, from 0 to
    about 14.15 us; e = (f - f_settled) / f_settled, dimensionless.
    """
    folder = os.path.join(os.path.abspath(run_dir), "startup_record")
    record = run_taps(os.path.join(folder, "taps"), header, netlist, vdd)
    settled = record["settled"]
    points = [dict(settled)]
    for net in NETS:
        points.append({**settled, net: settled[net] + NUDGE})
    freqs = run_points(os.path.join(folder, "pulls"), header, netlist, vdd, points)
    gains = pulls(freqs[0], freqs[1:])
    return relative_record(record, gains, freqs[0])


# ============================================================================
# Self-test
# ============================================================================
def self_test():
    failures = []

    def expect(condition, text):
        if not condition:
            failures.append(text)

    def refused(action, text):
        try:
            action()
            failures.append(text)
        except BenchError:
            pass

    # the sequencer's state lengths, as the RTL sets them
    with open(os.path.join(HERE, "..", "rtl", "pll_ctrl.sv")) as source:
        rtl = source.read()
    for name, cycles in (("BIAS_CYCLES", BIAS_CYCLES), ("OSC_START_CYCLES", PRESET_CYCLES)):
        expect(f"{name} = 12'd{cycles};" in " ".join(rtl.split()), f"{name} of pll_ctrl is {cycles}")

    # window times against the sequencer's cycle counts
    spans = windows()
    expect(len(spans) == 5 and abs(spans[0][0] - 451e-9) < 1e-12, "first window opens at 451 ns")
    expect(abs(spans[1][0] - spans[0][0] - 2.784e-6) < 1e-12, "windows 2.784 us apart")
    expect(abs(spans[4][1] - 14.147e-6) < 1e-12, "fifth window closes at 14.147 us")

    # mean of a ramp and of a step, over part of the record
    times = [0.0, 1.0, 2.0, 4.0]
    ramp = [0.0, 1.0, 2.0, 4.0]
    expect(abs(mean_over(times, ramp, 0.5, 3.0) - 1.75) < 1e-12, "mean of a ramp")
    step = [1.0, 1.0, 3.0, 3.0]
    expect(abs(mean_over(times, step, 0.0, 2.0) - 1.5) < 1e-12, "mean over the step")
    expect(abs(mean_over(times, step, 2.0, 4.0) - 3.0) < 1e-12, "mean after the step")
    expect(abs(value_at(times, ramp, 3.0) - 3.0) < 1e-12, "value_at on a ramp")
    refused(lambda: mean_over(times, ramp, 3.0, 5.0), "mean_over past the record")
    refused(lambda: mean_over(times, ramp, 2.0, 1.0), "mean_over backwards")
    refused(lambda: mean_over(times, ramp[:3], 0.0, 1.0), "mean_over with a short column")
    refused(lambda: value_at(times, ramp, -1.0), "value_at before the record")

    # errors against the settled frequency, worst in both orders and signs
    errors = window_errors([4.002e9, 3.995e9, 4.0005e9], 4.0e9)
    expect([round(e) for e in errors] == [2000000, -5000000, 500000], "window_errors")
    expect(largest_error(errors) == errors[1], "largest_error keeps the sign")
    expect(largest_error(list(reversed(errors))) == errors[1], "largest_error in the other order")
    expect(largest_error([3e6, -1e6]) == 3e6, "largest_error of a positive worst")
    refused(lambda: window_errors([4.0e9, float("nan")], 4.0e9), "window_errors with a garbled frequency")
    refused(lambda: window_errors([], 4.0e9), "window_errors without windows")
    refused(lambda: window_errors([4.0e9], 0.0), "window_errors without a settled frequency")
    refused(lambda: largest_error([]), "largest_error without errors")

    # pulls and the record they make: 2 MHz up on vt1 per 20 mV, 1 MHz down on vt3
    gains = pulls(4.0e9, [4.002e9, 4.0e9, 3.999e9, 4.0e9])
    expect(abs(gains["vt1"] - 1e8) < 1 and abs(gains["vt3"] + 5e7) < 1 and gains["vt2"] == 0, "pulls")
    refused(lambda: pulls(4.0e9, [4.0e9] * 3), "pulls with a missing frequency")
    record = {"time": [-1e-7, 0.0, 1e-6, T_RECORD], "settled": {"vt1": 1.6, "vt2": 1.2, "vt3": 0.8, "vb_var": 1.2},
              "taps": {"vt1": [0.0, 1.5, 1.59, 1.6], "vt2": [0.0] + [1.2] * 3,
                       "vt3": [0.0, 0.7, 0.8, 0.8], "vb_var": [0.0] + [1.2] * 3}}
    points = relative_record(record, gains, 4.0e9)
    expect(len(points) == 3 and points[0][0] == 0.0, "relative_record starts at en_vco")
    expect(abs(points[0][1] - (-0.1 * 1e8 + 0.1 * 5e7) / 4e9) < 1e-15, "relative_record at en_vco")
    expect(abs(points[1][1] - (-0.01 * 1e8) / 4e9) < 1e-15, "relative_record at 1 us")
    expect(points[-1][1] == 0.0, "relative_record settled")
    short = dict(record, time=[-1e-7, 0.0, 1e-6, 2e-6])
    refused(lambda: relative_record(short, gains, 4.0e9), "relative_record of a short record")
    refused(lambda: relative_record(record, gains, 0.0), "relative_record without a frequency")

    # unused points left out of the oscillator deck
    with open(OSC_DECK) as source:
        template = source.read()
    kept = drop_points(template, 5)
    expect("wrdata osc_4.txt" in kept and "osc_5" not in kept and "* point 5" not in kept,
           "drop_points keeps points 0 to 4 only")
    expect(kept.count("tran ") == 5 and kept.rstrip().endswith(".end") and "quit" in kept,
           "drop_points leaves the other lines")
    expect(drop_points(template, OSC_POINTS) == template, "drop_points with every point used")
    refused(lambda: drop_points(template.replace("* point 3\n", "* point three\n"), 2),
            "drop_points of a deck without a point's block")

    # echoed lines
    expect(parse_settled("SETTLED 0 1.6 1.2 0.8 1.2\n") == {"vt1": 1.6, "vt2": 1.2, "vt3": 0.8, "vb_var": 1.2},
           "parse_settled")
    refused(lambda: parse_settled("SETTLED 0 1.6 1.2 $&tap3 1.2\n"), "parse_settled of a failed value")
    refused(lambda: parse_settled("SETTLED 0 1.6 1.2\n"), "parse_settled of a short line")
    refused(lambda: parse_settled(""), "parse_settled without a line")
    expect(parse_rest("REST 0 1.2e-6\n") == 1.2e-6, "parse_rest")
    refused(lambda: parse_rest("REST 0 0.35\n"), "parse_rest of an oscillating tank")
    refused(lambda: parse_rest("REST 0 nan\n"), "parse_rest of nan")

    for text in failures:
        print("FAIL " + text)
    print(f"startup_lib self-test: {len(failures)} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    raise SystemExit(self_test())
