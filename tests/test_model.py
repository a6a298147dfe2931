#!/usr/bin/env python3
"""Known-answer tests of the model fit and its undershoot measurement (model/fit.py)."""

import math
import pathlib
import sys
import tempfile

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import fit  # noqa: E402

failures = []


def check(name, ok, detail=""):
    print("%s %s %s" % ("pass" if ok else "FAIL", name, detail))
    if not ok:
        failures.append(name)


def raises(call):
    try:
        call()
    except fit.FitError:
        return True
    return False


def dip(t, at, depth, width):
    """Triangular dip of `depth` centred on `at`."""
    return -depth * np.clip(1.0 - np.abs(t - at) / width, 0.0, None)


# undershoot: known depth, against the level before the step
t = np.linspace(0.0, 30e-6, 30001)
v = 1.4 + dip(t, 20.1e-6, 0.180, 50e-9)
u = fit.undershoot(t, v, 20e-6, 30e-6)
check("undershoot of a 180 mV dip", abs(u - 0.180) < 1e-3, "%.4f V" % u)
u = fit.undershoot(t, 1.4 - dip(t, 20.1e-6, 0.180, 50e-9), 20e-6, 30e-6)
check("an overshoot is no undershoot", abs(u) < 1e-6, "%.4g V" % u)
u = fit.undershoot(t, 1.2 + dip(t, 20.1e-6, 0.090, 50e-9), 20e-6, 30e-6)
check("undershoot taken from the level before the step", abs(u - 0.090) < 1e-3, "%.4f V" % u)

# the deeper of two dips, in both orders
first = 1.4 + dip(t, 20.1e-6, 0.150, 30e-9) + dip(t, 20.3e-6, 0.200, 30e-9)
second = 1.4 + dip(t, 20.1e-6, 0.200, 30e-9) + dip(t, 20.3e-6, 0.150, 30e-9)
check("deeper dip second", abs(fit.undershoot(t, first, 20e-6, 30e-6) - 0.200) < 1e-3)
check("deeper dip first", abs(fit.undershoot(t, second, 20e-6, 30e-6) - 0.200) < 1e-3)

# agreement, in percent of the transistors' figure
check("agreement of 0.18 against 0.2", abs(fit.agreement_pct(0.18, 0.2) - 10.0) < 1e-9)
check("agreement of 0.22 against 0.2", abs(fit.agreement_pct(0.22, 0.2) - 10.0) < 1e-9)
check("agreement of 0.1 against 0.2", abs(fit.agreement_pct(0.1, 0.2) - 50.0) < 1e-9)

# lag: a step reaches 1 - 1/e after one time constant
x = fit.lagged(np.ones(101), 0.1e-9, 10e-9)
check("lag after one time constant", abs(x[99] - (1.0 - math.exp(-1.0))) < 0.01, "%.4f" % x[99])

# lag in blocks against the plain recursion, short and long
noise = np.random.default_rng(7).normal(size=30000)
for tau in (1e-9, 56e-9, 5e-6):
    decay = 1.0 - math.exp(-0.1e-9 / tau)
    plain, state = np.empty_like(noise), 0.0
    for k, value in enumerate(noise):
        state += (value - state) * decay
        plain[k] = state
    gap = float(np.max(np.abs(fit.lagged(noise, 0.1e-9, tau) - plain)))
    check("lag in blocks, %g s" % tau, gap < 1e-9, "%.2g" % gap)

# FDA law: off below the threshold, one knee above gives scale * (e - 1)
slope = np.full(2000, 5e6)
i = fit.fda_current(slope, 0.1e-9, 4e6, 1e6, 10e-6, 1e-9, 1e-3)
check("FDA current one knee above", abs(i[-1] - 10e-6 * (math.e - 1.0)) < 1e-7, "%.4g A" % i[-1])
i = fit.fda_current(-slope, 0.1e-9, 4e6, 1e6, 10e-6, 1e-9, 1e-3)
check("FDA current on the wrong slope", float(np.max(i)) == 0.0)

# Gm fit recovers its own curve
sense = np.array([0, 1, 2, 5, 10, 20, 40]) * 1e-6
gm = fit.gm_of_tail(1.2e-6 + sense, 18.0, 70e-6)
k, ispec, rest = fit.fit_gm(sense, gm)
check("Gm fit, k", abs(k / 18.0 - 1) < 0.02, "%.4g" % k)
check("Gm fit, rest", abs(rest / 1.2e-6 - 1) < 0.05, "%.4g" % rest)
check("Gm at 20 uA", abs(fit.gm_of_tail(1.2e-6 + 20e-6, k, ispec) /
                         fit.gm_of_tail(1.2e-6 + 20e-6, 18.0, 70e-6) - 1) < 0.01)

