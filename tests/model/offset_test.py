#!/usr/bin/env python3
# ============================================================================
# offset_test.py   Tests of the block offsets and the model's offset
# ============================================================================

import math
import os
import re
import subprocess
import sys
import tempfile

here = os.path.dirname(os.path.abspath(__file__))
root = os.path.join(here, '..', '..')
sys.path.insert(0, here)
sys.path.insert(0, os.path.join(root, 'benches', 'model'))
import figures  # noqa: E402
import offsets  # noqa: E402

from checks import check, close, raises, finish  # noqa: E402


# ----------------------------------------------------------------------------
# Extracted block
# ----------------------------------------------------------------------------

CELLS = (('h', 'EN4', 12), ('3', 'EN3', 8), ('2', 'EN2', 4), ('1', 'EN1', 2), ('0', 'EN0', 1))


def block(merged=False, drop=None, extra=()):
    """A transconductor as Magic writes it: for each cell and side, an input
    gate to each inverter gate net, the inverter fingers, the off switches, a
    dummy load and an enable inverter, and an end dummy on each output."""
    lines = ['* test block', '.subckt castor_test INP INN OUTP OUTN EN4 EN3 EN2 EN1 EN0 VDD VSS']
    count = 0
    for side, pin, output in (('p', 'INP', 'OUTP'), ('n', 'INN', 'OUTN')):
        for cell, enable, fingers in CELLS:
            gn, gp, enb = 'x%s%s_gn' % (side, cell), 'x%s%s_gp' % (side, cell), 'x%s%s_enb' % (side, cell)
            devices = [
                '%s %s %s VSS sg13_lv_nmos w=0.9u l=0.13u' % (pin, enable, gn),
                '%s %s %s VDD sg13_lv_pmos w=0.9u l=0.13u' % (pin, enb, gn),
                '%s %s %s VSS sg13_lv_nmos w=0.9u l=0.13u' % (gp, enable, pin),
                '%s %s %s VDD sg13_lv_pmos w=0.9u l=0.13u' % (gp, enb, pin),
                '%s %s VSS VSS sg13_lv_nmos w=0.15u l=0.13u' % (gn, enb),
                '%s %s VDD VDD sg13_lv_pmos w=0.15u l=0.13u' % (gp, enable),
                '%s %s VSS VSS sg13_lv_nmos w=0.3u l=0.13u' % (enb, enable),
                '%s %s VDD VDD sg13_lv_pmos w=0.6u l=0.13u' % (enb, enable),
                '%s %s %s VSS sg13_lv_nmos w=1.1u l=0.39u' % (enable, pin, enable),
            ]
            for finger in range(1 if merged else fingers):
                size = ' m=%d' % fingers if merged else ''
                devices.append('VSS %s %s VSS sg13_lv_nmos w=0.21u l=0.39u%s' % (gn, output, size))
                devices.append('%s %s VDD VDD sg13_lv_pmos w=0.74u l=0.39u%s' % (output, gp, size))
            for device in devices:
                count += 1
                line = 'X%d %s' % (count, device)
                if drop is not None and drop in line:
                    drop = None
                    continue
                lines.append(line)
        lines.append('X%d %s %s %s VSS sg13_lv_nmos w=0.21u l=0.39u' % (count + 100, output, output, output))
    lines += list(extra)
    lines += ['C1 OUTP VSS 1f', '.ends castor_test', '']
    return '\n'.join(lines)


devices = offsets.subcircuit(block(), 'castor_test')
check('subcircuit devices', len(devices) == 2 * sum(9 + 2 * fingers for cell, pin, fingers in CELLS) + 2)
for code, fingers in ((0, 12), (5, 17), (10, 22), (15, 27)):
    kept = offsets.output_fingers(devices, code)
    check('fingers at code %d' % code, len(kept) == 4 * fingers)
kept = offsets.output_fingers(devices, 5)
check('fingers are inverters', all(device.channel() & {'OUTP', 'OUTN'} and device.channel() & {'VDD', 'VSS'}
                                   for device in kept))
merged = offsets.subcircuit(block(merged=True), 'castor_test')
kept_merged = offsets.output_fingers(merged, 5)
check('merged fingers at code 5', len(kept_merged) == 12 and sum(device.count for device in kept_merged) == 68)

raises('subcircuit missing', lambda: offsets.subcircuit(block(), 'castor_gin'))
raises('subcircuit other pins', lambda: offsets.subcircuit(
    block().replace('EN0 VDD VSS', 'EN0 VSS VDD'), 'castor_test'))
raises('subcircuit no ends', lambda: offsets.subcircuit(block().replace('.ends castor_test', ''), 'castor_test'))
raises('subcircuit garbled m', lambda: offsets.subcircuit(block(merged=True).replace('m=12', 'm=x'), 'castor_test'))
raises('subcircuit resistor', lambda: offsets.subcircuit(block(extra=['R1 OUTP VSS 1k']), 'castor_test'))
raises('finger without input gate', lambda: offsets.output_fingers(
    offsets.subcircuit(block(drop='INP EN3 xp3_gn'), 'castor_test'), 5))
