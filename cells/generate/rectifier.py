import sys
from pathlib import Path

from schematic import Sheet, SOURCE_INSIDE

P = dict(
    pair_model='nfet_01v8', pair_w=5, pair_l=1, pair_nf=2, big=3,          # unit pair device, large device = big units
    cs_w=1, cs_l=1,                                # gate-to-source MIM per unit
    tail_model='nfet_01v8', tail_w=10, tail_l=0.5, tail_nf=2,
    load_w=8, load_l=8, load_nf=2, load_units=2, ref_units=5,
    rl_l=1210, riso_l=110, rfilt_l=55,
    cl_w=2, cl_l=2, cf_w=16, cf_l=16,
    inj_w=8.5, inj_l=8.5,
)

def core(path):
    s = Sheet('rectifier.py')
    col = 0

    def place():
        nonlocal col
        col += 1
        return (col % 10) * 260, (col // 10) * 220

    def pair(tag, small_gate, large_gate, source, tail_gate, drain, reason):
        x, y = place()
        s.mos('M%s1' % tag, x, y, 'n', P['pair_model'], P['pair_w'], P['pair_l'], P['pair_nf'], drain, small_gate, source, 'vss',
              'unit %s/%s: 1 of 1:%d, area for offset' % (P['pair_w'], P['pair_l'], P['big']) if reason else None, SOURCE_INSIDE)
        for k in range(P['big']):
            x, y = place()
            s.mos('M%s2%s' % (tag, 'abcdefgh'[k]), x, y, 'n', P['pair_model'], P['pair_w'], P['pair_l'], P['pair_nf'], 'vdd', large_gate, source, 'vss',
                  'unit of the large side' if (reason and k == 0) else None, SOURCE_INSIDE)
        x, y = place()
        s.mim('CS%s1' % tag, x, y, P['cs_w'], P['cs_l'], small_gate, source,
              'gate to source, 1 unit: kept small so tail RF current steers the pair' if reason else None)
        for k in range(P['big']):
            x, y = place()
            s.mim('CS%s2%s' % (tag, 'abcdefgh'[k]), x, y, P['cs_w'], P['cs_l'], large_gate, source)
        x, y = place()
        s.mos('M%s5' % tag, x, y, 'n', P['tail_model'], P['tail_w'], P['tail_l'], P['tail_nf'], source, tail_gate, 'vss', 'vss',
              'tail %s/%s: weak inversion, 1/f, Cg vs Cinj' % (P['tail_w'], P['tail_l']) if reason else None)
        x, y = place()
        s.wire_load('CW%s' % source.upper(), x, y, '2f', source)
        x, y = place()
        s.wire_load('CW%s' % tail_gate.upper(), x, y, '2f', tail_gate)

    # MAIN RECTIFIER
    pair('A', 'inp', 'inn', 's1', 'tga', 'a', True)
    pair('B', 'inn', 'inp', 's2', 'tgb', 'a', False)

    # REPLICA, NO RF
    pair('C', 'vg', 'vg', 's1r', 'tgar', 'b', False)
    pair('D', 'vg', 'vg', 's2r', 'tgbr', 'b', False)

    # TAIL BIAS
    x, y = place()
    s.mos('MT0', x, y, 'n', P['tail_model'], P['tail_w'], P['tail_l'], P['tail_nf'], 'ibt', 'ibt', 'vss', 'vss', 'same as tails, 1:1')
    x, y = place()
    s.res('RT0', x, y, 0.35, P['rfilt_l'], 'ibt', 'tline', 'vss', 'line filter')
    x, y = place()
    s.mim('CT0', x, y, P['cf_w'], P['cf_l'], 'tline', 'vss', 'line filter')
    for k, gate in enumerate(('tga', 'tgb', 'tgar', 'tgbr')):
        x, y = place()
        s.res('RI%d' % (k + 1), x, y, 0.35, P['riso_l'], 'tline', gate, 'vss',
              '100k: isolates the injected tail gate' if k == 0 else None)

    # GATE BIAS
    for k in range(P['big'] + 1):
        x, y = place()
        s.mos('MG%d' % (k + 1), x, y, 'n', P['pair_model'], P['pair_w'], P['pair_l'], P['pair_nf'], 'ibg', 'ibg', 'gmid', 'vss',
              '%d pair units: pair Vgs at rest' % (P['big'] + 1) if k == 0 else None, SOURCE_INSIDE)
    x, y = place()
    s.mos('MG0', x, y, 'n', 'nfet_01v8_lvt', P['tail_w'], P['tail_l'], P['tail_nf'], 'gmid', 'gmid', 'vss', 'vss', 'lvt: tail Vds above 0.2 V, ibg pin low at ss')
    x, y = place()
    s.res('RG0', x, y, 0.35, P['rfilt_l'], 'ibg', 'vg', 'vss', 'line filter')
    x, y = place()
    s.mim('CG0', x, y, P['cf_w'], P['cf_l'], 'vg', 'vss', 'line filter')

    # LOAD SOURCES
    for k in range(P['ref_units']):
        x, y = place()
        s.mos('MP%d' % k, x, y, 'p', 'pfet_01v8', P['load_w'], P['load_l'], P['load_nf'], 'ibl', 'ibl', 'vdd', 'vdd',
              'unit %s/%s: matching and 1/f, Vdsat under 0.15 V' % (P['load_w'], P['load_l']) if k == 0 else None)
    for node, tag in (('a', 'A'), ('b', 'B')):
        for k in range(P['load_units']):
            x, y = place()
            s.mos('ML%s%d' % (tag, k), x, y, 'p', 'pfet_01v8', P['load_w'], P['load_l'], P['load_nf'], node, 'ibl', 'vdd', 'vdd',
                  '%d of %d units: most of the idle current' % (P['load_units'], P['ref_units']) if (k == 0 and tag == 'A') else None)
        x, y = place()
        s.res('RL%s' % tag, x, y, 0.35, P['rl_l'], 'vdd', node, 'vss', '1.1 Meg load: sets the transimpedance with R1 and G' if tag == 'A' else None)
        x, y = place()
        s.mim('CL%s' % tag, x, y, P['cl_w'], P['cl_l'], node, 'vdd', 'carrier only, pole above 5 MHz' if tag == 'A' else None)
        x, y = place()
        s.wire_load('CW%s' % tag, x, y, '15f', node, note='estimated wire and RL body load')

    for net in ('inp', 'inn'):
        x, y = place()
        s.wire_load('CW%s' % net.upper(), x, y, '5f', net)

    for net in ('inp', 'inn', 'tga', 'tgb', 'a', 'b', 'vg', 'ibt', 'ibg', 'ibl', 'vdd', 'vss'):
        s.port(net)
    s.write(path)


def inject(path):
    s = Sheet('rectifier.py')

    # Each tail gate takes the input opposite to its own pair's small gate. With small
    # gate-to-source MIMs the tail's RF current steers the pair, and only this phase adds at A.
    for k, (top, bottom) in enumerate((('inp', 'tgb'), ('inn', 'tga'))):
        s.mim('CI%d' % (k + 1), 260 * k, 0, P['inj_w'], P['inj_l'], top, bottom,
              'about 6x tail Cg, drives the tail in antiphase to its small gate' if k == 0 else None)
    for net in ('inp', 'inn', 'tga', 'tgb'):
        s.port(net)
    s.write(path)


if __name__ == '__main__':
    folder = Path(sys.argv[1])
    core(folder / 'rectifier_core.sch')
    inject(folder / 'tail_inject.sch')
