#!/usr/bin/env python3
"""Known-answer tests of the bench measurements in benches/*.ctl.

Each case runs a small ngspice deck from tests/cases (no process kit) and
compares what it prints with the value worked out here.
"""

import cmath
import math
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def run(deck, params=None, drop=None):
    text = (CASES / deck).read_text().replace("@BENCHES@", str(ROOT / "benches"))
    lines = text.splitlines()
    if drop:
        lines = [line for line in lines if not line.startswith(drop)]
    if params:
        # after the deck's own .param lines, which it overrides
        end = max(i for i, line in enumerate(lines) if line.strip().lower() == ".end")
        lines.insert(end, ".param " + " ".join("%s=%s" % item for item in params.items()))
    with tempfile.TemporaryDirectory() as tmp:
        path = pathlib.Path(tmp) / deck
        path.write_text("\n".join(lines) + "\n")
        done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True,
                              text=True, cwd=tmp, timeout=300)
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    failed = done.returncode != 0 or any(
        "rror" in line for line in (done.stdout + done.stderr).splitlines())
    return figures, failed


def two_pole(a, r1=1e3, c1=1.59e-6, r2=10e3, rl=10e3, cl=159e-12):
    """Unity crossing and margin of A / (1 + s r1 c1) * ZL / (r2 + ZL)."""
    def gain(f):
        s = 2j * math.pi * f
        zl = 1 / (1 / rl + s * cl)
        return a / (1 + s * r1 * c1) * zl / (r2 + zl)
    low, high = 1.0, 1e8
    for _ in range(200):
        mid = math.sqrt(low * high)
        low, high = (mid, high) if abs(gain(mid)) > 1 else (low, mid)
    phase = math.degrees(cmath.phase(gain(low)))
    if a < 0:
        phase -= 360 if phase > 0 else 0
    return low, 180 + phase


def damped_ring(amp, tau, shift=0.01, freq=5e6):
    """Ring in percent after a step by shift with amp exp(-t/tau) sin(w t) on top."""
    omega = 2 * math.pi * freq
    crest = math.atan(omega * tau) / omega
    first = amp * math.exp(-crest / tau) * math.sin(omega * crest)
    return 100 * first * math.exp(-math.pi / (omega * tau)) / (shift + first)


CHECKS = []


def check(name):
    def register(function):
        CHECKS.append((name, function))
        return function
    return register


@check("loop gain: two-pole loop matches its formula")
def _():
    figures, failed = run("loop_two_pole.sp")
    ugf, pm = two_pole(100)
    assert not failed, "ngspice reported an error"
    assert abs(figures["ugf_hz"] / ugf - 1) < 0.02, (figures["ugf_hz"], ugf)
    assert abs(figures["pm_deg"] - pm) < 1.0, (figures["pm_deg"], pm)


@check("loop gain: a positive-feedback loop loses 180 degrees")
def _():
    figures, failed = run("loop_two_pole.sp", {"A": -100})
    ugf, pm = two_pole(100)
    assert not failed, "ngspice reported an error"
    assert abs(figures["pm_deg"] - (pm - 180)) < 1.0, (figures["pm_deg"], pm - 180)
    assert figures["pm_deg"] < 0


@check("loop gain: the worst of two margins, in both orders")
def _():
    margins = two_pole(100, c1=1.59e-6)[1], two_pole(100, c1=15.9e-9)[1]
    low, high = min(margins), max(margins)
    assert high - low > 20, (low, high)
    for cx, cy in (("1.59u", "15.9n"), ("15.9n", "1.59u")):
        figures, failed = run("loop_two_breaks.sp", {"C1X": cx, "C1Y": cy})
        assert not failed, "ngspice reported an error"
        assert abs(figures["worst_deg"] - low) < 1.0, (cx, cy, figures, low)
        assert abs(max(figures["first_deg"], figures["second_deg"]) - high) < 1.0


@check("loop gain: a loop that never reaches unity gives no margin")
def _():
    figures, failed = run("loop_two_pole.sp", {"A": 1})
    assert failed and "pm_deg" not in figures, figures


@check("loop gain: a missing injection result fails")
def _():
    figures, failed = run("loop_two_pole.sp", drop="let lg_i")
    assert failed and "pm_deg" not in figures, figures


