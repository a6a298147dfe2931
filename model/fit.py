#!/usr/bin/env python3
"""Fit the real-number model to block simulations at one corner, then run the
model and the transistors on the same 0 to 20 mA load step.

Run by signoff as the `model` bench: SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_TEMP come from it. Figures go to stdout
as "name = value"; everything else goes to $SIGNOFF_DIR/fit.log.
"""

import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path.cwd()
MODEL = pathlib.Path(__file__).resolve().parent

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

STEP_AT = 20e-6       # load step of the transistors
MODEL_STEP_AT = 60e-6  # the model's, once it has settled at no load


class FitError(Exception):
    pass


# ---- waveform measurements -------------------------------------------------

def undershoot(t, v, t_step, t_end, before=2e-6):
    """Drop of v below its mean over `before` seconds ahead of t_step, in V."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 3:
        raise FitError("undershoot: time and value must be equal 1-D arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise FitError("undershoot: non-finite sample")
    if np.any(np.diff(t) < 0):
        raise FitError("undershoot: time runs backwards")
    pre = (t >= t_step - before) & (t < t_step)
    window = (t >= t_step) & (t <= t_end)
    if pre.sum() < 2 or window.sum() < 2:
        raise FitError("undershoot: too few samples before or after the step")
    return float(np.mean(v[pre]) - np.min(v[window]))


def agreement_pct(model, transistors):
    """Model figure against the transistors' figure, in percent of the latter."""
    if not (math.isfinite(model) and math.isfinite(transistors)) or transistors <= 0:
        raise FitError("agreement: transistor figure must be finite and positive")
    return 100.0 * abs(model - transistors) / transistors


def lagged(x, dt, tau):
    """First-order lag of samples x on a uniform step dt, as the model updates it."""
    x = np.asarray(x, dtype=float)
    decay = 1.0 - math.exp(-dt / tau)
    keep = 1.0 - decay
    out = np.empty_like(x)

    # y[n] = keep y[n-1] + decay x[n] in closed form over blocks short enough
    # that keep ** -span stays far from overflow
    span = int(min(4096, max(1, 200.0 / decay)))
    steps = np.arange(span, dtype=float)
    grow = keep ** -steps
    state = 0.0
    for start in range(0, len(x), span):
        chunk = x[start:start + span]
        n = len(chunk)
        shrink = keep ** steps[:n]
        out[start:start + n] = keep * shrink * state + shrink * np.cumsum(decay * chunk * grow[:n])
        state = out[start + n - 1]
    return out


def fda_current(slope, dt, threshold, knee, scale, tau, largest):
    """FDA output current for a sampled output slope (V/s), as in the model.

    The sense device runs in weak inversion, so its current grows exponentially
    with the lagged slope and the FDA passes on what exceeds its sink.
    """
    x = np.minimum((lagged(slope, dt, tau) - threshold) / knee, 40.0)
    raw = scale * np.maximum(np.exp(x) - 1.0, 0.0)
    return largest * np.tanh(raw / largest)


# ---- small fits ----------------------------------------------------------------

def nelder_mead(cost, start, scale, iterations=600):
    """Plain Nelder-Mead on a few parameters; fixed count, no tolerance test."""
    n = len(start)
    points = [np.array(start, dtype=float)]
    for i in range(n):
        p = np.array(start, dtype=float)
        p[i] += scale[i]
        points.append(p)
    values = [cost(p) for p in points]
    for _ in range(iterations):
        order = np.argsort(values)
        points = [points[i] for i in order]
        values = [values[i] for i in order]
        centre = np.mean(points[:-1], axis=0)
        reflected = centre + (centre - points[-1])
        fr = cost(reflected)
        if fr < values[0]:
            expanded = centre + 2.0 * (centre - points[-1])
            fe = cost(expanded)
            points[-1], values[-1] = (expanded, fe) if fe < fr else (reflected, fr)
        elif fr < values[-2]:
            points[-1], values[-1] = reflected, fr
        else:
            contracted = centre + 0.5 * (points[-1] - centre)
            fc = cost(contracted)
            if fc < values[-1]:
                points[-1], values[-1] = contracted, fc
            else:
                best = points[0]
                points = [best + 0.5 * (p - best) for p in points]
                values = [cost(p) for p in points]
    best = int(np.argmin(values))
    return points[best], values[best]


def gm_of_tail(tail, k, ispec):
    """Gm of the pair against its tail current, weak to strong inversion."""
    tail = np.asarray(tail, dtype=float)
    return k * tail * 2.0 / (1.0 + np.sqrt(1.0 + 4.0 * tail / ispec))


def fit_gm(sense, gm):
    """Fit gm_of_tail(tail_rest + sense); returns (k, ispec, tail_rest)."""
    sense = np.asarray(sense, dtype=float)
    gm = np.asarray(gm, dtype=float)
    if len(sense) < 3 or np.any(gm <= 0) or not np.all(np.isfinite(gm)):
        raise FitError("Gm fit: need three or more positive Gm points")

    def cost(p):
        k, ispec, rest = np.exp(p)
        return float(np.sum(np.log(gm_of_tail(rest + sense, k, ispec) / gm) ** 2))

    start = np.log([gm[0] / 1e-6, 20e-6, 1e-6])
    best, _ = nelder_mead(cost, start, [0.5, 0.5, 0.5], 800)
    return tuple(float(x) for x in np.exp(best))


