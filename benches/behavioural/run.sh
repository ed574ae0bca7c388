#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh   Behavioural and mixed loop runs with lock figures
# ---------------------------------------------------------------------------
# usage: run.sh OUTDIR [KVCO_HZ_PER_V] [C3]
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
out=$(mkdir -p "$1" && cd "$1" && pwd)
kvco=${2:-140e6}
c3=${3:-0.40p}
mkdir -p "$out"
meas="$root/build/bin/swarq-meas"

# loop filter on the measured gain
python3 "$root/benches/behavioural/filter.py" --kvco "$kvco" --c3 "${c3%p}e-12"

# every block behavioural
sed -e "s/^\.param kvco .*/.param kvco     = $kvco/" -e "s/^\.param c3 .*/.param c3       = $c3/" \
    "$root/benches/behavioural/loop_behavioural.sp" > "$out/loop_behavioural.sp"
(cd "$out" && ngspice -b loop_behavioural.sp > behavioural.log 2>&1) || { echo "ngspice failed, see $out/behavioural.log" >&2; exit 1; }
echo "# behavioural loop"
"$meas" phase --file "$out/loop_behavioural.dat" --ref 'v(ref)' --fb 'v(fb)' --level 0.9 --last 20

# detector, pump, filter and bias on transistors at the typical corner
header="$out/header_typical.spice"
pdk=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/combined
{
  echo "* typical"
  echo ".param MC_MM_SWITCH=0"
  echo ".param MC_PR_SWITCH=0"
  echo ".param corner_factor=1"
  echo ".param process_mc_factor=1"
  echo ".param mismatch_factor=1"
  for file in continuous/parameters_fet_tt continuous/parameters_res_nom continuous/parameters_cap_nom \
              continuous/models_global continuous/models_fet continuous/models_bjt continuous/models_diodes \
              continuous/models_resistors continuous/models_capacitors corners/tt corners/tt/specialized_cells \
              rescap/res_typical__cap_typical rescap/res_typical__cap_typical__lin; do
    echo ".include $pdk/$file.spice"
  done
  echo ".temp 27"
  echo ".param vdd=1.8"
} > "$header"
{
  echo "* SWARQ mixed loop"
  echo ".include $header"
  for cell in bias pfd charge_pump loop_filter; do echo ".include $root/cells/$cell.spice"; done
  sed -e '1d' -e "s/^\.param kvco .*/.param kvco     = $kvco/" -e "s/^\.param c3 .*/.param c3       = $c3/" \
      "$root/benches/behavioural/loop_mixed.sp"
} > "$out/loop_mixed.sp"
(cd "$out" && ngspice -b loop_mixed.sp > mixed.log 2>&1) || { echo "ngspice failed, see $out/mixed.log" >&2; exit 1; }
test -s "$out/loop_mixed.dat" || { echo "no waveform written" >&2; exit 1; }
echo "# transistor detector, pump and filter"
"$meas" phase --file "$out/loop_mixed.dat" --ref 'v(ref)' --fb 'v(fb)' --level 0.9 --last 20