# array fit recovers an EKV curve
ut = 0.02585
vsg = np.linspace(0.3, 1.3, 201)
current = fit.ekv_current(vsg, 5e-3, 0.5, 1.4, ut)
ispec, vth, n = fit.fit_array(vsg, current, ut)
check("array fit, threshold", abs(vth - 0.5) < 0.01, "%.4f V" % vth)
check("array fit, slope factor", abs(n / 1.4 - 1) < 0.02, "%.4f" % n)
at = float(fit.ekv_current(0.7, ispec, vth, n, ut))
check("array fit at Vsg 0.7 V", abs(at / float(fit.ekv_current(0.7, 5e-3, 0.5, 1.4, ut)) - 1) < 0.02)

# FDA fit recovers a law from the load step's own droop
time = np.arange(0.0, 300e-9, 0.1e-9)
vout = -0.5 * 4e14 * np.clip(time - 20e-9, 0.0, None) ** 2
vout = np.maximum(vout, -0.25)
known = fit.fda_current(-np.gradient(vout, 0.1e-9), 0.1e-9, 3e6, 1.5e6, 20e-6, 12e-9, 600e-6)
found = fit.fit_fda(fit.fda_cases([time], [-vout], [known], [(0.0, 290e-9)]))
again = fit.fda_current(-np.gradient(vout, 0.1e-9), 0.1e-9, *found)
error = float(np.max(np.abs(again - known))) / float(np.max(known))
check("FDA fit reproduces its current", error < 0.05, "%.3f of the peak" % error)
late = fit.fda_current(-np.gradient(vout, 0.1e-9), 0.1e-9, found[0], found[1], 2 * found[2],
                       found[3], found[4])
check("FDA fit would see a doubled scale", float(np.max(np.abs(late - known))) > 0.1 * float(np.max(known)))

# clamp: its EKV law from a slow sweep of the gate
ut = 0.02585
law = (20e-6, 0.95, 1.5)
gate = np.linspace(1.3, 0.6, 400)
ispec, floor, n = fit.fit_clamp(gate, fit.ekv_current(gate, *law, ut), ut)
check("clamp floor", abs(floor - 0.95) < 0.005, "%.4f V" % floor)
check("clamp slope factor", abs(n / 1.5 - 1) < 0.03, "%.3f" % n)
at = float(fit.ekv_current(1.1, ispec, floor, n, ut)) / float(fit.ekv_current(1.1, *law, ut))
check("clamp at 1.1 V", abs(at - 1) < 0.02, "%.4f of the law" % at)

# clamp on a fast gate fall: VC follows half of the step and settles in 5 ns
moments = np.arange(0.0, 200e-9, 0.1e-9)
fast = 1.3 - 0.35 * np.clip((moments - 50e-9) / 10e-9, 0.0, 1.0)
still = fit.clamp_current(fast, 0.1e-9, law, 0.0, 5e-9, ut)
check("clamp with VC still is the static law", float(np.max(np.abs(still - fit.ekv_current(fast, *law, ut)))) < 1e-12)
sink = fit.clamp_current(fast, 0.1e-9, law, 0.5, 5e-9, ut)
check("clamp lags a fast fall", sink[600] > 2 * still[600], "%.3g against %.3g A" % (sink[600], still[600]))
check("clamp settles to the static law", abs(sink[-1] / still[-1] - 1) < 1e-6)
follow, settle = fit.fit_clamp_follow(fast, sink, 0.1e-9, law, ut)
check("clamp follow", abs(follow - 0.5) < 0.02, "%.3f" % follow)
check("clamp settling time", abs(settle / 5e-9 - 1) < 0.05, "%.3g s" % settle)

# slow sense: a steady fall leaves SP below B by r Rb C1, and B sags with it
fall = np.full(40000, 2e6)
sp = fit.sp_drop(fall, 0.1e-9, 57e-9, 113e-9, 69e-9)
steady = 2e6 * 57e-9 * (1.0 + 69.0 / 113.0)
check("SP drop on a steady fall", abs(sp[-1] / steady - 1) < 0.01, "%.4f V" % sp[-1])
check("SP drop at rest", float(np.max(np.abs(fit.sp_drop(np.zeros(100), 0.1e-9, 57e-9, 113e-9, 69e-9)))) == 0.0)
fd = fit.fd_drop(fall[:2000], 0.1e-9, 7e-9)
check("FD drop on a steady fall", abs(fd[-1] / 14e-3 - 1) < 0.01, "%.4f V" % fd[-1])

