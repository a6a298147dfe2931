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

# Delete one device line; a pattern that matches nothing stops the review
drop() {
  grep -q "$2" "$1" || { echo "review: no line '$2' in $1"; exit 1; }
  sed -i "/$2/d" "$1"
}

# C_f opened: the FDA's capacitor leaves the circuit
variant cf_open
drop "$out/cf_open/euryldo_fda.spice" '^XC1 SP VOUT '

# C_ff removed from the divider
variant cff_removed
drop "$out/cff_removed/euryldo_div.spice" '^XC1 VOUT FB '

# the array's Miller capacitor removed
variant cm_removed
drop "$out/cm_removed/euryldo_pass.spice" '^XC2 GATE VOUT '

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
sim psrr_paths --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out "$out/run_paths"
