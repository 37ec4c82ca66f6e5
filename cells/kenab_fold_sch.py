#!/usr/bin/env python3
# types out cells/kenab_fold.sch: python3 cells/kenab_fold_sch.py > cells/kenab_fold.sch
import sys

out = []
devs = {}   # devices, written last in the reference subcircuit's order
def line(s): out.append(s)
def wire(x1, y1, x2, y2):
    line(f"N {x1} {y1} {x2} {y2} {{}}")
def text(s, x, y, size=0.2, flip=0, rot=0):
    line(f"T {{{s}}} {x} {y} {rot} {flip} {size} {size} {{}}")
nlab = [0]
def lab(x, y, name, right=False, rot=0):
    # lab_pin: pin at (x,y); text to the left unless right=True
    nlab[0] += 1
    line(f"C {{lab_pin.sym}} {x} {y} {rot} {1 if right else 0} {{name=l{nlab[0]} sig_type=std_logic lab={name}}}")
def labw(x, y, name):
    nlab[0] += 1
    line(f"C {{lab_wire.sym}} {x} {y} 0 0 {{name=l{nlab[0]} sig_type=std_logic lab={name}}}")

def mos(kind, name, col, y, flip, w, l, ng):
    """Place a transistor whose drain/source column is at x=col, centre at y.
    flip=0: gate on the left (at col-40); flip=1: gate on the right (at col+40)."""
    x = col - 20 if flip == 0 else col + 20
    devs[name] = (f"C {{sg13g2_pr/sg13_hv_{kind}.sym}} {x} {y} 0 {flip} {{name={name}\n"
                  f"l={l}\nw={w}\nng={ng}\nm=1\nmodel=sg13_hv_{kind}\nspiceprefix=X\n}}")
    gate = (col - 40, y) if flip == 0 else (col + 40, y)
    return gate


line("v {xschem version=3.4.7 file_version=1.2}")
line("G {}")
line("K {}")
line("V {}")
line("S {}")
line("E {}")

CM, CO = 200, 1140           # mirror branch (left), output branch (right)
PN, PP, PT = 540, 740, 640   # xinn, xinp, xtail columns, left of the middle
Y_VDD = -560
Y_SRC, Y_FOLD, Y_CAS = -500, -420, -340
Y_TOP, Y_BOTN = -280, -200   # mirror_p/gate_p and mirror_n/gate_n labels
Y_NCAS, Y_BOTNODE, Y_BOT = -140, -70, 0
Y_VSS = 80
Y_PAIR, Y_TAIL = -260, -130
RL, RR = 90, CO + 120      # columns of the reason texts, outside the branches

SZ = 0.25                    # size of the reason texts
# titles
text("typed out by cells/kenab_fold_sch.py", -150, -700, 0.3)

REASON = {
    "src": "11 units of the vbp diode, 110 uA, wide for a low vdsat",
    "cas": "short l for the fold-node pole, wide for headroom under gate_p",
    "ncas": "cascode, 65 uA, wide for a low vdsat over the mirror",
    "bot": "40 um2, l of 1u lowers gm/id to 10 for offset",
}
# vdd rail
wire(CM, Y_VDD, CO, Y_VDD)
lab(CM, Y_VDD, "vdd")
for col, flip, sfx in ((CM, 0, "m"), (CO, 1, "o")):
    inward = 1 if flip == 0 else -1          # direction towards the middle
    rx = RL if sfx == "m" else RR
    rf = 1 if sfx == "m" else 0              # left side: right-aligned towards the device
    why = (lambda k: REASON[k]) if sfx == "m" else (lambda k: "twin of the mirror branch")
    # folding source
    g = mos("pmos", "src_" + sfx, col, Y_SRC, flip, "330u", "1u", 30)
    lab(*g, "vbp", right=(flip == 1))
    lab(col, Y_SRC, "vdd", right=(flip == 0))
    wire(col, Y_VDD, col, Y_SRC - 30)
    text(why("src"), rx, Y_SRC - 10, SZ, flip=rf)
    # fold node
    fold = "fold_" + sfx
    cx = col + inward * 140
    wire(col, Y_SRC + 30, col, Y_FOLD)
    wire(col, Y_FOLD, col, Y_CAS - 30)
    wire(col, Y_FOLD, cx, Y_FOLD)
    labw(col + inward * 70, Y_FOLD, fold)
    # PMOS cascode
    g = mos("pmos", "cas_" + sfx, col, Y_CAS, flip, "160u", "0.5u", 16)
    lab(*g, "vbpc", right=(flip == 1))
    lab(col, Y_CAS, "vdd", right=(flip == 0))
    text(why("cas"), rx, Y_CAS - 10, SZ, flip=rf)
    # branch ends: mirror_p / gate_p above, mirror_n / gate_n below
    top = "mirror_p" if sfx == "m" else "gate_p"
    wire(col, Y_CAS + 30, col, Y_TOP)
    lab(col, Y_TOP, top, right=(flip == 1))
    botn = "mirror_n" if sfx == "m" else "gate_n"
    wire(col, Y_BOTN, col, Y_NCAS - 30)
    lab(col, Y_BOTN, botn, right=(flip == 1))
    # NMOS cascode
    g = mos("nmos", "ncas_" + sfx, col, Y_NCAS, flip, "40u", "0.5u", 4)
    lab(*g, "vbnc", right=(flip == 1))
    lab(col, Y_NCAS, "vss", right=(flip == 0))
    text(why("ncas"), rx, Y_NCAS - 10, SZ, flip=rf)
    # bottom mirror device, gate facing the middle
    wire(col, Y_NCAS + 30, col, Y_BOTNODE)
    wire(col, Y_BOTNODE, col, Y_BOT - 30)
    labw(col, Y_BOTNODE, "bot_" + sfx)
    mos("nmos", "bot_" + sfx, col, Y_BOT, 1 - flip, "40u", "1u", 4)
    lab(col, Y_BOT, "vss", right=(flip == 1))
    text(why("bot"), rx, Y_BOT - 10, SZ, flip=rf)
    wire(col, Y_BOT + 30, col, Y_VSS)

