#!/usr/bin/env bash
# mixcal through the kit's stock OpenROAD flow, then its figures at the slow, fast and typical corners
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"
root="$PWD"
work="$root/build/flow/mixcal"
results="$work/results/ihp-sg13g2/mixcal/base"
lib="$FLOW_HOME/platforms/ihp-sg13g2/lib"

# a fresh run, so that no stale result is read
rm -rf "$work"
mkdir -p "$work/sta"

# flow, at most two threads
/usr/bin/time -v -o "$work/flow_time.log" \
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/mixcal/config.mk" WORK_HOME="$work" NUM_CORES=2 \
  > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log"; exit 1; }

# timing and power, one corner a session
for corner in slow:sg13g2_stdcell_slow_1p08V_125C fast:sg13g2_stdcell_fast_1p32V_m40C typ:sg13g2_stdcell_typ_1p20V_25C; do
  name="${corner%%:*}"
  FIGURES_CORNER="$name" FIGURES_LIB="$lib/${corner#*:}.lib" FIGURES_RESULTS="$results" \
  FIGURES_SDC="$root/flow/mixcal/constraint.sdc" FIGURES_OUT="$work/sta/$name.txt" \
    openroad -no_init -no_splash -threads 1 -exit flow/mixcal/figures.tcl > "$work/sta/$name.log" 2>&1 \
    || { tail -n 20 "$work/sta/$name.log"; exit 1; }
done

python3 -m chequer.flow collect "$work"
