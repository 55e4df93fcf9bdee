#!/usr/bin/env python3
"""Level law of the attenuator array (att_array) at 16.8 GHz: the hand calculation.

The array hangs on the attenuator node (PD2's collector, PD3's input) through Catt.  The node is
modelled as the driver's own admittance Y_dev (PD2's output, PD3's input and PD2's de-Q rppd, taken
from a simulation of the chain with the array removed) in parallel with the load inductor L2 to
vcc, the project's inductor model (L in series with R = w0 L / 12).  L2 is chosen by this law so
that the node's susceptance is zero at level 7, mid trim (code 7 on every level), with the array in
place.  With Y(L) the admittance that the array presents at `att` in the state of level L:

    Y_node = Y_dev + 1 / (j w0 L2 + w0 L2 / 12)
    A_L    = 1 / | Y_node + Y(L) |,        Im(Y_node + Y(7, trim code 7)) = 0 sets L2

Every element (branch s_k, trim bit of level N) is one nMOS switch on the node side of its
resistor; on, it is R_seg in series with Ron (plus the switch's channel and junction capacitance);
off, it is the switch's drain capacitance.  Both are taken from the kit by simulation, never from
a lumped guess, with each switch's gate held as the driver holds it: through its line's decoder
output cell, the kit's transistor netlist of the cell (cells/decoder_lines.sp), and the line's
17 fF route.  The node run holds every line of the chain the same way, low.

Targets (architecture, "Level coding" and "The attenuator"):
  * A_N / A_1 = sqrt(N) * p_N, N = 2..7, each at its own trim code 7 (the untrimmed state), with
    p_N an optional predistortion (default 1.0) for the compression of PD3 and the PA at the
    higher levels, measured in the whole driver;
  * the trim LSB of each level is 2.15 % of that level's amplitude at code 7, trim bit b = 2^b LSB;
  * Ron is at most 10 % of a branch at 27 C, 1.2 V (the plan), and about 25 % of a trim bit
    (this law's own aim: the plan sets no share for trim bits);
  * each element's resistance has the temperature coefficient of rppd body (the plan's rule; the
    node's own resistance, Y_dev, drifts by about +81 ppm/K): the switch's
    positive TC is cancelled by the negative TC of the rppd contact heads and, where it can be
    drawn, an rhigh share.

Usage:
  python3 design/level_law.py               kit characterisation, element sizing, drift over
                                            supply and temperature (one ngspice thread)
  python3 design/level_law.py --write       the same, then rewrites the generated section of
                                            cells/att_array.sp (between its two markers)
  python3 design/level_law.py --bench LOG   the law with the admittances that benches/array_ac.sp
                                            printed into LOG, compared with the bench's own ratios
                                            and with the targets (0.05 % each, else it fails)
  python3 design/level_law.py --node        the node run: the chain without the array, every line
                                            low through its output cell; writes
                                            design/attenuator_node.txt, which the other modes read
  python3 design/level_law.py --extracted R --write
                                            the design run: up to R rounds of resizing each rppd
                                            on the drawn and extracted array (each round draws and
                                            extracts again); rewrites the generated section
  --slope 2=S2,...,7=S7                     output slopes s_N (the node's LSB is 2.15 % / s_N)
  --predistort 2=1.0,3=1.0,...,7=1.0        factors p_N on the targets A_N/A_1 (any subset of
                                            N = 2..7; the others stay 1.0), in every mode; in
                                            bench mode they must be the bench's own (its pre_lN)

Every figure printed comes from an ngspice run made by this script (design mode) or from the
bench's output (bench mode), and from the node model below.  A simulation that fails, or a figure
that is missing, stops the script with a non-zero exit.
"""
import argparse
import math
import os
import re
import subprocess
import sys
import tempfile

F0 = 16.8e9
W0 = 2 * math.pi * F0
Q_L2 = 12.0                     # models/ind_q12.lib: R = w0 L / 12, the same R at DC
# The attenuator node's own admittance at 16.8 GHz, without the array and without L2 (node mode,
# --node): the driver's chain (cells/ammlevelpa_rf.sp with its cells as they are, the array
# removed, L2 replaced by an ideal 1 uH feed) biased at typical, small signal, at 27 C and
# 1.2 V and at every end of temperature (0, 85 C) and supply (1.14, 1.26 V), every line of the
# chain held low as the driver holds it, through its decoder output cell on vddd (off_sw's t0
# included: its gate's termination is part of off_sw's load on PD2's input, which PD2's output
# follows).  It includes PD2's de-Q rppd, PD3's input and the chain's estimated wire load on the
# node.  The run writes design/attenuator_node.txt, which design mode reads.
NODE_FILE = os.path.join(os.path.dirname(os.path.abspath(__file__)), 'attenuator_node.txt')
NODE_PVT = [(t, v) for t in (0, 27, 85) for v in (1.14, 1.2, 1.26)]
Q_PLAN = 3.0                    # the plan's loaded Q of the node, for the off-capacitance rule
LSB_FRAC = 0.0215               # trim LSB against the level's amplitude at code 7, at the output
# The chain after the node (PD3, the PA) passes a change of the node's amplitude on a little
# smaller: level N's output moves as its node amplitude to the power s_N (the output slope,
# measured by design/trim_law.py on the whole RF chain).  The node's LSB of level N is sized as
# LSB_FRAC / s_N so that the step at the output is LSB_FRAC.  SLOPE holds s_N (--slope).
SLOPE = {n: 1.0 for n in range(2, 8)}


def lsb_node(n):
    return LSB_FRAC / SLOPE[n]
CODE_UNTRIMMED = 7
SHARE_BRANCH = 0.10             # Ron share of a branch at 27 C, 1.2 V (plan: <= 10 %)
SHARE_TRIM = 0.25               # Ron share of a trim bit (acceptable up to about 25 %)
VDD = 1.2
HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CELL = os.path.join(ROOT, 'cells', 'att_array.sp')
MARK_BEGIN = ('* >>> BEGIN section generated by design/level_law.py --write: '
              'do not edit by hand between these markers')
MARK_END = '* <<< END section generated by design/level_law.py'

RMIN_W = 0.5                    # um, Rppd.a / Rhi.a: least width of rppd and rhigh
RMIN_L = 0.5                    # um, Rppd.e / Rhi.f: least SalBlock length
GRID = 0.005                    # um, drawing grid
# One rppd width per family, so that the drawn resistors of a family sit side by side and match
# (the layout: rppd of one width per family with dummies). Each width is about the narrowest at
# which the family's lowest resistor (s1; bit 3 of level 2) still reaches the least SalBlock
# length: a wider family lengthens the high-value resistors, whose capacitance then bends their
# admittance at 16.8 GHz (at 5.4 um the sizing of s5 and s6 did not converge). The elements'
# TC left over against rppd body (the heads no longer cancel each switch's) is printed, and
# the drift figures carry it. On the drawn array the node is lossier (its wiring takes a
# smaller L2, whose loss grows), so s1 and s2 need less resistance: at 3.0 um s1's would be
# shorter than the least length; they form a wider family of their own.
W_FAMILY = {'branch_wide': 5.0, 'branch': 3.0, 'trim': 2.0}
WIDE = ('s1', 's2')


def family(e):
    return 'branch_wide' if e in WIDE else 'branch' if e in BRANCHES else 'trim'
# Every switch's gate is its line, driven by the decoder's output cell for it: the array holds no
# line driver (cells/att_array.sp).  At 16.8 GHz an element's on and off admittance depend on its
# gate's termination (the gate's charge flows through the cell), so every deck here holds each
# line as the whole driver does: through its output cell, the kit's own transistor netlist
# (cells/decoder_lines.sp, one subcircuit line_<name> a y vddd gnd a line, over the kit's
# standard-cell SPICE view), the cell's input at 0 or at the supply from a DC source, the cell on
# a vddd source at the deck's supply, with the 17 fF route of cells/ammlevelpa_rf.sp on the line.
LINE_CELLS = os.path.join(ROOT, 'cells', 'decoder_lines.sp')
ROUTE_F = 17e-15


def stdcell_spice():
    """The kit's standard cells as transistors (the output cells' subcircuits)."""
    pdk = os.environ.get('PDK_ROOT')
    if not pdk:
        fail('PDK_ROOT is not set')
    path = os.path.join(pdk, 'ihp-sg13g2', 'libs.ref', 'sg13g2_stdcell', 'spice',
                        'sg13g2_stdcell.spice')
    if not os.path.isfile(path):
        fail('the kit\'s standard-cell SPICE view is missing: %s' % path)
    return path