# N1: an excess of one rest pull-down fills it in `fill`, a deficit empties it
fall_law = (0.04, 0.025, 0.006, 40e-9)
level = fit.n1_level(np.full(1000, 0.04 + 0.025 * math.log(2.0)), np.zeros(1000), 0.1e-9, fall_law, 0.2)
check("N1 fills in its fill time", abs(level[399] - 1.0) < 1e-9 and abs(level[199] - 0.5) < 0.003,
      "%.4f at 20 ns" % level[199])
level = fit.n1_level(np.full(1000, 0.04), np.zeros(1000), 0.1e-9, fall_law, 0.2)
check("N1 stays low at the threshold", float(np.max(level)) == 0.0)
level = fit.n1_level(np.full(1000, 0.04), np.full(1000, 0.05), 0.1e-9, fall_law, 0.2)
check("N1 rises once Mk is off", level[-1] > 0.5, "%.3f" % level[-1])

# falling half fitted to its own on-times on a droop, a slow droop and a dip
span = np.arange(0.0, 500e-9, 0.1e-9)
droops = [np.minimum(0.5 * 4e14 * np.clip(span - 20e-9, 0, None) ** 2, 0.25),
          np.minimum(0.5 * 2e13 * np.clip(span - 20e-9, 0, None) ** 2, 0.1),
          0.12 * np.sin(np.pi * np.clip(span - 20e-9, 0, 60e-9) / 60e-9)]
cases = []
for depth in droops:
    fall = np.gradient(depth, 0.1e-9)
    sp = fit.sp_drop(fall, 0.1e-9, 57e-9, 113e-9, 69e-9)
    fd = fit.fd_drop(fall, 0.1e-9, 7e-9)
    on = (fit.n1_level(sp, fd, 0.1e-9, fall_law, 0.2) > 0.5).astype(float)
    cases.append((sp, fd, on, np.ones(len(span), bool)))
found = fit.fit_fall(cases, 0.1e-9, 0.2)


def missed(trial):
    """Share of samples where the law's N1 is on the other side of half."""
    return float(np.mean(np.concatenate([(fit.n1_level(c[0], c[1], 0.1e-9, trial, 0.2) > 0.5) != (c[2] > 0.5)
                                         for c in cases])))


check("falling half fit reproduces its on-times", missed(found) < 0.005, "%.4f of samples" % missed(found))
check("falling half fit would see a raised threshold", missed((found[0] + 0.02,) + found[1:]) > 0.01)
check("falling half fit would see a slow N1", missed(found[:3] + (4 * found[3],)) > 0.01)

# OUT knee: a linear fall below it
check("OUT knee", abs(fit.knee_of(50e-6, 20e-6, 0.25) - 0.625) < 1e-12)

# hold-off: first event over at 100 ns, second from 270 ns, whatever their sizes
moments = np.arange(0.0, 600e-9, 0.5e-9)
first = np.where((moments > 30e-9) & (moments <= 100e-9), 300e-6, 0.0)
second = np.where(moments >= 270e-9, 20e-6, 0.0)
found = fit.hold_off(moments, first, second)
check("hold-off", abs(found - 170e-9) < 1e-9, "%.4g s" % found)
found = fit.hold_off(moments, 0.01 * first, 100 * second)
check("hold-off with the sizes swapped", abs(found - 170e-9) < 1e-9, "%.4g s" % found)
found = fit.hold_off(moments, first + np.where(moments > 500e-9, 300e-6, 0.0), second)
check("hold-off ignores the first half after the second fired", abs(found - 170e-9) < 1e-9)

# bias start: the biased part of the bleed reaches half its final value at 1.1 V
supply = np.linspace(0.2, 1.8, 321)
bleed = 10e-6 + 5e-6 * np.clip((supply - 0.9) / 0.4, 0.0, 1.0)
found = fit.supply_on(supply, bleed)
check("supply where the bias is half started", abs(found - 1.1) < 0.006, "%.3f V" % found)

