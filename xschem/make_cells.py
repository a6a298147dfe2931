#!/usr/bin/env python3
"""Types out the six euryldo leaf schematics (xschem/euryldo_*.sch).

The cells are small and regular enough that a table per cell is easier to
review than hand-placed wires: each device is drawn with a net label on every
pin, and the sizing note sits under the device. Edit the tables here and rerun
`make schematics`; never edit the .sch files by hand.
"""

import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent

# pin offsets of the kit symbols, in xschem units
PINS = {
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "res": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    "mim": {"c0": (0, -30), "c1": (0, 30)},
    "wire": {"p": (0, -10)},
}

SYMBOL = {
    "nfet_01v8": ("sky130_fd_pr/nfet_01v8.sym", "nfet"),
    "nfet_01v8_lvt": ("sky130_fd_pr/nfet_01v8_lvt.sym", "nfet"),
    "pfet_01v8": ("sky130_fd_pr/pfet_01v8.sym", "pfet"),
    "pfet_01v8_lvt": ("sky130_fd_pr/pfet_01v8_lvt.sym", "pfet"),
    "res_high_po_0p35": ("sky130_fd_pr/res_high_po_0p35.sym", "res"),
    "cap_mim_m3_1": ("sky130_fd_pr/cap_mim_m3_1.sym", "mim"),
    "wire": ("parax_cap.sym", "wire"),
}


def fet(model, name, d, g, s, b, w, l, mult=1, note=""):
    return dict(model=model, name=name, pins=dict(D=d, G=g, S=s, B=b),
                params=dict(W=w, L=l, nf=1, mult=mult), note=note)


def res(name, p, m, l, note=""):
    return dict(model="res_high_po_0p35", name=name, pins=dict(P=p, M=m, B="VSS"),
                params=dict(L=l, mult=1), note=note)


def mim(name, top, bottom, w, l, note=""):
    return dict(model="cap_mim_m3_1", name=name, pins=dict(c0=top, c1=bottom),
                params=dict(W=w, L=l, MF=1), note=note)


def wire(name, net, ground, value, note=""):
    return dict(model="wire", name=name, pins=dict(p=net),
                params=dict(gnd=ground, value=value, m=1), note=note)


n = lambda *a, **k: fet("nfet_01v8", *a, **k)
nlvt = lambda *a, **k: fet("nfet_01v8_lvt", *a, **k)
p = lambda *a, **k: fet("pfet_01v8", *a, **k)
plvt = lambda *a, **k: fet("pfet_01v8_lvt", *a, **k)

# Bias units: NBIAS drives W=1 L=2 NMOS at the reference current, PBIAS
# drives W=2 L=4 PMOS at the same current (0.5 uA at tt).
CELLS = {}

CELLS["euryldo_bias"] = dict(
    ports=["VIN", "VSS", "NBIAS", "PBIAS"],
    groups=[
        ("beta multiplier", [
            p("M1", "NBIAS", "PBIAS", "VIN", "VIN", 2, 4),
            n("M2", "NBIAS", "NBIAS", "VSS", "VSS", 1, 2,
              note="diode; every NBIAS copy is W=1 L=2"),
            p("M3", "PBIAS", "PBIAS", "VIN", "VIN", 2, 4,
              note="diode; every PBIAS copy is W=2 L=4"),
            n("M4", "PBIAS", "NBIAS", "RS", "VSS", 8, 2,
              note="K = 8, so I = n Vt ln(8) / R"),
            res("R1", "RS", "VSS", 190,
                note="190 um: 0.5 uA a branch at tt"),
        ]),
        ("start-up", [
            p("M5", "SU", "VSS", "P1", "VIN", 0.42, 8,
              note="four long devices in series: tens of nA at ff"),
            p("M6", "P1", "VSS", "P2", "VIN", 0.42, 8),
            p("M7", "P2", "VSS", "P3", "VIN", 0.42, 8),
            p("M8", "P3", "VSS", "VIN", "VIN", 0.42, 8),
            n("M9", "SU", "NBIAS", "VSS", "VSS", 1, 2, mult=4,
              note="sinks up to 2 uA once running, so SU sits low"),
            n("M10", "PBIAS", "SU", "VSS", "VSS", 1, 1,
              note="pulls PBIAS down while NBIAS is dead"),
        ]),
    ],
)

