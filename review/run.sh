#!/bin/sh
# Design-review runs on edited copies of the leaf netlists; prints each figure.
set -eu

base=build/netlist
out=build/review
rm -rf "$out"
mkdir -p "$out"

variant() {
  mkdir -p "$out/$1"
  cp "$base"/*.spice "$out/$1/"
}

# C_f opened: the FDA's capacitor leaves the circuit
variant cf_open
sed -i '/^XC1 VOUT SP /d' "$out/cf_open/euryldo_fda.spice"

# C_ff removed from the divider
variant cff_removed
sed -i '/^XC1 VOUT FB /d' "$out/cff_removed/euryldo_div.spice"

# the array's Miller capacitor removed
variant cm_removed
sed -i '/^XC2 GATE VOUT /d' "$out/cm_removed/euryldo_pass.spice"

sim() {
  echo "== $*"
  signoff sim review/review.toml "$@" 2>&1 | grep -v '^Not a sign-off'
}

sim load_step psrr --corner tt --out "$out/run_base"
sim load_step psrr --corner tt -D netlist="$out/cf_open" --out "$out/run_cf_open"
sim stability --corner tt --at iload=0.02 --out "$out/run_stab_base"
sim stability --corner tt --at iload=0.02 -D netlist="$out/cff_removed" --out "$out/run_cff_removed"
sim stability --corner tt --at iload=0.02 -D netlist="$out/cm_removed" --out "$out/run_cm_removed"
sim load_step --corner tt -D netlist="$out/cm_removed" --out "$out/run_cm_removed_step"
sim array_leak --corner ff_hot --out "$out/run_leak"
sim fda_step --corner tt,ff_hot --out "$out/run_fda"