def ekv_current(vsg, ispec, vth, n, ut):
    x = (np.asarray(vsg, dtype=float) - vth) / (2.0 * n * ut)
    f = np.where(x > 40.0, x, np.log1p(np.exp(np.minimum(x, 40.0))))
    return ispec * f * f


def fit_array(vsg, current, ut):
    """EKV fit of the array's current against Vsg; returns (ispec, vth, n)."""
    vsg = np.asarray(vsg, dtype=float)
    current = np.asarray(current, dtype=float)
    use = (current > 1e-7) & (current < 0.1)
    if use.sum() < 5:
        raise FitError("array fit: fewer than five points between 0.1 uA and 100 mA")
    vsg, current = vsg[use], current[use]

    def cost(p):
        ispec, vth, n = math.exp(p[0]), p[1], math.exp(p[2])
        model = ekv_current(vsg, ispec, vth, n, ut)
        return float(np.sum(np.log((model + 1e-15) / current) ** 2))

    best, _ = nelder_mead(cost, [math.log(1e-3), 0.45, math.log(1.4)], [1.0, 0.1, 0.2], 1500)
    return math.exp(best[0]), float(best[1]), math.exp(best[2])


def fda_cases(time, vout, current, windows):
    """Slopes and currents of recorded stimuli on the model's 0.1 ns grid.

    time, vout, current are lists of arrays, one per stimulus, and windows the
    (t0, t1) of each. Returns a list of (slope, current) arrays.
    """
    dt = 0.1e-9
    cases = []
    for t, v, i, (t0, t1) in zip(time, vout, current, windows):
        grid = np.arange(t0, t1, dt)
        if len(grid) < 10 or t0 < t[0] or t1 > t[-1]:
            raise FitError("FDA fit: window outside the record or too short")
        vg = np.interp(grid, t, v)
        cases.append((np.gradient(vg, dt), np.interp(grid, t, i)))
    return cases


def fit_fda(cases):
    """Fit fda_current to (slope, current) cases; returns (threshold, knee,
    scale, tau, largest) in V/s, V/s, A, s, A."""
    dt = 0.1e-9
    peak = max(float(np.max(i)) for _, i in cases)
    if peak < 1e-6:
        raise FitError("FDA fit: the FDA never reached 1 uA")

    # every parameter positive, so the FDA is off at rest, and the largest
    # current within a factor of 4 of the largest seen
    def unpack(p):
        largest = peak * (0.5 + 3.5 / (1.0 + math.exp(-p[4])))
        return tuple(math.exp(x) for x in p[:4]) + (largest,)

    def cost(p):
        total = 0.0
        for slope, i in cases:
            model = fda_current(slope, dt, *unpack(p))
            total += float(np.mean((model - i) ** 2)) / peak ** 2
        return total

    start = list(np.log([3e6, 1e6, peak / 20, 10e-9])) + [-1.0]
    best, _ = nelder_mead(cost, start, [0.7, 0.7, 0.7, 0.7, 1.0], 1500)
    return unpack(best)


def bounded(x, low, high):
    return low + (high - low) * 0.5 * (1.0 + math.tanh(0.5 * x))


def fit_clamp(gate, sink, ut):
    """EKV law of the sinks' current against the gate level with N1 high, from
    a slow sweep of the gate. Its threshold is the gate level where the clamp
    (Mc) closes. Returns (ispec, floor, n)."""
    gate, sink = (np.asarray(x, dtype=float) for x in (gate, sink))
    if gate.shape != sink.shape or gate.ndim != 1 or not np.all(np.isfinite(gate + sink)):
        raise FitError("clamp: gate level and sink must be equal finite 1-D arrays")
    if np.ptp(gate) < 0.2:
        raise FitError("clamp: the sweep covers less than 200 mV of gate")
    return fit_array(gate, sink, ut)


def clamp_current(gate, dt, law, follow, tau, ut):
    """Sink through the clamp along a sampled gate level (V), as in the model:
    Mc's gate (VC) follows `follow` of each gate step and settles back with
    `tau`, so a fast swing meets the clamp late. law is (ispec, floor, n)."""
    gate = np.asarray(gate, dtype=float)
    keep = math.exp(-dt / tau)
    shift = np.empty_like(gate)
    state = 0.0
    for i, step in enumerate(np.diff(gate, prepend=gate[0]).tolist()):
        state = (state + follow * step) * keep
        shift[i] = state
    return ekv_current(gate - shift, *law, ut)


def fit_clamp_follow(gate, sink, dt, law, ut):
    """Share of a fast gate swing that VC follows and the time it settles back
    with (s), from the sink along a fast fall of the gate with N1 high."""
    gate, sink = (np.asarray(x, dtype=float) for x in (gate, sink))
    if gate.shape != sink.shape or np.ptp(gate) < 0.1 or np.max(sink) <= 0:
        raise FitError("clamp follow: no fast gate swing with the sinks on")
    peak = float(np.max(sink))

    def unpack(p):
        return bounded(p[0], 0.0, 0.95), math.exp(bounded(p[1], math.log(0.2e-9), math.log(50e-9)))

    def cost(p):
        return float(np.mean((clamp_current(gate, dt, law, *unpack(p), ut) - sink) ** 2)) / peak ** 2

    best, _ = nelder_mead(cost, [0.0, 0.0], [1.0, 1.0], 300)
    return unpack(best)