CELLS["euryldo_ea"] = dict(
    ports=["VIN", "VSS", "REF", "FB", "OUT", "CC", "TAIL", "NBIAS", "PBIAS"],
    groups=[
        ("tail", [
            p("M1", "TAIL", "PBIAS", "VIN", "VIN", 2, 4),
            p("M2", "TAIL", "PBIAS", "VIN", "VIN", 2, 4,
              note="two units, 1 uA; SENSEA adds 1/1000 of the load"),
        ]),
        ("input pair", [
            plvt("M3", "A", "REF", "TAIL", "TAIL", 50, 0.5,
                 note="lvt in its own well at TAIL: the pair has 0.5 V above VREF at ss_cold"),
            plvt("M4", "B", "FB", "TAIL", "TAIL", 50, 0.5,
                 note="W/L = 100, weak inversion up to 21 uA"),
        ]),
        ("mirror loads", [
            n("M5", "A", "A", "VSS", "VSS", 16, 2),
            n("M6", "B", "B", "VSS", "VSS", 16, 2,
              note="W/L = 8 keeps OUT's pull-down saturated down to 0.1 V at 21 uA"),
            n("M7", "C", "A", "VSS", "VSS", 16, 2),
        ]),
        ("push-pull output", [
            n("M8", "OUT", "B", "VSS", "VSS", 16, 2),
            n("M9", "OUT", "B", "VSS", "VSS", 16, 2, note="pull-down, ratio 2"),
            p("M10", "C", "C", "VIN", "VIN", 20, 2),
            p("M11", "OUT", "C", "VIN", "VIN", 20, 2),
            p("M12", "OUT", "C", "VIN", "VIN", 20, 2,
              note="pull-up, ratio 2; W/L = 10 so it never clips below the tail"),
        ]),
        ("Miller capacitor", [
            mim("C1", "OUT", "CC", 76, 76, note="12 pF"),
            wire("C2", "OUT", "VSS", "50f", note="estimated wire: OUT to buf and fda"),
        ]),
    ],
)

CELLS["euryldo_buf"] = dict(
    ports=["VIN", "VSS", "IN", "GATE", "SENSE", "NBIAS", "PBIAS"],
    groups=[
        ("pull-up", [
            p("M1", "GATE", "PBIAS", "VIN", "VIN", 2, 4, mult=6, note="3 uA"),
            res("R1", "SENSE", "GATE", 5,
                note="SENSEB joins the pull-up through 5 kohm"),
        ]),
        ("follower", [
            plvt("M2", "X", "IN", "GATE", "GATE", 400, 0.5,
                 note="lvt in its own well at GATE: no body effect, so IN can sit 0.5 V below GATE at ss_cold. L = 0.5 keeps its leakage under the X sink at ff_hot"),
        ]),
        ("shunt", [
            nlvt("M3", "X", "X", "VSS", "VSS", 20, 0.5),
            nlvt("M4", "GATE", "X", "VSS", "VSS", 20, 0.5, mult=4,
                 note="k = 4: GATE sees gm(M2) times 5"),
            n("M5", "X", "NBIAS", "VSS", "VSS", 1, 2, mult=2,
              note="1 uA sink at X: the follower's leakage cannot turn the shunt on"),
        ]),
        ("parasitics", [
            wire("C1", "GATE", "VSS", "300f", note="estimated: follower well and wire to the array"),
        ]),
    ],
)

CELLS["euryldo_fda"] = dict(
    ports=["VIN", "VSS", "VOUT", "OUT", "NBIAS", "PBIAS"],
    groups=[
        ("common-gate bias", [
            p("M1", "VCG", "PBIAS", "VIN", "VIN", 2, 4),
            n("M2", "VCG", "VCG", "R", "VSS", 10, 0.5, note="replica of M3"),
            res("R1", "R", "VSS", 400, note="S rests 0.2 V above VSS"),
        ]),
        ("droop detector", [
            mim("C1", "VOUT", "S", 49, 49, note="C_f, 5 pF"),
            n("M3", "D1", "VCG", "S", "VSS", 10, 0.5,
              note="common gate, 0.5 uA idle"),
            n("M4", "S", "NBIAS", "VSS", "VSS", 1, 2),
            res("R2", "S", "R", 200,
                note="restores S after a rise in about 1 us"),
        ]),
        ("rest subtraction", [
            n("M5", "D3", "NBIAS", "VSS", "VSS", 1, 2),
            p("M6", "D3", "D3", "VIN", "VIN", 10, 4),
            p("M7", "D1", "D3", "VIN", "VIN", 11, 4,
              note="10% above the idle, so D1's diode is off at rest and nothing reaches OUT"),
        ]),
        ("current gain", [
            p("M8", "D1", "D1", "VIN", "VIN", 4, 1),
            p("M9", "D2", "D1", "VIN", "VIN", 4, 1),
            n("M10", "D2", "D2", "VSS", "VSS", 1, 1),
            n("M11", "OUT", "D2", "VSS", "VSS", 1, 1, mult=10,
              note="K = 10: sinks 10 times the droop current from OUT"),
        ]),
    ],
)