raises('finger missing', lambda: offsets.output_fingers(
    offsets.subcircuit(block(drop='VSS xn2_gn OUTN'), 'castor_test'), 5))
raises('output to a signal', lambda: offsets.output_fingers(
    offsets.subcircuit(block(extra=['X900 OUTP xph_gn INP VSS sg13_lv_nmos w=0.21u l=0.39u']), 'castor_test'), 5))
raises('finger on a well of its own', lambda: offsets.output_fingers(
    offsets.subcircuit(block().replace('VSS xp0_gn OUTP VSS', 'VSS xp0_gn OUTP sub'), 'castor_test'), 5))
raises('sides crossed', lambda: offsets.output_fingers(
    offsets.subcircuit(block().replace('INP EN2 xp2_gn', 'INN EN2 xp2_gn'), 'castor_test'), 5))
raises('code out of range', lambda: offsets.output_fingers(devices, 16))

# ----------------------------------------------------------------------------
# Deck and its currents
# ----------------------------------------------------------------------------

deck = offsets.copies_deck('castor_test', 0, offsets.output_fingers(devices, 0), 3, 'header_test.spice')
lines = deck.splitlines()
check('deck copies', sum(1 for line in lines if re.match(r'x\d+_\d+ ', line)) == 3 * 48)
check('deck held nets', 'x2_0 0 held p2 0 sg13_lv_nmos w=0.21u l=0.39u' in lines
      and 'vn2    held n2 0' in lines)
check('deck currents', deck.count('echo block_current_ua') == 3 and '.include header_test.spice' in lines)

printed = 'block_current_ua = 1.5\nblock_current_ua = -2.25\nblock_current_ua = 3e-1\n'
currents = offsets.copy_currents(printed, 3)
check('currents known', close(currents[1], -2.25e-6) and close(currents[2], 0.3e-6))
raises('currents short', lambda: offsets.copy_currents(printed, 4))
raises('currents garbled', lambda: offsets.copy_currents(printed.replace('-2.25', '-2.2.5'), 3))
raises('currents not a number', lambda: offsets.copy_currents(printed.replace('1.5', 'nan'), 3))
raises('currents share a draw', lambda: offsets.copy_currents(printed.replace('3e-1', '1.5'), 3))

# ----------------------------------------------------------------------------
# Node equations at DC
# ----------------------------------------------------------------------------


def tables_for(gm=1e-3, self_gm=1.2e-3, cross_gm=0.8e-3, damp_gm=0.95e-3, g22=25e-6):
    """Synthetic 16-code tables: net conductance at X 0.5 mS and load at Y 1 mS by default."""
    values = {'GM': 1e-3, 'TAU': 40e-12, 'TAU11': 100e-12, 'CB': 50e-15, 'C11': 300e-15, 'CM': 5e-15,
              'G22': g22, 'C22': 50e-15}
    tables = {'%s_%s' % (block.upper(), name): [value] * 16 for block in figures.BLOCKS
              for name, value in values.items()}
    tables.update({'INTEG_GM': [gm] * 16, 'UNIT_GM': [gm] * 16, 'SELF_GM': [self_gm] * 16,
                   'CROSS_GM': [cross_gm] * 16, 'DAMP_GM': [damp_gm] * 16,
                   'INPUT_GM': [1e-3] * 16, 'INPUT_TAU': [200e-12] * 16,
                   'OSC_FREQ': [1e8] * 16})
    return tables


terms = offsets.node_terms(tables_for(), 7)
check('node terms', close(terms[0], 1e-3) and close(terms[1], 0.5e-3) and close(terms[2], 1e-3))

# gm 1 mS, net 0.5 mS at X, load 1 mS at Y: y = (0.5e-3 i_Y - 1e-3 i_X) / 1.5e-6
check('offset from Y', close(offsets.output_offset(terms, 0.0, 3e-6), 1e-3))
check('offset from X', close(offsets.output_offset(terms, 3e-6, 0.0), -2e-3))
check('offset from both', close(offsets.output_offset(terms, 1e-6, 4e-6), 2e-3 / 3))
check('offset lossless X', close(offsets.output_offset((1e-3, 0.0, 1e-3), 2e-6, 5e-6), -2e-3))
raises('offset unstable', lambda: offsets.output_offset((1e-3, -2e-3, 1e-3), 1e-6, 0.0))
raises('offset no gm', lambda: offsets.output_offset((0.0, 0.5e-3, 1e-3), 1e-6, 0.0))

