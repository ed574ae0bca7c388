#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# quadrature.py  --  quadrature bench at the crossing corners
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.dont_write_bytecode = True
BENCHES = Path(__file__).resolve().parents[2] / "benches"
sys.path.insert(0, str(BENCHES))
import loop_lib  # noqa: E402
import quadrature  # noqa: E402
import vco_lib  # noqa: E402

# ============================================================================
# Tank at 4.0 GHz
# ============================================================================
# Made by the tank bench of signoff/crossings/crossings.toml at each crossing
# (quadrature.py --tank, div_quad extracted, the other blocks schematic).
CROSSING_TANK = {
    "slow_cold":    {"amplitude": 0.8609, "common": 1.7074},
    "fast_hot_low": {"amplitude": 0.9485, "common": 1.7060},
    "slow_low_rc":  {"amplitude": 1.1264, "common": 1.7059},
    "fast_high_rc": {"amplitude": 0.7005, "common": 1.8871},
}


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in CROSSING_TANK:
        raise vco_lib.BenchError(f"no crossing tank swing for corner {corner!r}")
    quadrature.TANK[corner] = CROSSING_TANK[corner]
    sys.argv = sys.argv[:1]
    return quadrature.main()


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (vco_lib.BenchError, loop_lib.BenchError, OSError, ValueError, KeyError) as error:
        print(f"quadrature bench failed: {error}", file=sys.stderr)
        sys.exit(1)