def sp_drop(fall, dt, sp_tau, sag_tau, sag_recover):
    """Drop of SP below its rest level for a sampled fall rate of VOUT (V/s),
    as the model integrates it: C1 couples the fall onto SP, Rb relaxes SP
    towards B, and B sags through Rb and recovers through its replica."""
    sp = b = 0.0
    out = np.empty(len(fall))
    for i, rate in enumerate(np.asarray(fall, dtype=float).tolist()):
        sp += (rate - (sp - b) / sp_tau) * dt
        b += ((sp - b) / sag_tau - b / sag_recover) * dt
        out[i] = sp
    return out


def fd_drop(fall, dt, tau):
    """Drop of FD below BF: Cf onto Rf gives tau times the lagged fall rate (V)."""
    return tau * lagged(fall, dt, tau)


def n1_level(sp, fd, dt, law, sub_share):
    """N1 from 0 (low) to 1 (high) as in the model. It charges at the pull-up of
    Mo less the pull-down of Mk and Msub, both in units of the pull-down at
    rest. law is (threshold, knee, kill_knee, fill): V, V, V and s."""
    threshold, knee, kill_knee, fill = law
    pull_up = np.exp(np.clip((np.asarray(sp) - threshold) / knee, -40.0, math.log(50.0)))
    pull_down = sub_share + (1.0 - sub_share) * np.exp(np.clip(-np.asarray(fd) / kill_knee, -40.0, 40.0))
    level = 0.0
    out = np.empty(len(pull_up))
    for i, step in enumerate(((pull_up - pull_down) * (dt / fill)).tolist()):
        level = min(max(level + step, 0.0), 1.0)
        out[i] = level
    return out


# Search ranges of the falling half's law: threshold and knee of the SP drop,
# FD drop for a factor e of Mk current, and N1's fill time
FALL_RANGES = ((0.005, 0.5), (0.002, 0.2), (0.001, 1.0), (0.3e-9, 100e-9))


def fit_fall(cases, dt, sub_share):
    """Fit n1_level to (SP drop, FD drop, on, mask) cases, where `on` is 1
    while the transistors' N1 is high. Returns (threshold, knee, kill_knee, fill)."""
    if not any(np.any(on[mask] > 0.5) for _, _, on, mask in cases):
        raise FitError("falling half fit: the falling half never fired")

    def unpack(p):
        return tuple(math.exp(bounded(x, math.log(low), math.log(high)))
                     for x, (low, high) in zip(p, FALL_RANGES))

    def inside(x, low, high):
        return math.log(math.log(x / low) / math.log(high / x))

    # N1 is compared with the on-times where it crosses half, on a ramp from
    # 0.4 to 0.6 that keeps the cost smooth. Its full swing would favour a fast fill.
    def cost(p):
        law = unpack(p)
        return sum(float(np.mean((np.clip(5.0 * n1_level(sp, fd, dt, law, sub_share) - 2.0, 0.0, 1.0)
                                  - on)[mask] ** 2))
                   for sp, fd, on, mask in cases)

    # The cost has flat stretches, so we start from a weak and a strong kill
    # and restart the simplex twice from the better end point.
    best = None
    for kill_knee in (0.01, 0.035):
        start = [inside(x, *r) for x, r in zip((0.04, 0.03, kill_knee, 5e-9), FALL_RANGES)]
        point, value = nelder_mead(cost, start, [0.5, 0.5, 0.5, 0.5], 400)
        if best is None or value < best[1]:
            best = (point, value)
    point = best[0]
    for _ in range(2):
        point, _ = nelder_mead(cost, point, [0.1, 0.1, 0.1, 0.1], 300)
    return unpack(point)


def knee_of(full, low, level):
    """OUT level below which the falling half's OUT sink falls linearly, from
    the sink at full level and at a low `level` (V)."""
    if not (math.isfinite(full) and math.isfinite(low)) or not 0.0 < low < full:
        raise FitError("OUT knee: the sink at the low level must lie between zero and the full sink")
    return level * full / low


def hold_off(t, first, second, fraction=0.1):
    """Time from the end of the first half's event to the start of the
    second's, each where its current crosses `fraction` of its own peak (s)."""
    t, first, second = (np.asarray(x, dtype=float) for x in (t, first, second))
    if not (t.shape == first.shape == second.shape) or t.ndim != 1 or len(t) < 3:
        raise FitError("hold-off: time and currents must be equal 1-D arrays")
    if not np.all(np.isfinite(t + first + second)) or np.any(np.diff(t) <= 0):
        raise FitError("hold-off: garbled record")
    if np.max(first) <= 0 or np.max(second) <= 0:
        raise FitError("hold-off: a half never fired")
    onset = np.nonzero(second > fraction * np.max(second))[0][0]
    before = np.nonzero(first[:onset] > fraction * np.max(first))[0]
    if len(before) == 0 or before[-1] + 1 >= onset:
        raise FitError("hold-off: no event of the first half ended before the second fired")
    return float(t[onset] - t[before[-1]])


