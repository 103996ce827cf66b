# ransc_power drawn with klayout.db from the kit's PCells (SG13_dev); run by `make layout`.
# Branch A sits left of the centre line x = 0 and branch B is its mirror image; every x below
# is branch A's and is negated for branch B. Lengths in um.
import os
import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds", "ransc_power.gds")

# gate net of each switch; a core fault patches this table and the schematic
GATES = {
    "S1A": "G1B", "S2A": "G1", "S3A": "G2H", "S4A": "G2",
    "S1B": "G2B", "S2B": "G2", "S3B": "G1H", "S4B": "G1",
}

# switch: device, w, l, left edge of its active area, net of its left and right contact strip
SWITCHES = {
    "S1": ("pmos", 3.0, 0.13, -13.80, "VIN", "CT"),
    "S3": ("nmos", 2.0, 0.50, -9.40, "CT", "VOUT"),
    "S2": ("nmos", 2.0, 0.50, -6.20, "VOUT", "CB"),
    "S4": ("nmos", 1.5, 0.13, -2.81, "CB", "VSS"),
}

# gate ports at the top edge, their M3 tracks above the guard ring
PORT_X = {"G1B": -12.8, "G2H": -9.9, "G1": -4.4, "G2": 4.4, "G1H": 9.9, "G2B": 12.8}
TRACK_Y = {"G1B": 7.4, "G2H": 8.2, "G1": 9.0, "G2": 9.8, "G1H": 10.6, "G2B": 11.4}
TOP = 12.5

# supply straps below the switches, so the gate nets reach the top edge in a few um:
# VOUT on TopMetal2, VSS on Metal5, VIN on TopMetal1
VOUT_Y, VSS_Y, VIN_Y = (-11.0, -7.5), (-15.5, -12.5), (-20.0, -17.0)
# channel straps, narrow and thin, the two branches' more than Magic's 8 um side halo apart:
# CT on Metal3, CB on Metal4 (a TopMetal1 CT strap crossed by the other branch's stubs gave
# 22 fF from CTA to CTB)
X_CT, X_CB, X_DROP, Y_LAND = -9.25, -6.0, -3.9, -5.0
CT_W, CB_W = 0.6, 0.6

# flying capacitors: 2 columns x 4 rows beside the channel, ABBA down the left column
FLY_ROWS = 4
FLY_LEFT, FLY_RIGHT = "ABBA", "BAAB"
FLY_PITCH, FLY_TOP, CHANNEL = 69.4, -22.0, 12.0   # rows 8.2 um apart: beyond the 8 um side halo
# reservoir: 3 x 3 to the right, one Metal5 sheet on VSS, TopMetal2 columns on VOUT
RES_X0, RES_PITCH, RES_N = 80.0, 78.2, 3

L = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
     "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
     "TopMetal1": (126, 0), "TopMetal2": (134, 0)}

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("ransc_power")
lib_cells = {}


def layer(name, datatype=None):
    number, dt = L[name]
    return ly.layer(number, dt if datatype is None else datatype)


def grid(value):
    return round(value / 0.005) * 0.005


def box(name, x1, y1, x2, y2, f=1):
    x1, x2 = sorted((grid(f * x1), grid(f * x2)))
    y1, y2 = sorted((grid(y1), grid(y2)))
    top.shapes(layer(name)).insert(db.DBox(x1, y1, x2, y2))


def label(name, text, x, y, f=1):
    top.shapes(layer(name, 25)).insert(db.DText(text, f * x, y))


def pcell(kind, params, x, y, f=1):
    key = (kind, tuple(sorted(params.items())))
    if key not in lib_cells:
        lib_cells[key] = ly.create_cell(kind, "SG13_dev", params)
    index = lib_cells[key].cell_index()
    mirror = db.DTrans.M90 if f < 0 else db.DTrans.R0
    top.insert(db.DCellInstArray(index, db.DTrans(mirror, db.DVector(f * x, y))))


STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


def via(bottom, top_layer, x, y, n=1):
    pcell("via_stack", {"b_layer": bottom, "t_layer": top_layer, "vn_columns": n, "vn_rows": n,
                        "vt1_columns": 1, "vt1_rows": 1, "vt2_columns": 1, "vt2_rows": 1}, x, y)
    for name in STACK[STACK.index(bottom) + 1:STACK.index(top_layer)]:
        if name in ("Metal2", "Metal3", "Metal4"):
            box(name, x - 0.21, y - 0.21, x + 0.21, y + 0.21)   # M2.d-M4.d: minimum area


def um(value):
    return f"{value:g}u"


