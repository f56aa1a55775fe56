"""Family generator of the source-coupled up-shifters lsup_scl_1/_2/_4 (A at VDDL -> X at VPWR).

The three cells share everything except the output stage (MOP, MON/MON2), drawn by out_stage()
from the sizes each cell's layout.py passes.

Width 5.52 um for all three: the abutment bench places the cell twice between kit rows that have
a tap at their left end only, and any cell wider than 5.52 um puts a kit pdiff there more than
15 um from an n-tap (LU.3, probed at 5.98 and 6.44 um).

Floor plan (y up):
- VDDL n-well island in the bottom band (x 1.46..3.82, y 0.24..1.08): MIP (pfet_01v8_lvt, 2 x 0.42,
  L 0.35) as VDDL | A | A_N | A | VDDL with an n-tap butted to its right VDDL column; both VDDL
  columns reach the met2 bar through mcon + via1.
- MIN (nfet_01v8_lvt, same columns: VGND | A | A_N | A | VGND) right above, outside the island
  (y 1.42..1.84); the A gates run straight from MIP into MIN, joined by a poly bar in the gap and
  contacted left of the strips, where the A track (li1, x 1.30) starts.
- VPWR n-well from y 2.35 (1.27 above the island) to the template top, across the cell.
  Load/mirror block at the left edge: two pMOS rows with shared gates, row A VPWR | MLP | NP | MMP |
  DP, row B VPWR | MLN | NN | MMN | Y (NP/NN uncontacted); MLP/MLN gates (VGND) contacted below
  row A on a pad whose li1 drops to the bottom rail, MMP/MMN gates (DP) on a pad tied to row A's DP
  column (diode).  MLP/MLN keep W 0.42 / L 1.0.
- Top band (y 4.55..4.97): VGND | MTAIL | TS | MDP | DP | MDP | TS | MDN | Y | MDN | TS and MB1N
  (VGND | Y | Z) at the right end; gates contacted below the band (MTAIL -> VPWR, MDP strap -> A,
  MDN strap -> A_N on a via stack).
- Output stage (x >= 4.16): pMOS row at y 2.53 ending in MB1P under MB1N (shared Y gate), MOP
  fingers to its left; nMOS MON as one tall finger (x 4.16..4.88, clear of the island and the
  right edge), plus a Z0 finger right of MIN in _4.  Z gates join on a poly bar under the pMOS row.
Nets: A and X on li1 (and poly) only (their LEF pins must stay li1); A_N and DP cross the VPWR
rail on met2; Y, Z, TS, DP on met1 above/below the rail; MIN's VGND on a met1 bar.
"""
from template import template as T
from template.devices import LI_EXT, LICON, contact_ys, pin, snap, via_m1_m2, wire
from template.maglayout import Layout, u

DIFF = {"nfet": "ndiff", "nfet_lvt": "ndiff", "pfet": "pdiff", "pfet_lvt": "pdiff"}
CONT = {"ndiff": "ndc", "pdiff": "pdc"}

H = T.CELL_H
ISL = (1.46, 3.82, 0.24, 1.08)          # VDDL island x1, x2, y1, y2 (0.84 tall: nwell.1)
WELL_Y0 = 2.35                           # bottom of the VPWR n-well (island top + 1.27)


def strip(L, x0, items):
    """A diffusion strip: items alternate columns and gates, starting and ending with a column.
    column: dict(sd=0.30, contact=True); gate: dict(kind, l, y0, y1).  Columns span the common y
    range of their neighbour gates; where a neighbour gate is wider, the column follows it, kept
    0.1 from the narrower gate's poly.  Returns (column centres, gate (x1, x2), li1 y spans)."""
    x = x0
    cols, gates = [], []
    for i, it in enumerate(items):
        w = it.get("sd", 0.30) if i % 2 == 0 else it["l"]
        (cols if i % 2 == 0 else gates).append((snap(x), snap(x + w)))
        x += w
    cx, lis = [], []
    for i, (a, b) in enumerate(cols):
        nb = [items[2 * j + 1] for j in (i - 1, i) if 0 <= j < len(gates)]
        diff = DIFF[nb[0]["kind"]]
        lo = max(g["y0"] for g in nb)
        hi = min(g["y1"] for g in nb)
        L.rect(diff, a, lo, b, hi)
        if len(nb) == 2:
            for j, side in ((i - 1, "left"), (i, "right")):
                g = items[2 * j + 1]
                xa, xb = (a, snap(b - 0.1)) if side == "left" else (snap(a + 0.1), b)
                if g["y0"] < lo:
                    L.rect(diff, xa, g["y0"], xb, lo)
                if g["y1"] > hi:
                    L.rect(diff, xa, hi, xb, g["y1"])
        c = snap((a + b) / 2)
        cx.append(c)
        if items[2 * i].get("contact", True):
            ys = items[2 * i].get("cys") or contact_ys(lo, snap(hi - lo))
            for yc in ys:
                L.contact(CONT[diff], c, yc)
            s = (snap(ys[0] - LICON / 2 - LI_EXT), snap(ys[-1] + LICON / 2 + LI_EXT))
            L.rect("li1", snap(c - LICON / 2), s[0], snap(c + LICON / 2), s[1])
            lis.append(s)
        else:
            lis.append(None)
    for (a, b), g in zip(gates, items[1::2]):
        L.rect(g["kind"], a, g["y0"], b, g["y1"])
        L.rect("poly", a, snap(g["y0"] - 0.13), b, g["y0"])
        L.rect("poly", a, g["y1"], b, snap(g["y1"] + 0.13))
    return cx, gates, lis


