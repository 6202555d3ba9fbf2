import math
import sys
from pathlib import Path

from schematic import Sheet

P = dict(l1=23.81, l2=10.56, c1_side=6.88, feed_l=220)   # nH, nH, um, um

s = Sheet('balun.py')
w = 2 * math.pi * 3.3e9
def loss(l_nh):
    return '%.1f' % (w * l_nh * 1e-9 / 10)

# LATTICE
s.plain('ind.sym', 'L1', 0, 0, '%gn' % P['l1'], 'rfin', 'l1m', 'band-centred lattice arm, off core')
s.plain('res.sym', 'RL1', 0, 200, loss(P['l1']), 'l1m', 'l1b', 'L1 loss, Q = 10 at 3.3 GHz')
s.mim('CB1', 0, 400, 70, 70, 'l1b', 'inp', 'DC block, 10 pF')
s.mim('C1', 260, 0, P['c1_side'], P['c1_side'], 'rfin', 'inn', 'lattice arm, gate load takes the other C')
s.plain('ind.sym', 'L2', 520, 0, '%gn' % P['l2'], 'inn', 'l2m', 'lattice arm to ground')
s.plain('res.sym', 'RL2', 520, 200, loss(P['l2']), 'l2m', 'l2b', 'L2 loss, Q = 10 at 3.3 GHz')
s.mim('CB2', 520, 400, 70, 70, 'l2b', 'vss', 'DC block, 10 pF')

# GATE BIAS FEED
s.res('RFP', 780, 0, 0.35, P['feed_l'], 'vg', 'inp', 'vss', '200k: far above the 10k resonant load')
s.res('RFN', 780, 200, 0.35, P['feed_l'], 'vg', 'inn', 'vss')

for net in ('rfin', 'inp', 'inn', 'vg', 'vss'):
    s.port(net)
s.write(Path(sys.argv[1]) / 'lattice_balun.sch')
