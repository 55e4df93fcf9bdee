#!/usr/bin/env python3
"""Layout of att_array, the attenuator array of ammlevelpa, drawn with klayout.db.

Run with the kit's Python and PCells:

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout $PYTHON_EXE layout/att_array.py \
        [--cell cells/att_array.sp] [--gds build/layout/att_array.gds] [--png doc/att_array_layout.png]

Everything that is sized comes from the cell at run time: Catt, the hold resistor, every
element's switch (finger count), its rppd and rhigh (w, l).  Each switch's gate is its line, a
port of the cell driven from the decoder's output cells outside the array; the array holds no
line driver.  Capacitor lines (estimated wire loads) are skipped: the drawing replaces
them.  The script stops with a message when the cell holds something it cannot draw.

The drawing keeps the capacitance of the array node na and of the source nodes (switch to
rppd) small.  What remains on na mostly scales with the finger count (Magic, about 64 aF a unit
finger: some 25 aF between the kit's own drain and source contact strips and from the drain
contacts to the poly, 31 aF from the drain collector that joins the strips, 23 of it to the
substrate) or is Catt's own bottom plate (15 fF to the substrate); the spine, the teeth and the
strap add about 26 fF.

Floor plan (x = 0 is the axis of Catt's strap, y grows upwards):

  * the line pins at the top edge: one Metal5 drop a line runs from its gate line in the
    channel up to the top edge, where it carries the line's pin (t1..t6, g2_0..g7_3).  Each drop
    stands over its own element's gate tracks (at their mean x; moved right where two would come
    closer than Metal5's least pitch, 0.20 um wide and 0.21 um apart), so that a line's Metal4
    in the array is no longer than its gate tracks span and the route is the top level's;
    gnd is a Metal1 pin on the strap at the left edge (a gnd strap at each edge, from the
    resistors' gnd bar to the top edge);
  * the gate channel: one Metal4 line per element joins its gate tracks to its line's Metal5
    drop (one gate line per line);
  * the switch array: NP pairs of rows of unit fingers (kit nmos, 0.15/0.13 um a finger, every
    finger drawn in the same orientation; the upper row of a pair is the lower one mirrored about
    the pair's shared drain collector), a ptap strip between pairs, 1 um from the source rails,
    and a dummy segment at both ends of every row.  An element uses the centre pair, or (KMIN
    fingers a column and more) all pairs, so its rows are symmetric about the Metal5 spine of na
    on the centre pair's collector, and every element sees the same drain wire to na (collector,
    stack up to Metal5 at its node lanes, and for the outer pairs a Metal5 tooth).  The largest
    element (SPLIT_MIN fingers and more: s1) has two columns at mirrored x, joined under the
    array; every other element is one column, the largest nearest the axis.  In a column, left
    to right: the gate contact at the left end of each row's poly bar and the Metal3 gate track;
    the segment (drain strips up to the Metal2 collector; source strips down across the bar to
    a Metal1 rail); the Metal2 source track at the rails' right ends.  Apart from the kit's own
    contacts, no gate or source metal runs beside the drain strips, the collector or the spine,
    except where a track crosses the spine;
  * the resistors side by side in one row, each right under its column's source track (rppd,
    and under it the rhigh where the element has one); a dummy of the same size under the left
    column of a split element, a small one at each row end; a ptap gnd bar under them;
  * on the axis the hold resistor (rhigh) in the resistor row, and Catt (cap_cmim) under the gnd
    bar, its Metal5 bottom plate on a Metal5 strap from the spine, its TopMetal1 top plate
    labelled att.
"""
import argparse
import os
import re
import sys

import klayout.db as db

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), '..'))

# ---------------------------------------------------------------------------------------------
# Kit PCells
# ---------------------------------------------------------------------------------------------
def load_kit():
    kp = os.environ.get('KLAYOUT_PATH', '')
    py = os.path.join(kp, 'python')
    if not os.path.isdir(os.path.join(py, 'sg13g2_pycell_lib')):
        sys.exit('att_array.py: KLAYOUT_PATH must be $PDK_ROOT/ihp-sg13g2/libs.tech/klayout')
    sys.path += [py, os.path.join(py, 'pycell4klayout-api', 'source', 'python')]
    import pya  # noqa: F401  (the kit's PCell library is written against pya)
    import sg13g2_pycell_lib  # noqa: F401  (registers the library SG13_dev)
    if db.Library.library_by_name('SG13_dev') is None:
        sys.exit('att_array.py: the kit library SG13_dev did not load')


# GDS layers of SG13G2 (layer, datatype)
L = {'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'Metal1': (8, 0), 'pSD': (14, 0),
     'Via1': (19, 0), 'Metal2': (10, 0), 'Via2': (29, 0), 'Metal3': (30, 0), 'Via3': (49, 0),
     'Metal4': (50, 0), 'Via4': (66, 0), 'Metal5': (67, 0), 'NWell': (31, 0),
     'TopMetal1': (126, 0)}
PIN = {'Metal1': (8, 2), 'Metal2': (10, 2), 'Metal3': (30, 2), 'Metal4': (50, 2),
       'Metal5': (67, 2), 'TopMetal1': (126, 2)}