def C(sd=0.30, contact=True, cys=None):
    return dict(sd=sd, contact=contact, cys=cys)


def G(kind, l, y0, w):
    return dict(kind=kind, l=l, y0=y0, y1=snap(y0 + w))


def pc(L, x, y, vertical=False):
    """Poly contact at (x, y): licon, poly pad 0.33 x 0.27 and li1 pad 0.33 x 0.17 (rotated if
    vertical)."""
    L.contact("pc", x, y)
    a, b = (0.135, 0.165) if vertical else (0.165, 0.135)
    L.rect("poly", snap(x - a), snap(y - b), snap(x + a), snap(y + b))
    a, b = (0.085, 0.165) if vertical else (0.165, 0.085)
    L.rect("li1", snap(x - a), snap(y - b), snap(x + a), snap(y + b))


def li(L, x1, y1, x2, y2):
    """li1 wire (0.17 wide) between two points on a horizontal or vertical line."""
    L.rect("li1", snap(min(x1, x2) - 0.085), snap(min(y1, y2) - 0.085), snap(max(x1, x2) + 0.085),
           snap(max(y1, y2) + 0.085))


def mcon(L, x, y, horizontal=True):
    """mcon with a met1 pad 0.29 x 0.23 (0.06 / 0.03 enclosure)."""
    L.contact("mcon", x, y)
    a, b = (0.145, 0.115) if horizontal else (0.115, 0.145)
    L.rect("met1", snap(x - a), snap(y - b), snap(x + a), snap(y + b))


def m1(L, x1, y1, x2, y2, w=0.23):
    h = w / 2
    L.rect("met1", snap(min(x1, x2) - h), snap(min(y1, y2) - h), snap(max(x1, x2) + h),
           snap(max(y1, y2) + h))