def decoder_line(ln):
    """The decoder's name of an array line: t1..t6 as they are, g<N>_<b> is g[(N-2)*4 + b]."""
    m = re.match(r'^g(\d)_(\d)$', ln)
    return 'g%d' % ((int(m.group(1)) - 2) * 4 + int(m.group(2))) if m else ln


def line_cells():
    """The deck lines that make the output cells available: the kit's standard cells and
    cells/decoder_lines.sp, which must define line_<name> for every line t0..t6, g0..g23."""
    try:
        text = open(LINE_CELLS).read()
    except OSError as exc:
        fail('cannot read %s: %s' % (LINE_CELLS, exc))
    have = set(re.findall(r'^\.subckt\s+line_(\w+)\s+a\s+y\s+vddd\s+gnd\s*$', text,
                          re.M | re.I))
    need = ['t%d' % k for k in range(7)] + ['g%d' % i for i in range(24)]
    missing = [n for n in need if n not in have]
    if missing:
        fail('%s lacks the output cells line_%s (a y vddd gnd)'
             % (os.path.relpath(LINE_CELLS, ROOT), ', line_'.join(missing)))
    return '.include %s\n.include %s' % (stdcell_spice(), LINE_CELLS)


def line_held(ln, src, vdd_net='vddd'):
    """Deck lines that hold array line `ln` through its output cell: the cell's input at node
    `src` (a source sets it low or high), the 17 fF route on the line."""
    return 'Xo%s %s %s %s 0 line_%s\nCr%s %s 0 %g' % (ln, src, ln, vdd_net, decoder_line(ln),
                                                    ln, ln, ROUTE_F)

BRANCHES = ['s%d' % k for k in range(1, 7)]
TRIMS = ['t%d_%d' % (n, b) for n in range(2, 8) for b in range(4)]
ELEMENTS = BRANCHES + TRIMS


def fail(msg):
    sys.stderr.write('level_law: ' + msg + '\n')
    sys.exit(1)


def read_node():
    """{(temp, vdd): complex Y_dev} from design/attenuator_node.txt (written by --node)."""
    try:
        text = open(NODE_FILE).read()
    except OSError:
        fail('%s is missing: run python3 design/level_law.py --node first'
             % os.path.relpath(NODE_FILE, ROOT))
    node = {}
    for line in text.split('\n'):
        if not line.strip() or line.startswith('#'):
            continue
        f = line.split()
        if len(f) != 4:
            fail('%s: not "temp vdd G C": %r' % (os.path.relpath(NODE_FILE, ROOT), line))
        node[(int(f[0]), float(f[1]))] = complex(float(f[2]), W0 * float(f[3]))
    missing = [k for k in NODE_PVT if k not in node]
    if missing:
        fail('%s lacks %s' % (os.path.relpath(NODE_FILE, ROOT), missing))
    return node


def y_dev(temp=27, vdd=None):
    """Y_dev at a temperature and supply, from the node run."""
    vdd = VDD if vdd is None else vdd
    return NODE[(temp, vdd)]


def node_mode():
    """Simulate the chain without the array and write design/attenuator_node.txt: every line
    of the chain (t0..t6, g0..g23) low through its decoder output cell, the cells on a vddd
    source that follows the chain's supply; the 17 fF routes are the chain's own."""
    rf = open(os.path.join(ROOT, 'cells', 'ammlevelpa_rf.sp')).read()
    if not re.search(r'^Xatt\s', rf, re.M) or not re.search(r'^XL2\s', rf, re.M):
        fail('cells/ammlevelpa_rf.sp has no Xatt or XL2 line to take out')
    rf = re.sub(r'^Xatt\s.*$', '* the array removed (node run)', rf, flags=re.M)
    rf = re.sub(r'^XL2\s.*$', 'LFEED vcc n2 1u', rf, flags=re.M)
    pdk = os.environ.get('PDK_ROOT')
    m = os.path.join(pdk, 'ihp-sg13g2', 'libs.tech', 'ngspice', 'models')
    lines = ['* node run: the chain without the array, small signal at the attenuator node',
             kit_header() + '.lib %s/cornerHBT.lib hbt_typ\n' % m]
    for c in ('bias', 'pd1', 'pd2', 'pd3', 'pa', 'off_sw'):
        lines.append('.include %s' % os.path.join(ROOT, 'cells', c + '.sp'))
    lines.append('.include %s' % os.path.join(ROOT, 'models', 'ind_q12.lib'))
    lines.append(line_cells())
    lines.append(rf)
    lines.append('Vcc vcc 0 %g\nIref vcc iref 100u\nRrf rf_in 0 50\nRload rf_out 0 50' % VDD)
    chain_lines = ['t%d' % k for k in range(7)] + ['g%d' % i for i in range(24)]
    lines.append('Xdut rf_in rf_out vcc 0 iref ' + ' '.join(chain_lines) + ' ammlevelpa_rf')
    # every line low through its output cell, as the driver holds it with the array off
    lines.append('Vddd vddd 0 %g' % VDD)
    lines.append('Xlines ' + ' '.join('0' for _ in chain_lines) + ' ' + ' '.join(chain_lines) +
                 ' vddd 0 decoder_lines')
    lines.append('Inode 0 xdut.n2 dc 0 ac 1')
    lines.append('.control')
    names = []
    for temp, vdd in NODE_PVT:
        tag = 'T%d_V%d' % (temp, round(vdd * 100))
        lines.append('option temp=%d\nalter Vcc dc = %g\nalter Vddd dc = %g\nac lin 1 %g %g'
                     % (temp, vdd, vdd, F0, F0))
        lines.append('let y = 1/v(xdut.n2)\nlet g = real(y)\nlet c = imag(y)/%r' % W0)
        lines.append('echo "g_%s = $&g"\necho "c_%s = $&c"' % (tag, tag))
        names += ['g_' + tag, 'c_' + tag]
    lines.append('.endc\n.end\n')
    v = spice('\n'.join(lines), names)
    out = ['# The attenuator node\'s own admittance at 16.8 GHz: the chain without the array, L2',
           '# replaced by an ideal 1 uH feed, small signal at its typical bias, every line (t0..t6,',
           '# g0..g23) held low through its decoder output cell (cells/decoder_lines.sp) on vddd at',
           '# the supply.',
           '# Generated by python3 design/level_law.py --node; do not edit.',
           '# temp_C vdd_V G_S C_F']
    for temp, vdd in NODE_PVT:
        tag = 'T%d_V%d' % (temp, round(vdd * 100))
        out.append('%d %g %.6e %.6e' % (temp, vdd, v['g_' + tag], v['c_' + tag]))
        print('node_%s_ohm = %.2f\nnode_%s_ff = %.2f' % (tag, 1 / v['g_' + tag], tag,
                                                          1e15 * v['c_' + tag]))
    with open(NODE_FILE, 'w') as f:
        f.write('\n'.join(out) + '\n')
    print('# wrote %s' % os.path.relpath(NODE_FILE, ROOT))


def y_ind(l):
    """Admittance of the project's inductor model (L with R = w0 L / 12) at 16.8 GHz."""
    return 1.0 / (1j * W0 * l + W0 * l / Q_L2)


def l_for(b):
    """The ind_q12 inductance whose susceptance at 16.8 GHz is -b."""
    if b <= 0:
        fail('no inductor resonates a susceptance of %g S' % b)
    return 1.0 / (W0 * b * (1.0 + 1.0 / Q_L2 ** 2))


class _Node:
    """Y_dev, read from the node run when first needed (node mode runs without it)."""
    def __getitem__(self, key):
        if not hasattr(self, 'data'):
            self.data = read_node()
        return self.data[key]


NODE = _Node()


def g_bare():
    """Conductance of the node without the array, L2 tuned to the node alone."""
    yd = y_dev()
    return (yd + y_ind(l_for(yd.imag))).real




def parse_predistort(text):
    pre = {n: 1.0 for n in range(1, 8)}
    if text is None:
        return pre
    for item in text.split(','):
        m = re.match(r'^\s*([2-7])\s*=\s*([0-9.]+)\s*$', item)
        if not m:
            fail('--predistort takes N=factor pairs, N = 2..7: %r' % item)
        x = float(m.group(2))
        if not 0.8 <= x <= 1.25:
            fail('predistortion factor %g for level %s is outside 0.8..1.25' % (x, m.group(1)))
        pre[int(m.group(1))] = x
    return pre


