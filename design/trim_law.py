#!/usr/bin/env python3
"""Each level's own trim law at the driver's output, for the trim procedure: the generator of
ammlevelpa/trim_law.py.

The trim bits of level N add conductance to the attenuator node while level N is active, so at
the node its amplitude at trim code c, against code 7, is the level law of the attenuator array
("Level law of the attenuator array"):

    k_N(c) = A_node(N, c) / A_node(N, 7) = |Y_node + Y(N, 7)| / |Y_node + Y(N, c)|

with Y(N, c) the array's admittance through Catt in that state (every element's on and off
admittance, simulated on the array as drawn: its netlist as the sign-off tool extracts it from
layout/att_array.py's drawing, each line held through its decoder output cell as the kit's
transistors with its 17 fF route, design/level_law.py's Law) and Y_node the node's own admittance
(design/attenuator_node.txt, the node run's, every line of the chain held low through its cell)
with L2 as the driver has it. PD3 and the PA follow the node with a slight compression, so a change of the
node's amplitude reaches the output a little smaller; over the trim range (about +-16 %) that is
a power law with the level's own exponent s_N:

    law(N, c) = A_out(N, c) / A_out(N, 7) = k_N(c) ^ s_N

s_N is measured on the whole RF chain at 27 C, 1.2 V, typical: benches/sweep.sp run with every
level at code 0 and again at code 15 (levels held as the trim bench holds them, every line through
its decoder output cell, cells/decoder_lines.sp over the kit's standard-cell SPICE view),

    s_N = ln( A_out(N, 0) / A_out(N, 15) ) / ln( k_N(0) / k_N(15) )

The array is drawn and extracted first (design/level_law.py's redraw_and_extract: the make
fragment layout/layout.mk and `signoff extract`), so the law is that of the cell as it is.

Usage (from the project's root; one ngspice thread; about four minutes):

    python3 design/trim_law.py            prints k_N, s_N and the table
    python3 design/trim_law.py --write    also writes ammlevelpa/trim_law.py

A failed simulation or a missing figure stops the script with a non-zero exit.
"""

import argparse
import math
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, ROOT)

import level_law as ll                                          # noqa: E402
from ammlevelpa import command, post                            # noqa: E402

OUT = os.path.join(ROOT, 'ammlevelpa', 'trim_law.py')
CODES = range(16)
LEVELS = range(2, 8)


def driver_l2():
    """The driver's L2 (cells/ammlevelpa_rf.sp, .param l2_nh), in henry."""
    text = open(os.path.join(ROOT, 'cells', 'ammlevelpa_rf.sp')).read()
    m = re.search(r'^\.param\s+l2_nh\s*=\s*([0-9.]+)\s*$', text, re.M)
    if not m:
        ll.fail('cells/ammlevelpa_rf.sp has no .param l2_nh')
    return 1e-9 * float(m.group(1))


def node_law():
    """k_N(c) for N = 2..7, c = 0..15, from the array as drawn (extracted) and the driver's L2."""
    ll.redraw_and_extract()
    ybase, dy, zc = ll.extracted_admittances(ll.EXTRACTED)
    law = ll.Law(ybase, dy, zc, l2=driver_l2())
    return {n: [law.amp(n, c) / law.amp(n, 7) for c in CODES] for n in LEVELS}


