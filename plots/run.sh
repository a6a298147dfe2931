#!/bin/sh
# Runs for the datasheet curves, on copies of the benches that also write their waveforms
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/plots
cd "$root"

if [ ! -d build/netlist ] || [ ! -d build/layout ]; then
  make netlists layout
fi

if [ ! -x build/venv/bin/python ]; then
  python3 -m venv build/venv
  build/venv/bin/pip install -q matplotlib==3.11.2
fi

rm -rf "$out"
mkdir -p "$out/benches"
cp signoff/euryldo.toml "$out/euryldo.toml"

# Copy benches/$1.sp with the sed script $2 applied, and point the configuration at it.
# The copy runs in a folder of its own, so every relative include is made absolute.
copy_deck() {
  sed -e "s|^\.include \([^/]\)|.include $root/benches/\1|" -e "$2" "benches/$1.sp" > "$out/benches/$1.sp"
  grep -q '^wrdata ' "$out/benches/$1.sp" || { echo "plots: no wrdata line in the copy of $1"; exit 1; }
  sed -i "s|^deck = \"benches/$1.sp\"|deck = \"build/plots/benches/$1.sp\"|" "$out/euryldo.toml"
  grep -q "^deck = \"build/plots/benches/$1.sp\"" "$out/euryldo.toml" || { echo "plots: no bench $1 in signoff/euryldo.toml"; exit 1; }
}

wr='set wr_singlescale wr_vecnames\n'

copy_deck load_step "
0,/^\.control/s//.save @iload[current]\n&/
0,/^echo/s//${wr}wrdata load_step.txt v(vout) @iload[current]\n&/"

# The first loop-gain block breaks the loop at FB, the second at the pass gate
copy_deck stability "
0,/^let pm_fb = lg_pm/s//${wr}wrdata loop_fb.txt lg_db lg_ph\n&/
0,/^echo/s//wrdata loop_gate.txt lg_db lg_ph\n&/"

copy_deck psrr "0,/^echo/s//${wr}wrdata psrr.txt rej\n&/"

copy_deck startup "
0,/^\.control/s//.save v(vin) v(vref)\n&/
0,/^echo/s//${wr}wrdata startup.txt v(vin) v(vref) v(vout)\n&/"

# One ngspice at a time, since the machine is shared. A missed row also exits 1,
# so a run is judged by its log, and curves.py checks every waveform file.
sim() {
  echo "== $*"
  bench=$1
  shift
  status=0
  signoff sim "$out/euryldo.toml" "$bench" -j 1 --out "$out/$bench" "$@" > "$out/$bench.log" 2>&1 || status=$?
  cat "$out/$bench.log"
  if [ "$status" -gt 1 ] || grep -qE 'ngspice: |not measured' "$out/$bench.log"; then
    echo "plots: $bench did not run, see build/plots/$bench.log"
    exit 1
  fi
}

sim load_step --corner tt --samples 0
sim stability --corner tt --at iload=0,0.001,0.02
sim psrr --corner tt,ss_cold,ff_hot
sim startup --corner tt --at iload=0,0.02
sim mismatch --corner tt --samples 30
sim model --corner tt
