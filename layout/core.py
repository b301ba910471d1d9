# core layout: the converter and the integrator (circuit/core.sp: fvc + integrator with opamp and C2) drawn
# from the kit's PCells (library SG13_dev) on a hand-chosen grid. Writes build/layout/core.gds.
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py
#
# Floorplan, top to bottom: the MIM band (C1 and C2 in one common-centroid array with a dummy ring; beside it
# the gate-line filter caps CF1 and CF0 and the regulated cascode's Cg1); band 1, left to right (the buffer of
# vref for the T-switch's middle with its hold cap CB over it, the switches under the array's exits, fvc PMOS
# beside them, fvc NMOS); the channel (one Metal4 track a net, ports at its left end, where they are
# labelled); band 2 (op-amp NMOS, input pair, op-amp PMOS, Miller cap, the rppd bank, and the gate-line
# filters' power-up bypass with its timer cap CT over it). Every MOS terminal goes on poly or Metal1 to a Metal2
# track above or below its row; Metal3 columns join a net's tracks and run to its channel track (the bypass's
# pcf and pyf instead join the resistors' ends over the bank). Groups sit in guard rings (substrate ties to
# vss, NWell ties to vdd; the input pair's NWell to tail). MIM caps may lie over a group: they use Metal5 and
# TopMetal1 only, and no group goes above Metal3.
import os
import pya

G = 0.005                                   # drawing grid, um
ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = 'sg13g2'
top = ly.create_cell('core')
LAY = {'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'Metal1': (8, 0), 'pSD': (14, 0), 'Via1': (19, 0),
       'Metal2': (10, 0), 'Via2': (29, 0), 'Metal3': (30, 0), 'NWell': (31, 0), 'Via3': (49, 0),
       'Metal4': (50, 0), 'Via4': (66, 0), 'Metal5': (67, 0), 'TopVia1': (125, 0), 'TopMetal1': (126, 0)}
LI = {k: ly.layer(*v) for k, v in LAY.items()}
MET = ['Metal1', 'Metal2', 'Metal3', 'Metal4', 'Metal5']
VIA = ['Via1', 'Via2', 'Via3', 'Via4']
WIRES = []                                  # (metal, box, net): checked for shorts before writing


def g(v):
    return int(round(v / G)) * 5


def rect(layer, x1, y1, x2, y2, net=None):
    b = pya.Box(g(min(x1, x2)), g(min(y1, y2)), g(max(x1, x2)), g(max(y1, y2)))
    top.shapes(LI[layer]).insert(b)
    if net:
        WIRES.append((layer, b, net))


def pcell(name, x, y, **p):
    c = ly.create_cell(name, 'SG13_dev', {k: str(v) for k, v in p.items()})
    top.insert(pya.CellInstArray(c.cell_index(), pya.Trans(g(x), g(y))))
    return c


