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
    decay = 1.0 - math.exp(-dt / tau)
    out = np.empty_like(x)
    state = 0.0
    for i, value in enumerate(x):
        state += (value - state) * decay
        out[i] = state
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

# Three copies of the FDA, each with the gate held at its 0 mA level by the
# follower and the array as in the regulator, see VOUT driven along the
# transistors' own load step, along a plain droop at the same rate (20 mA in
# 500 ns into 100 pF) and along its mirror image as a rise.
FDA = """
vsup vin 0 dc {vdd}
xbias vin 0 nbias pbias euryldo_bias
.subckt fda_rig vin nbias pbias drive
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
xdroop vin nbias pbias droop fda_rig
xrise vin nbias pbias rise fda_rig
xstep vin nbias pbias step fda_rig
vdroop droop 0 pwl(
{droop}
+ )
vrise rise 0 pwl(
{rise}
+ )
vstep step 0 pwl(
{step}
+ )
.control
tran 0.1n 1.6u 0 0.1n
let droop_sink = -i(v.xdroop.vgate)
let droop_out = -i(v.xdroop.vmeter)
let rise_sink = -i(v.xrise.vgate)
let rise_out = -i(v.xrise.vmeter)
let step_sink = -i(v.xstep.vgate)
let step_out = -i(v.xstep.vmeter)
linearize droop_sink droop_out rise_sink rise_out step_sink step_out v(droop) v(rise) v(step) v(xdroop.out) v(xrise.out) v(xstep.out)
wrdata fda.dat droop_sink droop_out rise_sink rise_out step_sink step_out v(droop) v(rise) v(step) v(xdroop.out) v(xrise.out) v(xstep.out)
.endc
"""

FDA_AT = 1e-6


def fda_stimuli(level, wave_t, wave_v):
    """PWL points of the three VOUT drives: droop, rise and the replayed step."""
    accel = 0.02 / (0.5e-6 * 100e-12)
    edge = math.sqrt(2 * 0.25 / accel)
    drives = []
    for sign in (-1.0, 1.0):
        points = [(0.0, level), (FDA_AT, level)]
        for t in np.arange(0.5e-9, edge, 0.5e-9):
            points.append((FDA_AT + t, level + sign * 0.5 * accel * t * t))
        points.append((FDA_AT + edge, level + sign * 0.25))
        drives.append(points)
    drives.append([(0.0, level)] + [(FDA_AT + t, v) for t, v in zip(wave_t, wave_v)])
    return ["\n".join("+ %.5e %.6f" % point for point in points) for points in drives]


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

    # FDA on that step's VOUT, then on a plain droop and rise
    pre = (step[:, 0] > STEP_AT - 2e-6) & (step[:, 0] < STEP_AT)
    level = float(np.mean(step[pre, 1]))
    wave_t = np.arange(-10e-9, 550e-9, 0.2e-9)
    wave_v = np.interp(STEP_AT + wave_t, step[:, 0], step[:, 1])
    droop, rise, replay = fda_stimuli(level, wave_t, wave_v)
    deck = FDA.replace("{vtail}", "%.4f" % vtail_20)
    deck = deck.replace("{droop}", droop).replace("{rise}", rise).replace("{step}", replay)
    run.ngspice("fda", deck)
    fda = run.table("fda.dat", 12)
    t = fda[:, 0]
    droop_sink, droop_out, rise_sink, rise_out, step_sink, step_out = fda[:, 1:12:2].T
    v_droop, v_rise, v_step, out_droop, out_rise, out_step = fda[:, 13:24:2].T
    first = float(wave_t[np.argmin(np.where(wave_t < 100e-9, wave_v, np.inf))])
    window = (FDA_AT - 10e-9, FDA_AT + 300e-9)
    fall = fit_fda(fda_cases([t, t], [-v_droop, -v_step], [droop_sink, step_sink],
                             [window, (window[0], FDA_AT + first + 3e-9)]))

    # the rising half's current is what the falling half leaves
    rising = fda_cases([t, t], [v_rise, v_step], [-rise_sink, -step_sink],
                       [window, (window[0], FDA_AT + 500e-9)])
    rising = [(slope, i + fda_current(-slope, 0.1e-9, *fall)) for slope, i in rising]
    rise = fit_fda(rising)

    # shares of the FDA current that go to the amplifier output
    gate = np.concatenate([droop_sink, step_sink, rise_sink, step_sink])
    out = np.concatenate([droop_out, step_out, rise_out, step_out])
    level = np.concatenate([out_droop, out_step, out_rise, out_step])
    fall_share, out_knee = fit_share(gate, out, level)
    rise_share, _ = fit_share(-gate, -out, level, out_knee)

    params = {
        "gm_k": gm_k, "gm_ispec": gm_ispec, "tail_rest": tail_rest,
        "sense_ratio": sense_ratio, "slew_k": slew_k, "go_k": go_k,
        "c_out": c_in, "c_c": c_c, "out_rest": 0.7,
        "shift": shift0, "r_gate": r1, "i_pullup": pullup, "i_pulldown": pulldown,
        "array_ispec": array_ispec, "array_vth": array_vth, "array_n": array_n,
        "array_lambda": array_lambda, "vsd_fit": vdd - 1.4,
        "c_gate": cap_total - c_m, "c_m": c_m,
        "fall_threshold": fall[0], "fall_knee": fall[1], "fall_scale": fall[2],
        "fall_tau": fall[3], "fall_max": fall[4],
        "rise_threshold": rise[0], "rise_knee": rise[1], "rise_scale": rise[2],
        "rise_tau": rise[3], "rise_max": rise[4],
        "fall_share": fall_share, "rise_share": rise_share, "out_knee": out_knee,
        "fb_ratio": ratio, "i_bleed": bleed, "vin_on": vin_on, "temp_c": temp,
    }
    for name, value in params.items():
        print("%-15s %.6g" % (name, value), file=log)
    print("follower shift at 20 mA %.4g, r_gate at 0 and 20 mA %.4g %.4g" % (shift20, r0, r20),
          file=log)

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