def supply_on(vin, bleed):
    """Supply where the biased part of the divider's bleed reaches half of its
    final value; the divider itself is held at 1.4 V and draws the rest."""
    vin = np.asarray(vin, dtype=float)
    bleed = np.asarray(bleed, dtype=float)
    if len(vin) < 10 or np.any(np.diff(vin) <= 0) or not np.all(np.isfinite(bleed)):
        raise FitError("bias start: supply sweep missing or garbled")
    part = bleed - bleed[0]
    if part[-1] <= 0:
        raise FitError("bias start: the bias never started")
    above = np.nonzero(part >= 0.5 * part[-1])[0][0]
    return float(vin[above])


def fit_share(gate, out, level, knee=None):
    """Share of the FDA's gate current that also reaches the amplifier output,
    falling off below `knee` volts on that output, where the FDA's output
    device leaves saturation. Fits the knee too unless it is given."""
    use = gate > 50e-6
    if use.sum() < 20:
        raise FitError("FDA share: fewer than 20 samples above 50 uA")
    high = use & (level > 0.3)
    if high.sum() < 5:
        raise FitError("FDA share: no samples with the output above 0.3 V")
    share = float(np.median(out[high] / gate[high]))
    if knee is None:
        knees = np.linspace(0.02, 0.5, 49)
        errors = [float(np.sum((share * gate[use] * np.clip(level[use] / k, 0, 1) - out[use]) ** 2))
                  for k in knees]
        knee = float(knees[int(np.argmin(errors))])
    return share, knee


# ---- simulations ---------------------------------------------------------------

class Runner:
    def __init__(self, folder, log):
        self.folder = pathlib.Path(folder)
        self.log = log
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.top = str(ROOT / "spice" / "euryldo.spice")

    def ngspice(self, name, body, top=False):
        lines = ["* euryldo model fit: " + name,
                 ".include " + self.header,
                 ".include " + self.netlist]
        if top:
            lines.append(".include " + self.top)
        deck = self.folder / (name + ".sp")
        deck.write_text("\n".join(lines) + "\n" + body.strip() + "\n.end\n")
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                              capture_output=True, text=True, timeout=3600)
        (self.folder / (name + ".log")).write_text(done.stdout + done.stderr)
        text = done.stdout + done.stderr
        if done.returncode != 0 or re.search(r"^\s*Error|error:|Simulation interrupted",
                                             text, re.M | re.I):
            raise FitError("ngspice failed on %s, see %s.log" % (name, name))
        return done.stdout

    def table(self, name, columns):
        path = self.folder / name
        if not path.exists():
            raise FitError("no %s written" % name)
        data = np.loadtxt(path, ndmin=2)
        if data.shape[1] < 2 * columns or not np.all(np.isfinite(data)):
            raise FitError("%s is garbled" % name)
        return data


def tagged(stdout, tag, width):
    rows = []
    for line in stdout.splitlines():
        parts = line.split()
        if parts and parts[0] == tag:
            try:
                rows.append([float(x) for x in parts[1:]])
            except ValueError:
                raise FitError("unparsed line: " + line)
    if not rows or any(len(r) != width for r in rows):
        raise FitError("missing or short '%s' lines" % tag)
    return np.array(rows)


AMPLIFIER = """
vsup vin 0 dc {vdd}
xbias vin 0 nbias pbias euryldo_bias
isense vin tail dc 0
vref ref 0 dc 0.6
vfb fb 0 dc 0.6
vout out 0 dc 0.7
vcc cc 0 dc 1.4
xdut vin 0 ref fb out cc tail nbias pbias euryldo_ea
.control
foreach sense 0 1e-6 2e-6 5e-6 10e-6 20e-6 40e-6
  alter isense dc = $sense
  alter vfb dc = 0.601
  op
  set ip = "$&i(vout)"
  alter vfb dc = 0.599
  op
  set im = "$&i(vout)"
  alter vfb dc = 0.6
  alter vout dc = 0.71
  op
  set jp = "$&i(vout)"
  alter vout dc = 0.69
  op
  set jm = "$&i(vout)"
  alter vout dc = 0.7
  alter vfb dc = 0.8
  op
  set src = "$&i(vout)"
  alter vfb dc = 0.4
  op
  set snk = "$&i(vout)"
  alter vfb dc = 0.6
  op
  echo "amp $sense $ip $im $jp $jm $src $snk $&v(tail)"
end
alter vcc acmag = 1
ac lin 1 1meg 1meg
let cc = abs(imag(i(vout))) / (2 * pi * 1e6)
echo "compensation $&cc"
.endc
"""