# Gains -2000/3 V/A at X and 1000/3 V/A at Y. The unit enters twice at X and
# once at Y, the pairs at X and GD at Y:
# (4/9e6) (2 + 9 + 16) 1e-12 + (1/9e6) (1 + 4) 1e-12 = 1.25556e-5 V2
sigmas = {'UNIT': 1e-6, 'DAMP': 2e-6, 'SELF': 3e-6, 'CROSS': 4e-6}
sigma, scatter = offsets.output_sigma(terms, sigmas)
check('output sigma known', close(sigma, math.sqrt(1.255556e-5), 1e-5) and scatter is None)
swapped = dict(sigmas, SELF=4e-6, CROSS=3e-6)
check('output sigma pairs either way', close(offsets.output_sigma(terms, swapped)[0], sigma))
moved = dict(sigmas, UNIT=2e-6, DAMP=1e-6)
check('output sigma unit against damping', offsets.output_sigma(terms, moved)[0] > 1.1 * sigma)

# With the X pairs and GD at zero and no net conductance at X, the unit alone
# sets the output, so its 51 samples give a scatter of 1 / sqrt(2 x 50)
alone = {'UNIT': 1e-6, 'DAMP': 0.0, 'SELF': 0.0, 'CROSS': 0.0}
counts = {'UNIT': 51, 'DAMP': 2, 'SELF': 2, 'CROSS': 2}
sigma, scatter = offsets.output_sigma((1e-3, 0.0, 1e-3), alone, counts)
check('output sigma unit alone', close(sigma, math.sqrt(2) * 1e-3) and close(scatter, 0.1))
sigma, scatter = offsets.output_sigma(terms, sigmas, {'UNIT': 101, 'DAMP': 51, 'SELF': 26, 'CROSS': 11})
check('output scatter known', close(scatter, 0.13459, 1e-3))
raises('output sigma missing width', lambda: offsets.output_sigma(terms, {'UNIT': 1e-6}))
raises('output sigma negative', lambda: offsets.output_sigma(terms, dict(sigmas, DAMP=-1e-6)))
raises('output sigma one sample', lambda: offsets.output_sigma(terms, sigmas, dict(counts, SELF=1)))
raises('output sigma zero', lambda: offsets.output_sigma(terms, dict(alone, UNIT=0.0)))

# ----------------------------------------------------------------------------
# Model instances against the node equations
# ----------------------------------------------------------------------------

# The model draws each transconductor's current from a hash of its SEED and
# the transconductor's number. The same hash here gives every instance's
# currents, so each output is a known answer.
MASK = 0xffffffff


def scramble(value):
    value &= MASK
    value = ((value ^ (value >> 16)) * 0x7feb352d) & MASK
    value = ((value ^ (value >> 15)) * 0x846ca68b) & MASK
    return value ^ (value >> 16)


def draw(seed, number):
    key = scramble(seed * 2654435761 + number)
    first = ((key >> 1) + 1.0) / 2147483649.0
    second = ((scramble(key) >> 1) + 1.0) / 2147483649.0
    return math.sqrt(-2.0 * math.log(first)) * math.cos(2.0 * math.pi * second)


INSTANCES = 20
currents = {'UNIT': 2e-6, 'DAMP': 3e-6, 'SELF': 1e-6, 'CROSS': 1.5e-6}
scalars = dict((name, 0.0) for name in figures.SCALARS)
scalars.update({'VDD': 1.2, 'C_REST_X': 100e-15, 'C_REST_Y': 100e-15})
scalars.update(dict(('OFFSET_' + width, value) for width, value in currents.items()))
with tempfile.TemporaryDirectory() as folder:
    with open(os.path.join(folder, 'castor_gmc_params.svh'), 'w') as parameter_file:
        parameter_file.write(figures.parameter_file('test', scalars, tables_for()))
    image = os.path.join(folder, 'offset.vvp')
    bench = os.path.join(root, 'benches', 'model')
    subprocess.run(['iverilog', '-g2012', '-I', folder, '-s', 'model_offset_tb', '-o', image,
                    '-Pmodel_offset_tb.CODE=3', '-Pmodel_offset_tb.INSTANCES=%d' % INSTANCES,
                    os.path.join(bench, 'model_offset_tb.sv'), os.path.join(root, 'model', 'castor_gmc_model.sv')],
                   check=True)
    text = subprocess.run(['vvp', '-n', image], check=True, stdout=subprocess.PIPE, text=True).stdout
model_mv = figures.values(text, 'model_offset_mv')
expected_mv = []
for index in range(INSTANCES):
    seed = 1000 + index
    at_x = (currents['UNIT'] * (draw(seed, 1) + draw(seed, 2)) + currents['SELF'] * draw(seed, 3)
            + currents['CROSS'] * draw(seed, 4))
    at_y = currents['UNIT'] * draw(seed, 5) + currents['DAMP'] * draw(seed, 6)
    expected_mv.append(offsets.output_offset(terms, at_x, at_y) * 1e3)
scale = offsets.output_sigma(terms, currents)[0] * 1e3
check('model instances printed', len(model_mv) == INSTANCES)
check('model offset of every instance', len(model_mv) == INSTANCES and all(
    abs(model - expected) < 1e-3 * scale for model, expected in zip(model_mv, expected_mv)))
check('model offsets differ', len(set(round(value, 4) for value in model_mv)) == INSTANCES)

finish()
