import json
import sys
from pathlib import Path

from schematic import Sheet


def opamp(p, folder):
    s = Sheet('amplifier.py')
    unit_w, unit_l = p['nunit_w'], p['nunit_l']

    # BIAS AND SINKS
    s.text(-200, 380, 'BIAS MIRROR')
    s.mos('M8', -200, 450, 'n', 'nfet_01v8', unit_w, unit_l, 1, 'ib', 'ib', 'vss', 'vss', p['note_unit'])
    s.mos('M5', 200, 450, 'n', 'nfet_01v8', unit_w, unit_l, 1, 'tail', 'ib', 'vss', 'vss', 'one unit: 1 uA tail')
    for k in range(p['n_sink']):
        note = 'three units: 3 uA sink, slew into 2 pF' if k == 0 else 'unit copy of M8'
        s.mos(f'M7{"abcdef"[k]}', 600 + 300 * k, 450, 'n', 'nfet_01v8', unit_w, unit_l, 1, 'out', 'ib', 'vss', 'vss', note)

    # INPUT PAIR AND LOAD
    s.text(-200, 100, 'INPUT PAIR AND LOAD')
    s.mos('M1', 0, 200, 'n', 'nfet_01v8', p['in_w'], p['in_l'], p['in_nf'], 'd1', 'inm', 'tail', 'vss', p['note_in'])
    s.mos('M2', 400, 200, 'n', 'nfet_01v8', p['in_w'], p['in_l'], p['in_nf'], 'x1', 'inp', 'tail', 'vss',
          'matched to M1, drawn ABBA later')
    s.mos('M3', 0, -100, 'p', 'pfet_01v8', p['ld_w'], p['ld_l'], 1, 'd1', 'd1', 'vdd', 'vdd', p['note_ld'])
    s.mos('M4', 400, -100, 'p', 'pfet_01v8', p['ld_w'], p['ld_l'], 1, 'x1', 'd1', 'vdd', 'vdd', 'matched to M3')

    # SECOND STAGE
    s.text(800, -200, 'SECOND STAGE')
    for k in range(p['n_drv']):
        note = 'six copies of M3: 3 uA at the load current density' if k == 0 else 'copy of M3'
        s.mos(f'M6{"abcdef"[k]}', 800 + 300 * k, -100, 'p', 'pfet_01v8', p['ld_w'], p['ld_l'], 1, 'out', 'x1', 'vdd', 'vdd', note)

    # COMPENSATION
    s.text(800, 80, 'COMPENSATION')
    s.mim('CC', 800, 200, p['cc_w'], p['cc_w'], 'x1', 'z', p['note_cc'])
    s.res('RZ', 1100, 200, 0.35, p['rz_l'], 'z', 'out', 'vss', p['note_rz'])

    # ESTIMATED WIRE LOADS
    s.wire_load('CW1', 1500, 200, '5f', 'x1')
    s.wire_load('CW2', 1700, 200, '10f', 'out')
    s.wire_load('CW3', 1900, 200, '3f', 'tail')

    for net in ('inp', 'inm', 'out', 'ib', 'vdd', 'vss'):
        s.port(net)
    s.write(Path(folder) / p['path'])


def network(p, folder):
    s = Sheet('amplifier.py')
    unit_l = p['unit_l']

    def chain(prefix, start, end, count, x, y, first_note):
        nets = [start] + [f'{prefix.lower()}_{k}' for k in range(1, count)] + [end]
        for k in range(count):
            s.res(f'{prefix}{"abcdefghij"[k]}', x + 120 * k, y, 0.35, unit_l, nets[k], nets[k + 1], 'vss',
                  first_note if k == 0 else None)

    s.text(0, -160, 'MAIN SIDE')
    chain('R1', 'a', 'inm', p['n1'], 0, 0, p['note_unit'])
    chain('R2', 'inm', 'out', p['n2'], 400, 0, p['note_r2'])
    s.mim('C2', 400, 200, p['c2_w'], p['c2_w'], 'inm', 'out', p['note_c2'])

    s.text(0, 440, 'REPLICA SIDE')
    chain('R3', 'b', 'inp', p['n1'], 0, 600, "R1', identical to R1")
    chain('R4', 'inp', 'vbase', p['n2'], 400, 600, "R2', identical to R2")
    s.mim('C3', 400, 800, p['c2_w'], p['c2_w'], 'inp', 'vbase', "C2', identical to C2")

    s.text(1400, -160, 'ESTIMATED WIRE LOADS')
    s.wire_load('CW1', 1400, 0, '10f', 'inm')
    s.wire_load('CW2', 1600, 0, '10f', 'inp')
    s.wire_load('CW3', 1800, 0, '40f', 'out', note='estimated wire load, route to the ADC')

    for net in ('a', 'b', 'out', 'vbase', 'inm', 'inp', 'vss'):
        s.port(net)
    s.write(Path(folder) / p['path'])


if __name__ == '__main__':
    sizes = json.loads(Path(sys.argv[1]).read_text())
    opamp(sizes['opamp'], sys.argv[2])
    network(sizes['network'], sys.argv[2])