FOLLOWER = """
vsup vin 0 dc {vdd}
xbias vin 0 nbias pbias euryldo_bias

* follower on the array at 0, 1 and 20 mA of load, input set by a servo
.subckt follower_at vin nbias pbias gate in hold target=1m
xbuf vin 0 in gate nbias pbias euryldo_buf
xpass vin gate vout tail euryldo_pass
vout vout 0 dc 1.4
vtail tail 0 dc {vtail}
bservo nservo 0 v = min(max(0.9 + 1e6*(i(vout) - {target}), 0), {vdd})
rservo nservo hold 1meg
chold hold 0 1
.ends
x0 vin nbias pbias g0 in0 h0 follower_at target=16u
x1 vin nbias pbias g1 in1 h1 follower_at target=1.016m
x2 vin nbias pbias g2 in2 h2 follower_at target=20.016m
v0 h0 in0 dc 0
v1 h1 in1 dc 0 ac 0
v2 h2 in2 dc 0
i0 0 g0 dc 0 ac 1
i1 0 g1 dc 0 ac 1
i2 0 g2 dc 0 ac 1

* largest currents with the gate held near its 0 mA level: the input at VIN
* leaves only the pull-up, the input at ground turns the shunt fully on
xhigh vin 0 vin ghigh nbias pbias euryldo_buf
vhigh ghigh 0 dc {vdd - 0.5}
xlow vin 0 0 glow nbias pbias euryldo_buf
vlow glow 0 dc {vdd - 0.5}
.control
op
let s0 = v(g0) - v(in0)
let s2 = v(g2) - v(in2)
let up = i(vhigh)
let down = -i(vlow)
set s0 = "$&s0"
set s2 = "$&s2"
set up = "$&up"
set down = "$&down"
ac lin 1 100k 100k
let r0 = mag(v(g0))
let r1 = mag(v(g1))
let r2 = mag(v(g2))
echo "follower $s0 $s2 $&r0 $&r1 $&r2 $up $down"
alter i0 acmag = 0
alter i1 acmag = 0
alter i2 acmag = 0
alter v1 acmag = 1
ac lin 1 100k 100k
let cin = abs(imag(i(v1))) / (2 * pi * 100e3)
echo "input $&cin"
.endc
"""

ARRAY = """
vsup vin 0 dc {vdd}
xbias vin 0 nbias pbias euryldo_bias
vg gate 0 dc {vdd - 0.6}
vo vout 0 dc 1.4
vt tail 0 dc {vtail}
xpass vin gate vout tail euryldo_pass
vd vd 0 dc 1.4
xdiv vd fb 0 nbias euryldo_div
.control
op
let ratio = v(fb) / v(vd)
let bleed = -i(vd)
echo "divider $&ratio $&bleed"
dc vsup 0.2 @VDD@ 5m
let bleed = -i(vd)
wrdata bias_start.dat bleed
alter vsup dc = @VDD@
dc vg @FROM@ @TO@ 5m
let iarray = i(vo)
let isense = i(vt)
wrdata array_iv.dat iarray isense
alter vo dc = 1.35
dc vg @FROM@ @TO@ 5m
let iarray = i(vo)
wrdata array_iv_low.dat iarray
alter vo dc = 1.4
alter vg dc = @GATE@
alter vg acmag = 1
ac lin 1 1meg 1meg
let ctotal = abs(imag(i(vg))) / (2 * pi * 1e6)
set ctotal = "$&ctotal"
alter vg acmag = 0
alter vo acmag = 1
ac lin 1 1meg 1meg
let cm = abs(imag(i(vg))) / (2 * pi * 1e6)
echo "gatecap $ctotal $&cm"
.endc
"""

# Copies of the FDA, each with the gate held at its 0 mA level by the
# follower and the array as in the regulator, and with its own bias as on the
# chip. VOUT is driven along the transistors' own load step, along a plain
# droop at the same rate (20 mA in 500 ns into 100 pF) and its mirror image
# as a rise, along a droop whose rate grows slowly, and along a droop followed
# by a steady rise and the other way round, which show the hold-offs.
RIGS = ("droop", "rise", "step", "slow", "droop_rise", "rise_droop")

FDA = """
vsup vin 0 dc {vdd}
.subckt fda_rig vin drive
xbias vin 0 nbias pbias euryldo_bias
xfda vin 0 vout gate_f out_f nbias pbias euryldo_fda
vgate gate_f gate 0
vmeter out_f out 0
xbuf vin 0 in gate nbias pbias euryldo_buf
xpass vin gate vout tail euryldo_pass
vtail tail 0 dc {vtail}
bservo nservo 0 v = min(max(0.9 + 1e5*(-i(vsense) - 16u), 0), {vdd})
rservo nservo in 1meg
chold in 0 1u
xcc out vout sky130_fd_pr__cap_mim_m3_1 w=76 l=76 mf=1
rhold out in 10meg
rsrc drive vsense 1m
vsense vsense vout 0
.ends
@RIGS@
.control
tran 0.1n 1.6u 0 0.1n
@LETS@
linearize @SAVED@
wrdata fda.dat @SAVED@
.endc
"""


def fda_deck(vtail, drives):
    """The FDA deck for the rigs' PWL drives; each rig writes its gate sink, OUT
    sink, VOUT, OUT and gate level, in that order."""
    rigs, lets, saved = [], [], []
    for name, points in zip(RIGS, drives):
        rigs += ["x%s vin %s fda_rig" % (name, name), "v%s %s 0 pwl(" % (name, name), points, "+ )"]
        lets += ["let %s_sink = -i(v.x%s.vgate)" % (name, name),
                 "let %s_out = -i(v.x%s.vmeter)" % (name, name)]
        saved += ["%s_sink" % name, "%s_out" % name, "v(%s)" % name,
                  "v(x%s.out)" % name, "v(x%s.gate)" % name]
    deck = FDA.replace("{vtail}", "%.4f" % vtail).replace("@RIGS@", "\n".join(rigs))
    return deck.replace("@LETS@", "\n".join(lets)).replace("@SAVED@", " ".join(saved))


