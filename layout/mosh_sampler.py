"""Draw the MOSH sampling core (cell mosh_sampler) on sky130A with klayout.db.

Run as `$PYTHON_EXE layout/mosh_sampler.py`; writes build/gds/mosh_sampler.gds.

Floorplan (um, origin at the lower-left capm corner of the array):
  - Cs: 2 rows x 4 columns of 19.22 um MIM units, ABBA over BAAB (A = P side,
    B = N side), 1.48 um apart, inside four separate narrow dummy strips tied to VSS.
  - Each unit's bottom plate reaches out of the array on a met3 tab at its outer
    edge (row 0 up, row 1 down); bottom plates are joined on met2, top plates on met5.
  - P switches in a row above the array, N switches below; the N half is the P half
    turned 180 degrees about the array's centre, which maps every A unit onto a B unit.
  - Horizontal met3 rails (supplies, VCMI, OUTx, phases) above the P switches and below
    the N switches, joined by vertical met2 lines beside the array.
"""
import os
import klayout.db as db

# ---------------------------------------------------------------- layers (GDS layer, datatype)
L = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "capm": (89, 44), "m4": (71, 20), "via4": (71, 44),
    "m5": (72, 20),
}
LABEL = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

# cut between a metal and the one above: (cut, size, lower pad, upper pad)
METALS = ["li", "m1", "m2", "m3", "m4", "m5"]
CUT = {
    "li": ("mcon", 0.17, 0.33, 0.35),
    "m1": ("via", 0.15, 0.35, 0.37),
    "m2": ("via2", 0.20, 0.37, 0.50),
    "m3": ("via3", 0.20, 0.50, 0.50),
    "m4": ("via4", 0.80, 1.18, 1.60),
}

# ---------------------------------------------------------------- array geometry
CS = 19.22              # unit capm side: 750 fF at 2 fF/um2 with its perimeter
GAP = 1.48              # capm to capm, different bottom plates (capm.2b + capm.3)
PITCH = CS + GAP
W = 4 * CS + 3 * GAP    # array width
H = 2 * CS + GAP        # array height
TAB = 1.0               # bottom-plate tab beyond capm, holds via2 (>= 0.14 from capm)
WD = 1.0                # dummy strip width (capm.1)
DUM_Y = H + TAB + 1.34  # top dummy's capm: 1.34 um from the tabs' met3 (capm.11)
OFF = 4.0               # x offset of each unit's plate connections inside its column

# ---------------------------------------------------------------- switch row geometry
YB = H + 4.8            # bottom of the switches' lower met1 bus (met3 1.34 um clear of capm)
YT = YB + 3.9           # top edge of every switch's diffusion
SD = 0.6                # source/drain region length
RAILS = ["VSS", "VDD", "OUT", "VCMI", "PH1E", "PH1", "PH1B", "PH2", "PH2B"]
RAIL_Y0, RAIL_W, RAIL_P = YT + 3.2, 0.6, 1.1
LINES = ["VSS", "OUT", "VDD", "VCMI", "PH1E", "PH1", "PH1B", "PH2", "PH2B"]
LINE_X0, LINE_W, LINE_P = -3.9, 0.5, 0.9
XL = LINE_X0 - (len(LINES) - 1) * LINE_P - LINE_W - 0.2
XR = W - XL

# net names of each half; the N half is the P half turned about the array's centre
NETS = {
    "P": {"IN": "INP", "BP": "BPP", "SUM": "SUMP", "OUT": "OUTP", "OUTX": "OUTN"},
    "N": {"IN": "INN", "BP": "BPN", "SUM": "SUMN", "OUT": "OUTN", "OUTX": "OUTP"},
}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("mosh_sampler")
LI = {k: layout.layer(*v) for k, v in L.items()}
LL = {k: layout.layer(*v) for k, v in LABEL.items()}
T = db.DCplxTrans()     # transform of the half being drawn


