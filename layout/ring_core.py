# ==============================================================================
# ring_core.py             ring_core layout from the kit's device cells
# ==============================================================================
# klayout -zz -r layout/ring_core.py -rd out=build/gds/ring_core.gds

import os
import pya

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
lib = pya.Library.library_by_name("SG13_dev")
if lib is None:
    raise SystemExit("ring_core.py: kit library SG13_dev not found (KLAYOUT_PATH)")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "ThickGateOx": (44, 0),
    "NWell": (31, 0), "pSD": (14, 0), "Metal1.text": (8, 25), "Metal2.text": (10, 25),
}
L = {name: ly.layer(*spec) for name, spec in LAYERS.items()}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

_pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in _pcells:
        index = ly.add_pcell_variant(lib, lib.layout().pcell_id(name), params)
        _pcells[key] = ly.cell(index)
    return _pcells[key]


def place(cell, child, x, y, rot=0, mirror=False):
    cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(rot, mirror, x, y)))


def snap(v):
    return round(v / 0.005) * 0.005


def box(cell, layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = (snap(v) for v in (x1, y1, x2, y2))
    cell.shapes(L[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hline(cell, layer, x1, x2, y, width):
    box(cell, layer, x1, y - width / 2, x2, y + width / 2)


def vline(cell, layer, x, y1, y2, width):
    box(cell, layer, x - width / 2, y1, x + width / 2, y2)


CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}


# A stacked via with its own pads: the end pads sit on the wires they join,
# and each pad between them is large enough for the metal's least area.
def via(cell, x, y, bottom, top):
    if top == "TopMetal1":
        if bottom != "Metal5":
            via(cell, x, y, bottom, "Metal5")
        place(cell, pcell("via_stack", b_layer="Metal5", t_layer=top, vn_columns=1, vn_rows=1), x, y)
        return
    first, last = METALS.index(bottom), METALS.index(top)
    for k in range(first, last + 1):
        wx, wy = (0.29, 0.26) if k in (first, last) else (0.5, 0.3)
        box(cell, METALS[k], x - wx / 2, y - wy / 2, x + wx / 2, y + wy / 2)
        if k < last:
            box(cell, CUTS[METALS[k]], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def pitch(l):
    return l + 0.38


# ------------------------------------------------------------------------------
# MOS with its straps
# ------------------------------------------------------------------------------

# A finger device drawn at the origin: sources on the even Metal1 columns,
# drains on the odd ones. Drains meet a Metal2 strap along the top, sources one
# along the bottom, and the gate fingers a poly bar above the top with a
# Metal1 strap. Returns the strap centres.
def mos_cell(name, kind, w, l, ng):
    cell = ly.create_cell(name)
    wf = w / ng
    p = pitch(l)
    place(cell, pcell(kind, w=f"{w:.3f}u", l=f"{l:.3f}u", ng=str(ng)), 0, 0)
    xs = [0.15 + k * p for k in range(ng + 1)]
    ydrain, ysource = wf - 0.2, 0.2
    for k, x in enumerate(xs):
        via(cell, x, ydrain if k % 2 else ysource, "Metal1", "Metal2")
    hline(cell, "Metal2", xs[1] - 0.145, xs[-1 if ng % 2 else -2] + 0.145, ydrain, 0.26)
    hline(cell, "Metal2", xs[0] - 0.145, xs[-1 if ng % 2 == 0 else -2] + 0.145, ysource, 0.26)
    gx1, gx2 = 0.34, 0.34 + (ng - 1) * p + l
    box(cell, "GatPoly", gx1, wf + 0.18, gx2, wf + 0.54)
    for k in range(ng):
        xc = 0.34 + k * p + l / 2
        box(cell, "Cont", xc - 0.08, wf + 0.28, xc + 0.08, wf + 0.44)
    half = 0.2 if ng == 1 else 0.13
    box(cell, "Metal1", gx1 + l / 2 - half, wf + 0.21, gx2 - l / 2 + half, wf + 0.51)
    if kind in ("nmosHV", "pmosHV"):
        extra = 0.62 if kind == "pmosHV" else 0.27
        box(cell, "ThickGateOx", -extra, -extra - 0.25, xs[-1] + 0.15 + extra, wf + 0.88)
    cell.drain_y, cell.source_y, cell.gate_y = ydrain, ysource, wf + 0.36
    cell.x1, cell.x2 = xs[0], xs[-1]
    cell.height = wf
    return cell


# ==============================================================================
# One ring stage with its bank and sinks
# ==============================================================================

# The block is drawn for the top-right quadrant with the ring's centre at its
# lower-left corner, and the four stages are its rotations. The followers
# stand in the two columns along the left edge and the pairs in the two rows
# along the bottom edge, on one slot grid, so a follower's lane leaves the
# left edge at the height at which the next block's lane enters its bottom
# edge under the same slot. Each link is then one short straight lane.

SLOT = 7.11


def slot(k):
    return 0.5 + 3.555 + SLOT * k


LINK = {"fp": 2, "fn": 3}       # follower rows that drive the lanes
YB = 54.0                       # bottom of the bank caps, the bank lines clear of the tail sink
BANK_X = {"p": 47.0, "n": 70.0}
CAP_PITCH = 3.9
CAP_W = 1.68
SW_W = [0.92, 1.74, 3.38, 6.64, 12.8]
CAP_L = [4.4, 8.3, 16.1, 31.5, 60.8]
SW_NG = [1, 1, 1, 2, 4]
LOAD_L = 1.5                    # collector load, its top head fixed under the node
RB_L = [10.0, 10.0, 10.0, 5.0, 5.0]
BSW_Y = [YB - 7.6 - 0.7 * j for j in range(5)]
BLINE_Y = [YB - 23.0 - 0.7 * j for j in range(5)]
Y_NODE_N = 46.0                 # n's TopMetal1 line, below the p column's caps
Y_VDDA = 44.5                   # follower supply on Metal5
TRUNKS = ["vss", "vdda", "vddl", "nd", "ngt", "gb"] + [f"bsw{j}" for j in range(5)]
TRUNK_X = {}
_x = 120.0
for _name in TRUNKS:
    _w = 1.0 if _name in ("vss", "vdda", "vddl") else 0.4
    TRUNK_X[_name] = (_x + _w / 2, _w)
    _x += _w + 1.2
STAGE_W = _x + 0.4
STAGE_H = YB + CAP_L[-1] + 2.0
PORT_XY = {"p": (slot(2), slot(1) + 1.13), "n": (slot(2), slot(0) + 1.13)}


def to_trunk(cell, name, y, layer):
    x_trunk, _ = TRUNK_X[name]
    via(cell, x_trunk, y, layer, "Metal3") if layer == "Metal2" else via(cell, x_trunk, y, "Metal3", layer)
    return x_trunk


def stage_cell():
    cell = ly.create_cell("ring_stage")
    npn = pcell("npn13G2", Nx=1)
    X, Y = slot, slot
    ptap = pcell("ptap1", w="0.78u", l="0.78u")

    # ------------------------------------------------------------------
    # Followers: QN in column 0, QP in column 1, rows 2 to 5
    # ------------------------------------------------------------------
    x_vdda = 1.855
    for r in range(2, 6):
        for c in (0, 1):
            place(cell, npn, X(c), Y(r))
            via(cell, X(c) - 0.8, Y(r) - 1.17, "Metal1", "Metal3")
        hline(cell, "Metal1", x_vdda - 0.35, X(1) + 0.925, Y(r) + 1.13, 0.24)
        via(cell, x_vdda, Y(r) + 1.13, "Metal1", "Metal2")
    for c in (0, 1):
        vline(cell, "Metal2", X(c), Y(2), Y(5), 0.4)

    # lanes out of the left edge
    for name, c in (("fp", 1), ("fn", 0)):
        y = Y(LINK[name])
        via(cell, X(c), y, "Metal2", "Metal4")
        hline(cell, "Metal4", 0.0, X(c) + 0.2, y, 0.4)

    # ------------------------------------------------------------------
    # Pairs: QA in row 0, QB in row 1, columns 2 to 5
    # ------------------------------------------------------------------
    for r in (0, 1):
        for c in range(2, 6):
            place(cell, npn, X(c), Y(r))
        hline(cell, "Metal1", X(2) - 0.975, X(5) + 0.975, Y(r) - 1.14, 0.24)
        hline(cell, "Metal1", X(1 if r else 2) - 0.925, X(5) + 0.925, Y(r) + 1.13, 0.24)
        box(cell, "Metal2", X(2) - 0.925, Y(r) - 0.785, X(5) + 0.925, Y(r) + 0.77)

    # landing pads for the lanes from the previous block, on both rows; the
    # top cell joins each lane to the row its link needs
    for name in ("fp", "fn"):
        x = X(LINK[name])
        for r in (0, 1):
            y = Y(r) - 1.14
            box(cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            box(cell, "Metal2", x - 0.4, y - 0.1, x + 0.4, y + 0.1)
            box(cell, "Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            box(cell, "Metal3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    # ------------------------------------------------------------------
    # Clamps and loads in the corner
    # ------------------------------------------------------------------
    place(cell, npn, X(0), Y(0))                      # DN: n to p
    place(cell, npn, X(1), Y(1))                      # DP: p to n
    load = pcell("rppd", w="1.5u", l=f"{LOAD_L}u", b="0")

    # n: QA collectors, DN, QN bases, RLN, up to its TopMetal1 line
    x_n = X(0) - 0.8
    via(cell, x_n, Y(0) - 1.17, "Metal1", "Metal3")
    via(cell, x_n, Y(0) + 1.13, "Metal1", "Metal3")
    vline(cell, "Metal3", x_n, Y(0) - 1.17, Y_NODE_N, 0.3)
    hline(cell, "Metal1", X(0) - 0.925, X(0) + 0.925, Y(0) + 1.13, 0.24)
    via(cell, X(0) + 0.6, Y(0) + 1.13, "Metal1", "Metal2")
    via(cell, X(2) - 0.6, Y(0) + 1.13, "Metal1", "Metal2")
    hline(cell, "Metal2", X(0) + 0.6, X(2) - 0.6, Y(0) + 1.13, 0.26)
    y_load = Y(1) - 0.1 - LOAD_L
    place(cell, load, x_n - 0.5, y_load)
    via(cell, x_n, y_load + LOAD_L + 0.28, "Metal1", "Metal2")
    via(cell, x_n, y_load - 0.28, "Metal1", "Metal2")
    hline(cell, "Metal2", x_vdda, x_n, y_load - 0.28, 0.26)
    hline(cell, "Metal2", x_n, X(1), Y(1), 0.26)
    via(cell, x_n, Y(1), "Metal2", "Metal3")
    via(cell, x_n, Y_NODE_N, "Metal3", "TopMetal1")
    hline(cell, "TopMetal1", x_n - 0.82, BANK_X["n"] - 1.5 + 0.82, Y_NODE_N, 1.64)
    vline(cell, "TopMetal1", BANK_X["n"] - 1.5, Y_NODE_N - 0.82, YB + 1.64, 1.64)

    # p: QB collectors, DP, QP bases, DN's emitter, RLP, up to its TopMetal1 line
    x_p = X(1) - 0.8
    y_p = YB + 0.82
    via(cell, x_p, Y(1) - 1.17, "Metal1", "Metal3")
    via(cell, x_p, Y(1) + 1.13, "Metal1", "Metal3")
    vline(cell, "Metal3", x_p, Y(1) - 1.17, y_p, 0.3)
    via(cell, x_p, y_p, "Metal3", "TopMetal1")
    hline(cell, "TopMetal1", x_p - 0.82, BANK_X["p"] - 1.5, y_p, 1.64)
    x_r = X(1) + 1.0
    y_load = Y(0) - 0.67 - LOAD_L
    place(cell, load, x_r - 0.5, y_load)
    via(cell, x_r, Y(0) - 0.39, "Metal1", "Metal3")
    hline(cell, "Metal2", X(0), x_r, Y(0) - 0.39, 0.26)
    vline(cell, "Metal3", x_r, Y(0) - 0.39, Y(1) + 1.13, 0.3)
    via(cell, x_r, Y(1) + 1.13, "Metal1", "Metal3")
    via(cell, x_r, y_load - 0.28, "Metal1", "Metal2")
    hline(cell, "Metal2", x_vdda, x_r, y_load - 0.28, 0.26)

    # follower supply: down the left edge, out on Metal5
    vline(cell, "Metal2", x_vdda, y_load - 0.28, Y_VDDA, 0.4)
    via(cell, x_vdda, Y_VDDA, "Metal2", "Metal5")
    hline(cell, "Metal5", x_vdda, TRUNK_X["vdda"][0], Y_VDDA, 0.6)
    via(cell, TRUNK_X["vdda"][0], Y_VDDA, "Metal3", "Metal5")

    # ------------------------------------------------------------------
    # Tail sink right of the pairs, Gm devices beside it
    # ------------------------------------------------------------------
    tail = mos_cell("tail_sink", "nmosHV", 413.92, 1.0, 16)
    xt1, yt = 44.5, 1.0
    xt2 = xt1 + tail.x2 + 0.15 + 3.2
    for xt in (xt1, xt2):
        place(cell, tail, xt, yt)
    x_join = 43.0
    x_tail_end = 0.0
    for r in (0, 1):
        hline(cell, "Metal2", X(5), x_join + 0.3, Y(r), 0.6)
    vline(cell, "Metal2", x_join, Y(0) - 0.3, yt + tail.drain_y + 0.13, 0.6)
    hline(cell, "Metal2", xt1, TRUNK_X["vss"][0], yt + tail.source_y, 0.26)
    to_trunk(cell, "vss", yt + tail.source_y, "Metal2")
    box(cell, "ThickGateOx", xt1, yt - 0.52, xt2 + 1.0, yt + tail.height + 0.88)
    # substrate ties in the gap between the sinks, low and high, so that no
    # part of their N+ lies more than 20 um from a tie (LU.b); each ties to
    # both sinks' outer source columns
    x_tap = xt1 + tail.x2 + 0.15 + 1.2
    for y_tap in (8.0, 18.0):
        place(cell, ptap, x_tap, yt + y_tap)
        box(cell, "Metal1", xt1 + tail.x2 - 0.08, yt + y_tap + 0.14, xt2 + 0.23, yt + y_tap + 0.64)
    place(cell, ptap, 42.5, 20.0)
    box(cell, "Metal1", 42.64, 20.14, xt1 + 0.23, 20.64)
    x_gate = xt2 + tail.x2 - 1.0
    via(cell, x_gate, yt + tail.gate_y, "Metal1", "Metal4")
    hline(cell, "Metal4", xt1 + 1.0, TRUNK_X["nd"][0], yt + tail.gate_y, 0.36)
    via(cell, xt1 + 1.0, yt + tail.gate_y, "Metal1", "Metal4")
    to_trunk(cell, "nd", yt + tail.gate_y, "Metal4")

    gm_sink = mos_cell("gm_sink", "nmosHV", 39.0, 0.5, 6)
    gm_source = mos_cell("gm_source", "pmosHV", 78.0, 0.5, 12)
    xg, yg = xt2 + tail.x2 + 2.5, 3.0
    xh, yh = xg + gm_sink.x2 + 3.5, 3.0
    place(cell, gm_sink, xg, yg)
    place(cell, gm_source, xh, yh)
    hline(cell, "Metal2", x_join, xh + gm_source.x2 - 0.3, yt + tail.drain_y, 0.26)
    for dev, xd in ((gm_sink, xg), (gm_source, xh)):
        x_up = xd + dev.x2 - 0.6
        hline(cell, "Metal2", xd + dev.x1, x_up + 0.15, yg + dev.drain_y, 0.26)
        via(cell, x_up, yg + dev.drain_y, "Metal2", "Metal3")
        vline(cell, "Metal3", x_up, yg + dev.drain_y, yt + tail.drain_y, 0.3)
        via(cell, x_up, yt + tail.drain_y, "Metal2", "Metal3")
    vline(cell, "Metal2", xg + gm_sink.x1, yt + tail.source_y, yg + gm_sink.source_y, 0.26)
    # ties between the second sink and the Gm sink: the low one on the Gm
    # sink's source, the high one on the sink's last source column, for the
    # sink's upper right corner (LU.b)
    x_tap = xg - 0.27 - 0.51 - 0.78
    place(cell, ptap, x_tap, yg + 2.0)
    box(cell, "Metal1", x_tap + 0.14, yg + 2.14, xg + gm_sink.x1 + 0.08, yg + 2.64)
    place(cell, ptap, x_tap, yt + 18.0)
    box(cell, "Metal1", xt2 + tail.x2 - 0.08, yt + 18.14, x_tap + 0.64, yt + 18.64)
    via(cell, xg + 0.59, yg + gm_sink.gate_y, "Metal1", "Metal4")
    y_ngt = yg + gm_sink.gate_y + 1.6
    vline(cell, "Metal4", xg + 0.59, yg + gm_sink.gate_y, y_ngt, 0.36)
    hline(cell, "Metal4", xg + 0.59, TRUNK_X["ngt"][0], y_ngt, 0.36)
    to_trunk(cell, "ngt", y_ngt, "Metal4")
    via(cell, xh + 0.59, yh + gm_source.gate_y, "Metal1", "Metal4")
    hline(cell, "Metal4", xh + 0.59, TRUNK_X["gb"][0], yh + gm_source.gate_y, 0.36)
    to_trunk(cell, "gb", yh + gm_source.gate_y, "Metal4")
    via(cell, xh + gm_source.x2, yh + gm_source.source_y, "Metal2", "Metal4")
    hline(cell, "Metal4", xh + gm_source.x2, TRUNK_X["vdda"][0], yh + gm_source.source_y, 0.4)
    to_trunk(cell, "vdda", yh + gm_source.source_y, "Metal4")
    ntap = pcell("ntap1", w="1u", l="1u")
    xn = xh + gm_source.x2 + 0.9
    place(cell, ntap, xn, yh + 2.0)
    box(cell, "NWell", xh - 0.62, yh - 0.87, xn + 1.7, yh + gm_source.height + 0.62)
    box(cell, "ThickGateOx", xh - 0.62, yh - 0.87, xn + 1.7, yh + gm_source.height + 0.88)
    box(cell, "Metal1", xh + gm_source.x2 - 0.08, yh + 2.2, xn + 0.5, yh + 2.8)

    # ------------------------------------------------------------------
    # Follower sinks above the pairs, turned so that their drains face
    # the followers
    # ------------------------------------------------------------------
    sink = mos_cell("follower_sink", "nmosHV", 240.0, 1.0, 10)
    tx = 41.4
    ty_p = 16.3
    ty_n = ty_p + sink.x2 + 0.15 + 1.9
    place(cell, sink, tx, ty_p, 1)
    place(cell, sink, tx, ty_n, 1)
    x_drain, x_source, x_gate = tx - sink.drain_y, tx - sink.source_y, tx - sink.gate_y
    hline(cell, "Metal2", X(1), x_drain + 0.13, 21.5, 0.26)
    y_link_n = ty_n + 6.0
    via(cell, X(0), y_link_n, "Metal2", "Metal4")
    via(cell, x_drain, y_link_n, "Metal2", "Metal4")
    hline(cell, "Metal4", X(0), x_drain, y_link_n, 0.4)
    y_top_p = ty_p + sink.x2 + 0.15
    vline(cell, "Metal1", x_gate, y_top_p - 1.0, ty_n + 1.0, 0.3)
    vline(cell, "Metal2", x_source, y_top_p - 0.3, ty_n + 0.3, 0.26)
    box(cell, "ThickGateOx", tx - sink.height - 0.88, ty_p - 0.27, tx + 0.52, ty_n + sink.x2 + 0.42)
    y_gap = (y_top_p + ty_n) / 2
    via(cell, x_gate, y_gap + 0.3, "Metal1", "Metal4")
    hline(cell, "Metal4", x_gate, TRUNK_X["nd"][0], y_gap + 0.3, 0.36)
    to_trunk(cell, "nd", y_gap + 0.3, "Metal4")
    for x in (21.0, 27.0, 33.0):
        place(cell, ptap, x - 0.39, y_gap - 0.39)
        via(cell, x, y_gap, "Metal1", "Metal2")
    hline(cell, "Metal2", 21.0, x_source, y_gap, 0.26)
    via(cell, x_source, y_gap + 1.0, "Metal2", "Metal5")
    hline(cell, "Metal5", x_source, TRUNK_X["vss"][0], y_gap + 1.0, 0.6)
    via(cell, TRUNK_X["vss"][0], y_gap + 1.0, "Metal3", "Metal5")

    # ------------------------------------------------------------------
    # Band bank, one column on each ring node
    # ------------------------------------------------------------------
    for net, xb in BANK_X.items():
        box(cell, "TopMetal1", xb - 2.32, YB, xb + 4 * CAP_PITCH + CAP_W + 0.22, YB + 1.64)
        for j in range(5):
            xc = xb + CAP_PITCH * j
            place(cell, pcell("cmim", w=f"{CAP_W}u", l=f"{CAP_L[j]}u"), xc, YB)
            box(cell, "TopMetal1", xc - 0.22, YB, xc + CAP_W + 0.22, YB + CAP_L[j])
            # bottom plate down to the switch and its bias resistor
            y_node_via = YB - 2.2
            box(cell, "Metal5", xc + 0.29, y_node_via - 0.2, xc + 0.91, YB)
            via(cell, xc + 0.6, y_node_via, "Metal1", "Metal5")
            ng = SW_NG[j]
            wf = SW_W[j] / ng
            xs0 = xc + 0.3
            ytop = YB - 3.2
            place(cell, pcell("nmos", w=f"{SW_W[j]:.2f}u", l="0.13u", ng=str(ng)), xs0, ytop - wf)
            columns = [xs0 + 0.15 + 0.51 * k for k in range(ng + 1)]
            drains = columns[1::2]
            box(cell, "Metal1", xc + 0.455, y_node_via - 0.58, max(drains) + 0.08, y_node_via + 0.105)
            for xd in drains:
                box(cell, "Metal1", xd - 0.08, ytop - 0.1, xd + 0.08, y_node_via - 0.5)
            for xsrc in columns[0::2]:
                via(cell, xsrc, ytop - 0.285, "Metal1", "Metal2")
            # gate bar below the fingers
            ybot = ytop - wf
            box(cell, "GatPoly", xs0 + 0.34, ybot - 0.54, xs0 + 0.34 + 0.13 + 0.51 * (ng - 1), ybot - 0.18)
            xgate = xs0 + 0.405
            box(cell, "GatPoly", xgate - 0.15, ybot - 0.54, xgate + 0.15, ybot - 0.18)
            box(cell, "Cont", xgate - 0.08, ybot - 0.44, xgate + 0.08, ybot - 0.28)
            box(cell, "Metal1", xgate - 0.15, ybot - 0.51, xgate + 0.15, ybot - 0.21)
            via(cell, xgate, ybot - 0.36, "Metal1", "Metal3")
            vline(cell, "Metal3", xgate, BSW_Y[j], ybot - 0.36, 0.3)
            via(cell, xgate, BSW_Y[j], "Metal2", "Metal3")
            # bias resistor below the gate lines
            lr = RB_L[j]
            ytopin = YB - 11.4
            y0 = ytopin - lr - 0.28
            place(cell, pcell("rhigh", w="0.5u", l=f"{lr}u", b="0"), xc + 0.35, y0)
            via(cell, xc + 0.6, ytopin, "Metal1", "Metal4")
            vline(cell, "Metal4", xc + 0.6, ytopin, y_node_via, 0.3)
            ybotpin = y0 - 0.28
            via(cell, xc + 0.6, ybotpin, "Metal1", "Metal3")
            vline(cell, "Metal3", xc + 0.6, BLINE_Y[j], ybotpin, 0.3)
            via(cell, xc + 0.6, BLINE_Y[j], "Metal2", "Metal3")
        place(cell, ptap, xb - 1.8, YB - 3.2 - 0.55)
        box(cell, "Metal1", xb - 1.66, YB - 3.61, xb + 0.53, YB - 3.31)

    # bank lines: gates and vss to the trunks, bias lines to the stage's own
    # drivers beside the bank
    x_from = BANK_X["p"] - 0.6
    y_vss_bank = YB - 3.2 - 0.285
    lines = {"vss": y_vss_bank}
    lines.update({f"bsw{j}": BSW_Y[j] for j in range(5)})
    for name, y in lines.items():
        hline(cell, "Metal2", x_from, TRUNK_X[name][0], y, 0.3 if name != "vss" else 0.26)
        to_trunk(cell, name, y, "Metal2")
    x_lb, y_lb = 91.0, 52.5
    place(cell, local_bias_cell(), x_lb, y_lb)
    for j in range(5):
        x = x_lb + BIAS_PITCH * j
        via(cell, x + 0.445, y_lb + 1.685, "Metal1", "Metal3")
        vline(cell, "Metal3", x + 0.445, BSW_Y[j], y_lb + 1.685, 0.3)
        via(cell, x + 0.445, BSW_Y[j], "Metal2", "Metal3")
        xr = x + 1.23
        y_mid = y_lb + LINE_TAP[j]
        vline(cell, "Metal3", xr, BLINE_Y[j], y_mid, 0.3)
        via(cell, xr, BLINE_Y[j], "Metal2", "Metal3")
        hline(cell, "Metal2", x_from, xr + 0.15, BLINE_Y[j], 0.3)
    # the drivers' rails: vss down to the bank's vss line, vddl to its trunk
    via(cell, x_lb - 0.7, y_lb, "Metal1", "Metal2")
    box(cell, "Metal1", x_lb - 0.9, y_lb - 0.22, x_lb, y_lb + 0.22)
    vline(cell, "Metal2", x_lb - 0.7, y_vss_bank, y_lb, 0.3)
    x_rail = x_lb + BIAS_PITCH * 5
    box(cell, "Metal1", x_rail - 2.0, y_lb + 3.56, x_rail + 1.1, y_lb + 4.0)
    via(cell, x_rail + 0.7, y_lb + 3.78, "Metal1", "Metal4")
    hline(cell, "Metal4", x_rail + 0.7, TRUNK_X["vddl"][0], y_lb + 3.78, 0.4)
    to_trunk(cell, "vddl", y_lb + 3.78, "Metal4")
    y_top_vss = y_lb + LINE_VSS
    hline(cell, "Metal2", x_lb - 1.0, TRUNK_X["vss"][0], y_top_vss - 0.15, 0.6)
    to_trunk(cell, "vss", y_top_vss - 0.15, "Metal2")

    # trunks up the right edge to the top
    for name, (x, w) in TRUNK_X.items():
        vline(cell, "Metal3", x, 0.4, STAGE_H, w)
    return cell


# ==============================================================================
# Bank bias: bit inverters, line drivers and dividers on vddl
# ==============================================================================

STD = pya.Layout()
STD.read(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"))


def std_cell(name):
    target = ly.cell(name)
    if target is None:
        target = ly.create_cell(name)
        target.copy_tree(STD.cell(name))
    return target


BIAS_PITCH = 4.8
LINE_TAP = [6.41 + lu + 0.8 for lu in (2.6, 2.6, 2.6, 2.71, 2.71)]
LINE_VSS = 6.41 + 2.71 + 1.6 + 3.42 + 0.28
RBU = [(0.5, 2.6), (0.5, 2.6), (0.5, 2.6), (1.0, 2.71), (1.0, 2.71)]
RBL = [(0.5, 3.27), (0.5, 3.27), (0.5, 3.27), (1.0, 3.42), (1.0, 3.42)]


def bias_cell():
    cell = ly.create_cell("bank_bits")
    inv4 = std_cell("sg13g2_inv_4")
    ends = {}
    for j in range(5):
        x = 2.88 * j
        place(cell, inv4, x, 0)
        via(cell, x + 2.39, 1.685, "Metal1", "Metal2")
        via(cell, x + 0.8, 1.71, "Metal1", "Metal2")
        vline(cell, "Metal2", x + 0.8, -2.0, 1.71, 0.26)
        ends[f"b{j}"] = (x + 0.8, -1.9)
        vline(cell, "Metal2", x + 2.39, 1.685, 5.0, 0.26)
        via(cell, x + 2.39, 5.0, "Metal2", "Metal3")
        ends[f"bsw{j}"] = (x + 2.39, 5.0)
    via(cell, -0.7, 0.0, "Metal1", "Metal3")
    box(cell, "Metal1", -0.9, -0.22, 0.0, 0.22)
    ends["vss"] = (-0.7, 0.0)
    x_end = 2.88 * 5
    box(cell, "Metal1", x_end - 0.1, 3.56, x_end + 1.1, 4.0)
    via(cell, x_end + 0.7, 3.78, "Metal1", "Metal3")
    ends["vddl"] = (x_end + 0.7, 3.78)
    return cell, ends


_local_bias = []


def local_bias_cell():
    """Line drivers and dividers of one stage's bank, on vddl."""
    if _local_bias:
        return _local_bias[0]
    cell = ly.create_cell("bank_lines")
    inv2 = std_cell("sg13g2_inv_2")
    for j in range(5):
        x = BIAS_PITCH * j
        place(cell, inv2, x, 0)
        xr = x + 1.23
        wu, lu = RBU[j]
        wl, ll = RBL[j]
        y_up = 6.41
        place(cell, pcell("rhigh", w=f"{wu}u", l=f"{lu}u", b="0"), xr - wu / 2, y_up)
        y_lo = y_up + lu + 1.6
        place(cell, pcell("rhigh", w=f"{wl}u", l=f"{ll}u", b="0"), xr - wl / 2, y_lo)
        via(cell, xr, 1.685, "Metal1", "Metal2")
        via(cell, xr, y_up - 0.28, "Metal1", "Metal2")
        vline(cell, "Metal2", xr, 1.685, y_up - 0.28, 0.26)
        box(cell, "Metal1", xr - 0.2, y_up + lu + 0.15, xr + 0.2, y_lo - 0.15)
        via(cell, xr, y_up + lu + 0.8, "Metal1", "Metal3")
        via(cell, xr, y_lo + ll + 0.28, "Metal1", "Metal2")
    # the cells stand apart, so their rails are joined along the row
    box(cell, "Metal1", 0.0, -0.22, BIAS_PITCH * 5, 0.22)
    box(cell, "Metal1", 0.0, 3.56, BIAS_PITCH * 5, 4.0)
    _local_bias.append(cell)
    return cell


# ==============================================================================
# Tail DAC: 31 unit cells in one row with a dummy at each end
# ==============================================================================

DAC_PITCH = 5.5


def dac_cell():
    cell = ly.create_cell("tail_dac")
    unit = mos_cell("dac_unit", "nmosHV", 1.4, 4.0, 1)
    steer = mos_cell("dac_steer", "nmosHV", 1.0, 0.5, 1)
    ends = {}
    for k in range(33):
        x = DAC_PITCH * k
        place(cell, unit, x, 0)
        if k in (0, 32):
            # dummy: drain, gate and source on vss
            vline(cell, "Metal2", x + 4.53, 0.2, 1.2, 0.26)
            box(cell, "Metal1", x + 0.07, 1.4, x + 0.23, 1.91)
            box(cell, "Metal1", x + 0.07, 1.61, x + 2.54, 1.91)
            continue
        place(cell, steer, x, 3.5)
        place(cell, steer, x + 2.2, 3.5)
        # cell's current node
        vline(cell, "Metal2", x + 4.53, 1.2, 2.6, 0.26)
        hline(cell, "Metal2", x + 0.15 - 0.13, x + 4.53 + 0.13, 2.6, 0.26)
        vline(cell, "Metal2", x + 0.15, 2.6, 3.7, 0.26)
        vline(cell, "Metal2", x + 2.35, 2.6, 3.7, 0.26)
        # steering gates, sum and dump
        via(cell, x + 0.45, 4.86, "Metal1", "Metal2")
        vline(cell, "Metal2", x + 0.45, 4.86, 9.0, 0.3)
        ends[f"c{k}"] = (x + 0.45, 8.9)
        vline(cell, "Metal2", x + 1.03, 4.3, 6.2, 0.3)
        via(cell, x + 1.03, 6.2, "Metal2", "Metal3")
        via(cell, x + 2.65, 4.86, "Metal1", "Metal2")
        vline(cell, "Metal2", x + 2.65, 4.86, 7.0, 0.3)
        via(cell, x + 2.65, 7.0, "Metal2", "Metal3")
        vline(cell, "Metal2", x + 3.23, 4.3, 7.8, 0.3)
        via(cell, x + 3.23, 7.8, "Metal2", "Metal3")
    first, last = DAC_PITCH + 2.14, DAC_PITCH * 31 + 2.54
    box(cell, "Metal1", first, 1.61, last, 1.91)
    ends["ibring"] = (first + 0.2, 1.76)
    x_end = DAC_PITCH * 33
    hline(cell, "Metal2", -4.0, x_end, 0.2, 0.26)
    for name, y in (("sum", 6.2), ("vsteer", 7.0), ("vdda", 7.8)):
        hline(cell, "Metal3", 2.6 if name == "sum" else DAC_PITCH + 0.8, DAC_PITCH * 31 + 3.5, y, 0.3)
    ends["sum"] = (2.8, 6.2)
    ends["vdda"] = (DAC_PITCH * 31 + 3.4, 7.8)
    box(cell, "ThickGateOx", -0.6, -2.4, x_end + 0.2, 5.9)
    # substrate ties under the row
    ptap = pcell("ptap1", w="0.78u", l="0.78u")
    for k in range(0, 33, 4):
        x = DAC_PITCH * k + 1.5
        place(cell, ptap, x, -1.8)
        via(cell, x + 0.39, -1.41, "Metal1", "Metal2")
        vline(cell, "Metal2", x + 0.39, -1.41, 0.2, 0.26)
    via(cell, -0.3, 0.2, "Metal2", "Metal3")
    ends["vss"] = (-0.3, 0.2)
    # steering reference: vsteer at 0.83 of vddl
    rtop = pcell("rppd", w="0.5u", l="19u", b="0")
    rbottom = pcell("rppd", w="0.5u", l="96u", b="0")
    y_r = 11.0
    x_mid = DAC_PITCH * 17
    place(cell, rbottom, x_mid - 0.8, y_r, 1)
    place(cell, rtop, x_mid + 20.03, y_r, 1)
    via(cell, x_mid, y_r + 0.25, "Metal1", "Metal4")
    box(cell, "Metal1", x_mid - 0.67, y_r + 0.02, x_mid + 0.9, y_r + 0.48)
    via(cell, x_mid, 7.0, "Metal3", "Metal4")
    vline(cell, "Metal4", x_mid, 7.0, y_r + 0.25, 0.3)
    x_vss = x_mid - 97.08
    via(cell, x_vss, y_r + 0.25, "Metal1", "Metal2")
    vline(cell, "Metal2", x_vss, 0.2, y_r + 0.25, 0.3)
    x_vddl = x_mid + 20.31
    via(cell, x_vddl, y_r + 0.25, "Metal1", "Metal3")
    ends["vddl"] = (x_vddl, y_r + 0.25)
    return cell, ends


# ==============================================================================
# Top cell
# ==============================================================================

GAP = 2.0
SHIFT = [(GAP / 2, GAP / 2), (-GAP / 2, GAP / 2), (-GAP / 2, -GAP / 2), (GAP / 2, -GAP / 2)]
RING_NETS = ["nd", "ngt", "gb", "bsw0", "bsw1", "bsw2", "bsw3", "bsw4", "vddl", "vdda", "vss"]
RING_R = {name: STAGE_W + 3.0 + 3.0 * t for t, name in enumerate(RING_NETS)}


def stage_point(k, x, y):
    point = pya.DTrans(k, False, *SHIFT[k]) * pya.DPoint(x, y)
    return point.x, point.y


def label(cell, layer, text, x, y):
    cell.shapes(L[layer]).insert(pya.DText(text, pya.DTrans(x, y)))


out = globals().get("out") or "build/gds/ring_core.gds"
top = ly.create_cell("ring_core")
stage = stage_cell()
for k in range(4):
    top.insert(pya.DCellInstArray(stage.cell_index(), pya.DTrans(k, False, *SHIFT[k])))
    for net in ("p", "n"):
        label(top, "Metal1.text", f"{net}{k}", *stage_point(k, *PORT_XY[net]))

# links: each lane crosses the gap and climbs to its row of pair bases; the
# last link is crossed by landing each lane on the other row
for k in range(4):
    receiver = (k + 1) % 4
    for name in ("fp", "fn"):
        h = slot(LINK[name])
        row = {"fp": 0, "fn": 1}[name]
        if receiver == 0:
            row = 1 - row
        (x1, y1), (x2, y2) = stage_point(k, 0.0, h), stage_point(receiver, h, 0.0)
        box(top, "Metal4", min(x1, x2) - 0.2 * (x1 == x2), min(y1, y2) - 0.2 * (y1 == y2),
            max(x1, x2) + 0.2 * (x1 == x2), max(y1, y2) + 0.2 * (y1 == y2))
        y_pin = slot(row) - 1.14
        (x3, y3) = stage_point(receiver, h, y_pin)
        box(top, "Metal4", min(x2, x3) - 0.2 * (x2 == x3), min(y2, y3) - 0.2 * (y2 == y3),
            max(x2, x3) + 0.2 * (x2 == x3), max(y2, y3) + 0.2 * (y2 == y3))
        via(top, x3, y3, "Metal3", "Metal4")

# rings of the shared lines around the four stages, on Metal4
for name, r in RING_R.items():
    w = 1.0 if name in ("vss", "vdda") else 0.5
    hline(top, "Metal4", -r - w / 2, r + w / 2, r, w)
    hline(top, "Metal4", -r - w / 2, r + w / 2, -r, w)
    vline(top, "Metal4", -r, -r, r, w)
    vline(top, "Metal4", r, -r, r, w)
    for k in range(4):
        x_trunk, w_trunk = TRUNK_X[name]
        x1, y1 = stage_point(k, x_trunk, STAGE_H)
        x2, y2 = {0: (x1, r), 1: (-r, y1), 2: (x1, -r), 3: (r, y1)}[k]
        box(top, "Metal3", min(x1, x2) - w_trunk / 2 * (x1 == x2), min(y1, y2) - w_trunk / 2 * (y1 == y2),
            max(x1, x2) + w_trunk / 2 * (x1 == x2), max(y1, y2) + w_trunk / 2 * (y1 == y2))
        via(top, x2, y2, "Metal3", "Metal4")

# ring ports, on Metal2 at the lower-left corner of each ring
for name in ("nd", "ngt", "gb", "vdda", "vss"):
    r = RING_R[name]
    x, y = -r, -r + 4.0
    via(top, x, y, "Metal2", "Metal4")
    box(top, "Metal2", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    label(top, "Metal2.text", name, x, y)

# bank bias and tail DAC below the rings
r_out = max(RING_R.values()) + 3.0
bias, bias_ends = bias_cell()
dac, dac_ends = dac_cell()
x_dac, y_dac = -DAC_PITCH * 33 / 2 - 20.0, -r_out - 16.0
x_bias, y_bias = x_dac + DAC_PITCH * 33 + 8.0, -r_out - 22.0
place(top, dac, x_dac, y_dac)
place(top, bias, x_bias, y_bias)

for name, (x, y) in bias_ends.items():
    xg, yg = x + x_bias, y + y_bias
    if name in RING_R:
        vline(top, "Metal3", xg, yg, -RING_R[name], 0.3)
        via(top, xg, -RING_R[name], "Metal3", "Metal4")
    elif name.startswith("b"):
        label(top, "Metal2.text", name, xg, yg)
for name in ("vdda", "vss"):
    x, y = dac_ends[name]
    xg, yg = x + x_dac, y + y_dac
    vline(top, "Metal3", xg, yg, -RING_R[name], 0.3 if name == "vdda" else 1.0)
    via(top, xg, -RING_R[name], "Metal3", "Metal4")
for name in ["ibring"] + [f"c{k}" for k in range(1, 32)]:
    x, y = dac_ends[name]
    label(top, "Metal1.text" if name == "ibring" else "Metal2.text", name, x + x_dac, y + y_dac)
x, y = dac_ends["sum"]
via(top, x + x_dac, y + y_dac, "Metal2", "Metal3")
box(top, "Metal2", x + x_dac - 0.3, y + y_dac - 0.3, x + x_dac + 0.3, y + y_dac + 0.3)
label(top, "Metal2.text", "sum", x + x_dac, y + y_dac)

# vddl: the steering divider up to its ring, the bit inverters' rail labelled
xd, yd = dac_ends["vddl"]
xd, yd = xd + x_dac, yd + y_dac
vline(top, "Metal3", xd, yd, -RING_R["vddl"], 0.4)
via(top, xd, -RING_R["vddl"], "Metal3", "Metal4")
xb, yb = bias_ends["vddl"]
label(top, "Metal1.text", "vddl", xb + x_bias, yb + y_bias)

os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
ly.write(out)
print(f"ring_core.py: wrote {out}")
