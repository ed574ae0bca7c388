#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# filter.py   Open-loop crossover and margin of the loaded filter
# ---------------------------------------------------------------------------
import argparse
import cmath
import math


def open_loop(freq, args):
    s = 2j * math.pi * freq
    zseries = args.r1 + 1 / (s * args.c1)
    zbranch = args.r3 + 1 / (s * args.c3)
    zin = 1 / (1 / zseries + s * args.c2 + 1 / zbranch)
    vtune_per_amp = zin * (1 / (s * args.c3)) / zbranch
    kvco_rad = 2 * math.pi * args.kvco
    delay = cmath.exp(-s * args.delay)
    return args.icp / (2 * math.pi) * vtune_per_amp * kvco_rad / s / args.ndiv * delay


def crossover(args):
    low, high = 1e4, 1e9
    for _ in range(200):
        mid = math.sqrt(low * high)
        if abs(open_loop(mid, args)) > 1:
            low = mid
        else:
            high = mid
    return low


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--kvco", type=float, default=140e6, help="Hz/V")
    parser.add_argument("--icp", type=float, default=470e-6)
    parser.add_argument("--ndiv", type=float, default=32)
    parser.add_argument("--r1", type=float, default=9.5e3)
    parser.add_argument("--c1", type=float, default=24e-12)
    parser.add_argument("--c2", type=float, default=1.0e-12)
    parser.add_argument("--r3", type=float, default=4e3)
    parser.add_argument("--c3", type=float, default=0.40e-12)
    parser.add_argument("--delay", type=float, default=4e-9, help="detector sampling delay")
    args = parser.parse_args()

    unity = crossover(args)
    margin = 180 + math.degrees(cmath.phase(open_loop(unity, args)))
    print(f"crossover_mhz = {unity / 1e6:.3f}")
    print(f"phase_margin_deg = {margin:.1f}")


if __name__ == "__main__":
    main()