def stack(x, y, lo, hi, net=None):
    """vias from metal lo up to metal hi at (x, y), each metal with a 0.3 x 0.5 pad"""
    for m in range(lo, hi):
        rect(VIA[m - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for m in range(lo, hi + 1):
        rect(MET[m - 1], x - 0.15, y - 0.25, x + 0.15, y + 0.25, net)


def hw(m, x1, x2, y, net, w=0.3):
    rect(MET[m - 1], x1, y - w / 2, x2, y + w / 2, net)


def vw(m, x, y1, y2, net, w=0.3):
    rect(MET[m - 1], x - w / 2, y1, x + w / 2, y2, net)


def label(layer, text, x, y):
    top.shapes(ly.layer(LAY[layer][0], 25)).insert(pya.Text(text, g(x), g(y)))


def contacts(x1, y1, x2, y2):
    """a row of contacts (0.16, pitch 0.36) along the long side of a box"""
    horiz = x2 - x1 >= y2 - y1
    n = max(1, int(((x2 - x1) if horiz else (y2 - y1)) / 0.36))
    cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
    for i in range(n):
        d = (i - (n - 1) / 2) * 0.36
        px, py = (cx + d, cy) if horiz else (cx, cy + d)
        rect('Cont', px - 0.08, py - 0.08, px + 0.08, py + 0.08)


def ring(kind, x1, y1, x2, y2, net, wr=0.5):
    """guard ring of Activ, contacts and Metal1, outer edge on the box: 'p' ties the substrate, 'n' an NWell
    drawn over the whole box"""
    sides = [(x1, y1, x2, y1 + wr), (x1, y2 - wr, x2, y2), (x1, y1, x1 + wr, y2), (x2 - wr, y1, x2, y2)]
    for s in sides:
        rect('Activ', *s)
        rect('Metal1', *s, net=net)
        if kind == 'p':
            rect('pSD', s[0] - 0.03, s[1] - 0.03, s[2] + 0.03, s[3] + 0.03)
    for s in sides[:2]:
        contacts(s[0] + 0.6, s[1], s[2] - 0.6, s[3])
    for s in sides[2:]:
        contacts(s[0], s[1] + 0.6, s[2], s[3] - 0.6)
    if kind == 'n':
        rect('NWell', x1 - 0.3, y1 - 0.3, x2 + 0.3, y2 + 0.3)
    return {'x1': x1 + wr / 2, 'x2': x2 - wr / 2, 'y1': y1 + wr / 2, 'y2': y2 - wr / 2}


class Row:
    """MOS PCells side by side with their Activ bottoms at y; every terminal reaches a level above ('t') or
    below ('b') the row, where one Metal2 track joins the terminals of one net (several nets may share a level
    in separate spans)."""

    def __init__(self, y, wf):
        self.y, self.wf, self.pads, self.ext = y, wf, {}, {}

    def lv(self, side, k):
        return self.y + self.wf + 0.55 + 0.6 * k if side == 't' else self.y - 0.55 - 0.6 * k

    def mos(self, kind, x, l, gates, strips, wf=None):
        """gates: (net, side, level) for each finger; strips: the same for each source/drain, left to right"""
        wf = wf or self.wf
        assert len(strips) == len(gates) + 1
        pcell(kind, x, self.y, w='%gu' % round(wf * len(gates), 4), l='%gu' % l, ng=len(gates))
        pitch = l + 0.38
        for j, (net, side, k) in enumerate(gates):
            cx, yl = x + 0.34 + j * pitch + l / 2, self.lv(side, k)
            ye = self.y + wf + 0.18 if side == 't' else self.y - 0.18
            pw = min(l, 0.3)
            rect('GatPoly', cx - pw / 2, ye, cx + pw / 2, yl)
            rect('GatPoly', cx - 0.15, yl - 0.15, cx + 0.15, yl + 0.15)
            rect('Cont', cx - 0.08, yl - 0.08, cx + 0.08, yl + 0.08)
            rect('Metal1', cx - 0.105, yl - 0.225, cx + 0.105, yl + 0.225)
            rect('Via1', cx - 0.095, yl - 0.095, cx + 0.095, yl + 0.095)
            self.pads.setdefault((side, k, net), []).append(cx)
        for i, (net, side, k) in enumerate(strips):
            cx, yl = x + 0.15 + i * pitch, self.lv(side, k)
            rect('Metal1', cx - 0.08, self.y + wf if side == 't' else self.y, cx + 0.08, yl)
            rect('Metal1', cx - 0.105, yl - 0.145, cx + 0.105, yl + 0.145)
            rect('Via1', cx - 0.095, yl - 0.095, cx + 0.095, yl + 0.095)
            self.pads.setdefault((side, k, net), []).append(cx)

    def reach(self, net, *xs):
        """the net's tracks in this row also reach these x (a column, a ring side)"""
        for key in self.pads:
            if key[2] == net:
                self.ext.setdefault(key, []).extend(xs)

    def y_of(self, net):
        return [self.lv(k[0], k[1]) for k in self.pads if k[2] == net]

    def draw(self):
        for key, xs in self.pads.items():
            xs = xs + self.ext.get(key, [])
            a, b = min(xs) - 0.25, max(xs) + 0.25
            hw(2, a, b, self.lv(key[0], key[1]), key[2])


def col(net, x, ys, lo=None):
    """Metal3 column at x over the span of ys, with a via to each Metal2 track (y) or ('m1', y) ring or
    ('m4', y) channel track on it"""
    pts = [p if isinstance(p, tuple) else ('m2', p) for p in ys]
    y1, y2 = min(p[1] for p in pts), max(p[1] for p in pts)
    vw(3, x, y1 - 0.25, y2 + 0.25, net)
    for kind, y in pts:
        if kind == 'm2':
            rect('Via2', x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        elif kind == 'm1':
            stack(x, y, 1, 3, net)
        elif kind == 'm3':
            pass
        elif kind == 'm4':
            rect('Via3', x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            CH_X.setdefault(net, []).append(x)


CH_X = {}          # net -> x of the columns on its channel track


# ---------------------------------------------------------------------------------------------------------
# The channel: one Metal4 track a net between band 2 (below) and band 1 (above). Ports first: they end at the
# block's left edge, where they are labelled.
PORTS = ['vss', 'vdd', 'iref', 'vref', 'phc', 'phcb', 'pht', 'phtb', 'phr', 'vctl', 'ib_vco', 'ib_pg']
INNER = ['sum', 'cn', 'py', 'pyf', 'pc', 'pcf', 'pq', 'ib_oa', 'vbp', 'vcp', 'gn', 'o1', 'rz', 'tail', 'f1', 'f2', 'g1',
         'x', 'vrb']
Y_CH = 48.0                                  # vss; vdd above it, then the 0.3 um tracks at 0.7 um
CH_Y = {'vss': Y_CH, 'vdd': Y_CH + 1.6}
CH_Y.update({n: Y_CH + 3.0 + 0.7 * i for i, n in enumerate(PORTS[2:] + INNER)})


def down(net):          # a column's end on its channel track: down from band 1, up from band 2
    return ('m4', CH_Y[net])


up = down


# ---------------------------------------------------------------------------------------------------------
def draw_rows(rows, cx, rail, rg):
    """Wires each row's nets to their column tracks cx and its rail to both sides of the guard ring rg, draws
    the rows, and ties the rail to the ring's sides."""
    for r in rows:
        for n, x in cx.items():
            r.reach(n, x)
        r.reach(rail, rg['x1'], rg['x2'])
        r.draw()
        for y in r.y_of(rail):
            stack(rg['x1'], y, 1, 2, rail)
            stack(rg['x2'], y, 1, 2, rail)


def ys(rows, net):
    """Every y at which the rows reach net."""
    return sum((r.y_of(net) for r in rows), [])


# fvc's device sizes (circuit/fvc.sp), one constant each (W, L in um); the groups below draw from them
MN_W, MN_L = 8.0, 32.0        # MN0, MN1, MNr, MN2: two fingers of MN_W / 2 each
MNC_W, MNC_L = 4.0, 16.0      # the cascode MN1c: one finger
MSI_W, MSI_L = 1.0, 1.0       # start-up: senses nd
MSU_W, MSU_L = 1.0, 0.5       # start-up: lifts g1
MP_W, MP_L = 16.0, 8.0        # MP0, MP1, MP5: a finger pair of MP_W / 4 in each mirror row
MPS_W, MPS_L = 8.0, 4.0       # MPB, MP2, MP3, MP4: likewise
MPC_W, MPC_L = 4.0, 2.0       # every cascode: two fingers
MPSU_W, MPSU_L = 0.3, 4.0     # start-up pull-up on x
MP6_W, MP6_L = 4.0, 4.0       # vrb buffer: tail, two fingers
MPI_W, MPI_L = 2.0, 1.0       # vrb buffer: input pair MPBa, MPBb, two fingers each
MNB_W, MNB_L = 1.0, 4.0       # vrb buffer: mirror MNBa, MNBb, one finger each
MPT_W, MPT_L = 0.3, 4.0       # filter bypass: the timer's current source MPT, a copy of MP0's (gate on pyf)
MTI_W, MTI_L = 0.3, 1.0       # filter bypass: the timer's first inverter MTn1, MTp1 (long: little crowbar current)
MTS_W, MTS_L = 0.3, 2.0       # filter bypass: the second inverter MTn2, MTp2 (long: slow edges at the gates' release)
MBY_W, MBY_L = 1.0, 1.0       # filter bypass: the transmission gates MB0n/MB0p (across RF0), MB1n/MB1p (across RF1)
CF0W, CF1W, CG1W, CBW, CTW = 36.5, 25.8, 36.5, 14.0, 15.0     # cap_cmim sides: CF0, CF1, Cg1, CB, CT


def span(l, ng):
    """width of a MOS PCell's diffusion: ng fingers of length l"""
    return 0.3 + ng * (l + 0.38)


def fvc_nmos(x0, y0):
    """Rows 1 and 2: MN0 (A) and MN1 (B), one finger each in each row, as a cross-coupled quad about their
    shared source, iref | A | vss | B | nd over nd | B | vss | A | iref: common centroid, each device with one
    finger of each orientation, one at the row's outer end and one beside MNr. MNr (one finger in each row, at
    the same L and orientation) beside the quad on its left. Row 3: the cascode MN1c and the start-up pair
    MSI, MSU on the left; MN2, MN0's twin, as two fingers about its drain right over the quad (the same x
    centroid, L and orientation). The columns stand at fixed lanes over row 3, where the channel and Cg1's g1
    take them. Returns the ring, and the x and top of g1's column (which Cg1 joins)."""
    wf = max(MN_W / 2, MNC_W)
    wq, wr = span(MN_L, 2), span(MN_L, 1)
    ya = y0 + 2.2
    yb = ya + wf + 3.2
    yc = yb + wf + 4.4
    r1, r2, r3 = Row(ya, wf), Row(yb, wf), Row(yc, wf)
    quad1 = [('iref', 't', 0), ('vss', 'b', 0), ('nd', 't', 1)]
    quad2 = quad1[::-1]
    for r, q, rr in ((r1, quad1, [('g1', 'b', 1), ('vss', 'b', 0)]), (r2, quad2, [('vss', 'b', 0), ('g1', 'b', 1)])):
        r.mos('nmos', x0 + 2.0, MN_L, [('nd', 't', 1)], rr, wf=MN_W / 2)
        r.mos('nmos', x0 + 2.8 + wr, MN_L, [('iref', 't', 0)] * 2, q, wf=MN_W / 2)
    # row 3: four nets a side, each on a level of its own
    x = x0 + 2.0
    r3.mos('nmos', x, MNC_L, [('g1', 't', 1)], [('py', 'b', 2), ('nd', 'b', 3)], wf=MNC_W)
    x += span(MNC_L, 1) + 0.8
    r3.mos('nmos', x, MSI_L, [('nd', 'b', 3)], [('vss', 'b', 0), ('x', 't', 2)], wf=MSI_W)
    x += span(MSI_L, 1) + 0.8
    r3.mos('nmos', x, MSU_L, [('x', 't', 2)], [('g1', 't', 1), ('vdd', 't', 3)], wf=MSU_W)
    # MN2 right over the quad: its two fingers (one of each orientation) have the quad's x centroid
    r3.mos('nmos', x0 + 2.8 + wr, MN_L, [('iref', 't', 0)] * 2, [('vss', 'b', 0), ('pc', 'b', 1), ('vss', 'b', 0)],
           wf=MN_W / 2)
    rows = [r1, r2, r3]
    xr = x0 + 2.8 + wq + wr
    rg = ring('p', x0, y0, xr + 2.0, yc + wf + 3.6, 'vss')
    lanes = ['iref', 'nd', 'g1', 'py', 'pc', 'x', 'vdd']
    cx = {n: x0 + 43.6 + 0.6 * i for i, n in enumerate(lanes)}      # clear of band 2's lanes; g1's under Cg1
    draw_rows(rows, cx, 'vss', rg)
    col('nd', cx['nd'], ys(rows, 'nd'))
    for n in ('iref', 'g1', 'py', 'pc', 'x', 'vdd'):
        col(n, cx[n], ys(rows, n) + [down(n)])
    col('vss', x0 + 3.0, [('m1', rg['y1']), down('vss')])
    return rg, cx['g1'], max(ys(rows, 'g1'))


def fvc_pmos(x0, y0):
    """The PMOS mirror in two rows, each device a finger pair of its own diffusion in both rows, in mirrored
    order (common centroid): MP0, MP1 and MP5 (16u/8u) in the middle, MP0 at the centre and MP1 beside it on
    opposite sides in the two rows, MPB and MP2..MP4 (8u/4u) outside them. The cascodes (4u/2u, two fingers
    each) below, each under the column of its mirror device's drain, and the start-up device MPSU beside them.
    All in one NWell tied to vdd. Returns the ring."""
    order = ['pb2', 'pb3', 'pb5', 'pa', 'pb1', 'pq', 'pb4']
    gate = {'pa': 'py', 'pq': 'pq'}
    size = {d: (MP_W, MP_L) if d in ('pa', 'pb1', 'pb5') else (MPS_W, MPS_L) for d in order}
    dlev = {'pa': 1, 'pb1': 2, 'pb2': 3, 'pb3': 4, 'pb4': 5, 'pb5': 6}
    glev = {'pyf': 0, 'py': 1, 'pq': 2}
    wf = max(MP_W, MPS_W) / 4
    rows = []
    for i, seq in enumerate((order, order[::-1])):
        r = Row(y0 + 10.2 + (wf + 6.8) * i, wf)
        x = x0 + 2.0
        for d in seq:
            w, l = size[d]
            gn = gate.get(d, 'pyf')
            dr = (d, 't', 2) if d == 'pq' else (d, 'b', dlev[d])
            r.mos('pmos', x, l, [(gn, 't', glev[gn])] * 2, [('vdd', 'b', 0), dr, ('vdd', 'b', 0)], wf=w / 4)
            x += span(l, 2) + 0.8
        rows.append(r)
    xr = x - 0.8
    # MPSU (gate pq, drain x), the start-up pull-up: a row of its own at the cascodes' height, right of the
    # columns pyf and pq, drawn after the others: its gate track reaches the pq column, its drain track the x
    # column, its source track the ring's right side only (the cascodes' sources share its level)
    rs = Row(y0 + 2.0, MPSU_W)
    rs.mos('pmos', x0 + 48.0, MPSU_L, [('pq', 't', 0)], [('vdd', 'b', 0), ('x', 't', 1)])
    rs.reach('x', x0 + 54.0)
    rk = Row(y0 + 2.0, MPC_W / 2)
    cas = [('pa', 'py'), ('pb1', 'cn'), ('pb2', 'ib_vco'), ('pb3', 'ib_pg'), ('pb4', 'ib_oa'), ('pb5', 'g1')]
    for i, (s, d) in enumerate(cas):
        x = x0 + 2.0 + 7.0 * i
        rk.mos('pmos', x, MPC_L, [('pcf', 't', 0)] * 2, [(s, 'b', 0), (d, 't', 1), (s, 'b', 0)])
        rk.reach(d, x + 3.8)
        for r in rows:
            r.reach(s, x + 1.2)
    rows.append(rk)
    cx = {'py': x0 + 5.8, 'pyf': x0 + 44.0, 'pq': x0 + 44.6, 'pcf': x0 + 15.0}
    rg = ring('n', x0, y0, xr + 2.0, rows[1].y + wf + 2.7, 'vdd')
    draw_rows(rows, cx, 'vdd', rg)
    rs.reach('pq', cx['pq'])
    rs.reach('vdd', rg['x2'])
    rs.draw()
    for y in rs.y_of('vdd'):
        stack(rg['x2'], y, 1, 2, 'vdd')
    for i, (s, d) in enumerate(cas):
        x = x0 + 2.0 + 7.0 * i
        col(s, x + 1.2, ys(rows, s))
        if d != 'py':
            col(d, x + 3.8, rk.y_of(d) + [down(d)])
    col('py', cx['py'], ys(rows, 'py') + [down('py')])
    col('pq', cx['pq'], ys(rows, 'pq') + rs.y_of('pq') + [down('pq')])
    col('x', x0 + 54.0, rs.y_of('x') + [down('x')])
    col('vdd', x0 + 59.0, [('m1', rg['y1']), down('vdd')])
    for n in ('pyf', 'pcf'):
        col(n, cx[n], ys(rows, n) + [down(n)])
    return rg


def vrb_buffer(x0, y0):
    """The unity-gain buffer of vref that holds the T-switch's middle (vrb): the mirror MNBa (A, diode on dba)
    and MNBb (B, out on vrb) as one diffusion, dba | A | vss | B | vrb, in a ring of its own; above it, in an
    NWell on vdd, the tail MP6 (a finger pair) and the input pair MPBa (A, on vref) and MPBb (B, on vrb) as
    one diffusion A B B A about their source pt6. Its hold cap CB lies over both rings, bottom plate on vss."""
    rm = Row(y0 + 2.0, MNB_W)
    rm.mos('nmos', x0 + 2.0, MNB_L, [('dba', 't', 0)] * 2, [('dba', 't', 0), ('vss', 'b', 0), ('vrb', 't', 1)])
    yn = y0 + 2.0 + MNB_W + 2.2                               # the NMOS ring's top, then 1 um to the NWell's ring
    wf = max(MP6_W, MPI_W) / 2
    yp = yn + 1.0 + 0.5 + 2.2
    rp = Row(yp, wf)
    rp.mos('pmos', x0 + 2.0, MP6_L, [('pyf', 't', 0)] * 2, [('vdd', 'b', 0), ('pt6', 'b', 1), ('vdd', 'b', 0)],
           wf=MP6_W / 2)
    xa = x0 + 2.8 + span(MP6_L, 2)
    rp.mos('pmos', xa, MPI_L, [('vref', 't', 1), ('vrb', 't', 2), ('vrb', 't', 2), ('vref', 't', 1)],
           [('dba', 'b', 2), ('pt6', 'b', 1), ('vrb', 't', 2), ('pt6', 'b', 1), ('dba', 'b', 2)], wf=MPI_W / 2)
    xr = max(xa + span(MPI_L, 4), x0 + 2.0 + span(MNB_L, 2))
    cx = {'vrb': xr + 1.0, 'dba': xr + 1.6, 'vref': xr + 2.2, 'pyf': xr + 2.8}
    x2 = xr + 4.0
    rg = ring('p', x0, y0, x2, yn, 'vss')
    rn = ring('n', x0, yn + 1.0, x2, yp + wf + 2.75, 'vdd')
    draw_rows([rm], cx, 'vss', rg)
    draw_rows([rp], cx, 'vdd', rn)
    # CB over both rings: its top plate leaves down the vrb column, its bottom plate ties to the vss column
    b, t = unit(cx['vrb'] + 1.5 - CBW / 2, y0 + 4.0 + CBW / 2 + 0.6, CBW)
    rect('TopMetal1', cx['vrb'] - 0.9, b[1] - 2.5, cx['vrb'] + 0.9, t[1] + 1.0, 'vrb')
    tm1_down(cx['vrb'], b[1] - 2.5, 'vrb', 3)
    xv = b[0] + 1.0
    stack(xv, b[1] + 0.3, 3, 5, 'vss')
    col('vss', xv, [('m3', b[1] + 0.3), ('m1', rg['y2']), ('m1', rg['y1']), down('vss')])
    col('vrb', cx['vrb'], [('m3', b[1] - 2.5)] + rm.y_of('vrb') + rp.y_of('vrb') + [down('vrb')])
    col('dba', cx['dba'], rm.y_of('dba') + rp.y_of('dba'))
    for n in ('vref', 'pyf'):
        col(n, cx[n], rp.y_of(n) + [down(n)])
    col('vdd', xv + 0.6, [('m1', rn['y1']), down('vdd')])


def switches(x0, y0, xsum, xc1):
    """S1's NMOS half (0.6u) on a diffusion of its own; S1b beside it; S2 as one diffusion of three 1u fingers,
    c1 | s2m | sum | s2m (S2a on C1's side, S2b the two on sum's side); the dummy on C1 and S2m (the T-switch's
    middle to vrb, the buffer's output) each in a diffusion of its own; S1's PMOS half in its own NWell above.
    cn's column stands outermost, beside vrb's (a quiet line, as vref's was), not beside phc's: 3.1 fF of phc
    beside cn put a kick of phc's edge, which grows with the supply, into C1 (+0.10% of the charge from 1.08 to
    1.32 V; 0.58 fF and -0.02% apart)."""
    r = Row(y0 + 4.5, 1.0)
    r.mos('nmos', x0 + 2.0, 0.13, [('phc', 't', 0)], [('cn', 'b', 0), ('c1', 'b', 1)], wf=0.6)
    r.mos('nmos', x0 + 4.0, 0.13, [('phcb', 't', 2)], [('cn', 'b', 0), ('vss', 'b', 2)], wf=0.5)
    r.mos('nmos', x0 + 6.0, 0.25, [('pht', 't', 4)] * 3,
          [('c1', 'b', 1), ('s2m', 'b', 4), ('sum', 'b', 3), ('s2m', 'b', 4)])
    r.mos('nmos', x0 + 9.0, 0.3, [('phtb', 't', 3)], [('c1', 'b', 1), ('c1', 'b', 1)], wf=0.95)
    r.mos('nmos', x0 + 10.6, 0.13, [('phtb', 't', 3)], [('s2m', 'b', 4), ('vrb', 'b', 5)], wf=0.3)
    r.mos('nmos', x0 + 12.0, 0.13, [('phr', 't', 1)], [('c1', 'b', 1), ('vss', 'b', 2)], wf=0.3)
    rp = Row(y0 + 12.6, 2.0)
    rp.mos('pmos', x0 + 3.0, 0.13, [('phcb', 'b', 0)], [('cn', 't', 0), ('c1', 't', 1)])
    rg = ring('p', xsum - 3.3, y0, xc1 + 3.8, y0 + 9.6, 'vss')
    rn = ring('n', x0 + 0.5, y0 + 10.6, x0 + 8.0, y0 + 17.6, 'vdd')
    cx = {'c1': xc1, 'sum': xsum, 'cn': xc1 - 6.8, 'vrb': xc1 - 6.2, 'phc': xc1 - 5.6, 'phcb': xc1 - 5.0,
          'pht': xc1 - 4.4, 'phtb': xc1 - 3.8, 'phr': xc1 - 3.2}
    for n, x in cx.items():
        r.reach(n, x)
        rp.reach(n, x)
    r.reach('vss', rg['x1'])
    r.draw()
    rp.draw()
    for y in r.y_of('vss'):
        stack(rg['x1'], y, 1, 2, 'vss')
    for n in ('c1', 'cn', 'sum', 'phcb'):
        col(n, cx[n], r.y_of(n) + rp.y_of(n) + ([] if n == 'c1' else [down(n)]))
    for n in ('phc', 'pht', 'phtb', 'phr', 'vrb'):
        col(n, cx[n], r.y_of(n) + [down(n)])
    col('vss', xc1 - 2.6, [('m1', rg['y1']), down('vss')])
    col('vdd', x0 + 7.0, [('m1', rn['y1']), down('vdd')])
    return rg


# ---------------------------------------------------------------------------------------------------------
P = 23.4                 # array pitch: 18.2 um unit, 0.6 um Metal5 margins, 4 um gaps
C1W = 17.785             # C1's unit side (see circuit/fvc.sp)


def tm1_down(x, y, net, m=4):
    """a TopMetal1 pad at (x, y) taken down to Metal m (TopVia1 onto a Metal5 island, Via4 ...)"""
    rect('TopMetal1', x - 0.9, y - 0.9, x + 0.9, y + 0.9, net)
    rect('TopVia1', x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    rect('Metal5', x - 0.5, y - 0.5, x + 0.5, y + 0.5, net)
    if m < 5:
        stack(x, y, m, 5, net)


def unit(cx, cy, w):
    """one cap_cmim of side w centred at (cx, cy): its Metal5 (bottom plate) and TopMetal1 (top plate) boxes"""
    c = pcell('cmim', cx - w / 2, cy - w / 2, w='%gu' % w, l='%gu' % w)
    t = c.bbox_per_layer(LI['TopMetal1'])
    off = lambda v: v * 0.001
    tm = (cx - w / 2 + off(t.left), cy - w / 2 + off(t.bottom), cx - w / 2 + off(t.right), cy - w / 2 + off(t.top))
    return (cx - w / 2 - 0.6, cy - w / 2 - 0.6, cx + w / 2 + 0.6, cy + w / 2 + 0.6), tm


def cap_array(xa, ya):
    """C1 = A (2 units, centre of the inner 4 x 3), C2 = B (10 units around them), a ring of 18 dummies (both
    plates on vss). Top plates: B joined into a ring by TopMetal1 straps (sum), A joined (c1); bottom plates
    likewise on Metal5 (vctl; A and dummies vss). Everything leaves at the bottom edge: sum on TopMetal1 down
    the gap between columns 1 and 2, vctl on Metal4 beside it, c1 on Metal4 down the gap between columns 2
    and 3; A's bottom plates go up that gap to the dummy ring, which drops to vss between columns 0 and 1."""
    m5, tm, kind = {}, {}, {}
    for i in range(6):
        for j in range(5):
            inner = 1 <= i <= 4 and 1 <= j <= 3
            kind[i, j] = ('A' if j == 2 and i in (2, 3) else 'B') if inner else 'D'
            m5[i, j], tm[i, j] = unit(xa + (i + 0.5) * P, ya + (j + 0.5) * P, C1W if kind[i, j] == 'A' else 18.2)
    net = {'A': ('c1', 'vss'), 'B': ('sum', 'vctl'), 'D': (None, 'vss')}

    def strap(a, b):
        (i, j), (k, l) = a, b
        tnet, bnet = net[kind[a]]
        if i == k:      # vertical neighbours
            x = xa + (i + 0.5) * P
            rect('Metal5', x - 1.0, m5[a][3], x + 1.0, m5[b][1], bnet)
            if tnet:
                rect('TopMetal1', x - 2.0, tm[a][3], x + 2.0, tm[b][1], tnet)
        else:
            y = ya + (j + 0.5) * P
            rect('Metal5', m5[a][2], y - 1.0, m5[b][0], y + 1.0, bnet)
            if tnet:
                rect('TopMetal1', tm[a][2], y - 2.0, tm[b][0], y + 2.0, tnet)

    for i in range(1, 4):
        strap((i, 1), (i + 1, 1))
        strap((i, 3), (i + 1, 3))
    for i in (1, 4):
        strap((i, 1), (i, 2))
        strap((i, 2), (i, 3))
    strap((2, 2), (3, 2))
    for i in range(5):
        strap((i, 0), (i + 1, 0))
        strap((i, 4), (i + 1, 4))
    for j in range(4):
        strap((0, j), (0, j + 1))
        strap((5, j), (5, j + 1))
    # dummies: top plate tied to bottom plate on a tab outside the array
    for (i, j), k in kind.items():
        if k != 'D':
            continue
        b, t = m5[i, j], tm[i, j]
        cx, cy = (b[0] + b[2]) / 2, (b[1] + b[3]) / 2
        if j in (0, 4):
            s = -1 if j == 0 else 1
            e = b[1] if j == 0 else b[3]
            rect('Metal5', cx - 1.0, e, cx + 1.0, e + 2.2 * s, 'vss')
            vy = e + 1.2 * s
            rect('TopVia1', cx - 0.21, vy - 0.21, cx + 0.21, vy + 0.21)
            rect('TopMetal1', cx - 0.9, vy + 0.63 * s, cx + 0.9, t[1] if j == 0 else t[3], 'vss')
        else:
            s = -1 if i == 0 else 1
            e = b[0] if i == 0 else b[2]
            rect('Metal5', e, cy - 1.0, e + 2.2 * s, cy + 1.0, 'vss')
            vx = e + 1.2 * s
            rect('TopVia1', vx - 0.21, cy - 0.21, vx + 0.21, cy + 0.21)
            rect('TopMetal1', vx + 0.63 * s, cy - 0.9, t[0] if i == 0 else t[2], cy + 0.9, 'vss')
    # exits
    xs, xc = xa + 2 * P, xa + 3 * P
    rect('TopMetal1', xc - 0.9, ya + 2 * P, xc + 0.9, ya + 2.5 * P, 'c1')        # A strap down to the corner
    tm1_down(xc, ya + 2 * P, 'c1')
    vw(4, xc, ya - 1.0, ya + 2 * P, 'c1')
    # A's bottom plates join the dummy ring above them, and the ring drops to the channel's vss track at the
    # gap between columns 0 and 1, away from c1's exit (a vss line beside it added wiring capacitance on C1's
    # node that the kit's MIM corners do not scale)
    stack(xc + 1.2, ya + 2.5 * P + 0.5, 4, 5, 'vss')                            # A bottom plates
    stack(xc + 1.2, ya + 4.5 * P, 4, 5, 'vss')                                  # dummy ring, top row
    vw(4, xc + 1.2, ya + 2.5 * P + 0.5, ya + 4.5 * P, 'vss')
    xv = xa + P
    stack(xv, ya + 0.5 * P, 4, 5, 'vss')                                        # dummy ring, bottom row
    vw(4, xv, ya - 1.0, ya + 0.5 * P, 'vss')
    stack(xs - 1.2, ya + 1.5 * P, 4, 5, 'vctl')                                  # B bottom plates
    vw(4, xs - 1.2, ya - 1.0, ya + 1.5 * P, 'vctl')
    rect('TopMetal1', xs - 0.9, ya - 2.5, xs + 0.9, ya + 1.5 * P, 'sum')
    tm1_down(xs, ya - 2.5, 'sum', 3)
    return {'sum': xs, 'vctl': xs - 1.2, 'c1': xc, 'vss': xv}


# ---------------------------------------------------------------------------------------------------------
CC = 'ABBAABBA'          # the matched pairs' order: each letter a finger pair on its own drain strip, D at the ends


def cc_pair(r, kind, x, l, gate, drain, src, dummy, wf=None):
    """a matched pair as one diffusion, D A B B A A B B A D (the plan's design review, DR-25): each letter two
    fingers about a drain strip of its own, so both devices have four inner drain strips of one size; sources
    and the end dummies' strips on src, the dummies' gates on dummy (side, level). gate and drain map 'A' and
    'B' to (net, side, level)."""
    gates, strips = [(src[0],) + dummy], [src, src]
    for c in CC:
        gates += [gate[c]] * 2
        strips += [drain[c], src]
    gates.append((src[0],) + dummy)
    strips.append(src)
    r.mos(kind, x, l, gates, strips, wf)


def oa_nmos(x0, y0):
    """Row 1: the mirror XN3 (A, diode on f1) and XN4 (B, f2), eight 2u/2u fingers each, in common centroid
    with end dummies. Row 2: the ib diode MB and its copy MBP (one diffusion), the mirror's cascodes XN5
    (diode on gn) and XN6 (to o1), the second stage XN11."""
    r1 = Row(y0 + 2.5, 2.0)
    cc_pair(r1, 'nmos', x0 + 2.0, 2, {'A': ('f1', 't', 0), 'B': ('f1', 't', 0)},
            {'A': ('f1', 't', 0), 'B': ('f2', 't', 1)}, ('vss', 'b', 0), ('b', 0))
    r2 = Row(y0 + 8.2, 8.0)
    r2.mos('nmos', x0 + 2.0, 2, [('ib_oa', 't', 3)] * 2, [('ib_oa', 't', 3), ('vss', 'b', 0), ('vcp', 't', 4)], wf=2.0)
    r2.mos('nmos', x0 + 9.0, 2, [('gn', 't', 0)], [('f1', 'b', 1), ('gn', 't', 0)])
    r2.mos('nmos', x0 + 13.0, 2, [('gn', 't', 0)], [('f2', 'b', 2), ('o1', 't', 1)])
    r2.mos('nmos', x0 + 17.5, 0.5, [('o1', 't', 1)] * 2, [('vss', 'b', 0), ('vctl', 't', 2), ('vss', 'b', 0)], wf=0.75)
    rg = ring('p', x0, y0, x0 + 57.0, y0 + 20.5, 'vss')
    cx = {'f1': x0 + 50.0, 'f2': x0 + 50.6, 'gn': x0 + 51.2, 'o1': x0 + 51.8, 'vctl': x0 + 52.4,
          'ib_oa': x0 + 53.0, 'vcp': x0 + 53.6}
    draw_rows((r1, r2), cx, 'vss', rg)
    for n, x in cx.items():
        col(n, x, r1.y_of(n) + r2.y_of(n) + [up(n)])
    col('vss', x0 + 55.5, [('m1', rg['y2']), up('vss')])


def oa_pmos(x0, y0):
    """Row 1: the second stage's load XP12 (15 units of 4u/1u), the tail XP0 (5 units), the unit diode XPB.
    Row 2: the PMOS sources XP7 (A, c7) and XP8 (B, c8), eight 1.5u/1u fingers each, in common centroid with
    end dummies; their cascodes XP9 (to gn) and XP10 (to o1). NWell on vdd."""
    r1 = Row(y0 + 2.8, 4.0)
    r1.mos('pmos', x0 + 2.0, 1, [('vbp', 't', 0)] * 15, [('vdd', 'b', 0) if i % 2 == 0 else ('vctl', 't', 2)
                                                      for i in range(16)])
    r1.mos('pmos', x0 + 24.0, 1, [('vbp', 't', 0)] * 5, [('vdd', 'b', 0) if i % 2 == 0 else ('tail', 't', 1)
                                                     for i in range(6)])
    r1.mos('pmos', x0 + 32.0, 1, [('vbp', 't', 0)], [('vdd', 'b', 0), ('vbp', 't', 0)])
    r2 = Row(y0 + 10.9, 4.0)
    cc_pair(r2, 'pmos', x0 + 2.0, 1, {'A': ('vbp', 't', 0), 'B': ('vbp', 't', 0)},
            {'A': ('c7', 'b', 1), 'B': ('c8', 'b', 2)}, ('vdd', 'b', 0), ('b', 0), wf=1.5)
    r2.mos('pmos', x0 + 28.5, 0.5, [('vcp', 't', 1)] * 2, [('gn', 't', 2), ('c7', 'b', 1), ('gn', 't', 2)])
    r2.mos('pmos', x0 + 31.5, 0.5, [('vcp', 't', 1)] * 2, [('o1', 't', 3), ('c8', 'b', 2), ('o1', 't', 3)])
    rg = ring('n', x0, y0, x0 + 43.5, y0 + 19.0, 'vdd')
    cx = {'vbp': x0 + 37.0, 'tail': x0 + 37.6, 'vctl': x0 + 38.2, 'vcp': x0 + 38.8, 'gn': x0 + 39.4,
          'o1': x0 + 40.0}
    draw_rows((r1, r2), cx, 'vdd', rg)
    for n, x in cx.items():
        col(n, x, r1.y_of(n) + r2.y_of(n) + [up(n)])
    col('vdd', x0 + 42.0, [('m1', rg['y2']), up('vdd')])


def oa_pair(x0, y0):
    """Input pair XP1 (A: inn = sum, f1) / XP2 (B: inp = vref, f2), eight 2.5u/1u fingers each, in common
    centroid with end dummies, in an NWell of its own tied to tail."""
    r = Row(y0 + 2.8, 2.5)
    cc_pair(r, 'pmos', x0 + 2.0, 1, {'A': ('sum', 't', 0), 'B': ('vref', 't', 1)},
            {'A': ('f1', 'b', 1), 'B': ('f2', 'b', 2)}, ('tail', 'b', 0), ('b', 0))
    rg = ring('n', x0, y0, x0 + 33.0, y0 + 8.9, 'tail')
    cx = {'vref': x0 + 28.0, 'sum': x0 + 28.6, 'tail': x0 + 29.2, 'f1': x0 + 29.8, 'f2': x0 + 30.4}
    for n, x in cx.items():
        r.reach(n, x)
    r.reach('tail', rg['x1'])
    r.draw()
    stack(rg['x1'], r.y_of('tail')[0], 1, 2, 'tail')
    for n, x in cx.items():
        col(n, x, r.y_of(n) + [up(n)])


RES = [('XRZ', 2, 20, 'o1', 'rz'), ('XRP', 6, 40, 'vbp', 'vcp'),
       ('RB', 6, 40, 'pq', 'pc'), ('RF1', 12, 40, 'pc', 'pcf'), ('RF0', 24, 40, 'py', 'pyf')]


def res_bank(x0, y0):
    """Every rppd (w = 0.5 um) as straight segments in series, heads joined on Metal1 alternately at the top
    and the bottom; both ends of each resistor at the top, taken up to the channel. Returns the bank's right
    end and the x of each end's column, by (resistor, net)."""
    x, ends = x0, {}
    for name, n, l, a, b in RES:
        for k in range(n):
            pcell('rppd', x + 0.85 * k, y0 + 40 - l, w='0.5u', l='%gu' % l, b=0, ps='0.18u')
            if k < n - 1:
                yb = y0 + 40 + 0.28 if k % 2 else y0 + 40 - l - 0.28
                rect('Metal1', x + 0.85 * k + 0.02, yb - 0.15, x + 0.85 * (k + 1) + 0.48, yb + 0.15)
        for net, xe in ((a, x + 0.25), (b, x + 0.85 * (n - 1) + 0.25)):
            col(net, xe, [('m1', y0 + 40.28), up(net)])
            ends[name, net] = xe
        x += 0.85 * (n + 1)
    return x, ends


def bypass(x0, y0, xpcf, xpyf):
    """The power-up bypass of the gate-line filters, beside RF0 and RF1 at the rppd bank's end and just under
    the channel. Below, in a substrate ring: the NMOS halves MB0n (py | pyf) and MB1n (pc | pcf), then the
    timer's MTn2 and MTn1. Above, in an NWell on vdd: the PMOS halves MB0p and MB1p, then the timer's source
    MPT (gate on pyf, on pyf's level next to the row, so that pyf's track ends short of the timer's inverters
    and crosses no strip of en or tb), MTp2 and MTp1. Every device on a diffusion of its own, the transmission
    gates nearest the columns, so that the filters' tracks are short. The filtered lines pyf and pcf are kept
    from their unfiltered ends py and pc, since a coupling across RF0 or RF1 passes supply steps by the filter:
    on levels apart (the row's rail and an empty level between) and on columns apart (vdd's between pc's and
    pcf's). They are kept from the switching nets too: en leaves MTn2 above the NMOS row and MTp2 below the
    PMOS row, so that en's column spans only the gap between the rings and crosses no track of pyf or pcf;
    under the PMOS row, MPT's source takes the level next to the row, so that a vdd track lies between MPT's
    gate (pyf) and the en, tb and ct tracks that pass under it. py and pc go up to the channel; pcf and pyf
    join the ends of RF1 and RF0 over the bank; ct, tb and en stay in the group. The timer cap CT lies over
    both rings, bottom plate on vss, its top plate down the ct column."""
    lanes = ['py', 'pc', 'vdd', 'pcf', 'pyf', 'vss', 'tb', 'en', 'ct']
    cx = {n: x0 + 1.2 + 0.6 * i for i, n in enumerate(lanes)}
    xd = cx[lanes[-1]] + 1.2
    # the rows' levels and the rings follow the widest diffusion in each row
    wn, wp = max(MBY_W, MTS_W, MTI_W), max(MBY_W, MPT_W, MTS_W, MTI_W)
    # NMOS row: levels below pyf, pcf, vss, (empty), py, pc; above tb, ct, en
    rm = Row(y0 + 4.6, wn)
    x = xd
    rm.mos('nmos', x, MBY_L, [('tb', 't', 0)], [('py', 'b', 4), ('pyf', 'b', 0)], wf=MBY_W)
    x += span(MBY_L, 1) + 0.8
    rm.mos('nmos', x, MBY_L, [('tb', 't', 0)], [('pc', 'b', 5), ('pcf', 'b', 1)], wf=MBY_W)
    x += span(MBY_L, 1) + 0.8
    rm.mos('nmos', x, MTS_L, [('tb', 't', 0)], [('vss', 'b', 2), ('en', 't', 2)], wf=MTS_W)
    x += span(MTS_L, 1) + 0.8
    rm.mos('nmos', x, MTI_L, [('ct', 't', 1)], [('vss', 'b', 2), ('tb', 't', 0)], wf=MTI_W)
    # PMOS row: levels above pyf, pcf, vdd, (empty), py, pc; below vdd (MPT's source), en, tb, ct
    yn = rm.y + wn + 2.7                    # the substrate ring's top edge: 0.95 um over en's level
    yp = yn + 1.0
    rp = Row(yp + 4.1, wp)
    x = xd
    rp.mos('pmos', x, MBY_L, [('en', 'b', 1)], [('py', 't', 4), ('pyf', 't', 0)], wf=MBY_W)
    x += span(MBY_L, 1) + 0.8
    rp.mos('pmos', x, MBY_L, [('en', 'b', 1)], [('pc', 't', 5), ('pcf', 't', 1)], wf=MBY_W)
    x += span(MBY_L, 1) + 0.8
    rp.mos('pmos', x, MPT_L, [('pyf', 't', 0)], [('vdd', 'b', 0), ('ct', 'b', 3)], wf=MPT_W)
    x += span(MPT_L, 1) + 0.8
    rp.mos('pmos', x, MTS_L, [('tb', 'b', 2)], [('vdd', 't', 2), ('en', 'b', 1)], wf=MTS_W)
    x += span(MTS_L, 1) + 0.8
    rp.mos('pmos', x, MTI_L, [('ct', 'b', 3)], [('vdd', 't', 2), ('tb', 'b', 2)], wf=MTI_W)
    x2 = x + span(MTI_L, 1) + 1.2
    yt = rp.y + wp + 4.6                    # the NWell ring's top edge: 1.05 um over pc's level
    rg = ring('p', x0, y0, x2, yn, 'vss')
    rn = ring('n', x0, yp, x2, yt, 'vdd')
    draw_rows([rm], cx, 'vss', rg)
    draw_rows([rp], cx, 'vdd', rn)
    # CT over both rings: its top plate leaves down the ct column, its bottom plate ties to the vss column
    b, t = unit(x0 + 0.8 + CTW / 2, y0 + 4.6 + CTW / 2, CTW)
    rect('TopMetal1', cx['ct'] - 0.9, b[1] - 2.5, cx['ct'] + 0.9, t[1] + 1.0, 'ct')
    tm1_down(cx['ct'], b[1] - 2.5, 'ct', 3)
    stack(cx['vss'], b[1] + 0.3, 3, 5, 'vss')
    col('vss', cx['vss'], [('m3', b[1] + 0.3), ('m1', rg['y1']), ('m1', rg['y2']), up('vss')])
    col('vdd', cx['vdd'], [('m1', rn['y2']), up('vdd')])
    col('ct', cx['ct'], [('m3', b[1] - 2.5)] + rm.y_of('ct') + rp.y_of('ct'))
    for n in ('tb', 'en'):
        col(n, cx[n], rm.y_of(n) + rp.y_of(n))
    for n in ('py', 'pc'):
        col(n, cx[n], rm.y_of(n) + rp.y_of(n) + [up(n)])
    # pcf and pyf join the ends of RF1 and RF0 over the bank on Metal2, which crosses columns only: on the
    # channel, pcf's track would have run 27 um on between pc's and pq's. They pass at least 1.1 um over the
    # bank's end stacks (y 43.3) and 1 um over the NWell ring's top.
    yl = max(y0 + 19.4, yt + 1.0)
    for n, xe, y in (('pcf', xpcf, yl), ('pyf', xpyf, yl + 0.6)):
        hw(2, xe - 0.25, cx[n] + 0.25, y, n)
        rect('Via2', xe - 0.095, y - 0.095, xe + 0.095, y + 0.095)
        col(n, cx[n], rm.y_of(n) + rp.y_of(n) + [y])


def miller(x0, y0):
    """XCC, 19.5 um: top plate (PLUS) on rz, bottom plate (MINUS) on vctl"""
    b, t = unit(x0 + 10.35, y0 + 10.35, 19.5)
    rect('TopMetal1', x0 + 9.45, t[3] - 1, x0 + 11.25, b[3] + 2.0, 'rz')
    tm1_down(x0 + 10.35, b[3] + 2.0, 'rz', 3)
    col('rz', x0 + 10.35, [('m3', b[3] + 2.0), up('rz')])
    stack(x0 + 5.0, b[3] - 0.3, 3, 5, 'vctl')
    col('vctl', x0 + 5.0, [('m3', b[3] - 0.3), up('vctl')])


# ---------------------------------------------------------------------------------------------------------
def gate_filters(x1, y0, xpcf, xpyf, xvdd, xg1, yvss):
    """CF1 (1 pF, pcf) from x1, CF0 (2 pF, pyf) and Cg1 (2 pF, g1) side by side, 3 um apart; CF1's and CF0's
    bottom plates on vdd (joined on Metal5), Cg1's on vss. Each top plate leaves on TopMetal1 at its bottom
    edge; Metal3 columns take pcf, pyf and vdd down to the channel, g1 down to the fvc NMOS group's g1 column
    (at xg1) and Cg1's bottom plate down to that group's ring (its top side at yvss)."""
    b1, t1 = unit(x1 + CF1W / 2 + 0.6, y0 + CF1W / 2 + 0.6, CF1W)
    x0 = b1[2] + 3.0
    b0, t0 = unit(x0 + CF0W / 2 + 0.6, y0 + CF0W / 2 + 0.6, CF0W)
    xg = b0[2] + 3.0
    bg, tg = unit(xg + CG1W / 2 + 0.6, y0 + CG1W / 2 + 0.6, CG1W)
    for (b, t), net, x in (((b1, t1), 'pcf', xpcf), ((b0, t0), 'pyf', xpyf), ((bg, tg), 'g1', xg1)):
        rect('TopMetal1', x - 0.9, b[1] - 2.5, x + 0.9, t[1] + 1.0, net)
        tm1_down(x, b[1] - 2.5, net, 3)
        if net != 'g1':
            col(net, x, [('m3', b[1] - 2.5), down(net)])
    rect('Metal5', b1[2], y0 + 10.0, b0[0], y0 + 12.0, 'vdd')
    stack(xvdd, b1[1] + 0.3, 3, 5, 'vdd')
    col('vdd', xvdd, [('m3', b1[1] + 0.3), down('vdd')])
    stack(bg[2] - 2.0, bg[1] + 0.3, 3, 5, 'vss')
    col('vss', bg[2] - 2.0, [('m3', bg[1] + 0.3), ('m1', yvss)])


def short_check():
    """wires of different nets that touch on one metal: a short"""
    by = {}
    for m, b, n in WIRES:
        by.setdefault(m, []).append((b, n))
    bad = []
    for m, items in by.items():
        items.sort(key=lambda t: t[0].left)
        for i, (b, n) in enumerate(items):
            for b2, n2 in items[i + 1:]:
                if b2.left > b.right:
                    break
                if n2 != n and b.enlarged(200, 200).overlaps(b2):
                    bad.append('%s: %s %s / %s %s' % (m, n, b, n2, b2))
    return bad


# ---------------------------------------------------------------------------------------------------------
XA, YA = 2.0, 97.0                                   # the cap array's lower left corner
oa_nmos(0.0, 2.0)
oa_pair(59.0, 2.0)
oa_pmos(94.0, 2.0)
miller(138.5, 2.0)
xb, rx = res_bank(160.0, 3.0)
bypass(xb + 2.0, 25.0, rx['RF1', 'pcf'], rx['RF0', 'pyf'])
ex = cap_array(XA, YA)
sw = switches(ex['sum'] + 3.0, 71.0, ex['sum'], ex['c1'])
vrb_buffer(2.0, 71.0)
rp = fvc_pmos(80.0, 71.0)
XN = rp['x2'] + 4.25                                 # the fvc NMOS group beside the PMOS group
rn, xg1, yg1 = fvc_nmos(XN, 71.0)
gate_filters(145.6, YA, 150.0, 180.0, 170.0, xg1, rn['y2'])
col('g1', xg1, [('m3', YA - 2.5), yg1])
for n in ('vctl', 'c1', 'vss'):
    stack(ex[n], YA - 0.75, 3, 4, n)
col('vctl', ex['vctl'], [('m3', YA - 0.75), down('vctl')])
col('sum', ex['sum'], [('m3', YA - 2.5), ('m3', 71.5)])
col('c1', ex['c1'], [('m3', YA - 0.75), ('m3', 75.0)])
col('vss', ex['vss'], [('m3', YA - 0.75), down('vss')])
# channel tracks; ports run to the left edge and are labelled there
for n, y in CH_Y.items():
    xs = CH_X.get(n, [])
    if not xs:
        continue
    x1 = 0.0 if n in PORTS else min(xs) - 0.25
    hw(4, x1, max(xs) + 0.25, y, n, 1.2 if n in ('vss', 'vdd') else 0.3)
    if n in PORTS:
        label('Metal4', n, 0.2, y)
bad = short_check()
if bad:
    raise RuntimeError('shorts:\n' + '\n'.join(bad[:20]))
os.makedirs('build/layout', exist_ok=True)
ly.write('build/layout/core.gds')
print('core: %.1f x %.1f um' % (top.dbbox().width(), top.dbbox().height()))
