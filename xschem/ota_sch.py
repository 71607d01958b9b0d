#!/usr/bin/env python3
"""Types out xschem/ota.sch from the device table below."""
import sys

PR = "sky130_fd_pr/"
FET_PINS = {  # pin offsets (x, y) for rotation 0
    "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pmos": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
}
MODELS = {"n": ("nfet_01v8", "nmos"), "nl": ("nfet_01v8_lvt", "nmos"),
          "p": ("pfet_01v8", "pmos"), "pl": ("pfet_01v8_lvt", "pmos")}

# groups of devices: (group label, [(name, kind, D, G, S, B, W, L, nf, comment)])
# capacitors: (name, "c", top, bottom, W, L, comment)
# every width below is multiplied by this: sized for ib = 4 uA, equal current densities keep every
# overdrive and so the swing of the 1 uA design; the bias cell delivers 3.24 uA at tt to int2..int5
# (16 units), a little under the 4 uA design's overdrives, and 7.29 uA to int1 (36 units), above them
CURRENT_SCALE = 4

GROUPS = [
    ("bias from ib", [
        ("MB0", "n", "ib", "ib", "vss", "vss", 1, 4, 1, "ib diode, the unit nfet"),
        ("MB1", "n", "vbp", "ib", "vss", "vss", 1, 4, 1, "1 unit to vbp"),
        ("MB2", "n", "vbpc", "ib", "vss", "vss", 1, 4, 1, "1 unit to vbpc"),
        ("MP0", "p", "pr", "vbp", "vdd", "vdd", 4, 2, 1, "the unit pfet"),
        ("MPC0R", "p", "vbp", "vbpc", "pr", "vdd", 2, 0.5, 1, "cascode: MP0 sees MP1's vsd"),
        ("MPC0", "p", "vbpc", "vbpc", "vdd", "vdd", 0.42, 2.5, 1, "strong-inversion diode: vsd of MP1 0.2 to 0.33 V"),
        ("MP3", "p", "vbnc", "vbp", "vdd", "vdd", 4, 2, 1, "1 unit to vbnc"),
        ("MNC0", "n", "vbnc", "vbnc", "vss", "vss", 0.42, 7, 1, "strong-inversion diode: vds of MN1 0.24 V at tt, 0.19 at ss_cold (16 units)"),
    ]),
    ("input pair and tail", [
        ("MT", "n", "tail", "ib", "vss", "vss", 1, 4, 4, "tail 4 units"),
        ("M1", "nl", "fn", "inp", "tail", "vss", 4, 1, 2, "weak inversion: gm/id near max"),
        ("M2", "nl", "fp", "inn", "tail", "vss", 4, 1, 2, "weak inversion: gm/id near max"),
    ]),
    ("folded cascode", [
        ("MP1", "p", "fp", "vbp", "vdd", "vdd", 4, 2, 4, "4 units: 2 input + 2 output"),
        ("MP2", "p", "fn", "vbp", "vdd", "vdd", 4, 2, 4, "4 units: 2 input + 2 output"),
        ("MPC1", "p", "outp", "vbpc", "fp", "vdd", 2, 0.5, 2, "low vdsat cascode"),
        ("MPC2", "p", "outn", "vbpc", "fn", "vdd", 2, 0.5, 2, "low vdsat cascode"),
        ("MNC1", "n", "outp", "vbnc", "xp", "vss", 2, 0.5, 2, "low vdsat cascode"),
        ("MNC2", "n", "outn", "vbnc", "xn", "vss", 2, 0.5, 2, "low vdsat cascode"),
        ("MN1", "n", "xp", "ctrl", "vss", "vss", 2, 4, 2, "cmfb sink, wide: vdsat 0.115 V at tt, 0.088 at ss_cold (16 units)"),
        ("MN2", "n", "xn", "ctrl", "vss", "vss", 2, 4, 2, "cmfb sink, wide: vdsat 0.115 V at tt, 0.088 at ss_cold (16 units)"),
    ]),
    ("cmfb reference: half-size replica of one side", [
        ("MPR", "p", "fr", "vbp", "vdd", "vdd", 4, 2, 2, "half of MP1"),
        ("MIR", "nl", "fr", "vcm", "tr", "vss", 4, 1, 1, "half of M1, input at vcm"),
        ("MTR", "n", "tr", "ib", "vss", "vss", 1, 4, 1, "half of the tail per side"),
        ("MPCR", "p", "vref", "vbpc", "fr", "vdd", 2, 0.5, 1, "half of MPC1"),
        ("MNCR", "n", "vref", "vbnc", "xr", "vss", 2, 0.5, 1, "half of MNC1"),
        ("MNR", "n", "xr", "vref", "vss", "vss", 2, 4, 1, "half of MN1: vref balances it"),
    ]),
]