def switches(branch, f):
    """The four switches of one branch, their strips joined, gates padded; returns the gate pads."""
    pads = {}
    for name, (kind, w, l, x0, _, _) in SWITCHES.items():
        pcell(kind, {"w": um(w), "l": um(l), "ng": "1"}, x0, 0.0, f)
        pc = x0 + 0.34 + l / 2          # gate centre
        half = max(l, 0.36) / 2
        box("GatPoly", pc - l / 2, w, pc + l / 2, w + 0.66, f)
        box("GatPoly", pc - half, w + 0.3, pc + half, w + 0.66, f)
        box("Cont", pc - 0.08, w + 0.4, pc + 0.08, w + 0.56, f)
        box("Metal1", pc - 0.18, w + 0.3, pc + 0.18, w + 0.66, f)
        via("Metal1", "Metal2", f * pc, w + 0.48)
        pads[name + branch] = (f * pc, w + 0.48)
    # pmos well with its tie, both at VIN
    box("NWell", -16.24, -0.31, -12.68, 3.31, f)
    pcell("ntap1", {"w": "1u", "l": "1u"}, -16.0, 1.0, f)
    box("Metal1", -15.92, 1.3, -13.57, 1.7, f)                 # VIN: tie to S1 source
    via("Metal1", "Metal2", f * -14.4, 1.5)
    box("Metal2", -14.545, sum(VIN_Y) / 2, -14.255, 1.6, f)
    via("Metal2", "TopMetal1", f * -14.4, sum(VIN_Y) / 2)
    # VOUT: S3 and S2 sources
    w_mid = SWITCHES["S2"][1]                                  # S3 and S2 are as wide
    box("Metal1", -8.45, w_mid - 0.4, -5.97, w_mid, f)
    via("Metal1", "Metal2", f * -7.21, w_mid - 0.2)
    box("Metal2", -7.355, sum(VOUT_Y) / 2, -7.065, w_mid - 0.1, f)
    via("Metal2", "TopMetal2", f * -7.21, sum(VOUT_Y) / 2)
    # CB: S2 and S4 drains, down to the narrow Metal4 strap
    box("Metal1", -5.25, 0.0, -2.58, 0.4, f)
    via("Metal1", "Metal2", f * X_DROP, 0.2)
    box("Metal2", X_DROP - 0.145, Y_LAND, X_DROP + 0.145, 0.3, f)
    via("Metal2", "Metal4", f * X_DROP, Y_LAND)
    box("Metal4", X_CB - CB_W / 2, Y_LAND - 0.3, X_DROP, Y_LAND + 0.3, f)
    # CT: S1 and S3 drains, joined on Metal3 into the strap
    for x in (-13.14, X_CT):
        via("Metal1", "Metal2", f * x, 0.2)
        box("Metal2", x - 0.145, Y_LAND, x + 0.145, 0.3, f)
    via("Metal2", "Metal3", f * -13.14, Y_LAND)
    box("Metal3", -13.285, Y_LAND - 0.15, X_CT, Y_LAND + 0.15, f)
    via("Metal2", "Metal3", f * X_CT, Y_LAND)
    return pads


def guard_ring(x1, y1, x2, y2, w=0.6):
    """P+ ring on VSS round the NMOS switches (the N+ on CB)."""
    for bx in ((x1, y1, x2, y1 + w), (x1, y2 - w, x2, y2), (x1, y1, x1 + w, y2), (x2 - w, y1, x2, y2)):
        box("Activ", *bx)
        box("pSD", bx[0] - 0.03, bx[1] - 0.03, bx[2] + 0.03, bx[3] + 0.03)
        box("Metal1", *bx)
    c = w / 2
    n = int((x2 - x1 - 0.16) / 0.5)
    for i in range(n + 1):
        x = x1 + c + i * (x2 - x1 - w) / n
        for y in (y1 + c, y2 - c):
            box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    n = int((y2 - y1 - w - 0.5) / 0.5)
    for i in range(1, n):
        y = y1 + c + i * (y2 - y1 - w) / n
        for x in (x1 + c, x2 - c):
            box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def gates(pads):
    """Each gate net on its own Metal3 track, then up to its port at the top edge (Metal2)."""
    for net, y in TRACK_Y.items():
        xs = [pads[s][0] for s, g in GATES.items() if g == net] + [PORT_X[net]]
        if len(xs) > 1:
            box("Metal3", min(xs) - 0.145, y - 0.15, max(xs) + 0.145, y + 0.15)
            via("Metal2", "Metal3", PORT_X[net], y)
        for s, g in GATES.items():
            if g == net:
                x, y0 = pads[s]
                box("Metal2", x - 0.145, y0 - 0.1, x + 0.145, y + 0.1)
                via("Metal2", "Metal3", x, y)
        box("Metal2", PORT_X[net] - 0.15, y - 0.1, PORT_X[net] + 0.15, TOP)
        label("Metal2", net, PORT_X[net], TOP - 0.3)