# vss rail
wire(CM, Y_VSS, CO, Y_VSS)
lab(CM, Y_VSS, "vss")
# mirror gate line, tied to mirror_n (the low-voltage cascode mirror's input)
XD = 300
wire(CM + 40, Y_BOT, XD, Y_BOT)
wire(XD, Y_BOT, CO - 40, Y_BOT)
wire(CM, Y_BOTN, XD, Y_BOTN)
wire(XD, Y_BOTN, XD, Y_BOT)

# mirror_p clamp, beside the mirror branch's cascode
XC = 380
g = mos("nmos", "clamp", XC, Y_TOP - 20, 0, "8u", "0.45u", 2)
lab(*g, "vdd")
lab(XC, Y_TOP - 50, "vdd", right=True)
lab(XC, Y_TOP - 20, "vss", right=True)
lab(XC, Y_TOP + 10, "mirror_p", right=True)
text("body effect keeps it off at rest, min l catches mirror_p early, 8u holds it against its wiring", XC + 60, Y_TOP - 60, SZ)

# ---------------- input pair and tail, between the branches
g = mos("nmos", "inn", PN, Y_PAIR, 0, "80u", "0.8u", 8)
lab(*g, "inn")
lab(PN, Y_PAIR, "vss", right=True)
text("matched to inp", PN - 100, Y_PAIR - 10, SZ, flip=1)
g = mos("nmos", "inp", PP, Y_PAIR, 1, "80u", "0.8u", 8)
lab(*g, "inp", right=True)
lab(PP, Y_PAIR, "vss")
text("gm/id near 16 at 45 uA, 64 um2 for offset", PP + 100, Y_PAIR - 10, SZ)
# drains up to the fold nodes: inn to fold_m, inp to fold_o
wire(PN, Y_PAIR - 30, PN, Y_FOLD)
wire(PN, Y_FOLD, CM + 140, Y_FOLD)
wire(PP, Y_PAIR - 30, PP, Y_FOLD)
wire(PP, Y_FOLD, CO - 140, Y_FOLD)
# sources: the tail node
YS = Y_PAIR + 60
wire(PN, Y_PAIR + 30, PN, YS)
wire(PP, Y_PAIR + 30, PP, YS)
wire(PN, YS, PT, YS)
wire(PT, YS, PP, YS)
wire(PT, YS, PT, Y_TAIL - 30)
labw(PN + 40, YS, "tail")
g = mos("nmos", "tail", PT, Y_TAIL, 0, "36u", "2u", 4)
lab(*g, "vbn")
lab(PT, Y_TAIL, "vss", right=True)
wire(PT, Y_TAIL + 30, PT, Y_TAIL + 60)
lab(PT, Y_TAIL + 60, "vss", right=True)
text("9 units of the vbn diode, 90 uA tail", PT + 90, Y_TAIL - 10, SZ)

# ports, in the subcircuit's order
ports = [("vdd", "iopin"), ("vss", "iopin"), ("vbn", "ipin"), ("vbnc", "ipin"), ("vbp", "ipin"),
         ("vbpc", "ipin"), ("inp", "ipin"), ("inn", "ipin"), ("gate_p", "opin"), ("gate_n", "opin"),
         ("mirror_p", "opin"), ("mirror_n", "opin")]
for i, (p, kind) in enumerate(ports):
    line(f"C {{{kind}.sym}} {CO + 480} {-500 + 40 * i} 0 0 {{name=p{i + 1} lab={p}}}")

for name in ("tail", "inp", "inn", "src_m", "src_o", "cas_m", "cas_o", "ncas_m", "ncas_o",
             "bot_m", "bot_o", "clamp"):
    line(devs.pop(name))
assert not devs
sys.stdout.write("\n".join(out) + "\n")