def build_scl(name, width, out):
    """out: output-stage description, see out_stage()."""
    L = Layout(name, width)
    L.rails(with_li=True, middle_li=False)
    L.vddl_pin()
    L.rect("nwell", -T.NWELL_OVERHANG, WELL_Y0, width + T.NWELL_OVERHANG, T.NWELL_Y[1])

    # ---------------- VDDL inverter: MIP (island) and MIN above it ----------------
    xi = snap(ISL[0] + 0.18)                 # 1.64
    lp = 0.35
    yp, wp = 0.42, 0.42                      # MIP pdiff
    yn, wn = 1.42, 0.42                      # MIN ndiff
    cx, gx, lip = strip(L, xi, [C(), G("pfet_lvt", lp, yp, wp), C(), G("pfet_lvt", lp, yp, wp), C()])
    strip(L, xi, [C(), G("nfet_lvt", lp, yn, wn), C(), G("nfet_lvt", lp, yn, wn), C()])
    c_l, c_an, c_r = cx                      # VDDL/VGND | A_N | VDDL/VGND
    for a, b in gx:                          # shared gates: MIP end-cap to MIN end-cap
        L.rect("poly", a, snap(yp + wp), b, yn)
    # A: poly bar in the gap joining both gates, contact left of the strips
    xa, ya = 1.30, 1.13
    L.rect("poly", snap(xa), snap(ya - 0.075), gx[1][1], snap(ya + 0.075))
    pc(L, xa, ya)
    # n-tap butted to the right VDDL column
    xt = (snap(xi + 1.60), snap(xi + 2.00))
    L.rect("ntap", xt[0], yp, xt[1], snap(yp + wp))
    xtc = snap(xt[0] + 0.20)
    ymid = snap(yp + wp / 2)
    L.contact("nsc", xtc, ymid)
    L.rect("li1", snap(c_r - 0.085), snap(ymid - 0.085), snap(xtc + 0.165), snap(ymid + 0.085))
    L.vddl_nwell(ISL[0], ISL[1], ISL[2], ISL[3])
    assert xt[1] + 0.18 <= ISL[1] + 1e-9
    # VDDL: both outer columns up to a via stack on the bar
    for x in (c_l, c_r):
        L.rect("li1", snap(x - 0.085), lip[0][0], snap(x + 0.085), snap(T.VDDL_Y + 0.085))
        L.contact("mcon", x, T.VDDL_Y)
        via_m1_m2(L, x, T.VDDL_Y)
    # A_N: middle column from MIP through MIN up to a via stack (met2 to the top band)
    y_anm = 2.08
    L.rect("li1", snap(c_an - 0.085), lip[1][0], snap(c_an + 0.085), snap(y_anm + 0.085))
    mcon(L, c_an, y_anm, horizontal=False)
    x_anv, y_anv = snap(c_an - 0.04), 2.17
    via_m1_m2(L, x_anv, y_anv)
    # MIN VGND columns: mcon + met1 bar to the left, where the loads' VGND column comes down
    y_g = snap(yn + wn / 2)                  # 1.63
    for x in (c_l, c_r):
        mcon(L, x, y_g, horizontal=False)
    x_vg = 0.70
    m1(L, x_vg, y_g, c_r, y_g, 0.29)
    mcon(L, x_vg, y_g)

    # ---------------- load/mirror block at the left: two pMOS rows with shared gates ------------
    # row A: VPWR | MLP | NP | MMP | DP ; row B: VPWR | MLN | NN | MMN | Y
    ya0, yb0, wu = 2.645, 3.335, 0.42
    bx = 0.135
    items = lambda y0: [C(), G("pfet", 1.0, y0, wu), C(0.25, False), G("pfet", 0.15, y0, wu), C()]  # noqa: E731
    (b_vp, _, b_dp), (g_l, g_m), lia = strip(L, bx, items(ya0))
    _, _, lib = strip(L, bx, items(yb0))
    b_y = b_dp
    for a, b in (g_l, g_m):                  # shared gates through the row gap
        L.rect("poly", a, snap(ya0 + wu), b, yb0)
    # bottom contacts: loads (VGND) on a pad under MLP, mirror (DP) on a pad flush with MMP's left edge
    yb = snap(ya0 - 0.235 - 0.085)           # 2.325
    L.rect("poly", g_l[0], snap(yb - 0.135), g_l[1], snap(ya0 - 0.13))
    pc(L, x_vg, yb)
    x_dp = snap(g_m[0] + 0.165)
    L.rect("poly", g_m[0], yb, g_m[1], snap(ya0 - 0.13))
    pc(L, x_dp, yb)
    li(L, b_dp, yb, b_dp, lia[2][0] + 0.085)           # diode: DP column down to the pad
    li(L, x_dp, yb, b_dp, yb)
    # VGND of the loads: li straight down to the bottom rail (mcon onto the MIN VGND bar on the way)
    li(L, x_vg, 0.0, x_vg, yb)
    # VPWR columns of both rows, down to the middle rail
    li(L, b_vp, T.HALF_H, b_vp, lib[0][1] - 0.085)
    L.rail_contact(0, T.HALF_H)                        # 0.23
    L.rect("li1", 0.0, snap(T.HALF_H - 0.085), snap(b_vp + 0.085), snap(T.HALF_H + 0.085))
    # DP: li down to a via stack under the rail, met2 up to the top band
    y_dpv = 2.10
    li(L, x_dp, yb, x_dp, y_dpv)
    L.contact("mcon", x_dp, y_dpv)
    via_m1_m2(L, x_dp, y_dpv)
    y_dpt = 3.95
    wire(L, "met2", [(x_dp, y_dpv), (x_dp, y_dpt)], 0.2)
    via_m1_m2(L, x_dp, y_dpt)

    # ------ top band: VGND | MTAIL | TS | MDP | DP | MDP | TS | MDN | Y | MDN | TS ... MB1N ------
    yt, wt = 4.55, 0.42
    xt0 = 0.135
    tcx, tg, tli = strip(L, xt0, [
        C(), G("nfet", 0.15, yt, wt), C(0.60), G("nfet_lvt", 0.5, yt, wt), C(),
        G("nfet_lvt", 0.5, yt, wt), C(), G("nfet_lvt", 0.5, yt, wt), C(), G("nfet_lvt", 0.5, yt, wt), C()])
    t_vg, t_ts1, t_dp, t_ts2, t_y, t_ts3 = tcx
    g_mt, g_p1, g_p2, g_n1, g_n2 = tg
    # MB1N at the right end: VGND | MB1N (Y) | Z; its gate runs down into MB1P
    xb1 = out_x()["mb1"]
    (m_vg, m_z), (g_b1,), mli = strip(L, snap(xb1 - 0.285), [C(0.285), G("nfet", 0.15, yt, 0.42), C(0.285)])
    assert g_b1[0] - 0.285 >= tg[-1][1] + 0.30 + 0.27 - 1e-9
    yq = 4.26
    ycap = snap(yt - 0.13)
    # MTAIL gate (VPWR): pad below, li to the block's VPWR column
    x_mt = snap((g_mt[0] + g_mt[1]) / 2)
    L.rect("poly", g_mt[0], yq, g_mt[1], ycap)
    pc(L, x_mt, yq)
    li(L, b_vp, yq, x_mt, yq)
    li(L, b_vp, yq, b_vp, lib[0][1] - 0.085)
    # MDP gates (A): strap below, contact at its left end (on the A track)
    L.rect("poly", snap(xa - 0.165), snap(yq - 0.135), g_p2[1], ycap)
    pc(L, xa, yq)
    # MDN gates (A_N): strap below, contact right of it, via stack to the A_N met2
    x_np = snap(g_n2[1] + 0.165)
    L.rect("poly", g_n1[0], snap(yq - 0.135), x_np, ycap)
    pc(L, x_np, yq)
    L.contact("mcon", x_np, yq)
    via_m1_m2(L, x_np, yq)
    y_an2 = 5.0
    wire(L, "met2", [(x_anv, y_anv), (x_anv, y_an2), (x_np, y_an2), (x_np, yq)], 0.2)
    # VGND columns up to the top rail strip
    for x, s in ((t_vg, tli[0]), (m_vg, mli[0])):
        L.rect("li1", snap(x - 0.085), s[0], snap(x + 0.085), H)
    # TS: met1 bar over the three TS columns
    yts = contact_ys(yt, wt)[0]
    for x in (t_ts1, t_ts2, t_ts3):
        L.contact("mcon", x, yts)
    m1(L, t_ts1 - 0.03, yts, t_ts3 + 0.03, yts)
    # DP: top-band DP column down to an mcon below the band, met1 to the DP met2
    li(L, t_dp, yq, t_dp, tli[2][1] - 0.085)
    mcon(L, t_dp, yq, horizontal=False)
    m1(L, x_dp, y_dpt, t_dp, y_dpt, 0.32)
    m1(L, t_dp, y_dpt, t_dp, yq)
    # Y: band Y column down to an mcon; met1 to row B's Y column and to the MB1N/MB1P gate contact
    li(L, t_y, yq, t_y, tli[4][1] - 0.085)
    mcon(L, t_y, yq, horizontal=False)
    y_yb = 3.46
    L.contact("mcon", b_y, y_yb)
    m1(L, b_y - 0.03, y_yb, t_y, y_yb)
    m1(L, t_y, y_yb, t_y, yq)
    y_yr = 3.80
    g_y = g_b1
    x_yc = snap(g_y[0] - 0.085)
    L.rect("poly", g_y[0], snap(out_x()["yp0"] + 0.42 + 0.13), g_y[1], ycap)
    pc(L, x_yc, yq, vertical=True)
    mcon(L, x_yc, yq, horizontal=False)
    m1(L, t_y, y_yr, x_yc, y_yr)
    m1(L, x_yc, y_yr, x_yc, yq)
    # Z: MB1N's Z column straight down to MB1P's Z column (drawn by out_stage)
    z_top = mli[1][1] - 0.085

    # ---------------- A: inverter contact straight up to the MDP contact ----------------
    li(L, xa, ya, xa, yq)

    # ---------------- output stage ----------------
    xo, y_pin_x, nsdm_x = out_stage(L, out, m_z, z_top)

    # ---------------- implants, bodies, pins ----------------
    ps = (snap(xi - 0.125), snap(yp - 0.125), xt[0], 1.015)      # PSDM over MIP (butted at the tap)
    nsdm = [(0, -0.19, ps[0], 1.015), (ps[2], -0.19, width, 1.015), (ps[0], -0.19, ps[2], ps[1]),
            (0.6, 1.015, 5.05, 2.13), (0, H - 1.015, width, H + 0.19)]
    if nsdm_x:
        nsdm.append(nsdm_x)
    psdm = [ps, (0, 2.2, width, 4.085)]
    fmt = lambda rs: " ".join(f"{u(a)} {u(b)} {u(c)} {u(d)}" for a, b, c, d in rs)  # noqa: E731
    L.props["MASKHINTS_NSDM"] = fmt(nsdm)
    L.props["MASKHINTS_PSDM"] = fmt(psdm)
    for y1, y2 in ((0.30, 0.80), (H - 0.80, H - 0.30)):
        L.port("VNB", "pwell", 0.2, y1, 0.6, y2, 4, "ground", "bidirectional")
    L.port("VPB", "nwell", 0.2, 3.96, 1.0, 4.06, 3, "power", "bidirectional")
    L.rail_contacts()
    pin(L, "A", xa, 3.40, 6, "input")
    pin(L, "X", xo, y_pin_x, 7, "output")
    L.lef_props("CORE")
    return L


