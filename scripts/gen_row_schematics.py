#!/usr/bin/env python3
# ------------------------------------------------------------------
# gen_row_schematics.py: types out the row-side xschem schematics
# ------------------------------------------------------------------
"""Type out the row-side schematics of zapsram8 (decoder, wl_driver, core_ctrl)."""
import sys
from pathlib import Path

OUT = sys.argv[1] if len(sys.argv) > 1 else str(Path(__file__).resolve().parents[1] / "xschem")

HEAD = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

NFET = {"nfet_01v8": "sky130_fd_pr/nfet_01v8.sym", "nfet_01v8_lvt": "sky130_fd_pr/nfet_01v8_lvt.sym"}
PFET = {"pfet_01v8_hvt": "sky130_fd_pr/pfet_01v8_hvt.sym"}


def fmt(v):
    s = ("%.2f" % v).rstrip("0").rstrip(".")
    return s


class Sheet:
    def __init__(self, name, title):
        self.name = name
        self.lines = [HEAD.rstrip("\n")]
        self.text(title, 0, -520, 0.5)
        self.text("Written by scripts/gen_row_schematics.py; edit the script, not this file", 0, -500)
        self.ndev = 0
        self.nlab = 0
        self.npin = 0
        self.nint = 0

    def text(self, s, x, y, size=0.25):
        self.lines.append("T {%s} %d %d 0 0 %s %s {}" % (s, x, y, size, size))

    def label(self, x, y, net, left=False):
        self.nlab += 1
        flip = "0 0" if left else "0 1"
        self.lines.append("C {devices/lab_pin.sym} %d %d %s {name=l%d sig_type=std_logic lab=%s}"
                          % (x, y, flip, self.nlab, net))

    def pin(self, kind, net, x, y):
        self.npin += 1
        self.lines.append("C {devices/%s.sym} %d %d 0 0 {name=p%d lab=%s}" % (kind, x, y, self.npin, net))

    def internal(self, stem):
        self.nint += 1
        return "%s_%d" % (stem, self.nint)

    def nmos(self, x, y, d, g, s, w, l=0.15, model="nfet_01v8", b="VSS"):
        self.ndev += 1
        self.lines.append("C {%s} %d %d 0 0 {name=M%d W=%s L=%s nf=1 mult=1 model=%s spiceprefix=X}"
                          % (NFET[model], x, y, self.ndev, fmt(w), fmt(l), model))
        self.label(x + 20, y - 30, d)
        self.label(x - 20, y, g, left=True)
        self.label(x + 20, y + 30, s)
        self.label(x + 20, y, b)

    def pmos(self, x, y, d, g, s, w, l=0.15, model="pfet_01v8_hvt", b="VDD"):
        self.ndev += 1
        self.lines.append("C {%s} %d %d 0 0 {name=M%d W=%s L=%s nf=1 mult=1 model=%s spiceprefix=X}"
                          % (PFET[model], x, y, self.ndev, fmt(w), fmt(l), model))
        self.label(x + 20, y - 30, s)
        self.label(x - 20, y, g, left=True)
        self.label(x + 20, y + 30, d)
        self.label(x + 20, y, b)

    def capacitor(self, x, y, top, bottom, w, l):
        self.ndev += 1
        self.lines.append("C {sky130_fd_pr/cap_mim_m3_1.sym} %d %d 0 0 {name=C%d model=cap_mim_m3_1 W=%s L=%s MF=1 "
                          "spiceprefix=X}" % (x, y, self.ndev, fmt(w), fmt(l)))
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)

    # gates; a cell is 280 wide, 400 tall, (x, y) its top left corner
    def inv(self, x, y, a, out, wn, wp, label=None, ln=0.15, lp=0.15):
        if label:
            self.text(label, x, y - 60, 0.3)
        self.pmos(x + 40, y, out, a, "VDD", wp, lp)
        self.nmos(x + 40, y + 140, out, a, "VSS", wn, ln)

    def nand2(self, x, y, a, b, out, wn, wp, label=None, ln_a=0.15):
        """a drives the nfet next to the output, so give it the late input"""
        mid = self.internal("stack")
        if label:
            self.text(label, x, y - 60, 0.3)
        self.pmos(x + 40, y, out, a, "VDD", wp)
        self.pmos(x + 160, y, out, b, "VDD", wp)
        self.nmos(x + 40, y + 140, out, a, mid, wn, ln_a)
        self.nmos(x + 40, y + 240, mid, b, "VSS", wn)

    def nor(self, x, y, ins, out, wn, wp, label=None):
        """ins[0] drives the pfet next to the output, wn may be a list"""
        if not isinstance(wn, list):
            wn = [wn] * len(ins)
        if label:
            self.text(label, x, y - 60, 0.3)
        chain = list(reversed(ins))
        top = "VDD"
        for i, g in enumerate(chain):
            bottom = out if i == len(chain) - 1 else self.internal("stack")
            self.pmos(x + 40, y + 100 * i, bottom, g, top, wp)
            top = bottom
        ny = y + 100 * len(chain) + 40
        for i, g in enumerate(ins):
            self.nmos(x + 40 + 120 * i, ny, out, g, "VSS", wn[i])

    def symbol(self, sym, x, y, name, nets, pins):
        self.lines.append("C {%s} %d %d 0 0 {name=%s}" % (sym, x, y, name))
        for (pname, px, py, left) in pins:
            self.label(x + px, y + py, nets[pname], left=left)

    def write(self):
        with open("%s/%s.sch" % (OUT, self.name), "w") as f:
            f.write("\n".join(self.lines) + "\n")