# ----------------------------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------------------------
def kit_header(mos='mos_tt'):
    pdk = os.environ.get('PDK_ROOT')
    if not pdk:
        fail('PDK_ROOT is not set')
    m = os.path.join(pdk, 'ihp-sg13g2', 'libs.tech', 'ngspice', 'models')
    return ('.lib %s/cornerMOSlv.lib %s\n.lib %s/cornerRES.lib res_typ\n'
            '.lib %s/cornerCAP.lib cap_typ\n' % (m, mos, m, m))


def spice(deck, names):
    """Run one deck in a scratch folder; return the printed `name = value` figures."""
    pdk = os.environ.get('PDK_ROOT')
    osdi = os.path.join(pdk, 'ihp-sg13g2', 'libs.tech', 'ngspice', 'osdi')
    with tempfile.TemporaryDirectory() as tmp:
        with open(os.path.join(tmp, '.spiceinit'), 'w') as f:
            f.write('set num_threads=1\nset ng_nomodcheck\n')
            for o in ('psp103', 'r3_cmc', 'mosvar'):
                f.write('osdi %s/%s.osdi\n' % (osdi, o))
        with open(os.path.join(tmp, 'deck.sp'), 'w') as f:
            f.write(deck)
        r = subprocess.run(['ngspice', '-b', 'deck.sp'], cwd=tmp, capture_output=True, text=True)
    out = r.stdout + r.stderr
    vals = {k: float(v) for k, v in re.findall(r'^(\w+) = ([-+0-9.eE]+)\s*$', out, re.M)}
    missing = [n for n in names if n not in vals]
    if r.returncode != 0 or missing:
        fail('ngspice failed (rc %d), missing %s\n%s' % (r.returncode, missing[:5], out[-3000:]))
    return vals


# ----------------------------------------------------------------------------------------------
# Kit: sheet and head resistance of rppd and rhigh, switch Ron per unit finger, over temperature
# ----------------------------------------------------------------------------------------------
def kit():
    geo = [(0.5, 1.0), (0.5, 5.0), (2.0, 1.0), (2.0, 5.0)]
    lines = ['* kit characterisation', kit_header()]
    for t in ('rppd', 'rhigh'):
        for i, (w, l) in enumerate(geo):
            lines.append('V%s%d %s%d 0 0.1\nX%s%d %s%d 0 0 %s w=%gu l=%gu b=0'
                         % (t, i, t, i, t, i, t, i, t, w, l))
    lines.append('Vd d 0 0.01\nVg g 0 %g\nXn d g 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=10' % VDD)
    lines.append('.control')
    names = []
    for temp in (0, 27, 85):
        for vg in (1.14, 1.2, 1.26):
            lines.append('set temp = %d\nalter Vg dc = %g\nop' % (temp, vg))
            n = 'ron_T%d_V%d' % (temp, round(vg * 100))
            lines.append('let x = -0.01/i(Vd)\necho "%s = $&x"' % n)
            names.append(n)
            if vg != VDD:
                continue
            for t in ('rppd', 'rhigh'):
                for i in range(len(geo)):
                    n = '%s%d_T%d' % (t, i, temp)
                    lines.append('let x = -0.1/i(V%s%d)\necho "%s = $&x"' % (t, i, n))
                    names.append(n)
    lines.append('.endc\n.end\n')
    v = spice('\n'.join(lines), names)
    k = {'rf': {}, 'geo': geo}
    for temp in (0, 27, 85):
        for vg in (1.14, 1.2, 1.26):
            k['rf'][(temp, vg)] = 10 * v['ron_T%d_V%d' % (temp, round(vg * 100))]
    for t in ('rppd', 'rhigh'):
        fit = {}
        for temp in (0, 27, 85):
            r = [v['%s%d_T%d' % (t, i, temp)] for i in range(len(geo))]
            s_a, s_b = (r[1] - r[0]) / 4.0, (r[3] - r[2]) / 4.0     # ohm per um of length
            h_a, h_b = r[0] - s_a, r[2] - s_b                       # both heads
            q = s_a / s_b
            dw = (2.0 - 0.5 * q) / (q - 1.0)                        # um, width offset
            rsh = s_b * (2.0 + dw)                                  # ohm per square
            rc = 0.5 * (h_a * 0.5 + h_b * 2.0)                      # ohm*um, both heads
            fit[temp] = (rsh, dw, rc)
        k[t] = fit
    return k


def tc(x0, x27, x85):
    """Two-point temperature coefficient over 0..85 C, ppm/K, against the 27 C value."""
    return 1e6 * (x85 - x0) / (85.0 * x27)


def res_value(k, t, w, l, temp=27):
    rsh, dw, rc = k[t][temp]
    return rsh * l / (w + dw) + rc / w


def placement(rf):
    """Where the switch goes: 100 unit fingers with a 9x Ron resistor (a 10 % branch), the switch
    on the node side or on the ground side of the resistor, gate low and high (AC ground)."""
    rseg = 9.0 * rf / 100
    deck = ['* switch placement', kit_header(),
            'Vg g 0 0',
            'Va na 0 dc 0 ac 1\nXa na g sa 0 sg13_lv_nmos w=15u l=0.13u ng=100\nRa sa 0 %g' % rseg,
            'Vb nb 0 dc 0 ac 1\nRb nb db %g\nXb db g 0 0 sg13_lv_nmos w=15u l=0.13u ng=100' % rseg,
            '.control']
    names = []
    for state, vg in (('off', 0.0), ('on', VDD)):
        deck.append('alter Vg dc = %g\nac lin 1 %g %g' % (vg, F0, F0))
        for side, src in (('node', 'Va'), ('ground', 'Vb')):
            for part, fn in (('g', 'real'), ('c', 'imag')):
                n = 'pl_%s_%s_%s' % (side, state, part)
                deck.append('let x = %s(-i(%s))\necho "%s = $&x"' % (fn, src, n))
                names.append(n)
    deck.append('.endc\n.end\n')
    v = spice('\n'.join(deck), names)
    print('# switch placement, 100 fingers with %.0f ohm (10 %% Ron branch), per finger:' % rseg)
    for side in ('node', 'ground'):
        goff, coff = v['pl_%s_off_g' % side] / 100, v['pl_%s_off_c' % side] / W0 / 100
        gon, con = v['pl_%s_on_g' % side] / 100, v['pl_%s_on_c' % side] / W0 / 100
        print('place_%s_off_c_af = %.1f\nplace_%s_off_g_us = %.3f\nplace_%s_on_c_af = %.1f\n'
              'place_%s_on_g_us = %.1f\nplace_%s_on_minus_off_c_af = %.1f'
              % (side, 1e18 * coff, side, 1e6 * goff, side, 1e18 * con, side, 1e6 * gon,
                 side, 1e18 * (con - coff)))


# ----------------------------------------------------------------------------------------------
# The ideal resistive law (the plan's starting point)
# ----------------------------------------------------------------------------------------------
def ideal_law():
    d7 = 1.0 / (1.0 - CODE_UNTRIMMED * LSB_FRAC)
    d1 = d7 * math.sqrt(7.0)
    d = {n: d1 / math.sqrt(n) for n in range(1, 8)}
    gb = {1: d1 - 1.0}
    for n in range(2, 8):
        gb[n] = (1.0 - CODE_UNTRIMMED * LSB_FRAC) * d[n] - 1.0      # branches on at level n
    units = {'s%d' % k: gb[k] - gb[k + 1] for k in range(1, 7)}
    for n in range(2, 8):
        for b in range(4):
            units['t%d_%d' % (n, b)] = (2 ** b) * LSB_FRAC * d[n]
    return d, units


# ----------------------------------------------------------------------------------------------
# Element sizing: switch fingers, rppd and rhigh geometry with the TC condition
# ----------------------------------------------------------------------------------------------
SNAP = [True]


def snap(x):
    """Round to the drawing grid (off while the sizing iterates, so that it converges)."""
    return round(round(x / GRID) * GRID, 4) if SNAP[0] else x


def geometry(k, rr, ron, tcs, family):
    """Rppd for the remainder rr [ohm] beside a switch of ron [ohm], at its family's width.
    Returns (wp, lp, residual ppm/K against rppd body, why): why is 'family'; a remainder that
    cannot reach the least length at that width stops the script."""
    d_head = tcs['head'] - tcs['body']       # TC of each material against the target
    d_sw = tcs['sw'] - tcs['body']
    rsh, dw, rc = k['rppd'][27]
    wp = W_FAMILY[family]
    lp = snap((rr - rc / wp) * (wp + dw) / rsh)
    if lp < RMIN_L:
        fail('%.1f ohm is too little for an rppd %.3f um wide (length %.3f um): widen the '
             '%s family' % (rr, wp, lp, family))
    rp = res_value(k, 'rppd', wp, lp)
    resid = (ron * d_sw + (rc / wp) * d_head) / (ron + rp)
    return wp, lp, resid, 'family'