def snap(v):
    return round(v / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    b = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(LI[layer]).insert(b.transformed(T))


def sq(layer, x, y, s):
    box(layer, x - s / 2, y - s / 2, x + s / 2, y + s / 2)


def label(metal, text, x, y):
    p = T * db.DPoint(x, y)
    top.shapes(LL[metal]).insert(db.DText(text, db.DTrans(p)))


def stack(x, y, lo, hi):
    """Via stack centred at (x, y) from metal lo up to metal hi, with pads."""
    i0, i1 = METALS.index(lo), METALS.index(hi)
    pad = {}
    for m in METALS[i0:i1]:
        cut, s, plo, phi = CUT[m]
        sq(cut, x, y, s)
        up = METALS[METALS.index(m) + 1]
        pad[m] = max(pad.get(m, 0), plo)
        pad[up] = max(pad.get(up, 0), phi)
    for m, s in pad.items():
        sq(m, x, y, s)


def wire(metal, x1, y1, x2, y2, w):
    """Straight wire between two points, w wide, ends extended by w/2."""
    h = w / 2
    box(metal, min(x1, x2) - h, min(y1, y2) - h, max(x1, x2) + h, max(y1, y2) + h)


# ---------------------------------------------------------------- devices
def mosfet(x0, wf, l, nf, kind, lvt):
    """Transistor with nf gate fingers of width wf, diffusion top at YT.

    Even source/drain regions (A) rise on met1 to bus A above the gate strap, odd
    ones (B) fall to bus B at YB. The gates join in a poly strap above the
    diffusion, contacted at its right end. Body tap bar above bus A.
    Returns the x of the gate contact, of the diffusion's end, and of the tap bar.
    """
    yb = YT - wf
    xe = x0 + nf * l + (nf + 1) * SD
    gx, gy = xe + 0.55, YT + 0.55
    box("diff", x0, yb, xe, YT)
    imp = "nsdm" if kind == "n" else "psdm"
    box(imp, x0 - 0.125, yb - 0.125, xe + 0.125, YT + 0.125)
    if lvt:
        box("lvtn", x0 - 0.18, yb - 0.18, xe + 0.18, YT + 0.18)
    # gates and their strap
    for i in range(nf):
        xg = x0 + SD + i * (SD + l)
        box("poly", xg, yb - 0.2, xg + l, YT + 0.5)
    box("poly", x0 + SD, YT + 0.3, gx + 0.25, YT + 0.8)
    sq("licon", gx, gy, 0.17)
    sq("npc", gx, gy, 0.37)
    stack(gx, gy, "li", "m2")
    # source/drain contacts
    n = int((wf - 0.26 - 0.17) / 0.36 + 1e-6) + 1
    span = (n - 1) * 0.36 + 0.17
    ys = yb + (wf - span) / 2
    for j in range(nf + 1):
        cx = x0 + j * (SD + l) + SD / 2
        for k in range(n):
            y = ys + k * 0.36
            box("licon", cx - 0.085, y, cx + 0.085, y + 0.17)
            box("mcon", cx - 0.085, y, cx + 0.085, y + 0.17)
        box("li", cx - 0.165, ys - 0.08, cx + 0.165, ys + span + 0.08)
        if j % 2 == 0:
            box("m1", cx - 0.145, ys - 0.06, cx + 0.145, YT + 1.5)
        else:
            box("m1", cx - 0.145, YB, cx + 0.145, ys + span + 0.06)
    # body tap
    tx0, tx1 = x0 - 0.6, gx + 0.4
    box("tap", tx0, YT + 1.95, tx1, YT + 2.55)
    box("psdm" if kind == "n" else "nsdm", tx0 - 0.125, YT + 1.825, tx1 + 0.125, YT + 2.675)
    x = tx0 + 0.2
    while x + 0.17 <= tx1 - 0.2:
        box("licon", x, YT + 2.165, x + 0.17, YT + 2.335)
        box("mcon", x, YT + 2.165, x + 0.17, YT + 2.335)
        x += 0.5
    box("li", tx0 + 0.1, YT + 2.0, tx1 - 0.1, YT + 2.5)
    box("m1", tx0 + 0.1, YT + 2.0, tx1 - 0.1, YT + 2.5)
    if kind == "p":
        box("nwell", tx0 - 0.4, yb - 0.4, tx1 + 0.4, YT + 2.95)
    return gx, xe, tx0


def rail_y(net):
    return RAIL_Y0 + RAILS.index(net) * RAIL_P + RAIL_W / 2


def to_rail(x, y, net):
    """Met2 strap from a via at (x, y) on met1 up to the rail of net."""
    stack(x, y, "m1", "m2")
    yr = rail_y(net)
    wire("m2", x, y, x, yr, 0.34)
    stack(x, yr, "m2", "m3")


def switch(x0, wf, l, nf, kind, lvt, gate, body):
    """One switch: its gate strapped to a phase rail, its tap to its body rail."""
    gx, xe, tx0 = mosfet(x0, wf, l, nf, kind, lvt)
    wire("m2", gx, YT + 0.55, gx, rail_y(gate), 0.34)
    stack(gx, rail_y(gate), "m2", "m3")
    to_rail(tx0 + 0.25, YT + 2.25, body)
    return xe


def mim_unit(x, y, tab_up, pad_x, via4_at):
    """One 19.22 um MIM unit: capm on a met3 bottom plate, via3 array to a met4 top plate."""
    box("capm", x, y, x + CS, y + CS)
    box("m3", x - 0.14, y - 0.14, x + CS + 0.14, y + CS + 0.14)
    ty = y + CS if tab_up else y - TAB
    box("m3", x - 0.14, ty, x + CS + 0.14, ty + TAB)
    py = y + CS + 0.5 if tab_up else y - 0.5
    sq("via2", pad_x, py, 0.2)
    sq("m2", pad_x, py, 0.37)
    box("m4", x + 0.3, y + 0.3, x + CS - 0.3, y + CS - 0.3)
    vx, vy = via4_at
    n = int((CS - 1.0 - 0.2) / 1.2) + 1
    for i in range(n):
        for j in range(n):
            cx, cy = x + 0.6 + i * 1.2, y + 0.6 + j * 1.2
            if abs(cx - vx) < 1.0 and abs(cy - vy) < 1.0:
                continue    # no via3 under the via4 to met5
            sq("via3", cx, cy, 0.2)
    stack(vx, vy, "m4", "m5")
    return py


def dummy(x1, y1, x2, y2, tie_x, tie_y, tie_dir):
    """Narrow dummy capm strip; both plates tied to VSS through a met3 tab at one end."""
    box("capm", x1, y1, x2, y2)
    box("m3", x1 - 0.14, y1 - 0.14, x2 + 0.14, y2 + 0.14)
    # tab left of the strip's outer edge, holding the via3 (top plate) and via2 (to VSS)
    tx = x1 - 0.14
    box("m3", tx - 1.0, tie_y - 0.64, tx, tie_y + 0.64)
    horiz = (x2 - x1) > (y2 - y1)
    if horiz:
        cy = (y1 + y2) / 2
        n = int((x2 - x1 - 1.0) / 1.2)
        for i in range(n + 1):
            sq("via3", x1 + 0.5 + i * 1.2, cy, 0.2)
        box("m4", tx - 0.6, y1 + 0.16, x2 - 0.16, y2 - 0.16)
    else:
        cx = (x1 + x2) / 2
        n = int((y2 - y1 - 1.0) / 1.2)
        for i in range(n + 1):
            sq("via3", cx, y1 + 0.5 + i * 1.2, 0.2)
        box("m4", tx - 0.6, y1 + 0.16, x2 - 0.16, y2 - 0.16)
    sq("via3", tx - 0.4, tie_y, 0.2)
    sq("via2", tx - 0.8 + 0.1, tie_y, 0.2)
    box("m2", tie_x, tie_y - 0.24, tx - 0.5, tie_y + 0.24)


# ---------------------------------------------------------------- one half
def half(side):
    n = NETS[side]
    # Cs units of this side: (column, row, bottom-plate tab up?)
    units = [(0, 0, True), (3, 0, True), (1, 1, False), (2, 1, False)]
    strap_y = H + 1.15            # bottom-plate strap above the row-0 tabs
    sum_y = H - 3.12              # top-plate strap over row 0 (met5)
    for c, r, up in units:
        x, y = c * PITCH, (1 - r) * PITCH
        px = x + OFF
        vy = sum_y if r == 0 else CS - 3.8
        py = mim_unit(x, y, up, px, (px, vy))
        if up:                    # row 0: up to the strap
            box("m2", px - 0.185, py, px + 0.185, strap_y + 0.25)
        else:                     # row 1: riser under the array
            box("m2", px - 0.25, py - 0.185, px + 0.25, strap_y + 0.25)
            box("m5", px - 0.8, vy - 0.8, px + 0.8, sum_y + 0.8)
    box("m2", OFF - 0.25, strap_y - 0.25, 3 * PITCH + OFF + 0.25, strap_y + 0.25)
    box("m5", OFF - 0.8, sum_y - 0.8, 3 * PITCH + OFF + 0.8, sum_y + 0.8)

    # dummies: the top strip and the left strip (the N half draws bottom and right)
    vss_x = LINE_X0 - LINE_W
    dummy(-GAP - WD, DUM_Y, W + GAP + WD, DUM_Y + WD, vss_x, DUM_Y + WD / 2, "left")
    dummy(-GAP - WD, 0, -GAP, H, vss_x, H - 0.7, "left")

    # switches, left to right: S4, S2 (n, p), S1 (p, n), then S3 near the SUM exit
    if side == "P":   # S4 nfet here, S4 pfet in the N half
        xe4 = switch(1.0, 0.5, 0.5, 1, "n", True, "PH1", "VSS")
    else:
        xe4 = switch(1.0, 1.0, 0.35, 1, "p", True, "PH1B", "VDD")
    xe2n = switch(5.0, 1.5, 0.5, 2, "n", True, "PH2", "VSS")
    xe2p = switch(11.0, 3.0, 0.35, 2, "p", True, "PH2B", "VDD")
    xe1p = switch(16.0, 2.5, 0.35, 12, "p", True, "PH1B", "VDD")
    xe1n = switch(31.5, 2.5, 0.5, 4, "n", True, "PH1", "VSS")
    x3 = 3 * PITCH + OFF - 1.05   # S3's drain region over the SUM exit
    # S3 on PH1E: the summing-node switch opens first, at VCMI (the sampling instant)
    xe3 = switch(x3, 0.5, 0.15, 1, "n", False, "PH1E", "VSS")
    box("nwell", 10.0, YT - 3.4, 29.35, YT + 2.95)    # S2p and S1p share one well

    # bus A (above): OUT over S4 and S2, IN over S1, VCMI over S3
    box("m1", 1.0, YT + 1.1, xe2p, YT + 1.5)
    box("m1", 16.0, YT + 1.1, xe1n, YT + 1.5)
    box("m1", x3, YT + 1.1, xe3, YT + 1.5)
    to_rail(6.4, YT + 1.3, "OUT")
    to_rail(x3 + 0.3, YT + 1.3, "VCMI")
    # bus B (below): BP under S2 and S1, SUM under S3, the other OUT under S4
    box("m1", 5.0, YB, xe1n, YB + 0.4)
    box("m1", x3, YB, xe3 + 0.3, YB + 0.4)
    ox = LINE_X0 - LINES.index("OUT") * LINE_P - LINE_W / 2
    box("m1", ox - 0.2, YB, xe4, YB + 0.4)
    # bottom plates up to bus B, top plates up to S3's drain
    bx = 20.0
    box("m2", bx - 0.25, strap_y - 0.25, bx + 0.25, YB + 0.2)
    stack(bx, YB + 0.2, "m1", "m2")
    sx = 3 * PITCH + OFF
    box("m5", sx - 0.8, sum_y, sx + 0.8, YB + 1.0)
    stack(sx, YB + 0.2, "m1", "m5")

    # rails and the vertical lines to the other half's rails
    for net in RAILS:
        y = rail_y(net)
        box("m3", XL, y - RAIL_W / 2, XR, y + RAIL_W / 2)
    for k, net in enumerate(LINES):
        x = LINE_X0 - k * LINE_P - LINE_W / 2
        if net == "OUT":          # from S4's far side to the other half's OUT rail
            y0 = YB + 0.2
            stack(x, y0, "m1", "m2")
        else:
            y0 = rail_y(net)
            stack(x, y0, "m2", "m3")
        y1 = H - rail_y(net)
        box("m2", x - LINE_W / 2, y1, x + LINE_W / 2, y0)
        stack(x, y1, "m2", "m3")

    # labels: this half's nets, and the shared ones once (on the P half)
    label("m1", n["IN"], 20.0, YT + 1.3)
    label("m1", n["OUT"], 3.0, YT + 1.3)
    label("m1", n["BP"], 10.0, YB + 0.2)
    label("m1", n["SUM"], x3 + 0.5, YB + 0.2)
    if side == "P":
        for net in ["VSS", "VDD", "VCMI", "PH1E", "PH1", "PH1B", "PH2", "PH2B"]:
            label("m3", net, W / 2, rail_y(net))


half("P")
T = db.DCplxTrans(1, 180, False, W, H)
half("N")

out = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds")
os.makedirs(out, exist_ok=True)
path = os.path.normpath(os.path.join(out, "mosh_sampler.gds"))
layout.write(path)
bb = top.dbbox()
print(f"mosh_sampler: {bb.width():.2f} x {bb.height():.2f} um, "
      f"{bb.width() * bb.height():.0f} um2, written to {path}")