FDA_AT = 1e-6


def fda_stimuli(level, wave_t, wave_v):
    """PWL points of the VOUT drives, in the order of RIGS."""
    accel = 0.02 / (0.5e-6 * 100e-12)

    def parabola(sign, depth, rate, after=()):
        edge = math.sqrt(2 * depth / rate)
        points = [(0.0, level), (FDA_AT, level)]
        points += [(FDA_AT + t, level + sign * 0.5 * rate * t * t)
                   for t in np.arange(0.5e-9, edge, 0.5e-9)]
        points.append((FDA_AT + edge, level + sign * depth))
        points += [(FDA_AT + edge + span, level + sign * depth + change) for span, change in after]
        return points

    drives = [parabola(-1.0, 0.25, accel), parabola(1.0, 0.25, accel),
              [(0.0, level)] + [(FDA_AT + t, v) for t, v in zip(wave_t, wave_v)],
              parabola(-1.0, 0.1, 20e12),
              parabola(-1.0, 0.1, accel, [(350e-9, 0.35)]),
              parabola(1.0, 0.1, accel, [(300e-9, -0.6)])]
    return ["\n".join("+ %.5e %.6f" % point for point in points) for points in drives]


# The slow sense's time constants, the fast sense's and Msub's share are set
# from the schematic: Rb (28 kohm) with C1 (2 pF) and with Cb (4 pF), Cb
# against the replica's 1/gm at 2 uA (17 kohm), Rf (7 kohm) with Cf (1 pF),
# and Msub's 4 uA of the 22 uA that hold N1 low at rest.
SP_TAU = 57e-9
SAG_TAU = 113e-9
SAG_RECOVER = 69e-9
KILL_TAU = 7e-9
SUB_SHARE = 4.0 / 22.0

# The late hold-off is set from a 0 to 0.5 mA step at tt on the schematic:
# 97 ns from N1 falling back to HB switching, then 388 ns until KS falls
# under Mko's threshold (78 to 125 ns and 379 to 398 ns at the four corners).
LATE_START = 97e-9
LATE_HOLD = 388e-9

# FDA copies with VOUT falling at 3 V/us, which holds N1 high, and references
# with VOUT still. The gate of one pair is swept slowly, of the other pulled
# down 350 mV in 10 ns. The references' gate currents are subtracted, and a third
# copy sees OUT at 0.25 V in place of 1 V.
CLAMP_SWEEP = (1.12e-6, 1.44e-6)
CLAMP_FAST = (1.15e-6, 1.35e-6)
OUT_LOW = 0.25

CLAMP = """
vsup vin 0 dc {vdd}
xbias vin 0 nbias pbias euryldo_bias
vfall fall 0 pwl(0 1.4 1u 1.4 1.5u -0.1)
vstill still 0 dc 1.4
vsweep sweep 0 pwl(0 {vdd - 0.5} 1.1u {vdd - 0.5} 1.45u {vdd - 1.2})
vfast fast 0 pwl(0 {vdd - 0.5} 1.2u {vdd - 0.5} 1.21u {vdd - 0.85})
vhigh high 0 dc 1.0
vlow low 0 dc 0.25
vother other 0 dc 1.0
.subckt clamp_copy vin vout drive out nbias pbias
xfda vin 0 vout gate out nbias pbias euryldo_fda
vmeter drive gate 0
.ends
xon vin fall sweep high nbias pbias clamp_copy
xlow vin fall sweep low nbias pbias clamp_copy
xoff vin still sweep other nbias pbias clamp_copy
xfast vin fall fast other nbias pbias clamp_copy
xfastoff vin still fast other nbias pbias clamp_copy
.control
tran 0.1n 1.5u 0 0.1n
let sink = i(v.xon.vmeter) - i(v.xoff.vmeter)
let full = -i(vhigh)
let low = -i(vlow)
let fastsink = i(v.xfast.vmeter) - i(v.xfastoff.vmeter)
linearize v(sweep) sink full low v(fast) fastsink
wrdata clamp.dat v(sweep) sink full low v(fast) fastsink
.endc
"""


TRANSISTORS = """
vsup sup 0 pwl(0 0 1u {vdd})
rsup sup vin_l 0.2
lsup vin_l vin 1n
vref_src ref0 0 0.6
rref ref0 vref 10k
xdut vin 0 vref vout euryldo
cload vout 0 100p
iload vout 0 pwl(0 0 20u 0 20.5u 0.02 30u 0.02 30.5u 0)
.save v(vout)
.control
tran 1n 30u 0 2n
linearize v(vout)
wrdata transistor_step.dat v(vout)
.endc
"""