def grid_step(k, d):
    """One drawing-grid step of an element's rppd length, as a share of its resistance."""
    rsh, dw, _ = k['rppd'][27]
    return rsh * GRID / (d['wp'] + dw) / (d['ron'] + res_value(k, 'rppd', d['wp'], d['lp']))


def element_deck(design, k, temp=27, vdd=VDD, mos='mos_tt'):
    """One deck: every element alone, node at 0 V DC driven by 1 V AC, gates low then high (the
    line itself, through the decoder's output cell for it, whose input source Vlin sets);
    Catt and the hold resistor alone."""
    fx = cell_fixed()
    lines = ['* array elements, one by one', kit_header(mos), line_cells(), '.include %s' % CELL,
             'Vlin lin 0 0', 'Vddd vddd 0 %g' % vdd]
    for e in ELEMENTS:
        d = design[e]
        lines.append('V%s n%s 0 dc 0 ac 1' % (e, e))
        ln = element_line(e)
        lines.append(line_held(ln, 'lin'))
        lines.append('Xsw%s n%s %s s%s 0 sg13_lv_nmos w=%gu l=0.13u ng=%d'
                     % (e, e, ln, e, d['ng'] * 0.15, d['ng']))
        lines.append('Xrp%s s%s 0 0 rppd w=%gu l=%gu b=0' % (e, e, d['wp'], d['lp']))
    lines.append('Vcatt nc 0 dc 0 ac 1\nXcatt nc 0 cap_cmim w=%gu l=%gu' % fx['catt_wl'])
    lines.append('Vhold nh 0 dc 0 ac 1\nXhold nh 0 0 rhigh w=%gu l=%gu b=0' % fx['hold_wl'])
    lines.append('.option method=gear reltol=1e-4\n.temp %g\n.control' % temp)
    names = []
    for state, vin in (('off', 0.0), ('on', vdd)):
        lines.append('alter Vlin dc = %g\nac lin 1 %g %g' % (vin, F0, F0))
        for e in ELEMENTS:
            for part in ('re', 'im'):
                n = 'y%s_%s_%s' % (part, e, state)
                lines.append('let x = %s(-i(V%s))\necho "%s = $&x"'
                             % ('real' if part == 're' else 'imag', e, n))
                names.append(n)
    for part in ('re', 'im'):
        lines.append('let x = %s(1/(-i(Vcatt)))\necho "zc_%s = $&x"'
                     % ('real' if part == 're' else 'imag', part))
        lines.append('let x = %s(-i(Vhold))\necho "yhold_%s = $&x"'
                     % ('real' if part == 're' else 'imag', part))
        names += ['zc_' + part, 'yhold_' + part]
    lines.append('.endc\n.end\n')
    v = spice('\n'.join(lines), names)
    yon = {e: complex(v['yre_%s_on' % e], v['yim_%s_on' % e]) for e in ELEMENTS}
    yoff = {e: complex(v['yre_%s_off' % e], v['yim_%s_off' % e]) for e in ELEMENTS}
    yfix = complex(v['yhold_re'], v['yhold_im'])
    ybase = yfix + sum(yoff.values())
    dy = {e: yon[e] - yoff[e] for e in ELEMENTS}
    return ybase, dy, complex(v['zc_re'], v['zc_im']), yoff


# ----------------------------------------------------------------------------------------------
# The cell: its hand-written fixed parts are read from it, its element section is generated
# ----------------------------------------------------------------------------------------------
def read_cell():
    """Split cells/att_array.sp at its markers: (head incl. begin marker, section, tail)."""
    try:
        text = open(CELL).read()
    except OSError as exc:
        fail('cannot read the cell: %s' % exc)
    lines = text.split('\n')
    b = [i for i, s in enumerate(lines) if s.strip() == MARK_BEGIN]
    e = [i for i, s in enumerate(lines) if s.strip() == MARK_END]
    if len(b) != 1 or len(e) != 1 or e[0] < b[0]:
        fail('the cell must hold each marker once, begin before end')
    return lines[:b[0] + 1], lines[b[0] + 1:e[0]], lines[e[0]:]


def cell_fixed():
    """Catt and the hold resistor, from the hand-written part (the drawn array's wiring comes
    from its extraction, not from estimates)."""
    head, _, tail = read_cell()
    text = '\n'.join(head + tail)
    fx = {}
    pats = {'catt': r'^XCATT\s+att\s+na\s+cap_cmim\s+w=([0-9.]+)u\s+l=([0-9.]+)u',
            'hold': r'^XRHOLD\s+na\s+gnd\s+gnd\s+rhigh\s+w=([0-9.]+)u\s+l=([0-9.]+)u'}
    for key, p in pats.items():
        m = re.findall(p, text, re.M)
        if len(m) != 1:
            fail('the cell\'s hand-written part lacks (or repeats) %s' % key)
        fx[key] = m[0]
    if re.search(r'^C\w*\s', text, re.M | re.I):
        fail('the cell\'s hand-written part holds a plain capacitor: the drawn array has no '
             'estimated wire loads')
    return {'catt_wl': tuple(float(x) for x in fx['catt']),
            'hold_wl': tuple(float(x) for x in fx['hold'])}


def fmt_um(x):
    return ('%.3f' % x).rstrip('0').rstrip('.')


def section_lines(design, k, tcs, law, pre):
    """The generated element section: every element with the reason for its size."""
    rn7 = law.r_l7()
    tsw, thd = tcs['sw'], tcs['head']
    out = ['* Sized by the level law (design/level_law.py; "Level law" in the documentation) for '
           'the',
           '* attenuator node Y_dev = %.2f mS + j w %.1f fF (the driver\'s chain without the array,'
           % (1e3 * y_dev().real, 1e15 * y_dev().imag / W0),
           '* 27 C, 1.2 V, typical) with L2 = %.4f nH (ind_q12) tuned at level 7, trim code 7 on'
           % (1e9 * law.l2),
           '* every level: node resistance %.1f ohm at level 7 (R_n7 below).  Targets A_N/A_1 ='
           % rn7,
           '* sqrt(N) * p_N at trim code 7, trim LSB %.2f %% of the level at the output (%s at'
           % (100 * LSB_FRAC, ', '.join('%.3f' % (100 * lsb_node(n)) for n in range(2, 8))),
           '* the node for N = 2..7, with the output slopes s_N below); %s.'
           % (
              'p_N = 1 (no predistortion)' if all(abs(pre[n] - 1) < 1e-12 for n in pre) else
              'predistortion below'),
           '* G = Re(Y_on - Y_off) of the element at 16.8 GHz; R at DC from the kit.',
           '* Kit (tt, 27 C, 1.2 V): unit finger Ron %.0f ohm, %+.0f ppm/K; rppd body %+.0f ppm/K,'
           % (design['_rf'], tsw, tcs['body']),
           '* contact heads %+.0f ppm/K.  One rppd width a family: branches %s, trim bits %s um'
           % (thd, '%s um (s1, s2) and %s um (s3..s6)' % (fmt_um(W_FAMILY['branch_wide']),
                                                          fmt_um(W_FAMILY['branch'])),
              fmt_um(W_FAMILY['trim'])),
           '* (about the narrowest at which the family\'s lowest resistor reaches the least length);'
           ' each',
           '* element\'s TC left over against rppd body is given beside it.']
    if any(abs(pre[n] - 1) > 1e-12 for n in pre):
        out.append('* Predistortion p_N, N = 2..7: %s'
                   % ' '.join('%.4f' % pre[n] for n in range(2, 8)))
    out.append('* Output slopes s_N, N = 2..7: %s' % ' '.join('%.4f' % SLOPE[n] for n in range(2, 8)))
    out.append('')
    for e in ELEMENTS:
        d = design[e]
        rp = res_value(k, 'rppd', d['wp'], d['lp'])
        rtot = d['ron'] + rp
        g = d['g']
        if e in BRANCHES:
            n = e[1]
            line, tag, what = 't' + n, 'S' + n, 'branch s' + n
            why_sw = '<= 10 %: Ron supply and TC drift stay small'
            fam = family(e).replace('_', ' ')
        else:
            n, b = e[1], e[3]
            line, tag = 'g%s_%s' % (n, b), 'T%s%s' % (n, b)
            what = 'trim bit %s of level %s (%d LSB)' % (b, n, 2 ** int(b))
            why_sw = 'about 25 %: fewer fingers, less off capacitance'
            fam = 'trim'
        gn, sn = line, 's_' + e
        out.append('* %s, line %s: G = %.3f mS = %.4f/R_n7 at 16.8 GHz, %.0f ohm at DC'
                   % (what, line, 1e3 * g, g * rn7, rtot))
        share = d['ron'] / rtot
        rule = SHARE_BRANCH if e in BRANCHES else SHARE_TRIM
        if share > rule * 1.05:
            whose = 'the plan\'s' if e in BRANCHES else 'this law\'s own'
            why_sw = ('over %s %.0f %%: the fingers are the schematic sizing\'s, the '
                      'resistor came down on the drawn array\'s lossier node' % (whose, 100 * rule))
        out.append('XSW%s na %s %s gnd sg13_lv_nmos w=%su l=0.13u ng=%d ; Ron %.1f ohm = %.1f %% '
                   'of the element (%s)' % (tag, gn, sn, fmt_um(d['ng'] * 0.15), d['ng'],
                                            d['ron'], 100 * share, why_sw))
        out.append('XRP%s %s gnd gnd rppd w=%su l=%su b=0 ; %.0f ohm at the %s family\'s width; '
                   'the element\'s TC is %+.0f ppm/K off rppd body'
                   % (tag, sn, fmt_um(d['wp']), fmt_um(d['lp']), rp, fam, d['resid']))
        out.append('')
    return out