VIA = 0.19          # Via1..Via4 size
PAD = 0.38          # Metal2..Metal5 landing pad (0.38 x 0.38 = 0.144 um^2, the least area)
TW = 0.26           # track width of Metal2..Metal5 lines
CH = 0.60           # gate channel pitch (Metal width 0.26, space 0.34)
JCH = 2.00          # source join pitch: a Metal3 line in a bus at 1.4 um pitch has 82 aF/um,
                    # at 2 um about 62, alone about 55


def um(s):
    """'0.15u' -> 0.15 (micrometres)"""
    m = re.fullmatch(r'([0-9.eE+-]+)([munpf]?)', s)
    if not m:
        raise ValueError(s)
    v = float(m.group(1))
    return v * {'': 1e6, 'm': 1e3, 'u': 1.0, 'n': 1e-3, 'p': 1e-6, 'f': 1e-9}[m.group(2)]


def snap(v, g=0.005):
    """a coordinate on the kit's 5 nm grid"""
    return round(round(v / g) * g, 3)


def fmt(v):
    """micrometres -> PCell string, on the 5 nm grid"""
    return '%gu' % round(v, 3)


# ---------------------------------------------------------------------------------------------
# The schematic
# ---------------------------------------------------------------------------------------------
def read_cell(path):
    """Instance lines of att_array (and of any other subcircuit in the file), from the SPICE file."""
    with open(path) as f:
        raw = f.read().splitlines()
    lines = []
    for ln in raw:
        ln = ln.split(';')[0].rstrip()
        if not ln.strip() or ln.lstrip().startswith('*'):
            continue
        if ln.startswith('+') and lines:
            lines[-1] += ' ' + ln[1:].strip()
        else:
            lines.append(ln.strip())
    subs, cur, skipped = {}, None, []
    for ln in lines:
        tok = ln.split()
        if tok[0].lower() == '.subckt':
            cur = tok[1]
            subs[cur] = {'ports': tok[2:], 'inst': []}
        elif tok[0].lower() == '.ends':
            cur = None
        elif cur and tok[0][0] in 'Xx':
            nets = [t for t in tok[1:] if '=' not in t]
            par = dict(t.split('=', 1) for t in tok[1:] if '=' in t)
            subs[cur]['inst'].append({'name': tok[0], 'nets': nets[:-1], 'model': nets[-1],
                                      'par': par})
        elif cur == 'att_array' and tok[0][0] in 'Cc':
            skipped.append(tok[0])
        elif cur:
            sys.exit('att_array.py: cannot draw %r in %s' % (ln, cur))
    if 'att_array' not in subs:
        sys.exit('att_array.py: no .subckt att_array in %s' % path)
    return subs, skipped


def elements(subs):
    """The array's elements, Catt and the hold resistor, traced by net from the instances."""
    top = subs['att_array']['inst']
    ports = subs['att_array']['ports']
    catt = hold = None
    sws, res = [], []
    for i in top:
        m = i['model']
        if m == 'cap_cmim':
            catt = i
        elif m == 'sg13_lv_nmos':
            sws.append(i)
        elif m in ('rppd', 'rhigh'):
            res.append(i)
        else:
            sys.exit('att_array.py: unknown model %s in att_array' % m)
    if catt is None or catt['nets'][:2] != ['att', 'na']:
        sys.exit('att_array.py: Catt must be XCATT att na cap_cmim')
    holds = [r for r in res if r['nets'][0] == 'na']
    if len(holds) != 1 or holds[0]['model'] != 'rhigh' or holds[0]['nets'][1] != 'gnd':
        sys.exit('att_array.py: expected one rhigh hold resistor from na to gnd')
    hold = holds[0]
    out, lines = [], set()
    for s in sws:
        d, g, src, b = s['nets']
        if d != 'na' or b != 'gnd':
            sys.exit('att_array.py: switch %s must have drain na and bulk gnd' % s['name'])
        if float(s['par'].get('m', '1')) != 1:
            sys.exit('att_array.py: switch %s has m != 1' % s['name'])
        ng = int(s['par']['ng'])
        w, l = um(s['par']['w']), um(s['par']['l'])
        if abs(w / ng - 0.15) > 1e-6 or abs(l - 0.13) > 1e-6:
            sys.exit('att_array.py: switch %s is not ng unit fingers of 0.15/0.13 um' % s['name'])
        # the gate is the element's line, a port of the cell driven from outside the array
        if g not in ports or g in ('att', 'na', 'gnd') or g in lines:
            sys.exit('att_array.py: the gate of switch %s (%s) is not a line port of its own'
                     % (s['name'], g))
        lines.add(g)
        chain, node = [], src
        while node != 'gnd':
            nxt = [r for r in res if r['nets'][0] == node]
            if len(nxt) != 1:
                sys.exit('att_array.py: no single resistor from %s' % node)
            chain.append(nxt[0])
            node = nxt[0]['nets'][1]
        if not chain or chain[0]['model'] != 'rppd' or len(chain) > 2 or \
                (len(chain) == 2 and chain[1]['model'] != 'rhigh'):
            sys.exit('att_array.py: element %s must be rppd or rppd + rhigh' % s['name'])
        name = src[2:] if src.startswith('s_') else s['name']
        out.append({'name': name, 'line': g, 'src': src, 'ng': ng, 'sw': s,
                    'rppd': chain[0], 'rhigh': chain[1] if len(chain) > 1 else None})
    return catt, hold, out