def sch(groups, caps, switches, texts_extra):
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    return out


def fet(x, y, name, kind, d, g, s, b, w, l, nf, comment, n):
    model, typ = MODELS[kind]
    lines = []
    lines.append(f"C {{{PR}{model}.sym}} {x} {y} 0 0 {{name={name}\nL={l}\nW={w}\nnf={nf}\nmult=1\n"
                 f"model={model}\nspiceprefix=X\n}}")
    pins = FET_PINS[typ]
    nets = {"D": d, "G": g, "S": s, "B": b}
    for pin, (dx, dy) in pins.items():
        flip = 0 if pin == "G" else 1
        n[0] += 1
        lines.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{n[0]} lab={nets[pin]}}}")
    if comment:
        lines.append(f"T {{{w} / {l}: {comment}}} {x + 80} {y - 10} 0 0 0.2 0.2 {{}}")
    return lines


def cap(x, y, name, top, bot, w, l, comment, n):
    lines = [f"C {{{PR}cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={w} L={l} MF=1 spiceprefix=X}}"]
    n[0] += 1
    lines.append(f"C {{devices/lab_pin.sym}} {x} {y - 30} 0 1 {{name=l{n[0]} lab={top}}}")
    n[0] += 1
    lines.append(f"C {{devices/lab_pin.sym}} {x} {y + 30} 0 1 {{name=l{n[0]} lab={bot}}}")
    if comment:
        lines.append(f"T {{{comment}}} {x + 60} {y - 10} 0 0 0.2 0.2 {{}}")
    return lines