def write_cell(lines):
    head, _, tail = read_cell()
    text = '\n'.join(head + lines + tail)
    tmp = CELL + '.tmp'
    with open(tmp, 'w') as f:
        f.write(text)
    os.replace(tmp, CELL)
    print('# wrote the generated section of %s (%d lines)' % (os.path.relpath(CELL, ROOT),
                                                             len(lines)))


# ----------------------------------------------------------------------------------------------
# The law
# ----------------------------------------------------------------------------------------------
MID = {n: CODE_UNTRIMMED for n in range(2, 8)}


def on_set(level, trim):
    """Elements on at a level, with trim[n] the 4-bit code of level n."""
    s = set('s%d' % k for k in range(1, 7) if level <= k)
    if 2 <= level <= 7:
        s |= set('t%d_%d' % (level, b) for b in range(4) if (trim[level] >> b) & 1)
    return s


class Law:
    """The node (Y_dev and L2) with the array on it.  L2 is tuned at level 7, mid trim, unless
    it is given (drift: the inductor as tuned at 27 C, 1.2 V; bench: the bench's inductor)."""

    def __init__(self, ybase, dy, zc, ydev=None, l2=None):
        self.ybase, self.dy, self.zc = ybase, dict(dy), zc
        self.ydev = y_dev() if ydev is None else ydev
        self.l2 = l2
        self.fixed_l2 = l2 is not None
        if not self.fixed_l2:
            self.tune()

    def y_att(self, level, trim):
        yint = self.ybase + sum(self.dy[e] for e in on_set(level, trim))
        return 1.0 / (1.0 / yint + self.zc)

    def tune(self):
        if not self.fixed_l2:
            self.l2 = l_for(self.ydev.imag + self.y_att(7, MID).imag)

    def y_node(self):
        return self.ydev + y_ind(self.l2)

    def amp(self, level, code=CODE_UNTRIMMED):
        trim = dict(MID)
        if 2 <= level <= 7:
            trim[level] = code
        return 1.0 / abs(self.y_node() + self.y_att(level, trim))

    def lsb_pct(self, n):
        return 50.0 * (self.amp(n, CODE_UNTRIMMED - 1) - self.amp(n, CODE_UNTRIMMED + 1)) \
            / self.amp(n, CODE_UNTRIMMED)

    def y_l7(self):
        return self.y_node() + self.y_att(7, MID)

    def r_l7(self):
        """The node's resistance at level 7, mid trim (where it is tuned)."""
        return 1.0 / self.y_l7().real

    def c_l7(self):
        """All capacitance that L2 resonates at level 7: the device's and the array's."""
        return (self.ydev.imag + self.y_att(7, MID).imag) / W0


def bisect(f, lo, hi, n=80):
    """Root of a monotonic f between lo and hi; fails when the target is not bracketed."""
    flo, fhi = f(lo), f(hi)
    if (flo > 0) == (fhi > 0):
        fail('target out of reach between %g and %g S' % (lo, hi))
    for _ in range(n):
        mid = 0.5 * (lo + hi)
        if (f(mid) > 0) == (flo > 0):
            lo, flo = mid, f(mid)
        else:
            hi = mid
    return 0.5 * (lo + hi)


def target(n, pre):
    return math.sqrt(n) * pre[n]


def solve_targets(ybase, dy, zc, pre):
    """Real part of each element's on-minus-off admittance that meets the targets, the imaginary
    parts held at their simulated values, L2 retuned as level 7 changes.  Sequential: level 7
    trim, then levels 6..2 (branch and trim), then level 1."""
    law = Law(ybase, dy, zc)
    g = {e: dy[e].real for e in ELEMENTS}

    def setg(e, x):
        g[e] = x
        law.dy[e] = complex(x, dy[e].imag)

    def set_trim(n, x):
        for b in range(4):
            setg('t%d_%d' % (n, b), (2 ** b) * x)
        law.tune()

    x7 = bisect(lambda x: (set_trim(7, x), law.lsb_pct(7) - 100 * lsb_node(7))[1], 1e-6, 0.01)
    set_trim(7, x7)
    a7 = law.amp(7)
    a1 = a7 / target(7, pre)
    for n in range(6, 1, -1):
        for _ in range(30):
            bisect(lambda x: (setg('s%d' % n, x), law.amp(n) - a1 * target(n, pre))[1],
                   1e-7, 0.1)
            xn = bisect(lambda x: (set_trim(n, x), law.lsb_pct(n) - 100 * lsb_node(n))[1],
                        1e-6, 0.01)
            set_trim(n, xn)
    bisect(lambda x: (setg('s1', x), law.amp(1) - a1)[1], 1e-6, 0.2)
    return g


def report_law(law, tag, pre):
    a1 = law.amp(1)
    worst = 0.0
    for n in range(1, 8):
        r = law.amp(n) / a1
        err = 100.0 * (r / target(n, pre) - 1.0)
        worst = max(worst, abs(err))
        print('%s_ratio_l%d = %.5f' % (tag, n, r))
        print('%s_target_l%d = %.5f' % (tag, n, target(n, pre)))
        print('%s_err_l%d_pct = %.3f' % (tag, n, err))
    for n in range(2, 8):
        print('lsb%d_pct = %.3f' % (n, law.lsb_pct(n)))
    for n in range(2, 8):
        lo = 100 * (law.amp(n, 0) / law.amp(n) - 1)
        hi = 100 * (law.amp(n, 15) / law.amp(n) - 1)
        print('trim_l%d_code0_pct = %.2f\ntrim_l%d_code15_pct = %.2f' % (n, lo, n, hi))
    print('%s_worst_err_pct = %.3f' % (tag, worst))
    return worst


def report_node(law, tag):
    """The node at level 7: L2, resistance, loaded Q, and the array's loss."""
    gb = g_bare()
    y7 = law.y_l7()
    pfx = tag + '_' if tag else ''
    print('%sl2_nh = %.5f' % (pfx, 1e9 * law.l2))
    print('%sl2_loss_ohm = %.1f' % (pfx, 1.0 / y_ind(law.l2).real))
    print('%srn_l7_ohm = %.2f' % (pfx, law.r_l7()))
    print('%srn_no_array_same_l2_ohm = %.2f' % (pfx, 1.0 / law.y_node().real))
    print('%srn_bare_ohm = %.2f' % (pfx, 1.0 / gb))
    print('%snode_b_l7_ms = %.4f' % (pfx, 1e3 * y7.imag))
    print('%stank_c_l7_ff = %.2f' % (pfx, 1e15 * law.c_l7()))
    print('%sq_l7 = %.3f' % (pfx, W0 * law.c_l7() * law.r_l7()))
    # the array's cost at level 7: against the bare node with L2 tuned to it alone, and against
    # the node with the same L2 (the array's own loss only)
    print('%sloss_l7_db = %.3f' % (pfx, 20 * math.log10(law.amp(7) * gb)))
    print('%sloss_l7_same_l2_db = %.3f' % (pfx, 20 * math.log10(law.amp(7) * law.y_node().real)))
    print('%sl1_below_l7_db = %.3f' % (pfx, 20 * math.log10(law.amp(7) / law.amp(1))))