def flying():
    """Cfly units beside the channel, each with a Metal5 stub (CB) and a TopMetal2 stub (CT)."""
    lowest = {}
    for row in range(FLY_ROWS):
        y0 = FLY_TOP - 0.6 - 60.0 - row * FLY_PITCH
        for side, order in ((-1, FLY_LEFT), (1, FLY_RIGHT)):
            branch = order[row]
            fb = -1 if branch == "A" else 1
            x_mim = -CHANNEL - 0.6 - 60.0 if side < 0 else CHANNEL + 0.6
            pcell("cmim", {"w": "60u", "l": "60u"}, x_mim, y0)
            edge = side * CHANNEL
            crossing = side > 0 and FLY_LEFT[row] == "B"   # stubs of both units cross the channel
            y_cb = y0 + (18.0 if crossing else 42.0)
            y_ct = y0 + (8.0 if crossing else 52.0)
            x_cb, x_ct = -fb * X_CB, -fb * X_CT
            box("Metal5", edge + side * 1.0, y_cb - 1.0, x_cb - side * 0.4, y_cb + 1.0)
            via("Metal4", "Metal5", x_cb, y_cb)
            via("TopMetal1", "TopMetal2", edge + side * 4.0, y_ct)
            box("TopMetal2", edge + side * 5.0, y_ct - 1.5, x_ct - side * 1.0, y_ct + 1.5)
            via("Metal3", "TopMetal2", x_ct, y_ct)
            lowest[branch] = min(lowest.get(branch, 0.0), y_cb, y_ct)
    for branch, fb in (("A", -1), ("B", 1)):
        bottom = lowest[branch] - 1.5
        box("Metal4", X_CB - CB_W / 2, bottom, X_CB + CB_W / 2, Y_LAND, -fb)
        box("Metal3", X_CT - CT_W / 2, bottom, X_CT + CT_W / 2, Y_LAND, -fb)
        label("Metal3", "CT" + branch, X_CT, Y_LAND - 3.0, -fb)
        label("Metal4", "CB" + branch, X_CB, Y_LAND - 3.0, -fb)


def reservoir():
    """Cres: bottom plates merged on VSS (Metal5), top plates joined on VOUT (TopMetal2)."""
    size = RES_N * RES_PITCH - 2.0
    box("Metal5", RES_X0, FLY_TOP - size, RES_X0 + size, FLY_TOP)
    box("Metal5", RES_X0, FLY_TOP, RES_X0 + 20.0, VSS_Y[1])          # narrower than a slit needs
    for c in range(RES_N):
        xc = RES_X0 + 0.6 + 37.5 + c * RES_PITCH
        for r in range(RES_N):
            y0 = FLY_TOP - 0.6 - 75.0 - r * RES_PITCH
            pcell("cmim", {"w": "75u", "l": "75u"}, xc - 37.5, y0)
            for k in range(5):
                via("TopMetal1", "TopMetal2", xc, y0 + 7.5 + 15.0 * k)
        box("TopMetal2", xc - 3.0, FLY_TOP - size + 5.0, xc + 3.0, VOUT_Y[1])
    return RES_X0 + size


right = reservoir()
pads = {}
for branch, f in (("A", 1), ("B", -1)):
    pads.update(switches(branch, f))
guard_ring(-11.5, -2.4, 11.5, 6.0)
box("Metal1", -2.23, 0.0, 2.23, 0.4)                          # S4 sources of both branches
box("Metal1", -0.3, -2.0, 0.3, 0.4)                           # to the ring
for x in (-11.2, 0.0, 11.2):                                  # ring down to the VSS strap
    via("Metal1", "Metal2", x, -2.1)
    box("Metal2", x - 0.145, sum(VSS_Y) / 2, x + 0.145, -2.0)
    via("Metal2", "Metal5", x, sum(VSS_Y) / 2)
gates(pads)
flying()
box("TopMetal2", -8.5, VOUT_Y[0], right - 35.0, VOUT_Y[1])
box("Metal5", -12.0, VSS_Y[0], RES_X0 + 1.0, VSS_Y[1])
box("TopMetal1", -17.0, VIN_Y[0], 17.0, VIN_Y[1])
label("TopMetal2", "VOUT", 0.0, sum(VOUT_Y) / 2)
label("Metal5", "VSS", -10.0, sum(VSS_Y) / 2)
label("TopMetal1", "VIN", -16.0, sum(VIN_Y) / 2)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
print(f"ransc_power: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um "
      f"= {top.dbbox().area() / 1e6:.4f} mm2 -> {OUT}")