# share into the amplifier output: 0.8 above a 0.2 V knee, in both signs of current
gate = np.concatenate([np.linspace(0, 500e-6, 200), -np.linspace(0, 500e-6, 200)])
level = np.concatenate([np.linspace(0.6, 0.0, 200), np.full(200, 0.6)])
out = np.where(gate > 0, 0.8 * gate * np.clip(level / 0.2, 0, 1), 0.3 * gate)
share, knee = fit.fit_share(gate, out, level)
check("falling share", abs(share - 0.8) < 0.01, "%.3f" % share)
check("falling knee", abs(knee - 0.2) < 0.011, "%.3f V" % knee)
share, _ = fit.fit_share(-gate, -out, level, knee)
check("rising share", abs(share - 0.3) < 0.01, "%.3f" % share)

# missing and garbled input must fail
check("bias start with no start", raises(lambda: fit.supply_on(supply, np.full(321, 10e-6))))
check("bias start with a NaN", raises(lambda: fit.supply_on(supply, bleed * np.nan)))
check("bias start with a supply running backwards", raises(lambda: fit.supply_on(supply[::-1], bleed)))
check("share with no current", raises(lambda: fit.fit_share(0 * gate, out, level)))
check("share with the output always low", raises(lambda: fit.fit_share(gate, out, 0 * level)))
check("undershoot with no samples before the step",
      raises(lambda: fit.undershoot(t[t > 20e-6], v[t > 20e-6], 20e-6, 30e-6)))
bad = v.copy()
bad[25000] = float("nan")
check("undershoot with a NaN", raises(lambda: fit.undershoot(t, bad, 20e-6, 30e-6)))
check("undershoot with unequal arrays", raises(lambda: fit.undershoot(t, v[:-1], 20e-6, 30e-6)))
check("agreement with no transistor figure", raises(lambda: fit.agreement_pct(0.1, 0.0)))
check("agreement with a NaN", raises(lambda: fit.agreement_pct(float("nan"), 0.2)))
check("Gm fit with a negative Gm", raises(lambda: fit.fit_gm(sense, -gm)))
check("array fit with no current", raises(lambda: fit.fit_array(vsg, 0 * current, ut)))
check("FDA fit with no current",
      raises(lambda: fit.fit_fda(fit.fda_cases([time], [-vout], [0 * known], [(0.0, 290e-9)]))))
check("clamp with a NaN", raises(lambda: fit.fit_clamp(gate, gate * np.nan, ut)))
check("clamp with the gate held still", raises(lambda: fit.fit_clamp(0 * gate + 1.0, gate, ut)))
check("clamp with unequal arrays", raises(lambda: fit.fit_clamp(gate[:-1], gate, ut)))
check("clamp follow with no fast swing", raises(lambda: fit.fit_clamp_follow(0 * fast + 1.0, sink, 0.1e-9, law, ut)))
check("falling half fit that never fired",
      raises(lambda: fit.fit_fall([(c[0], c[1], 0 * c[2], c[3]) for c in cases], 0.1e-9, 0.2)))
check("hold-off with the second half first", raises(lambda: fit.hold_off(moments, second, first)))
check("hold-off with a half that never fired", raises(lambda: fit.hold_off(moments, first, 0 * second)))
check("hold-off with a NaN", raises(lambda: fit.hold_off(moments, first * np.nan, second)))
check("hold-off with time running backwards", raises(lambda: fit.hold_off(moments[::-1], first, second)))
check("OUT knee with no sink at the low level", raises(lambda: fit.knee_of(50e-6, 0.0, 0.25)))
check("OUT knee with more sink at the low level", raises(lambda: fit.knee_of(50e-6, 60e-6, 0.25)))
check("OUT knee with a NaN", raises(lambda: fit.knee_of(float("nan"), 20e-6, 0.25)))
check("tagged lines missing", raises(lambda: fit.tagged("nothing here\n", "amp", 3)))
check("tagged line garbled", raises(lambda: fit.tagged("amp 1 x 3\n", "amp", 3)))
check("tagged line short", raises(lambda: fit.tagged("amp 1 2\n", "amp", 3)))

with tempfile.TemporaryDirectory() as folder:
    runner = fit.Runner.__new__(fit.Runner)
    runner.folder = pathlib.Path(folder)
    check("table missing", raises(lambda: runner.table("none.dat", 1)))
    (runner.folder / "short.dat").write_text("1 2\n3 4\n")
    check("table with too few columns", raises(lambda: runner.table("short.dat", 2)))
    (runner.folder / "nan.dat").write_text("1 2\n3 nan\n")
    check("table with a NaN", raises(lambda: runner.table("nan.dat", 1)))

if failures:
    print("%d failed: %s" % (len(failures), ", ".join(failures)))
    sys.exit(1)
print("all passed")