# ----------------------------------------------------------------------------------------------
# Design mode
# ----------------------------------------------------------------------------------------------
def design_mode(pre):
    k = kit()
    rf = k['rf'][(27, VDD)]
    tcs = {'sw': tc(k['rf'][(0, VDD)], rf, k['rf'][(85, VDD)])}
    for t, key in (('rppd', 'body'), ('rhigh', 'rhigh')):
        sq = [k[t][T][0] for T in (0, 27, 85)]
        tcs[key] = tc(*sq)
        if t == 'rppd':
            tcs['head'] = tc(*[k[t][T][2] for T in (0, 27, 85)])
    print('# kit at tt (one deck): rppd %.1f ohm/sq, width offset %.3f um, heads %.1f ohm*um'
          % k['rppd'][27])
    print('# kit at tt (one deck): rhigh %.1f ohm/sq, width offset %.3f um, heads %.1f ohm*um'
          % k['rhigh'][27])
    print('ron_unit_finger_ohm = %.1f' % rf)
    for (temp, vg), r in sorted(k['rf'].items()):
        print('ron_unit_T%d_V%d_ohm = %.1f' % (temp, round(vg * 100), r))
    print('tc_rppd_body_ppm = %.0f\ntc_rppd_heads_ppm = %.0f\ntc_rhigh_ppm = %.0f\n'
          'tc_switch_ppm = %.0f' % (tcs['body'], tcs['head'], tcs['rhigh'], tcs['sw']))
    print('tc_node_dev_ppm = %.0f' % tc(*[1.0 / y_dev(T).real for T in (0, 27, 85)]))
    print('# element target TC = rppd body, %.0f ppm/K' % tcs['body'])
    if any(abs(pre[n] - 1.0) > 1e-12 for n in pre):
        for n in range(2, 8):
            print('predistort_l%d = %.4f' % (n, pre[n]))
    placement(rf)

    d, units = ideal_law()
    print('# ideal resistive law: D_N = 1 + R_n G at code 7')
    for n in range(1, 8):
        print('ideal_D%d = %.4f' % (n, d[n]))
    for e in BRANCHES:
        print('ideal_units_%s = %.4f' % (e, units[e]))
    for n in range(2, 8):
        print('ideal_units_lsb%d = %.4f' % (n, units['t%d_0' % n]))

    # first guess of the node's resistance: Y_dev and the loss of an L2 that also resonates
    # about 100 fF of array; the sizing iterates from there
    r_guess = 1.0 / (y_dev().real + (y_dev().imag + W0 * 100e-15) / Q_L2)
    print('rn_first_guess_ohm = %.1f' % r_guess)
    # initial sizes from the ideal law; fingers from the Ron share, recounted once the element
    # resistances have converged (the detuning and losses raise every conductance)
    design = {}
    for e in ELEMENTS:
        design[e] = {'rt': r_guess / units[e], 'ng': 0}

    def count(e, rnd):
        share = SHARE_BRANCH if e in BRANCHES else SHARE_TRIM
        ngf = max(1, int(math.ceil(rf / (share * design[e]['rt']) - 1e-9)))
        if rnd >= 2:                          # from the third count on, only add fingers
            ngf = max(ngf, design[e]['ng'])
        changed = ngf != design[e]['ng']
        if changed and design[e]['ng']:
            print('# %s: %d -> %d fingers' % (e, design[e]['ng'], ngf))
        design[e].update(ng=ngf)
        return changed

    def realise(e):
        dd = design[e]
        ron = rf / dd['ng']
        wp, lp, resid, why = geometry(k, dd['rt'] - ron, ron, tcs,
                                      family(e))
        dd.update(wp=wp, lp=lp, resid=resid, why=why, ron=ron)

    SNAP[0] = False
    for rnd in range(8):
        if not any([count(e, rnd) for e in ELEMENTS]):
            break
        for e in ELEMENTS:
            realise(e)
        for it in range(12):
            ybase, dy, zc, yoff = element_deck(design, k)
            g = solve_targets(ybase, dy, zc, pre)
            worst = max(abs(dy[e].real / g[e] - 1) for e in ELEMENTS)
            print('# sizing round %d pass %d: worst element conductance error %.4f %% (%s)'
                  % (rnd + 1, it + 1, 100 * worst,
                     max(ELEMENTS, key=lambda e: abs(dy[e].real / g[e] - 1))))
            for e in ELEMENTS:
                design[e]['rt'] *= dy[e].real / g[e]
                realise(e)
            if worst < 1e-4:
                break
        else:
            fail('element sizing did not converge')
    else:
        fail('finger counts did not settle')
    SNAP[0] = True                            # the drawn sizes, then the law with them
    for e in ELEMENTS:
        realise(e)
    ybase, dy, zc, yoff = element_deck(design, k)
    g = solve_targets(ybase, dy, zc, pre)
    print('# on the drawing grid: worst element conductance error %.3f %%'
          % (100 * max(abs(dy[e].real / g[e] - 1) for e in ELEMENTS)))

    law = Law(ybase, dy, zc)
    rn7 = law.r_l7()
    for e in ELEMENTS:
        design[e]['g'] = dy[e].real
    design['_rf'] = rf
    print('# element table (27 C, 1.2 V): G = Re(Y_on - Y_off) at 16.8 GHz, R_tot at DC from the '
          'kit fit, R_n7 = %.1f ohm' % rn7)
    print('# %-6s %7s %7s %7s %4s %7s %6s %6s %6s %6s' % (
        'elem', 'G_mS', 'G*R_n7', 'R_tot', 'ng', 'Ron', 'share', 'rp_w', 'rp_l', 'TCres'))
    fingers = 0
    for e in ELEMENTS:
        dd = design[e]
        rp = res_value(k, 'rppd', dd['wp'], dd['lp'])
        rtot = dd['ron'] + rp
        fingers += dd['ng']
        print('# %-6s %7.3f %7.4f %7.1f %4d %7.1f %5.1f%% %6.3f %6.3f %6.0f' % (
            e, 1e3 * dy[e].real, rn7 * dy[e].real, rtot, dd['ng'], dd['ron'],
            100 * dd['ron'] / rtot, dd['wp'], dd['lp'], dd['resid']))
    report_node(law, '')
    c_off = sum(yoff.values()).imag / W0
    c_tank = law.c_l7()
    c_plan = Q_PLAN / (W0 * rn7)
    print('switch_fingers_total = %d' % fingers)
    print('off_c_elements_ff = %.1f' % (1e15 * c_off))
    print('tank_c_plan_q3_ff = %.1f' % (1e15 * c_plan))
    print('off_c_share_plan_q3_pct = %.1f' % (100 * c_off / c_plan))
    print('off_c_share_tank_pct = %.1f' % (100 * c_off / c_tank))
    y7 = law.y_att(7, MID)
    for n in range(1, 7):
        yn = law.y_att(n, MID)
        print('dc_level%d_vs_7_ff = %.1f' % (n, 1e15 * (yn - y7).imag / W0))
    report_law(law, 'law', pre)

    # drift: elements re-simulated at the supply and temperature ends, Y_dev from the driver-level
    # run at the same end, L2 as tuned at 27 C, 1.2 V, trim codes held at code 7
    base = [law.amp(n) / law.amp(1) for n in range(1, 8)]
    print('# drift of A_N/A_1 against 27 C, 1.2 V (elements re-simulated, Y_dev at the same end, '
          'L2 as tuned at 27 C); array_only: Y_dev held at 27 C, 1.2 V')
    for temp, vdd in ((0, 1.2), (85, 1.2), (27, 1.14), (27, 1.26), (0, 1.14), (85, 1.14),
                      (0, 1.26), (85, 1.26)):
        yb, dyy, zcc, _ = element_deck(design, k, temp=temp, vdd=vdd)
        for tag, yd in (('drift', y_dev(temp, vdd)), ('drift_array_only', y_dev())):
            lw = Law(yb, dyy, zcc, ydev=yd, l2=law.l2)
            worst = max(abs(100 * (lw.amp(n) / lw.amp(1) / base[n - 1] - 1))
                        for n in range(2, 8))
            print('%s_T%d_V%d_pct = %.3f' % (tag, temp, round(vdd * 100), worst))
    return design, k, tcs, law


# ----------------------------------------------------------------------------------------------
# Extracted mode: the law on the drawn array's extracted netlist, and the resistors resized on it
# ----------------------------------------------------------------------------------------------
EXTRACTED = os.path.join(ROOT, 'build', 'extracted', 'att_array_merged.spice')
LINES = ['t%d' % k for k in range(1, 7)] + ['g%d_%d' % (n, b) for n in range(2, 8) for b in range(4)]