# ---------------------------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------------------------
class Drawer:
    def __init__(self, name):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(name)
        self.li = {k: self.ly.layer(*v) for k, v in L.items()}
        self.pin = {k: self.ly.layer(*v) for k, v in PIN.items()}
        self.cache = {}

    def box(self, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
        if x2 < x1:
            x1, x2 = x2, x1
        if y2 < y1:
            y1, y2 = y2, y1
        self.top.shapes(self.li[layer]).insert(db.DBox(x1, y1, x2, y2))

    def label(self, layer, text, x, y, w=0.4, h=0.4):
        """A port: pin shape and text on the metal's pin purpose, over drawn metal."""
        x, y = snap(x), snap(y)
        self.top.shapes(self.pin[layer]).insert(db.DBox(x - w / 2, y - h / 2, x + w / 2, y + h / 2))
        self.top.shapes(self.pin[layer]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            c = self.ly.create_cell(name, 'SG13_dev', params)
            if c is None:
                sys.exit('att_array.py: PCell %s %s failed' % (name, params))
            self.cache[key] = c
        return self.cache[key]

    def place(self, cell, x, y):
        x, y = snap(x), snap(y)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))

    def shapes_of(self, cell, layer):
        out = []
        it = cell.begin_shapes_rec(self.li[layer])
        while not it.at_end():
            if it.shape().is_box() or it.shape().is_polygon():
                out.append(it.shape().dbbox().transformed(it.dtrans()))
            it.next()
        return out

    def via(self, cut, x, y):
        x, y = snap(x), snap(y)
        self.box(cut, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def pad(self, metal, x, y, s=PAD):
        x, y = snap(x), snap(y)
        self.box(metal, x - s / 2, y - s / 2, x + s / 2, y + s / 2)

    def stack(self, x, y, lo, hi):
        """Vias and pads from Metal<lo> up to Metal<hi> at (x, y); pads on the metals between."""
        for k in range(lo, hi):
            self.via('Via%d' % k, x, y)
            if k > lo:
                self.pad('Metal%d' % k, x, y)


def mos_info(d, cell):
    """Source/drain strips (x centres), their Metal1 y range, gate x ranges, activ box."""
    m1 = sorted(d.shapes_of(cell, 'Metal1'), key=lambda b: b.left)
    strips, seen = [], set()
    for b in m1:
        c = round((b.left + b.right) / 2, 3)
        if c not in seen:
            seen.add(c)
            strips.append((c, b.bottom, b.top))
    gates = sorted({(round(b.left, 3), round(b.right, 3), round(b.bottom, 3), round(b.top, 3))
                    for b in d.shapes_of(cell, 'GatPoly')})
    act = db.DBox()
    for b in d.shapes_of(cell, 'Activ'):
        act += b
    return strips, gates, act


# ---------------------------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------------------------
NP = 3              # row pairs (odd: the centre pair carries the spine)
KMIN = 24           # fingers in a column from which an element spreads over all NP pairs: its
                    # Metal5 teeth (about 0.5 fF each on na) then cost about what the spine of a
                    # 3 times wider single-pair column would (na flat within 2 fF for KMIN 12..60;
                    # 24 keeps the row of columns narrow, 219 um, and the spine short)
LANES_EVERY = 6.0   # one node lane (drain stack up to Metal5) for every this much of segment width
X_GC = 0.25         # gate contact (left end of each row's poly bar) left of the segment's activ
X_S = 0.35          # source track right of the segment's activ
COL_GAP = 0.6       # between columns (a source track and the next column's gate track 0.65 apart)
RES_GAP = 0.6       # between resistor footprints (EXTBlock to EXTBlock)
AXIS_GAP = 3.8      # half the free gap on the axis: Catt's strap and the hold resistor
DUMMY_F = 2         # fingers of each row-end dummy
SPLIT_MIN = 200     # an element of this many fingers and more is split in two columns about the axis
W_SP = 1.2          # Metal5 spine of na
W_STRAP = 3.0       # Metal5 strap from the spine to Catt (88 mohm/sq: 1 ohm over its 33 um) ...
W_STRAP_J = 2.0     # ... narrower where it crosses the source join lines
W_DROP = 0.20       # Metal5 drop of a line (Mn.a 0.20; a Via4 0.19 enclosed by 0.005, M5.c)
M5_SPACE = 0.21     # between the drops (Mn.b; under 0.39 wide, Mn.e's 0.24 does not apply)
Y_PIN = 0.8         # top edge above the channel's top line (the pins, 0.4 tall, 0.27 um clear of it)
G_TAP = 1.0         # source rail to ptap strip (Magic, a finger's source to gnd: 118 aF with the
                    # rail 0.14 um from the strip, 48 aF at 1 um, 45 aF at 2 um)

# A row pair (y relative to the lower row's activ bottom): the lower row B as the PCell draws
# it, the upper row A mirrored about YV, the drain collector between them on YV.  Gate bar,
# gate contact and source rail of each row lie on its outer (source) side; nothing of the gate
# and the source runs beside the drain strips or the collector.
YV = 0.495          # collector centre; A's activ starts at 2*YV - 0.30 = 0.69 (poly ends 0.18 apart)
Y_BAR = (-0.30, -0.10)      # poly gate bar under B (B's poly ends at -0.105), 0.2 wide
Y_GP = (-0.40, -0.10)       # poly pad of the gate contact (left end), and dummies' bars
Y_GC = -0.25                # gate contact centre
Y_SRC = (-0.65, -0.49)      # Metal1 source rail (0.16): 0.51 um from the drain strips' ends
Y_SRCV = -0.57              # source via (rail end) centre
Y_TAP = Y_SRC[0] - G_TAP - 0.30     # ptap strip bottom (0.30 tall), shared with the next pair
P_PAIR = 2 * YV - 2 * Y_TAP - 0.30  # pair pitch (4.59)


def pair_order(npairs):
    """Pairs by distance from the spine: centre, then the next above and below, ..."""
    c = npairs // 2
    out = [c]
    for j in range(1, c + 1):
        out += [c + j, c - j]
    return out


def plan_columns(els):
    """Columns of each element: per column the finger count of each row it uses.

    Rows are (pair, 'B' or 'A'); an element uses the centre pair, or (KMIN fingers a column and
    more) all NP pairs, so its rows lie in equal numbers above and below the spine."""
    porder = pair_order(NP)
    c = NP // 2
    for e in els:
        e['kind'] = 'split' if e['ng'] >= SPLIT_MIN else 'single'
        if e['kind'] == 'split':
            halves = [(e['ng'] + 1) // 2, e['ng'] // 2]     # left, right
        else:
            halves = [e['ng']]
        k = NP if halves[0] >= KMIN else 1
        pairs = porder[:k]
        rows = [(c, 'B'), (c, 'A')]
        for j in range(1, (k - 1) // 2 + 1):
            rows += [(c + j, 'B'), (c - j, 'A'), (c + j, 'A'), (c - j, 'B')]
        cols = []
        for hh in halves:
            base, rem = divmod(hh, len(rows))
            cols.append({r: base + (1 if i < rem else 0) for i, r in enumerate(rows)})
        e['cols'] = cols
        e['pairs'] = sorted(pairs)
        e['f'] = max(max(cc.values()) for cc in cols)
        if min(min(cc.values()) for cc in cols) < 1:
            sys.exit('att_array.py: element %s has an empty segment' % e['name'])


def seg_width(f, fp):
    return f * fp + 0.30


# ---------------------------------------------------------------------------------------------
# Main drawing
# ---------------------------------------------------------------------------------------------
def draw(cell_path, gds_path, png_path=None):
    load_kit()
    subs, skipped = read_cell(cell_path)
    catt, hold, els = elements(subs)
    plan_columns(els)
    d = Drawer('att_array')

    # the unit finger, measured from the kit's PCell
    u2 = d.pcell('nmos', {'model': 'sg13_lv_nmos', 'w': '0.3u', 'l': '0.13u', 'ng': '2'})
    st, gt, act = mos_info(d, u2)
    FP = st[1][0] - st[0][0]                # strip pitch of 0.15 um fingers
    if abs(act.top - 0.30) > 1e-6 or abs(gt[0][3] - 0.405) > 1e-6 or abs(gt[0][2] + 0.105) > 1e-6 \
            or abs(st[0][0] - 0.15) > 1e-6:
        sys.exit('att_array.py: the unit finger is not drawn as this script expects (activ 0.30, '
                 'poly -0.105..0.405 um, first strip at 0.15 um)')

    def rfoot(i):
        return um(i['par']['w']) + 0.4          # rppd or rhigh with its EXTBlock

    def res_w(e):
        w = rfoot(e['rppd'])
        if e['rhigh'] is not None:
            w = max(w, rfoot(e['rhigh']))
        return w

    # ---- columns: x positions ----
    # A column, left to right: gate contact and Metal3 gate track (x_gc), the segment, Metal2
    # source track (x_s); the element's resistor lies under x_s, its top head on the track.
    # Split elements (SPLIT_MIN fingers and more: s1) straddle the axis in two columns at
    # mirrored x, joined under the array; every other element is one column, placed outwards
    # on the side that is shorter so far, the largest first (the least spine to Catt's strap).
    def col_w(e):
        """width of a column from its gate contact's left edge to its source track's right edge,
        at least its resistor's footprint (which ends 0.35 right of it) plus the gap"""
        ws = seg_width(e['f'], FP)
        return max(X_GC + 0.2 + ws + X_S + 0.15, res_w(e) + RES_GAP - COL_GAP)

    cols = []          # (element, column index in e['cols'], x0 of segment, width, x_gc, x_s)

    def put(e, ci, xr_):
        """a column of e whose right edge is at xr_"""
        x_s = snap(xr_ - 0.15)
        ws = seg_width(e['f'], FP)
        x0 = snap(x_s - X_S - ws)
        cols.append((e, ci, x0, ws, snap(x0 - X_GC), x_s))

    x = AXIS_GAP
    for e in sorted([e for e in els if e['kind'] == 'split'], key=lambda e: -e['ng']):
        w = col_w(e)
        put(e, 1, x + w)
        put(e, 0, -x)
        x += w + COL_GAP
    ext = {1: x, -1: x}                               # free distance from the axis, each side
    for e in sorted([e for e in els if e['kind'] == 'single'], key=lambda e: -e['ng']):
        w = col_w(e)
        side = 1 if ext[1] <= ext[-1] else -1
        put(e, 0, ext[1] + w if side > 0 else -ext[-1])
        ext[side] += w + COL_GAP
    # row-end dummies, one at each side's end
    wd = seg_width(DUMMY_F, FP)
    x_dums = [ext[1] + 0.2, -ext[-1] - wd - 0.2]
    x_half = max(ext.values()) + wd + 0.2                # half width incl. dummies

    y_pair = [p * P_PAIR for p in range(NP)]              # B's activ bottom in each pair

    def Yf(yp, flip, yrel):
        return yp + (2 * YV - yrel if flip else yrel)

    lanes = {}   # element -> {'g': [x], 's': [x]}
    teeth = []   # (x, y_lo, y_hi)
    nodes = []   # x of every node lane (the spine spans them)

    def place_mos(c, x, yp, flip):
        if flip:
            d.top.insert(db.DCellInstArray(c.cell_index(), db.DTrans(
                db.DTrans.M0, db.DVector(snap(x), snap(yp + 2 * YV)))))
        else:
            d.place(c, x, yp)

    def draw_row(x0, f, yp, flip, dummy=False):
        """One segment of f unit fingers (kit nmos PCell), activ left edge x0, in row B (flip
        False) or A (flip True) of the pair at yp.  Returns the drain and source strip x."""
        x0 = snap(x0)
        c = d.pcell('nmos', {'model': 'sg13_lv_nmos', 'w': fmt(0.15 * f), 'l': '0.13u',
                             'ng': str(f)})
        place_mos(c, x0, yp, flip)
        strips = [x0 + s_[0] for s_ in mos_info(d, c)[0]]
        if len(strips) != f + 1:
            sys.exit('att_array.py: nmos PCell with ng=%d has %d strips' % (f, len(strips)))
        ws = seg_width(f, FP)
        y = lambda v: Yf(yp, flip, v)
        srcs, drns = strips[0::2], strips[1::2]
        if dummy:
            # gates, sources and drains on gnd: one Metal1 sheet from the ptap strip
            d.box('GatPoly', x0, y(Y_GP[0]), x0 + ws, y(Y_GP[1]))
            for xc in drns:
                d.box('Cont', xc - 0.08, y(Y_GC - 0.08), xc + 0.08, y(Y_GC + 0.08))
            d.box('Metal1', x0, y(Y_TAP + 0.15), x0 + ws, y(0.28))
            return drns, srcs
        # the poly bar, and its one contact at the left end (no gate metal beside the drains)
        xg = x0 - X_GC
        d.box('GatPoly', xg - 0.15, y(Y_BAR[0]), x0 + ws, y(Y_BAR[1]))
        d.box('GatPoly', xg - 0.15, y(Y_GP[0]), xg + 0.15, y(Y_GP[1]))
        d.box('Cont', xg - 0.08, y(Y_GC - 0.08), xg + 0.08, y(Y_GC + 0.08))
        d.box('Metal1', xg - 0.13, y(Y_GC - 0.18), xg + 0.13, y(Y_GC + 0.18))
        d.stack(xg, y(Y_GC), 1, 3)
        for xc in drns:
            d.box('Metal1', xc - 0.08, y(0.1), xc + 0.08, y(YV))         # drain to collector
        for xc in srcs:
            d.box('Metal1', xc - 0.08, y(Y_SRC[0]), xc + 0.08, y(0.1))   # source to its rail
        return drns, srcs

    def dummy_pair(x0, ws, yp):
        fd = max(1, int((ws - 0.30) // FP))
        for flip in (False, True):
            draw_row(x0 + (ws - seg_width(fd, FP)) / 2, fd, yp, flip, dummy=True)

    for e, ci, x0, ws, x_gc, x_s in cols:
        counts = e['cols'][ci]
        # node lanes: drain strips about LANES_EVERY apart
        m = max(1, int(ws // LANES_EVERY))
        dr = [x0 + 0.15 + FP * (2 * j + 1) for j in range(e['f'] // 2 + e['f'] % 2)]
        dr = [x_ for x_ in dr if x_ < x0 + seg_width(min(counts.values()), FP)]
        nl = sorted({snap(min(dr, key=lambda v: abs(v - (x0 + ws * (j + 0.5) / m))))
                     for j in range(m)})
        nodes.extend(nl)
        lanes.setdefault(e['name'], {'g': [], 's': []})
        lanes[e['name']]['g'].append(x_gc)
        lanes[e['name']]['s'].append(x_s)
        for p in range(NP):
            yp = y_pair[p]
            if p not in e['pairs']:
                dummy_pair(x0, ws, yp)
                continue
            dx = set()
            for flip, tag in ((False, 'B'), (True, 'A')):
                f = counts[(p, tag)]
                dx |= set(draw_row(x0, f, yp, flip)[0])
                y = lambda v: Yf(yp, flip, v)
                # source rail from the first strip to the source track, via up to Metal2
                d.box('Metal1', x0 + 0.07, y(Y_SRC[0]), x_s + 0.145, y(Y_SRC[1]))
                d.box('Metal1', x_s - 0.145, y(Y_SRCV - 0.145), x_s + 0.145, y(Y_SRCV + 0.145))
                d.via('Via1', x_s, y(Y_SRCV))
            # the pair's drain collector: Via1 on every drain, stacks up to the Metal5 teeth
            xl, xr = min(dx) - 0.15, max(dx) + 0.15
            if xr - xl < 0.48:                  # Metal2 least area (0.144 um^2 at 0.30 wide),
                xl = xr - 0.48                  # grown inwards, away from the source track
            for xc in sorted(dx):
                d.box('Metal1', xc - 0.105, yp + YV - 0.145, xc + 0.105, yp + YV + 0.145)
                d.via('Via1', xc, yp + YV)
            d.box('Metal2', xl, yp + YV - 0.15, xr, yp + YV + 0.15)
            for x_ in nl:
                d.stack(x_, yp + YV, 2, 5)
        plo, phi = y_pair[e['pairs'][0]], y_pair[e['pairs'][-1]]
        for x_ in nl:
            teeth.append((x_, plo + YV - PAD / 2, phi + YV + PAD / 2))
        e.setdefault('g_lo', {})
        e.setdefault('s_hi', {})
        e['g_lo'][x_gc] = plo + Y_GC - 0.2
        e['s_hi'][x_s] = phi + 2 * YV - Y_SRCV + 0.2

    # row-end dummies
    for p in range(NP):
        for xd in x_dums:
            dummy_pair(xd, wd, y_pair[p])

    # Metal5 spine of na on the centre pair's collector, teeth up and down from its lanes
    y_sp = y_pair[NP // 2] + YV
    for x_, y0, y1 in teeth:
        if y1 - y0 > PAD + 0.01:
            d.box('Metal5', x_ - PAD / 2, y0, x_ + PAD / 2, y1)
    d.box('Metal5', min(nodes) - PAD / 2, y_sp - W_SP / 2, max(nodes) + PAD / 2, y_sp + W_SP / 2)

    y_arr_lo = y_pair[0] + Y_TAP
    y_arr_hi = y_pair[-1] + 2 * YV - Y_TAP

    # ---- resistors: each under its own column's source track (split elements: under the
    # right column, a dummy of the same size under the left one); dummies under the row-end
    # columns.  The track lands on the top head 0.30 um inside its right end.
    res_dummies = []   # (x centre, rppd, rhigh or None)
    for e, ci, x0, ws, x_gc, x_s in cols:
        xc_ = x_s + 0.30 - um(e['rppd']['par']['w']) / 2
        if e['kind'] == 'split' and ci == 0:
            res_dummies.append((xc_, e['rppd'], e['rhigh']))
        else:
            e['res_x'] = xc_
            e['x_s'] = x_s
    dum = {'model': 'rppd', 'par': {'w': '0.5u', 'l': '1u', 'b': '0'}}
    dh = {'model': 'rhigh', 'par': {'w': '0.5u', 'l': '0.96u', 'b': '0'}}
    has_rh = any(e['rhigh'] is not None for e in els)
    for xd_ in x_dums:
        res_dummies.append((xd_ + wd / 2, dum, dh if has_rh else None))
    x_res_half = x_half

    # ---- channels ----
    # source side: a join line (Metal3) for each split element, across the axis
    y_j_hi = y_arr_lo - 1.0
    joined = [e for e in els if len(lanes[e['name']]['s']) > 1]
    joined.sort(key=lambda e: -(max(lanes[e['name']]['s']) - min(lanes[e['name']]['s'])))
    for k, e in enumerate(joined):
        e['y_src'] = y_j_hi - k * JCH
    y_j_lo = y_j_hi - max(0, len(joined) - 1) * JCH
    n_el = len(els)
    y_gch_lo = y_arr_hi + 0.8                                 # gate channel, bottom line
    gate_order = sorted(els, key=lambda e: -(max(lanes[e['name']]['g']) - min(lanes[e['name']]['g'])))
    for k, e in enumerate(gate_order):
        e['y_gate'] = y_gch_lo + k * CH
    y_gch_hi = y_gch_lo + (n_el - 1) * CH

    # gate tracks (Metal3) from each column's lowest gate contact up to its element's line
    # (Metal4), which runs to the line's Metal5 drop
    for e in els:
        yl = e['y_gate']
        for x_, ylo in e['g_lo'].items():
            d.box('Metal3', x_ - TW / 2, ylo, x_ + TW / 2, yl + TW / 2 + 0.05)
            d.via('Via3', x_, yl)

    # ---- resistor row: every rppd's top head on one line just under the join lines ----
    def rcell(i):
        p = i['par']
        return d.pcell(i['model'], {'model': 'res_' + i['model'], 'w': p['w'], 'l': p['l'],
                                    'b': p.get('b', '0'), 'ps': '0.18u'})

    y_th = (y_j_lo if joined else y_arr_lo) - 0.13 - 0.3 - PAD / 2   # top head centre
    RH_GAP = 2.2                    # rppd body bottom to rhigh body top

    def res_pair(xc, ir, ih):
        """rppd with its top head on y_th, rhigh (if any) under it; returns lowest body y."""
        w, l = um(ir['par']['w']), um(ir['par']['l'])
        yb = y_th - 0.28 - l
        d.place(rcell(ir), xc - w / 2, yb)
        if ih is None:
            return yb, w, None
        wh, lh = um(ih['par']['w']), um(ih['par']['l'])
        d.place(rcell(ih), xc - wh / 2, yb - RH_GAP - lh)
        return yb - RH_GAP - lh, w, (wh, lh, yb)

    items = [(e['res_x'], e['rppd'], e['rhigh'], e) for e in els] + \
        [(xd_, ir, ih, None) for xd_, ir, ih in res_dummies]
    foot = sorted((xc - res_w(e_ or {'rppd': ir, 'rhigh': ih}) / 2,
                   xc + res_w(e_ or {'rppd': ir, 'rhigh': ih}) / 2) for xc, ir, ih, e_ in items)
    for (a0, a1), (b0, b1) in zip(foot, foot[1:]):
        if b0 - a1 < RES_GAP - 0.01:
            sys.exit('att_array.py: resistors at x %.2f and %.2f are %.2f um apart' % (a1, b0, b0 - a1))
    placed = [(xc, e, res_pair(xc, ir, ih)) for xc, ir, ih, e in items]

    # the hold resistor on the axis, beside Catt's strap, its top head on the same line
    wh, lh = um(hold['par']['w']), um(hold['par']['l'])
    x_hold = snap(W_STRAP / 2 + 0.9 + wh / 2)
    if x_hold + wh / 2 + 0.2 + RES_GAP > min(a0 for a0, a1 in foot if a0 > 0) + 0.01:
        sys.exit('att_array.py: the hold resistor does not fit in the axis gap')
    y_hold_top = y_th - 0.28                      # body top
    d.place(rcell(hold), x_hold - wh / 2, y_hold_top - lh)
    y_low = min([p_[2][0] for p_ in placed] + [y_hold_top - lh])
    y_gnd = y_low - 0.61 - 0.5 - 0.81   # ptap gnd bar bottom: its pSD 0.5 um from the resistors'
    for xc, e, (ylow_, w, rh) in placed:
        if e is None:
            # a dummy: one Metal1 sheet from the gnd bar over both heads of rppd (and rhigh)
            d.box('Metal1', xc - w / 2 + 0.02, y_gnd + 0.4, xc + w / 2 - 0.02, y_th + 0.15)
            continue
        yb = y_th - 0.28 - um(e['rppd']['par']['l'])          # rppd body bottom
        y_bot_head = yb - 0.28
        if rh is not None:
            wh_, lh_, _ = rh
            # rppd bottom head to rhigh top head, rhigh bottom head to the gnd bar
            d.box('Metal1', xc - w / 2 + 0.02, yb - RH_GAP + 0.15, xc + w / 2 - 0.02,
                  y_bot_head + 0.15)
            d.box('Metal1', xc - wh_ / 2 + 0.02, y_gnd + 0.4, xc + wh_ / 2 - 0.02,
                  yb - RH_GAP - lh_ - 0.15)
        else:
            d.box('Metal1', xc - w / 2 + 0.02, y_gnd + 0.4, xc + w / 2 - 0.02, y_bot_head + 0.15)
        # the source node: Metal2 track(s) down to the join line, or straight onto the top head
        x_s = e['x_s']
        d.via('Via1', x_s, y_th)
        if e in joined:
            yl = e['y_src']
            for x_, yhi in e['s_hi'].items():
                ylo_ = y_th - 0.145 if x_ == x_s else yl - TW / 2 - 0.05
                d.box('Metal2', x_ - 0.11, ylo_, x_ + 0.11, yhi)
                d.via('Via2', x_, yl)
            sx = lanes[e['name']]['s']
            d.box('Metal3', min(sx) - 0.2, yl - TW / 2, max(sx) + 0.2, yl + TW / 2)
        else:
            (x_, yhi), = e['s_hi'].items()
            d.box('Metal2', x_ - 0.11, y_th - 0.145, x_ + 0.11, yhi)

    # the hold resistor: top head up to Metal5 and an arm to the strap; bottom head to the gnd bar
    y_hh = y_hold_top + 0.28
    d.stack(x_hold, y_hh, 1, 5)
    d.box('Metal1', x_hold - 0.23, y_hh - 0.13, x_hold + 0.23, y_hh + 0.13)
    d.box('Metal5', 0, y_hh - 0.4, x_hold + 0.3, y_hh + 0.4)
    y_hl = y_hold_top - lh - 0.28
    d.box('Metal1', x_hold - 0.23, y_gnd + 0.4, x_hold + 0.23, y_hl + 0.13)

    # ---- Catt under the gnd bar, on the axis; Metal5 strap from the spine to its bottom plate
    wc, lc = um(catt['par']['w']), um(catt['par']['l'])
    y_catt_top = y_gnd - 1.6
    d.place(d.pcell('cmim', {'model': 'cap_cmim', 'w': catt['par']['w'], 'l': catt['par']['l']}),
            -wc / 2, y_catt_top - lc)
    y_jl, y_jh = (y_j_lo - 0.8, y_j_hi + 0.8) if joined else (y_sp, y_sp)
    d.box('Metal5', -W_STRAP / 2, y_catt_top - 1.0, W_STRAP / 2, y_jl)
    d.box('Metal5', -W_STRAP_J / 2, y_jl, W_STRAP_J / 2, y_jh)
    d.box('Metal5', -W_STRAP / 2, y_jh, W_STRAP / 2, y_sp)
    d.label('TopMetal1', 'att', 0, y_catt_top - lc / 2, 1.0, 1.0)

    # ---- line pins: one Metal5 drop a line, from its gate line up to the top edge ----
    # Each drop stands over its own element's gate tracks (at their mean x), so that the gate
    # line's Metal4 inside the array is no longer than its tracks span and the line's load is
    # mostly the switch's own gate; drops that would come closer than Metal5's least pitch
    # (W_DROP wide, the least width that encloses a Via4; M5_SPACE apart) are moved right, in the
    # order of the mean x of the elements' gate tracks.  The routes from the decoder's output
    # cells to these pins are the top level's (an estimated 17 fF a line, cells/ammlevelpa_rf.sp).
    order = sorted(els, key=lambda e: (sum(lanes[e['name']]['g']) / len(lanes[e['name']]['g'])))
    p_drop = W_DROP + M5_SPACE
    xs_drop = []
    for e in order:
        g_ = lanes[e['name']]['g']
        want = sum(g_) / len(g_)
        if xs_drop:
            want = max(want, xs_drop[-1] + p_drop)
        xs_drop.append(snap(want))
    y_top = y_gch_hi + Y_PIN                                  # top edge of the cell
    for k, e in enumerate(order):
        x_d = xs_drop[k]
        d.box('Metal5', x_d - W_DROP / 2, e['y_gate'] - 0.2, x_d + W_DROP / 2, y_top)
        d.label('Metal5', e['line'], x_d, y_top - 0.2, W_DROP, 0.4)
        # the element's gate line (Metal4) from its tracks to its drop
        gx = lanes[e['name']]['g'] + [x_d]
        xa_, xb_ = min(gx) - 0.2, max(gx) + 0.2
        if xb_ - xa_ < 0.6:                    # Metal4 least area (0.144 um^2 at 0.26 wide)
            xa_, xb_ = (xa_ + xb_) / 2 - 0.3, (xa_ + xb_) / 2 + 0.3
        d.box('Metal4', xa_, e['y_gate'] - TW / 2, xb_, e['y_gate'] + TW / 2)
        d.via('Via4', x_d, e['y_gate'])
    x_drop_half = max(abs(x_) for x_ in xs_drop) + W_DROP / 2

    x_half_all = max(x_half, x_drop_half, x_res_half, wc / 2) + 2.0
    xa, xb = -x_half_all, x_half_all

    # ptap strips of the array rows, the gnd bar of the resistors, gnd straps at both edges
    for p in range(NP + 1):
        d.place(d.pcell('ptap1', {'w': fmt(xb - xa), 'l': '0.3u'}), xa, p * P_PAIR + Y_TAP)
    d.place(d.pcell('ptap1', {'w': fmt(xb - xa), 'l': '0.78u'}), xa, y_gnd)
    for xs_ in (xa + 0.2, xb - 1.2):
        d.box('Metal1', xs_, y_gnd + 0.2, xs_ + 1.0, y_top)
    d.label('Metal1', 'gnd', xa + 0.7, y_top - 0.3, 0.4, 0.4)

    d.ly.write(gds_path)
    info = {'elements': len(els), 'skipped': skipped, 'fingers': sum(e['ng'] for e in els),
            'bbox': d.top.dbbox()}
    if png_path:
        write_png(d, gds_path, png_path)
    return info




def write_png(d, gds_path, png_path):
    """A small picture of the layout for the documentation (the kit's layer colours)."""
    import klayout.lay as lay
    v = lay.LayoutView()
    v.set_config('background-color', '#ffffff')
    v.set_config('grid-visible', 'false')
    v.load_layout(gds_path, True)
    lyp = os.path.join(os.environ['KLAYOUT_PATH'], 'tech', 'sg13g2.lyp')
    if os.path.exists(lyp):
        v.load_layer_props(lyp)
    v.max_hier()
    b = d.top.dbbox().enlarged(0.04 * d.top.dbbox().width(), 0.04 * d.top.dbbox().height())
    v.zoom_box(b)
    w = 1000
    v.save_image(png_path, w, max(200, int(w * b.height() / b.width())))


def main():
    ap = argparse.ArgumentParser(description=__doc__.split('\n')[0])
    ap.add_argument('--cell', default=os.path.join(ROOT, 'cells', 'att_array.sp'))
    ap.add_argument('--gds', default=os.path.join(ROOT, 'build', 'layout', 'att_array.gds'))
    ap.add_argument('--png', default=None)
    a = ap.parse_args()
    os.makedirs(os.path.dirname(os.path.abspath(a.gds)), exist_ok=True)
    info = draw(a.cell, a.gds, a.png)
    b = info['bbox']
    print('att_array.py: %d elements, %d switch fingers, %.1f x %.1f um, wrote %s'
          % (info['elements'], info['fingers'], b.width(), b.height(), a.gds))
    if info['skipped']:
        print('att_array.py: not drawn (estimated wire loads the layout replaces): %s'
              % ' '.join(info['skipped']))


if __name__ == '__main__':
    main()