CELLS["euryldo_pass"] = dict(
    ports=["VIN", "GATE", "VOUT", "SENSEA", "SENSEB"],
    groups=[
        ("pass array", [
            p("M1", "VOUT", "GATE", "VIN", "VIN", 10, 0.18, mult=1000,
              note="10 mm: 20 mA at a 0.62 V gate with 0.3 V across at ss_cold. L = 0.18 leaks under 1 uA at ff_hot"),
        ]),
        ("sense fingers", [
            p("M2", "SENSEA", "GATE", "VIN", "VIN", 10, 0.18, note="1/1000"),
            p("M3", "SENSEB", "GATE", "VIN", "VIN", 10, 0.18, note="1/1000"),
        ]),
        ("parasitics", [
            wire("C1", "GATE", "VIN", "1p", note="estimated: gate wiring over the array"),
        ]),
    ],
)

CELLS["euryldo_div"] = dict(
    ports=["VOUT", "FB", "VSS", "NBIAS"],
    groups=[
        ("divider", [
            res("R1", "VOUT", "N6", 143, note="seven equal units of 143 kohm"),
            res("R2", "N6", "N5", 143),
            res("R3", "N5", "N4", 143),
            res("R4", "N4", "FB", 143),
            res("R5", "FB", "N2", 143),
            res("R6", "N2", "N1", 143),
            res("R7", "N1", "VSS", 143),
            mim("C1", "VOUT", "FB", 8.5, 8.5,
                note="C_ff, 0.15 pF: cancels the FB pole"),
        ]),
        ("bleed", [
            n("M1", "VOUT", "NBIAS", "VSS", "VSS", 1, 2, mult=30,
              note="15 uA minimum load"),
        ]),
    ],
)


def fmt(value):
    return ("%g" % value) if isinstance(value, (int, float)) else str(value)


def schematic(name, cell):
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    out.append("T {%s (typed out by make_cells.py)} 0 -160 0 0 0.5 0.5 {}" % name)
    for i, port in enumerate(cell["ports"]):
        out.append("C {iopin.sym} -200 %d 0 1 {name=p%d lab=%s}" % (i * 30, i + 1, port))
    x0 = 0
    for label, devices in cell["groups"]:
        out.append("T {%s} %d -80 0 0 0.4 0.4 {}" % (label, x0))
        for k, dev in enumerate(devices):
            x, y = x0 + 60, k * 220
            symbol, kind = SYMBOL[dev["model"]]
            params = " ".join("%s=%s" % (key, fmt(val)) for key, val in dev["params"].items())
            if kind in ("nfet", "pfet", "res", "mim"):
                params += " model=%s spiceprefix=X" % dev["model"]
            out.append("C {%s} %d %d 0 0 {name=%s %s}" % (symbol, x, y, dev["name"], params))
            for pin, net in dev["pins"].items():
                dx, dy = PINS[kind][pin]
                out.append("C {lab_pin.sym} %d %d 0 %d {name=l_%s_%s lab=%s}"
                           % (x + dx, y + dy, 1 if dx <= 0 else 0, dev["name"], pin, net))
            if dev["note"]:
                out.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (dev["note"], x - 20, y + 45))
        x0 += 500
    return "\n".join(out) + "\n"


def main():
    names = sys.argv[1:] or sorted(CELLS)
    for name in names:
        (HERE / (name + ".sch")).write_text(schematic(name, CELLS[name]))


if __name__ == "__main__":
    main()