def main(path):
    n = [0]
    body = []
    ports = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "inp"), ("ipin", "inn"), ("opin", "outp"),
             ("opin", "outn"), ("ipin", "vcm"), ("ipin", "ib"), ("ipin", "p1"), ("ipin", "p1b"),
             ("ipin", "p2"), ("ipin", "p2b"), ("ipin", "rst")]
    for i, (kind, lab) in enumerate(ports):
        body.append(f"C {{devices/{kind}.sym}} 60 {-1200 + 30 * i} 0 0 {{name=p{i + 1} lab={lab}}}")

    x0 = 300
    for gi, (label, devs) in enumerate(GROUPS):
        x = x0 + gi * 500
        body.append(f"T {{{label}}} {x - 40} -1300 0 0 0.35 0.35 {{}}")
        y = -1200
        for name, kind, d, g, src, b, w, l, units, comment in devs:
            w = round(w * CURRENT_SCALE, 2)
            for u in range(units):
                label = name + ("abcd"[u] if units > 1 else "")
                body += fet(x, y, label, kind, d, g, src, b, w, l, 1, comment if u == 0 else "", n)
                y += 110

    # common-mode feedback: cc always across, two refresh sets swapped each phase
    x = x0 + 4 * 500
    body.append(f"T {{sc cmfb}} {x - 40} -1300 0 0 0.35 0.35 {{}}")
    y = -1200
    capdefs = [("CCP", "outp", "ctrl", "cc, 1 unit of 103 fF"),
               ("CCN", "outn", "ctrl", "cc, 1 unit"),
               ("CAP", "atp", "abp", "refresh set a, 1 unit = cc: each refresh halves the error"),
               ("CAN", "atn", "abn", "refresh set a"),
               ("CBP", "btp", "bbp", "refresh set b"),
               ("CBN", "btn", "bbn", "refresh set b")]
    for name, top, bot, comment in capdefs:
        body += cap(x, y, name, top, bot, 7, 7, comment, n)
        y += 110

    # switches: (name, node a, node b, phase); tg where the node sits near vcm, lvt nfet near vref
    x = x0 + 5 * 500
    body.append(f"T {{cmfb switches}} {x - 40} -1300 0 0 0.35 0.35 {{}}")
    sw = [("SAP1", "atp", "outp", "p1"), ("SAP2", "atp", "vcm", "p2"),
          ("SAN1", "atn", "outn", "p1"), ("SAN2", "atn", "vcm", "p2"),
          ("SBP1", "btp", "outp", "p2"), ("SBP2", "btp", "vcm", "p1"),
          ("SBN1", "btn", "outn", "p2"), ("SBN2", "btn", "vcm", "p1")]
    bsw = [("BAP1", "abp", "ctrl", "p1"), ("BAP2", "abp", "vref", "p2"),
           ("BAN1", "abn", "ctrl", "p1"), ("BAN2", "abn", "vref", "p2"),
           ("BBP1", "bbp", "ctrl", "p2"), ("BBP2", "bbp", "vref", "p1"),
           ("BBN1", "bbn", "ctrl", "p2"), ("BBN2", "bbn", "vref", "p1")]
    y = -1200
    first = True
    for name, a, b, ph in sw:
        cm = "tg: conducts at 0.65 to 1.15 V, ss_cold" if first else "tg"
        body += fet(x, y, "M" + name + "N", "nl", a, ph, b, "vss", 0.42, 0.35, 1,
                    "min lvt: small injection" if first else "min lvt", n)
        body += fet(x + 250, y, "M" + name + "P", "pl", a, ph + "b", b, "vdd", 0.42, 0.35, 1, cm, n)
        first = False
        y += 110
    first = True
    for name, a, b, ph in bsw:
        body += fet(x, y, "M" + name, "nl", a, ph, b, "vss", 0.42, 0.35, 1,
                    "lvt nfet alone: ctrl and vref near 0.7 V" if first else "min lvt", n)
        first = False
        y += 110

    # reset preset: outputs to vcm, ctrl to vref, rstb from a small inverter
    x = x0 + 6 * 500 + 300
    body.append(f"T {{reset preset}} {x - 40} -1300 0 0 0.35 0.35 {{}}")
    y = -1200
    body += fet(x, y, "MRI1", "n", "rstb", "rst", "vss", "vss", 0.42, 0.15, 1, "rstb inverter", n)
    y += 110
    body += fet(x, y, "MRI2", "p", "rstb", "rst", "vdd", "vdd", 0.84, 0.15, 1, "rstb inverter", n)
    y += 110
    for side in ("p", "n"):
        body += fet(x, y, f"MRO{side.upper()}N", "nl", f"out{side}", "rst", "vcm", "vss", 0.84, 0.35, 1,
                    "tg: out to vcm in reset", n)
        body += fet(x + 250, y, f"MRO{side.upper()}P", "pl", f"out{side}", "rstb", "vcm", "vdd", 0.84, 0.35, 1,
                    "tg", n)
        y += 110
    body += fet(x, y, "MRC", "nl", "ctrl", "rst", "vref", "vss", 0.42, 0.35, 1, "ctrl to vref in reset", n)

    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
           "T {generated by xschem/ota_sch.py: edit the generator, not this file} -200 -300 0 0 0.4 0.4 {}"]
    with open(path, "w") as f:
        f.write("\n".join(out + body) + "\n")


if __name__ == "__main__":
    main(sys.argv[1])