def fda_parameters(fda, clamp, vdd, ut):
    """The FDA's parameters of the model from the rigs' table (see fda_deck)
    and the clamp bench's (see CLAMP)."""
    dt = 0.1e-9

    # clamp and OUT sink with N1 held high
    t = clamp[:, 0]
    sweep = (t > CLAMP_SWEEP[0]) & (t < CLAMP_SWEEP[1])
    gate, sink, high, low, fast_gate, fast_sink = clamp[:, 1:12:2].T
    law = fit_clamp(gate[sweep], sink[sweep], ut)
    fall_out = float(np.median(high[sweep]))
    out_knee = knee_of(fall_out, float(np.median(low[sweep])), OUT_LOW)
    grid = np.arange(CLAMP_FAST[0], CLAMP_FAST[1], dt)
    follow, settle = fit_clamp_follow(np.interp(grid, t, fast_gate), np.interp(grid, t, fast_sink),
                                      dt, law, ut)

    # hold-offs: each half's OUT current marks its events
    t = fda[:, 0]
    rigs = {name: dict(zip(("sink", "out", "vout", "level", "gate"), fda[:, 10 * k + 1:10 * k + 10:2].T))
            for k, name in enumerate(RIGS)}
    start, stop = FDA_AT - 10e-9, FDA_AT + 500e-9
    after = t >= start
    droop_rise, rise_droop = rigs["droop_rise"], rigs["rise_droop"]
    rise_hold = hold_off(t[after], droop_rise["out"][after], -droop_rise["out"][after])
    fall_hold = hold_off(t[after], -rise_droop["out"][after], rise_droop["out"][after])
    rise_on = t[after][np.nonzero(-droop_rise["out"][after] > 0.1 * np.max(-droop_rise["out"][after]))[0][0]]
    fall_on = t[after][np.nonzero(rise_droop["out"][after] > 0.1 * np.max(rise_droop["out"][after]))[0][0]]

    # falling half, on every stretch where the rising half does not hold it
    grid = np.arange(start, stop, dt)

    def case(rig, mask_from, mask_to):
        fall = -np.gradient(np.interp(grid, t, rig["vout"]), dt)
        full = fall_out * np.clip(np.interp(grid, t, rig["level"]) / out_knee, 0.05, 1.0)
        on = (np.interp(grid, t, rig["out"]) > 0.5 * full).astype(float)
        return (sp_drop(fall, dt, SP_TAU, SAG_TAU, SAG_RECOVER), fd_drop(fall, dt, KILL_TAU), on,
                (grid >= mask_from) & (grid <= mask_to))

    cases = [case(rigs[name], start, stop) for name in ("droop", "step", "slow")]
    cases += [case(droop_rise, start, rise_on - 10e-9), case(rise_droop, fall_on, stop)]
    fall = fit_fall(cases, dt, SUB_SHARE)

    # rising half, before the falling half could hold it
    rise_rig = rigs["rise"]
    rising = fda_cases([t, t], [rise_rig["vout"], rise_droop["vout"]],
                       [-rise_rig["sink"], -rise_droop["sink"]],
                       [(start, FDA_AT + 300e-9), (start, fall_on - 10e-9)])
    rise = fit_fda(rising)
    early = t < fall_on
    rise_share, _ = fit_share(np.concatenate([-rise_rig["sink"], -rise_droop["sink"][early]]),
                              np.concatenate([-rise_rig["out"], -rise_droop["out"][early]]),
                              np.concatenate([rise_rig["level"], rise_droop["level"][early]]),
                              out_knee)
    return {
        "fall_threshold": fall[0], "fall_knee": fall[1], "kill_knee": fall[2], "fall_fill": fall[3],
        "sp_tau": SP_TAU, "sag_tau": SAG_TAU, "sag_recover": SAG_RECOVER, "kill_tau": KILL_TAU,
        "sub_share": SUB_SHARE, "clamp_vsg": vdd - law[1], "clamp_ispec": law[0], "clamp_n": law[2],
        "clamp_follow": follow, "clamp_tau": settle, "fall_out": fall_out, "out_knee": out_knee,
        "rise_threshold": rise[0], "rise_knee": rise[1], "rise_scale": rise[2],
        "rise_tau": rise[3], "rise_max": rise[4], "rise_share": rise_share,
        "rise_hold": rise_hold, "fall_hold": fall_hold,
        "late_start": LATE_START, "late_hold": LATE_HOLD,
    }