# ------------------------------------------------------------------
# decoder
# ------------------------------------------------------------------
def decoder():
    s = Sheet("zapsram8_decoder", "zapsram8_decoder: static 4-to-16 row decoder")
    s.text("Every pull-up is pfet_01v8_hvt, because the standby address leaves fifteen NOR pull-up stacks off", 0, -480)
    s.text("Predecoder NANDs drive four final gates each, the NOR drives the two NAND inputs of one wl_driver", 0, -460)
    s.text("NOR pull-ups are 1.26 um in series, which settles within 0.9 ns at ss, far inside the low phase", 0, -440)
    y = -380
    for net, kind in [("A0", "ipin"), ("A1", "ipin"), ("A2", "ipin"), ("A3", "ipin")] + \
                     [("SEL%d" % k, "opin") for k in range(16)] + [("VDD", "iopin"), ("VSS", "iopin")]:
        s.pin(kind, net, 0, y)
        y += 20
    x0, y0 = 200, 200
    s.text("input inverters", x0, y0 - 120, 0.3)
    for i, a in enumerate(["A0", "A1", "A2", "A3"]):
        s.inv(x0 + 240 * i, y0, a, a + "_N", 0.42, 0.84)
    s.text("predecoders, active low", x0, y0 + 280, 0.3)
    lo = ["PL_N%d" % i for i in range(4)]
    hi = ["PH_N%d" % i for i in range(4)]
    for i in range(4):
        b0 = "A0" if i & 1 else "A0_N"
        b1 = "A1" if i & 2 else "A1_N"
        s.nand2(x0 + 320 * i, y0 + 400, b0, b1, lo[i], 0.84, 0.84)
        b2 = "A2" if i & 1 else "A2_N"
        b3 = "A3" if i & 2 else "A3_N"
        s.nand2(x0 + 320 * (i + 4), y0 + 400, b2, b3, hi[i], 0.84, 0.84)
    s.text("final NOR2, SEL high for A = k", x0, y0 + 820, 0.3)
    for k in range(16):
        col, row = k % 8, k // 8
        s.nor(x0 + 320 * col, y0 + 900 + 480 * row, [lo[k % 4], hi[k // 4]], "SEL%d" % k, 0.42, 1.26)
    s.write()


# ------------------------------------------------------------------
# wordline driver
# ------------------------------------------------------------------
WL = {
    "nand_n": 1.0, "nand_p": 1.0,
    "rwl_n": 1.5, "rwl_p": 4.0,
    "wwl_n": 2.5, "wwl_p": 6.0,
}


def wl_driver():
    s = Sheet("zapsram8_wl_driver", "zapsram8_wl_driver: read and write wordline gates")
    s.text("The enable is the late input and drives the nfet next to the NAND output", 0, -480)
    s.text("SEL sees %s um of nfet and %s um of pfet on each NAND, to keep the decoder's load small"
           % (fmt(WL["nand_n"]), fmt(WL["nand_p"])), 0, -460)
    s.text("Driver pull-ups (pfet_01v8_hvt %s and %s um) set the 0.5 ns rise at ss on 16 cells"
           % (fmt(WL["rwl_p"]), fmt(WL["wwl_p"])), 0, -440)
    s.text("Pull-downs of %s and %s um take the wordlines below 10%% of VDD within 0.5 ns at ss, which idle waits for" % (fmt(WL["rwl_n"]), fmt(WL["wwl_n"])), 0, -420)
    y = -380
    for net, kind in [("SEL", "ipin"), ("RWL_EN", "ipin"), ("WWL_EN", "ipin"), ("RWL", "opin"), ("WWL", "opin"),
                      ("VDD", "iopin"), ("VSS", "iopin")]:
        s.pin(kind, net, 0, y)
        y += 20
    s.nand2(200, 0, "RWL_EN", "SEL", "RWL_N", WL["nand_n"], WL["nand_p"], label="read wordline")
    s.inv(520, 0, "RWL_N", "RWL", WL["rwl_n"], WL["rwl_p"])
    s.nand2(200, 520, "WWL_EN", "SEL", "WWL_N", WL["nand_n"], WL["nand_p"], label="write wordline")
    s.inv(520, 520, "WWL_N", "WWL", WL["wwl_n"], WL["wwl_p"])
    s.write()


def wl_driver_symbol():
    pins_left = ["SEL", "RWL_EN", "WWL_EN"]
    pins_right = ["RWL", "WWL"]
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
             "K {type=primitive\nformat=\"@name @pinlist zapsram8_wl_driver\"\ntemplate=\"name=x1\"\n}",
             "V {}", "S {}", "E {}",
             "L 4 -60 -80 60 -80 {}", "L 4 60 -80 60 80 {}", "L 4 60 80 -60 80 {}", "L 4 -60 80 -60 -80 {}"]
    for i, p in enumerate(pins_left):
        y = -60 + 20 * i
        lines.append("B 5 -82.5 %s -77.5 %s {name=%s dir=in}" % (y - 2.5, y + 2.5, p))
        lines.append("L 4 -80 %d -60 %d {}" % (y, y))
        lines.append("T {%s} -55 %d 0 0 0.2 0.2 {}" % (p, y - 6))
    for i, p in enumerate(pins_right):
        y = -60 + 20 * i
        lines.append("B 5 77.5 %s 82.5 %s {name=%s dir=out}" % (y - 2.5, y + 2.5, p))
        lines.append("L 4 60 %d 80 %d {}" % (y, y))
        lines.append("T {%s} 55 %d 0 1 0.2 0.2 {}" % (p, y - 6))
    for i, p in enumerate(["VDD", "VSS"]):
        y = 40 + 20 * i
        lines.append("B 5 -82.5 %s -77.5 %s {name=%s dir=inout}" % (y - 2.5, y + 2.5, p))
        lines.append("L 4 -80 %d -60 %d {}" % (y, y))
        lines.append("T {%s} -55 %d 0 0 0.2 0.2 {}" % (p, y - 6))
    lines.append("T {@symname} -60 -100 0 0 0.25 0.25 {}")
    lines.append("T {@name} -60 85 0 0 0.25 0.25 {}")
    with open("%s/zapsram8_wl_driver.sym" % OUT, "w") as f:
        f.write("\n".join(lines) + "\n")


WL_PINS = [("SEL", -80, -60, True), ("RWL_EN", -80, -40, True), ("WWL_EN", -80, -20, True),
           ("RWL", 80, -60, False), ("WWL", 80, -40, False), ("VDD", -80, 40, True), ("VSS", -80, 60, True)]


# ------------------------------------------------------------------
# core control buffers
# ------------------------------------------------------------------
CC = {
    # net: (first n, first p, last n, last p)
    "RWL_EN": (0.84, 1.68, 3.0, 8.0),
    "WWL_EN": (0.84, 1.68, 3.0, 8.0),
    "SAE": (0.84, 1.68, 2.0, 5.0),
    "WDE": (0.84, 1.68, 2.0, 5.0),
    "ADDR": (0.42, 0.84, 0.84, 1.68),
}


def core_ctrl():
    s = Sheet("zapsram8_core_ctrl", "zapsram8_core_ctrl: core buffers, interlock and idle")
    s.text("Two-inverter buffers sized for 16 loads and about 10 fF of wire within 0.4 ns at ss", 0, -480)
    s.text("PARK_I = PARK and PRE_N_I, PRE_N_I = PRE_N or PARK_I, so each waits for the other to release", 0, -460)
    s.text("The replica rows match a real row, 16 read-buffer or 32 access gates plus a 10 fF MIM stand-in "
           "for the wire until the array is drawn", 0, -440)
    y = -380
    ports = [("PRE_N", "ipin"), ("PARK", "ipin"), ("RWL_EN", "ipin"), ("SAE", "ipin"), ("WWL_EN", "ipin"),
             ("WDE", "ipin"), ("ADDR0", "ipin"), ("ADDR1", "ipin"), ("ADDR2", "ipin"), ("ADDR3", "ipin"),
             ("PRE_N_I", "opin"), ("PARK_I", "opin"), ("RWL_EN_I", "opin"), ("SAE_I", "opin"),
             ("WWL_EN_I", "opin"), ("WDE_I", "opin"), ("A0", "opin"), ("A1", "opin"), ("A2", "opin"),
             ("A3", "opin"), ("IDLE", "opin"), ("VDD", "iopin"), ("VSS", "iopin")]
    for net, kind in ports:
        s.pin(kind, net, 0, y)
        y += 20

    s.text("enable and address buffers", 200, -120, 0.3)
    bufs = [("RWL_EN", "RWL_EN_I"), ("WWL_EN", "WWL_EN_I"), ("SAE", "SAE_I"), ("WDE", "WDE_I")] + \
           [("ADDR%d" % i, "A%d" % i) for i in range(4)]
    for i, (a, out) in enumerate(bufs):
        n1, p1, n2, p2 = CC["ADDR" if a.startswith("ADDR") else a]
        x = 200 + 560 * i
        s.inv(x, 0, a, a + "_N", n1, p1, label=a)
        s.inv(x + 240, 0, a + "_N", out, n2, p2)

    s.text("precharge and park interlock", 200, 420, 0.3)
    s.text("NOR pull-ups are 4 um in series, because every precharge waits for this rise", 200, 440)
    s.text("The NAND's PRE_N_I nfet is 0.5 um long, so PARK_I rises only once PRE_N_I is near VDD", 200, 460)
    s.nor(200, 560, ["PARK_I", "PRE_N"], "PRE_N_X", 1.0, 4.0)
    s.inv(560, 560, "PRE_N_X", "PRE_N_I", 3.0, 8.0)
    s.nand2(900, 560, "PRE_N_I", "PARK", "PARK_X", 0.42, 1.5, ln_a=0.5)
    s.inv(1220, 560, "PARK_X", "PARK_I", 3.0, 4.0)

    s.text("replica wordlines, SEL tied high", 200, 1060, 0.3)
    s.symbol("zapsram8_wl_driver.sym", 400, 1200, "x1",
             {"SEL": "VDD", "RWL_EN": "RWL_EN_I", "WWL_EN": "WWL_EN_I", "RWL": "RWL_R", "WWL": "WWL_R",
              "VDD": "VDD", "VSS": "VSS"}, WL_PINS)
    s.text("16 read-buffer gates", 700, 1060, 0.3)
    for i in range(16):
        s.nmos(740 + 160 * i, 1160, "VSS", "RWL_R", "VSS", 0.42, model="nfet_01v8_lvt")
    s.capacitor(3400, 1160, "RWL_R", "VSS", 2.2, 2.2)
    s.text("32 access gates", 700, 1300, 0.3)
    for i in range(32):
        s.nmos(740 + 160 * (i % 16), 1400 + 160 * (i // 16), "VSS", "WWL_R", "VSS", 0.42)
    s.capacitor(3400, 1400, "WWL_R", "VSS", 2.2, 2.2)

    s.text("idle", 200, 1800, 0.3)
    s.text("The wide WWL_R pull-down and three series pull-ups put the NOR's trip point low, and two inverters "
           "add the delay that brings the replica WWL below 10% of VDD before IDLE rises", 200, 1820)
    s.nor(200, 1900, ["WWL_R", "RWL_R", "SAE_I"], "IDLE_EARLY", [1.5, 0.42, 0.42], 3.0)
    s.inv(600, 1900, "IDLE_EARLY", "IDLE_N", 0.84, 1.68)
    s.inv(840, 1900, "IDLE_N", "IDLE", 0.84, 1.68)
    s.write()


if __name__ == "__main__":
    decoder()
    wl_driver()
    wl_driver_symbol()
    core_ctrl()
