#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py   Datasheet plots from a sign-off run
# ---------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

CORNERS = ["typical", "slow", "fast"]
NOISE_COLUMNS = ["freq_hz", "total", "vco", "pump", "filter", "reference"]


class InputError(Exception):
    pass


# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------

def read_columns(path, count):
    if not path.is_file():
        raise InputError(f"{path}: missing")
    rows = []
    for index, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != count:
            raise InputError(f"{path}, line {index}: {len(words)} columns, expected {count}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise InputError(f"{path}, line {index}: not a number in '{line.strip()}'") from None
    if not rows:
        raise InputError(f"{path}: no rows")
    return rows


def read_phase_noise(path):
    if not path.is_file():
        raise InputError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines or lines[0].split() != NOISE_COLUMNS:
        raise InputError(f"{path}: the header is not '{' '.join(NOISE_COLUMNS)}'")
    columns = {name: [] for name in NOISE_COLUMNS}
    for index, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(NOISE_COLUMNS):
            raise InputError(f"{path}, row {index}: {len(words)} columns, expected {len(NOISE_COLUMNS)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise InputError(f"{path}, row {index}: not a number in '{line.strip()}'") from None
        for name, value in zip(NOISE_COLUMNS, values):
            columns[name].append(value)
    if len(columns["freq_hz"]) < 2 or any(b <= a for a, b in zip(columns["freq_hz"], columns["freq_hz"][1:])):
        raise InputError(f"{path}: frequencies must rise over at least two rows")
    if any(value > 0 for name in NOISE_COLUMNS[1:] for value in columns[name]):
        raise InputError(f"{path}: a level above 0 dBc/Hz, which is not an L(f) in dBc/Hz")
    return columns


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------

def figure_rows(count, height=3.6):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(1, count, figsize=(3.2 * count + 0.6, height), dpi=100, squeeze=False)
    return plt, figure, axes[0]


def tuning_bands(spec, out, run):
    curves = {corner: read_columns(spec / "vco" / corner / "bandmap.txt", 3) for corner in CORNERS}
    plt, figure, axes = figure_rows(len(CORNERS))
    colours = plt.cm.viridis
    for axis, corner in zip(axes, CORNERS):
        for band in range(16):
            points = sorted((vtune, freq) for code, vtune, freq in curves[corner] if int(code) == band)
            if points:
                axis.plot([p[0] for p in points], [p[1] / 1e9 for p in points], color=colours(band / 15),
                          linewidth=1, marker="." if len(points) > 3 else None, markersize=2)
        axis.axhspan(3.90, 4.10, color="grey", alpha=0.15, linewidth=0)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("vtune (V)", fontsize=8)
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("frequency (GHz)", fontsize=8)
    figure.suptitle("Tuning curves of bands 0 (top) to 15, 3.90 to 4.10 GHz shaded\n"
                    f"vco bench, schematic with div_quad extracted, {run}", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "tuning_bands.png")
    plt.close(figure)


def lock_step(spec, out, run):
    plt, figure, axes = figure_rows(len(CORNERS))
    for axis, corner in zip(axes, CORNERS):
        transistors = read_columns(spec / "loop" / corner / "step_trace.txt", 3)
        model = read_columns(spec / "loop" / corner / "model_step_trace.txt", 3)
        axis.plot([row[0] for row in transistors], [row[2] * 1e12 for row in transistors],
                  marker="o", markersize=3, linewidth=1, label="transistors")
        axis.plot([row[0] for row in model], [row[2] * 1e12 for row in model],
                  marker="x", markersize=3, linewidth=1, label="loopsim")
        axis.axhline(0, color="black", linewidth=0.5)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("reference cycle", fontsize=8)
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("fb - ref phase error (ps)", fontsize=8)
    axes[0].legend(fontsize=7)
    figure.suptitle("Response to a 0.7 ns phase step, transistors against the model\n"
                    f"loop bench step run (div_quad extracted, other blocks schematic) and loopsim, {run}",
                    fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "lock_step.png")
    plt.close(figure)


def phase_noise(spec, out, run):
    curves = {corner: read_phase_noise(spec / "model" / corner / "phase_noise.txt") for corner in CORNERS}
    plt, figure, axes = figure_rows(len(CORNERS))
    for axis, corner in zip(axes, CORNERS):
        columns = curves[corner]
        for name in NOISE_COLUMNS[1:]:
            axis.semilogx(columns["freq_hz"], columns[name], linewidth=1.6 if name == "total" else 1,
                          color="black" if name == "total" else None, label=name)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("offset (Hz)", fontsize=8)
        axis.grid(alpha=0.3, which="both")
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("L(f) (dBc/Hz)", fontsize=8)
    axes[0].legend(fontsize=7)
    figure.suptitle("Closed-loop phase noise by source, estimate from .noise and the ISF\n"
                    f"model bench, model, {run}", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "phase_noise.png")
    plt.close(figure)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="plots.py")
    parser.add_argument("spec", help="the spec folder of a sign-off run, e.g. build/signoff/swarq/spec")
    parser.add_argument("out")
    parser.add_argument("--run", required=True, help="the run, named in every title")
    parser.add_argument("--draft", action="store_true", help="draw what the run holds and exit 0")
    args = parser.parse_args(argv)
    spec, out = Path(args.spec), Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    missing = []
    for plot in (tuning_bands, lock_step, phase_noise):
        try:
            plot(spec, out, args.run)
        except InputError as error:
            missing.append(f"{plot.__name__}: {error}")
    for item in missing:
        print(f"plots: not drawn, {item}", file=sys.stderr)
    return 1 if missing and not args.draft else 0


if __name__ == "__main__":
    sys.exit(main())