def run_model(folder, params, vdd, trace, step_us=60.0, stop_us=70.0):
    build = folder / "model.vvp"
    if not build.exists():
        done = subprocess.run(["iverilog", "-g2012", "-o", str(build),
                               str(MODEL / "euryldo.sv"), str(MODEL / "step_tb.sv")],
                              capture_output=True, text=True)
        if done.returncode != 0:
            raise FitError("iverilog: " + done.stderr.strip())
    args = ["+%s=%.9g" % item for item in params.items()]
    args += ["+vdd=%.6g" % vdd, "+load=0.02", "+step_us=%g" % step_us, "+stop_us=%g" % stop_us,
             "+trace=" + trace]
    (folder / "model.plusargs").write_text("\n".join(args) + "\n")
    done = subprocess.run(["vvp", "-n", str(build)] + args, cwd=folder,
                          capture_output=True, text=True, timeout=1800)
    if done.returncode != 0 or "FATAL" in done.stdout:
        raise FitError("model run failed: " + done.stdout[-400:] + done.stderr[-400:])
    data = np.loadtxt(folder / trace, ndmin=2)
    if data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise FitError("model trace is garbled")
    return data[:, 0], data[:, 1]


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    ut = 8.617333e-5 * (temp + 273.15)
    log = open(folder / "fit.log", "w")
    run = Runner(folder, log)

    # amplifier
    out = run.ngspice("amplifier", AMPLIFIER)
    amp = tagged(out, "amp", 8)
    sense, ip, im, jp, jm, src, snk, vtail = amp.T
    gm = (ip - im) / 2e-3
    go = (jm - jp) / 2e-2
    snk = -snk
    gm_k, gm_ispec, tail_rest = fit_gm(sense, gm)
    tails = tail_rest + sense
    go_k = float(np.median(go / tails))
    slew_k = float(np.median(np.minimum(src, snk) / tails))
    vtail_20 = float(np.interp(20e-6, sense, vtail))
    c_c = tagged(out, "compensation", 1)[0][0]
    print("amplifier: k %.4g ispec %.4g rest %.4g go_k %.4g slew_k %.4g" %
          (gm_k, gm_ispec, tail_rest, go_k, slew_k), file=log)

    # pass array, sense device and divider
    deck = ARRAY.replace("{vtail}", "%.4f" % vtail_20)
    deck = deck.replace("@FROM@", "%.4f" % (vdd - 1.3)).replace("@TO@", "%.4f" % (vdd - 0.1))
    deck = deck.replace("@GATE@", "%.4f" % (vdd - 0.65)).replace("@VDD@", "%.4f" % vdd)
    out = run.ngspice("array", deck)
    ratio, bleed = tagged(out, "divider", 2)[0]
    cap_total, c_m = tagged(out, "gatecap", 2)[0]
    start = run.table("bias_start.dat", 1)
    vin_on = supply_on(start[:, 0], start[:, 1])
    iv = run.table("array_iv.dat", 2)
    vsg = vdd - iv[:, 0]
    i_array, i_sense = iv[:, 1], iv[:, 3]
    array_ispec, array_vth, array_n = fit_array(vsg, i_array, ut)
    low = run.table("array_iv_low.dat", 1)
    at = (i_array > 1e-3) & (i_array < 0.05)
    array_lambda = float(np.median((low[at, 1] - i_array[at]) / (0.05 * i_array[at])))
    sensing = i_array > 1e-3
    sense_ratio = float(np.median(i_sense[sensing] / i_array[sensing]))

    # follower
    out = run.ngspice("follower", FOLLOWER.replace("{vtail}", "%.4f" % vtail_20))
    shift0, shift20, r0, r1, r20, pullup, pulldown = tagged(out, "follower", 7)[0]
    c_in = tagged(out, "input", 1)[0][0]

    # transistors on the load step
    run.ngspice("transistors", TRANSISTORS, top=True)
    step = run.table("transistor_step.dat", 1)
    u_transistors = undershoot(step[:, 0], step[:, 1], STEP_AT, STEP_AT + 10e-6)

    # FDA on that step's VOUT and on the plain drives
    pre = (step[:, 0] > STEP_AT - 2e-6) & (step[:, 0] < STEP_AT)
    level = float(np.mean(step[pre, 1]))
    wave_t = np.arange(-10e-9, 550e-9, 0.2e-9)
    wave_v = np.interp(STEP_AT + wave_t, step[:, 0], step[:, 1])
    run.ngspice("fda", fda_deck(vtail_20, fda_stimuli(level, wave_t, wave_v)))
    run.ngspice("clamp", CLAMP)
    fda = fda_parameters(run.table("fda.dat", 5 * len(RIGS)), run.table("clamp.dat", 6), vdd, ut)

    params = {
        "gm_k": gm_k, "gm_ispec": gm_ispec, "tail_rest": tail_rest,
        "sense_ratio": sense_ratio, "slew_k": slew_k, "go_k": go_k,
        "c_out": c_in, "c_c": c_c, "out_rest": 0.7,
        "shift": shift0, "r_gate": r1, "i_pullup": pullup, "i_pulldown": pulldown,
        "array_ispec": array_ispec, "array_vth": array_vth, "array_n": array_n,
        "array_lambda": array_lambda, "vsd_fit": vdd - 1.4,
        "c_gate": cap_total - c_m, "c_m": c_m,
        "fb_ratio": ratio, "i_bleed": bleed, "vin_on": vin_on, "temp_c": temp,
    }
    params.update(fda)
    for name, value in params.items():
        print("%-15s %.6g" % (name, value), file=log)
    print("follower shift at 20 mA %.4g, r_gate at 0 and 20 mA %.4g %.4g" % (shift20, r0, r20),
          file=log)
    print("clamp law threshold at %.4g V of gate (not the replica's level), array there %.4g mA" %
          (vdd - fda["clamp_vsg"], 1e3 * float(ekv_current(fda["clamp_vsg"], array_ispec, array_vth,
                                                            array_n, ut))), file=log)

    # model on the same step
    t_model, v_model = run_model(folder, params, vdd, "model_step.dat")
    u_model = undershoot(t_model, v_model, MODEL_STEP_AT, MODEL_STEP_AT + 10e-6)
    log.close()

    tail_20 = tail_rest + sense_ratio * 0.02
    print("gm_20ma_us = %.4g" % (1e6 * float(gm_of_tail(tail_20, gm_k, gm_ispec))))
    print("model_undershoot_mv = %.4g" % (1e3 * u_model))
    print("transistor_undershoot_mv = %.4g" % (1e3 * u_transistors))
    print("agree_pct = %.4g" % agreement_pct(u_model, u_transistors))


if __name__ == "__main__":
    try:
        main()
    except (FitError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print("model fit failed: %s" % error, file=sys.stderr)
        sys.exit(1)