def out_x():
    """Fixed x positions of the output column: X column left edge, MB1N/MB1P gate left edge, and
    the pMOS row's bottom."""
    return {"x": 4.16, "mb1": 4.945, "yp0": 2.53}


def out_stage(L, out, z_x, z_top):
    """Output stage in the right part of the cell.

    pMOS row (y 2.53, MOP fingers W = out["wp"], MB1P W 0.42), right-aligned so that MB1P's gate
    sits under MB1N's:   [VPWR | Za | X' | Zb |] [VPWR | Z0 |] X | Z1 | VPWR | MB1P (Y) | Z
    with out["np"] = 1, 2 or 4 MOP fingers (X' columns join X on li1 above the row).
    nMOS: [VGND' | Z0 |] X | Z1 | VGND with out["n1"] = (W, y0) of the Z1 finger and, for _4,
    out["n0"] = (W, y0) of the Z0 finger (VGND' on met1 to MIN's VGND bar).
    The X columns line up (one li1 column up to the pMOS X column); Z1 (and Z0) run straight from
    the nMOS to the pMOS; the pMOS Z gates join on a poly bar under the row, contacted at x 3.35
    and tied on met1 to the Z column that runs from MB1N down through MB1P.
    Returns (X column x, X pin y, extra NSDM rect or None)."""
    ox = out_x()
    xx, yp0, wp = ox["x"], ox["yp0"], out["wp"]
    npf = out["np"]
    P = lambda w: G("pfet", 0.15, yp0, w)   # noqa: E731
    xw = 0.345 if out.get("n0") else 0.285
    right = [C(xw), P(wp), C(0.35), P(0.42), C(0.285)]             # X | Z1 | VPWR | MB1P | Z
    if npf == 1:
        left = []
    elif npf == 2:
        left = [C(0.285), P(wp)]                                        # VPWR | Z0 |
    else:
        left = [C(0.285), P(wp), C(0.30), P(wp), C(0.30), P(wp)]        # VPWR | Za | X' | Zb | VPWR | Z0 |
    x0 = snap(xx + 0.285 - xw - sum(it.get("sd", 0.3) if i % 2 == 0 else it["l"] for i, it in enumerate(left)))
    pcx, pg, pli = strip(L, x0, left + right)
    assert abs(pg[-1][1] - ox["mb1"] - 0.15) < 1e-6, pg
    p_z, p_vp_r = pcx[-1], pcx[-2]
    g_z1 = pg[-2]
    p_x = pcx[-3]
    vps = pcx[0:-3:2]                   # VPWR columns of the left part
    # VPWR columns to the middle rail
    for x, s in zip(list(vps) + [p_vp_r], [pli[i] for i in range(0, len(pcx) - 3, 2)] + [pli[-2]]):
        k = min(range(12), key=lambda k: abs(0.23 + 0.46 * k - x))
        xm = L.rail_contact(k, T.HALF_H)
        li(L, x, T.HALF_H, xm, T.HALF_H)
    # Z: MB1P's Z column up to MB1N's Z column and down to an mcon; met1 to the Z contact at the
    # left end of a poly bar that joins every Z gate of the pMOS row (Z1 included)
    assert abs(p_z - z_x) < 1e-6, (p_z, z_x)
    y_zc = 2.21
    li(L, p_z, y_zc, p_z, z_top)
    mcon(L, p_z, y_zc)
    x_zc = 3.35
    pc(L, x_zc, y_zc)
    mcon(L, x_zc, y_zc)
    m1(L, x_zc, y_zc, p_z, y_zc)
    yb1 = snap(yp0 - 0.13)                          # the gates' end-caps
    L.rect("poly", min(snap(x_zc - 0.165), pg[0][0]), snap(yb1 - 0.15), g_z1[1], yb1)
    # X' columns join X above the row (li1 over the gate end-caps)
    y_xj = 3.80
    for i in range(1, len(pcx) - 3, 2):
        x = pcx[i]
        li(L, x, y_xj, x, pli[i][1] - 0.085)
        li(L, x, y_xj, p_x, y_xj)
        li(L, p_x, y_xj, p_x, pli[-3][1] - 0.085)

    # nMOS: X | Z1 | VGND, one finger (W, y0) = out["n1"] in the column above the bottom band's
    # right part (x 4.16..4.88, clear of the island and of the right edge: bottom-band nMOS near
    # the right edge makes Magic bridge its NSDM to a kit tap's PSDM in the row below, nsdm.1);
    # _4 adds a Z0 finger left of X (out["n0"], right of MIN).
    w1, y1 = out["n1"]
    n0 = out.get("n0")
    N = lambda wy: G("nfet", 0.15, wy[1], wy[0])   # noqa: E731
    def cys(*wys):
        """contacts on a column shared by the fingers wys: 0.06 inside the diffusion, li1 clear of
        the bottom rail strip, 0.34 pitch"""
        lo = max(max(y for _, y in wys) + 0.145, 0.42)
        hi = min(y + w for w, y in wys) - 0.145
        n = int((hi - lo) // 0.34 + 1e-6) + 1
        return [snap(lo + i * 0.34) for i in range(n)]
    n1 = out["n1"]
    items = [C(0.285, cys=cys(n1)), N(n1), C(0.285, cys=cys(n1))]
    if n0:
        items = [C(0.285, cys=cys(n0)), N(n0), C(0.345, cys=cys(n0, n1))] + items[1:]
    xn0 = snap(xx + 0.285 - (0.345 + 0.15 + 0.285 if n0 else 0.285))
    ncx, ng, nli = strip(L, xn0, items)
    k = 1 if n0 else 0
    n_x, n_vg = ncx[k], ncx[k + 1]
    g1 = ng[k]
    assert abs(g1[0] - g_z1[0]) < 1e-6
    top1 = snap(y1 + w1)
    assert top1 <= 2.0 + 1e-9 and n_vg + 0.1425 + 0.125 <= 5.52 - 0.5
    # VGND down to the bottom rail strip
    li(L, n_vg, 0.0, n_vg, nli[k + 1][1] - 0.085)
    # Z1 straight up to the pMOS row
    L.rect("poly", g1[0], snap(top1 + 0.13), g1[1], snap(yp0 - 0.13))
    nsdm_x = None
    if n0:
        # X column below Z0's end-cap: 0.075 clear of it, with its own contacts under the X track
        xl = snap(ng[0][1] + 0.075)
        L.rect("ndiff", xl, y1, snap(xx + 0.285), n0[1])
        ys = cys((snap(n0[1] - 0.13 - y1), y1))
        for yc in ys:
            L.contact("ndc", snap(xx + 0.1425), yc)
        li(L, snap(xx + 0.1425), snap(ys[0] - 0.08), snap(xx + 0.1425), snap(n0[1] + 0.2))
        yv = contact_ys(n0[1], n0[0])[0]
        mcon(L, ncx[0], yv)
        m1(L, 3.0, 1.63, ncx[0], 1.63, 0.29)
        # Z0 straight up to the pMOS row
        g0 = ng[0]
        L.rect("poly", g0[0], snap(n0[1] + n0[0] + 0.13), g0[1], snap(yp0 - 0.13))
    if top1 + 0.125 > 1.015 + 1e-9:
        nsdm_x = (4.0, 1.015, snap(ncx[-1] + 0.1425 + 0.125), snap(max(top1 + 0.125, 1.015)))
    # X: one li1 column from the bottom strip to the pMOS row
    li(L, n_x, nli[k][0] + 0.085, n_x, pli[-3][1] - 0.085)
    return n_x, 3.40, nsdm_x