@check("settling: a damped ring leaves the band where its envelope does")
def _():
    for amp, tau in ((0.2, 1e-6), (0.4, 1e-6), (0.2, 2e-6)):
        figures, failed = run("settle_ring.sp", {"amp": amp, "tau": tau})
        assert not failed, "ngspice reported an error"
        envelope = 1e6 * tau * math.log(amp / 0.014)
        assert envelope - 0.11 < figures["settle_us"] <= envelope + 0.005, (amp, figures, envelope)


@check("settling: a ring inside the band settles at once")
def _():
    figures, failed = run("settle_ring.sp", {"amp": 0.01})
    assert not failed and figures["settle_us"] == 0, figures


@check("settling: a missing waveform fails")
def _():
    figures, failed = run("settle_ring.sp", drop="let st_v")
    assert failed and "settle_us" not in figures, figures


@check("ringing: damped rings match their formula")
def _():
    for shift, amp in ((0.01, 0.05), (0.06, 0.02), (-0.005, 0.05)):
        figures, failed = run("ring_steps.sp", {"shift": shift, "aup": amp, "adn": amp})
        assert not failed, "ngspice reported an error"
        up, down = damped_ring(amp, 0.4e-6, shift), damped_ring(amp, 0.2e-6, shift)
        assert abs(figures["ring_up_pct"] - up) < 0.02, (shift, amp, figures, up)
        assert abs(figures["ring_down_pct"] - down) < 0.02, (shift, amp, figures, down)


@check("ringing: first-order settling has no ring")
def _():
    figures, failed = run("ring_monotone.sp")
    assert not failed, "ngspice reported an error"
    assert figures["ring_up_pct"] == figures["ring_down_pct"] == figures["ring_pct"] == 0, figures


@check("ringing: the larger of the two steps, in both orders")
def _():
    for up_tau, down_tau in ((0.4e-6, 0.2e-6), (0.2e-6, 0.4e-6)):
        figures, failed = run("ring_steps.sp", {"tup": up_tau, "tdn": down_tau})
        assert not failed, "ngspice reported an error"
        rings = damped_ring(0.05, up_tau), damped_ring(0.05, down_tau)
        assert abs(rings[0] - rings[1]) > 10, rings
        assert abs(figures["ring_pct"] - max(rings)) < 0.02, (up_tau, down_tau, figures, rings)


@check("ringing: a missing waveform fails")
def _():
    figures, failed = run("ring_steps.sp", drop="let rg_v")
    assert failed and not figures, figures


@check("droop: onset and burst of a known droop, larger bump in both orders")
def _():
    for first, second in ((0.03, 0.01), (0.01, 0.03), (-0.02, -0.03)):
        figures, failed = run("droop_burst.sp", {"first": first, "second": second, "final": 1.34})
        assert not failed, "ngspice reported an error"
        assert abs(figures["t_1ma_ns"] - 20) < 0.2, (first, second, figures)
        expected = 1000 * max(first, second)
        assert abs(figures["burst_mv"] - expected) < 0.1, (first, second, figures, expected)


@check("droop: a wiggle inside 10 mV is not the first minimum")
def _():
    figures, failed = run("droop_burst.sp", {"first": -0.05, "second": -0.06, "final": 1.34})
    assert not failed, "ngspice reported an error"
    assert abs(figures["burst_mv"] + 50) < 0.1, figures


@check("droop: an output that never falls gives no burst")
def _():
    figures, failed = run("droop_burst.sp", {"dip": 1.395, "low": 1.395})
    assert not failed, "ngspice reported an error"
    assert "burst_mv" not in figures and "t_1ma_ns" not in figures, figures


@check("droop: a missing waveform fails")
def _():
    figures, failed = run("droop_burst.sp", drop="let dr_v")
    assert failed and "burst_mv" not in figures, figures


def main():
    missed = 0
    for name, function in CHECKS:
        try:
            function()
            print("pass  " + name)
        except (AssertionError, KeyError) as error:
            missed += 1
            print("FAIL  %s: %r" % (name, error))
    print("%d of %d measurement tests passed" % (len(CHECKS) - missed, len(CHECKS)))
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