def element_line(e):
    return 't' + e[1] if e in BRANCHES else 'g%s_%s' % (e[1], e[3])


def extracted_deck_head(path, title, temp, vdd, mos):
    """The drawn array's AC deck up to its control section: the extracted netlist driven at att
    (1 V AC, att at vdd DC as the L2 node is), each line held as the driver holds it: through
    its decoder output cell on vddd (at vdd), the cell's input from its source V<line> (low
    here), the 17 fF route on the line."""
    if not os.path.isfile(path):
        fail('%s is missing: draw and extract the array first (make layout-extract)'
             % os.path.relpath(path, ROOT))
    lines = ['* ' + title, kit_header(mos), line_cells(), '.include %s' % path,
             'Vatt att 0 dc %g ac 1' % vdd, 'Vddd vddd 0 %g' % vdd]
    lines += ['V%s %s_s 0 0\n%s' % (ln, ln, line_held(ln, ln + '_s')) for ln in LINES]
    lines.append('XDUT att %s 0 att_array' % ' '.join(LINES))
    lines.append('.option method=gear reltol=1e-4\n.temp %g\n.control' % temp)
    return lines


def extracted_admittances(path, temp=27, vdd=VDD, mos='mos_tt'):
    """Y_base, dY_e and Catt's impedance of the drawn array, from its extracted netlist: the array
    driven at att (1 V AC, att at vdd DC as the L2 node is), every line low, then each element's
    line alone high; the admittance behind Catt is the current over v(na)."""
    lines = extracted_deck_head(path, 'the drawn array, extracted', temp, vdd, mos)
    names = []
    states = [('off', None)] + [(e, element_line(e)) for e in ELEMENTS]
    for tag, ln in states:
        if ln:
            lines.append('alter V%s dc = %g' % (ln, vdd))
        lines.append('ac lin 1 %g %g' % (F0, F0))
        lines.append('let i = -i(Vatt)\nlet zc = (1 - v(xdut.na))/i\nlet y = i/v(xdut.na)')
        for part, fn in (('re', 'real'), ('im', 'imag')):
            lines.append('let x = %s(y)\necho "y%s_%s = $&x"' % (fn, part, tag))
            names.append('y%s_%s' % (part, tag))
        if tag == 'off':
            for part, fn in (('re', 'real'), ('im', 'imag')):
                lines.append('let x = %s(zc)\necho "zc_%s = $&x"' % (fn, part))
                names.append('zc_' + part)
        if ln:
            lines.append('alter V%s dc = 0' % ln)
    lines.append('.endc\n.end\n')
    v = spice('\n'.join(lines), names)
    yoff = complex(v['yre_off'], v['yim_off'])
    dy = {e: complex(v['yre_' + e], v['yim_' + e]) - yoff for e in ELEMENTS}
    return yoff, dy, complex(v['zc_re'], v['zc_im'])


def extracted_states(path, temp=27, vdd=VDD, mos='mos_tt'):
    """Y(L) into att of the drawn array in the state of each level L = 1..7, every level's trim at
    code 7, each state simulated whole (all its lines high together), the lines held as in
    extracted_admittances."""
    lines = extracted_deck_head(path, 'the drawn array, extracted: whole states', temp, vdd, mos)
    names = []
    for level in range(1, 8):
        on = sorted(element_line(e) for e in on_set(level, MID))
        for ln in on:
            lines.append('alter V%s dc = %g' % (ln, vdd))
        lines.append('ac lin 1 %g %g' % (F0, F0))
        lines.append('let y = -i(Vatt)')
        for part, fn in (('re', 'real'), ('im', 'imag')):
            lines.append('let x = %s(y)\necho "w%s_%d = $&x"' % (fn, part, level))
            names.append('w%s_%d' % (part, level))
        for ln in on:
            lines.append('alter V%s dc = 0' % ln)
    lines.append('.endc\n.end\n')
    v = spice('\n'.join(lines), names)
    return {n: complex(v['wre_%d' % n], v['wim_%d' % n]) for n in range(1, 8)}


def whole_ratios(yw, ydev=None):
    """A_N/A_1 with the whole states' admittances yw on the node (Y_dev, L2 tuned at level 7)."""
    ydev = y_dev() if ydev is None else ydev
    l2 = l_for(ydev.imag + yw[7].imag)
    amp = {n: 1.0 / abs(ydev + y_ind(l2) + yw[n]) for n in yw}
    return {n: amp[n] / amp[1] for n in yw}


def redraw_and_extract():
    """Draw the array from the cell as it now is, extract it as the sign-off tool does and merge
    each element's fingers (layout/layout.mk, layout-extract)."""
    for cmd in (['make', '-s', '-B', '-f', 'layout/layout.mk', 'layout-extract'],):
        r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
        if r.returncode != 0:
            fail('%s failed:\n%s' % (' '.join(cmd), (r.stdout + r.stderr)[-2000:]))


def extracted_mode(pre, rounds, write):
    """Resize every element's rppd on the extracted array until the law meets its targets there;
    the finger counts and the rppd widths stay as the cell has them."""
    k = kit()
    rf = k['rf'][(27, VDD)]
    tcs = {'sw': tc(k['rf'][(0, VDD)], rf, k['rf'][(85, VDD)]),
           'body': tc(*[k['rppd'][T][0] for T in (0, 27, 85)]),
           'head': tc(*[k['rppd'][T][2] for T in (0, 27, 85)])}
    _, section, _ = read_cell()
    text = '\n'.join(section)
    design = {}
    for e in ELEMENTS:
        tag = 'S' + e[1] if e in BRANCHES else 'T%s%s' % (e[1], e[3])
        sw = re.search(r'^XSW%s\s.*\sng=(\d+)' % tag, text, re.M)
        rp = re.search(r'^XRP%s\s+\S+\s+gnd\s+gnd\s+rppd\s+w=([0-9.]+)u\s+l=([0-9.]+)u' % tag,
                       text, re.M)
        if not (sw and rp):
            fail('cells/att_array.sp: element %s is not one switch and one rppd to gnd' % e)
        ng, wp, lp = int(sw.group(1)), float(rp.group(1)), float(rp.group(2))
        ron = rf / ng
        design[e] = {'ng': ng, 'ron': ron,
                     'rt': ron + res_value(k, 'rppd', wp, lp)}

    def realise(e):
        d = design[e]
        wp, lp, resid, why = geometry(k, d['rt'] - d['ron'], d['ron'], tcs,
                                      family(e))
        d.update(wp=wp, lp=lp, resid=resid, why=why)

    for e in ELEMENTS:
        realise(e)
    design['_rf'] = rf
    for rnd in range(rounds):
        ybase, dy, zc = extracted_admittances(EXTRACTED)
        # On the drawn array the elements share wiring, so the sum of each element's own
        # admittance is not exact ("Design failures", "The level law's bench mode on the drawn
        # array"): every level's state is simulated whole too, and the law aims each level's
        # ratio off its target by the sum's own error at that level, so that the whole states
        # meet the targets.
        yw = extracted_states(EXTRACTED)
        rw, law0 = whole_ratios(yw), Law(ybase, dy, zc)
        corr = {n: rw[n] / (law0.amp(n) / law0.amp(1)) for n in range(2, 8)}
        pre_aim = {n: pre[n] / corr[n] if n in corr else pre[n] for n in pre}
        print('# extracted round %d: whole states against the sum, %s'
              % (rnd + 1, ' '.join('%d: %+.3f %%' % (n, 100 * (corr[n] - 1)) for n in corr)))
        g = solve_targets(ybase, dy, zc, pre_aim)
        errs = {e: dy[e].real / g[e] - 1 for e in ELEMENTS}
        worst = max(ELEMENTS, key=lambda e: abs(errs[e]))
        print('# extracted round %d: worst element conductance error %.3f %% (%s)'
              % (rnd + 1, 100 * errs[worst], worst))
        if abs(errs[worst]) < 1e-3 or not write:
            break
        if rnd == rounds - 1:
            # the last round: its resizing is drawn, and the law below is that array's
            print('# extracted: %d rounds without every element within 0.1 %% (one drawing-grid '
                  'step of %s\'s rppd is %.2f %% of its resistance)'
                  % (rounds, worst, 100 * grid_step(k, design[worst])))
        for e in ELEMENTS:
            design[e]['rt'] *= 1 + errs[e]
            realise(e)
            design[e]['g'] = g[e]
        law = Law(ybase, dy, zc)
        write_cell(section_lines(design, k, tcs, law, pre))
        redraw_and_extract()
        if rnd == rounds - 1:
            ybase, dy, zc = extracted_admittances(EXTRACTED)
            yw = extracted_states(EXTRACTED)
            rw, law0 = whole_ratios(yw), Law(ybase, dy, zc)
            corr = {n: rw[n] / (law0.amp(n) / law0.amp(1)) for n in range(2, 8)}
            pre_aim = {n: pre[n] / corr[n] if n in corr else pre[n] for n in pre}
            g = solve_targets(ybase, dy, zc, pre_aim)
            errs = {e: dy[e].real / g[e] - 1 for e in ELEMENTS}
            worst = max(ELEMENTS, key=lambda e: abs(errs[e]))
            print('# extracted, as drawn after round %d: worst element conductance error %.3f %% '
                  '(%s; one grid step of its rppd %.2f %%)'
                  % (rnd + 1, 100 * errs[worst], worst, 100 * grid_step(k, design[worst])))
    law = Law(ybase, dy, zc)
    for e in ELEMENTS:
        design[e]['g'] = dy[e].real
    if write:
        # the generated section's figures (G, L2, R_n7) are those of the array as drawn now;
        # its sizes are the ones drawn, so the drawing and extraction stay the same
        head, section, tail = read_cell()
        new_section = section_lines(design, k, tcs, law, pre)
        if new_section != section:
            write_cell(new_section)
            redraw_and_extract()
    report_node(law, '')
    report_law(law, 'law', pre)
    rw = whole_ratios(extracted_states(EXTRACTED))
    worst = 0.0
    for n in range(2, 8):
        err = 100.0 * (rw[n] / target(n, pre) - 1.0)
        worst = max(worst, abs(err))
        print('whole_err_l%d_pct = %.3f' % (n, err))
    print('whole_worst_err_pct = %.3f' % worst)
    c_off = ybase.imag / W0
    print('off_c_behind_catt_ff = %.1f' % (1e15 * c_off))
    return law