def chain_sweep(code):
    """The whole RF chain through benches/sweep.sp at 27 C, 1.2 V, typical, every level at the
    trim code given: the carrier amplitude of each level at the output, {N: V}."""
    pdk = os.environ.get('PDK_ROOT')
    if not pdk:
        ll.fail('PDK_ROOT is not set')
    m = os.path.join(pdk, 'ihp-sg13g2', 'libs.tech', 'ngspice', 'models')
    inc = [os.path.join(ROOT, 'cells', c + '.sp')
           for c in ('bias', 'pd1', 'pd2', 'pd3', 'pa', 'off_sw', 'ammlevelpa_rf')]
    inc.append(ll.EXTRACTED)                                    # the array as drawn
    inc.append(os.path.join(ROOT, 'models', 'ind_q12.lib'))
    vecs = 'v(rf_out) v(vcc) i(vcc) ' + ' '.join('v(t%d)' % k for k in range(1, 7)) + ' ' + \
        ' '.join('v(g%d)' % i for i in range(24)) + \
        ' v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.xpa.c)'
    deck = ['* trim law: the chain at trim code %d on every level' % code,
            '.lib %s/cornerMOSlv.lib mos_tt\n.lib %s/cornerRES.lib res_typ\n'
            '.lib %s/cornerCAP.lib cap_typ\n.lib %s/cornerHBT.lib hbt_typ\n'
            '.lib %s/cornerDIO.lib dio_tt' % (m, m, m, m, m),
            '.option reltol=1e-3\n.temp 27\n.param vdd=1.2',
            # the kit's standard cells as transistors: the decoder's output cells, which
            # benches/sweep.sp takes from cells/decoder_lines.sp on its vddd source at vdd
            '.include %s' % ll.stdcell_spice()]
    deck += ['.include %s' % p for p in inc]
    # the bench circuit with its own project includes (the decoder's output cells) expanded in
    # place, as the command benches write it (ammlevelpa/command.py)
    deck.append(command.expand('benches/sweep.sp'))
    deck.append('.param ' + ' '.join('c%d=%d' % (n, code) for n in LEVELS))
    deck.append('.control\nset wr_singlescale\nset wr_vecnames\nset numdgt=12\n'
                'tran 2p 27.5n 0 1.999p\nwrdata SWEEP %s\necho "done = 1"\n.endc\n.end'
                % vecs)
    text = '\n'.join(deck)
    import tempfile
    with tempfile.TemporaryDirectory() as tmp:
        path = os.path.join(tmp, 'sweep.txt')
        ll.spice(text.replace('SWEEP', path), ['done'])
        _, _, _, amps, _, _ = post.read_sweep(path, codes={n: code for n in LEVELS}, vdd=1.2)
    return amps


def main():
    ap = argparse.ArgumentParser(description='Each level\'s trim law at the output.')
    ap.add_argument('--write', action='store_true', help='write ammlevelpa/trim_law.py')
    a = ap.parse_args()
    k = node_law()
    a0, a15 = chain_sweep(0), chain_sweep(15)
    s = {n: math.log(a0[n] / a15[n]) / math.log(k[n][0] / k[n][15]) for n in LEVELS}
    law = {n: [k[n][c] ** s[n] for c in CODES] for n in LEVELS}
    for n in LEVELS:
        print('slope_l%d = %.4f' % (n, s[n]))
        print('node_l%d_code0_pct = %.2f\nnode_l%d_code15_pct = %.2f'
              % (n, 100 * (k[n][0] - 1), n, 100 * (k[n][15] - 1)))
        print('out_l%d_code0_pct = %.2f\nout_l%d_code15_pct = %.2f'
              % (n, 100 * (law[n][0] - 1), n, 100 * (law[n][15] - 1)))
        print('out_l%d_step7_pct = %.3f' % (n, 100 * (1 - law[n][8])))
    if not a.write:
        return
    lines = ['"""Each level\'s own trim law at the driver\'s output, for the trim procedure.',
             '',
             'Generated by python3 design/trim_law.py --write; do not edit. LAW[N][c] is level N\'s',
             'output amplitude at trim code c over its amplitude at code 7 (the untrimmed state),',
             'N = 2..7, c = 0..15. It is the level law of the attenuator array at the node, k_N(c)',
             '(the array as drawn and extracted, every element\'s simulated admittance, the driver\'s',
             'L2), raised to the level\'s own exponent s_N, which the whole RF chain shows',
             'between codes 0 and 15 at 27 C, 1.2 V, typical (PD3 and the PA pass a change of the',
             'node\'s amplitude on a little smaller):',
             '',
             '    LAW[N][c] = NODE_LAW[N][c] ** SLOPE[N]',
             '',
             'design/trim_law.py says how both are made ("Level law of the attenuator array").',
             '"""',
             '',
             'SLOPE = {%s}' % ', '.join('%d: %.5f' % (n, s[n]) for n in LEVELS),
             '',
             'NODE_LAW = {']
    for n in LEVELS:
        lines.append('    %d: (%s),' % (n, ', '.join('%.6f' % x for x in k[n])))
    lines += ['}', '',
              'LAW = {n: tuple(x ** SLOPE[n] for x in NODE_LAW[n]) for n in NODE_LAW}', '']
    with open(OUT, 'w') as f:
        f.write('\n'.join(lines))
    print('# wrote %s' % os.path.relpath(OUT, ROOT))


if __name__ == '__main__':
    main()