# ----------------------------------------------------------------------------------------------
# Bench mode: the law with the admittances printed by benches/array_ac.sp
# ----------------------------------------------------------------------------------------------
def bench_mode(path, pre):
    try:
        text = open(path).read()
    except OSError as exc:
        fail('cannot read bench output: %s' % exc)
    v = {k: float(x) for k, x in re.findall(r'^(\w+) = ([-+0-9.eE]+)\s*$', text, re.M)}
    need = ['yint_re_off', 'yint_im_off', 'zc_re', 'zc_im', 'l2_nh', 'rdev_ohm', 'cdev_ff'] + \
        ['dy_%s_%s' % (p, e) for e in ELEMENTS for p in ('re', 'im')] + \
        ['ratio_l%d' % n for n in range(1, 8)] + ['pre_l%d' % n for n in range(1, 8)]
    missing = [n for n in need if n not in v]
    if missing:
        fail('bench output lacks %d figures, first %s' % (len(missing), missing[:4]))
    # the bench states the predistortion its targets carry; the law's targets must be the same
    odd = [n for n in range(1, 8) if abs(v['pre_l%d' % n] - pre[n]) > 5e-5]
    if odd:
        fail('the bench\'s targets carry predistortion %s, this run %s: give --predistort the '
             'bench\'s factors' % (' '.join('%d=%.4f' % (n, v['pre_l%d' % n]) for n in odd),
                                    ' '.join('%d=%.4f' % (n, pre[n]) for n in odd)))
    ydev_b = complex(1.0 / v['rdev_ohm'], W0 * 1e-15 * v['cdev_ff'])
    if abs(ydev_b / y_dev() - 1) > 1e-3:
        fail('the bench\'s node stand-in (%.4f mS, %.2f fF) is not the law\'s Y_dev'
             % (1e3 * ydev_b.real, 1e15 * ydev_b.imag / W0))
    ybase = complex(v['yint_re_off'], v['yint_im_off'])
    dy = {e: complex(v['dy_re_' + e], v['dy_im_' + e]) for e in ELEMENTS}
    zc = complex(v['zc_re'], v['zc_im'])
    law = Law(ybase, dy, zc, ydev=ydev_b, l2=1e-9 * v['l2_nh'])
    print('# law evaluated with the admittances of the AC bench (%s) and its L2'
          % os.path.basename(path))
    worst_target = report_law(law, 'law', pre)
    report_node(law, 'law')
    worst = 0.0
    for n in range(1, 8):
        diff = 100 * (law.amp(n) / law.amp(1) / v['ratio_l%d' % n] - 1)
        worst = max(worst, abs(diff))
    print('law_vs_bench_worst_pct = %.4f' % worst)
    tuned = Law(ybase, dy, zc, ydev=ydev_b)
    dl2 = 100 * (v['l2_nh'] / (1e9 * tuned.l2) - 1)
    print('law_tuned_l2_nh = %.5f\nbench_l2_vs_tuned_pct = %.4f' % (1e9 * tuned.l2, dl2))
    # the node is an interface figure: what another device conductance or capacitance does, the
    # array as it is, L2 retuned for a conductance change, held for a capacitance change
    for scale in (0.8, 0.9, 1.1, 1.2):
        lw = Law(ybase, dy, zc, ydev=complex(scale * ydev_b.real, ydev_b.imag))
        errs = [100 * (lw.amp(n) / lw.amp(1) / target(n, pre) - 1) for n in range(2, 8)]
        print('gdev_x%03d_worst_err_pct = %.2f' % (round(100 * scale), max(errs, key=abs)))
    for dc in (-10e-15, 10e-15):
        lw = Law(ybase, dy, zc, ydev=ydev_b + 1j * W0 * dc, l2=law.l2)
        errs = [100 * (lw.amp(n) / lw.amp(1) / target(n, pre) - 1) for n in range(2, 8)]
        print('cdev_%s10ff_worst_err_pct = %.2f' % ('m' if dc < 0 else 'p', max(errs, key=abs)))
    g = solve_targets(ybase, dy, zc, pre)
    for e in ELEMENTS:
        print('g_error_%s_pct = %.3f' % (e, 100 * (dy[e].real / g[e] - 1)))
    if worst > 0.05:
        fail('the law and the bench disagree by %.3f %%' % worst)
    if worst_target > 0.05:
        fail('the array misses its targets sqrt(N) p_N by up to %.3f %% (law on the bench\'s '
             'admittances)' % worst_target)
    if abs(dl2) > 0.1:
        fail('the bench\'s L2 is %.3f %% off the law\'s tuning: set it to %.5f nH'
             % (dl2, 1e9 * tuned.l2))


def main():
    ap = argparse.ArgumentParser(description='Level law of the attenuator array (att_array).')
    ap.add_argument('--bench', metavar='LOG', help='output of benches/array_ac.sp')
    ap.add_argument('--write', action='store_true',
                    help='rewrite the generated section of cells/att_array.sp')
    ap.add_argument('--predistort', metavar='N=F,...', help='factors on the targets A_N/A_1')
    ap.add_argument('--slope', metavar='N=S,...',
                    help='output slopes s_N (design/trim_law.py prints them); the node LSB is '
                         '2.15 %% / s_N')
    ap.add_argument('--extracted', type=int, metavar='ROUNDS',
                    help='resize the rppds on the extracted array (build/extracted), at most '
                         'ROUNDS rounds of drawing and extracting; with --write')
    ap.add_argument('--node', action='store_true',
                    help='simulate the chain without the array; write design/attenuator_node.txt')
    a = ap.parse_args()
    pre = parse_predistort(a.predistort)
    if a.slope:
        for item in a.slope.split(','):
            m = re.match(r'^\s*([2-7])\s*=\s*([0-9.]+)\s*$', item)
            if not m or not 0.7 <= float(m.group(2)) <= 1.1:
                fail('--slope takes N=s pairs, N = 2..7, s in 0.7..1.1: %r' % item)
            SLOPE[int(m.group(1))] = float(m.group(2))
    if a.node:
        node_mode()
        return
    if a.extracted:
        read_cell()
        extracted_mode(pre, a.extracted, a.write)
        return
    if a.bench and a.write:
        fail('--bench and --write do not go together')
    if a.bench:
        bench_mode(a.bench, pre)
        return
    read_cell()                               # the markers must be there before any work
    design, k, tcs, law = design_mode(pre)
    if a.write:
        write_cell(section_lines(design, k, tcs, law, pre))


if __name__ == '__main__':
    main()
