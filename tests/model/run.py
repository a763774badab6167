#!/usr/bin/env python3
# ============================================================================
# run.py   Tests of the model bench figures
# ============================================================================

import math
import os
import sys
import tempfile

import numpy

here = os.path.dirname(os.path.abspath(__file__))
root = os.path.join(here, '..', '..')
sys.path.insert(0, here)
sys.path.insert(0, os.path.join(root, 'benches', 'model'))
import figures  # noqa: E402

from checks import check, close, raises, finish  # noqa: E402


# ----------------------------------------------------------------------------
# Printed lines
# ----------------------------------------------------------------------------

table = ''.join('cutoff_mhz = %g code %d\n' % (100 + 10 * code, code) for code in range(16))
check('per_code known', figures.per_code(table, 'cutoff_mhz')[5] == 150.0)
check('per_code order', figures.per_code('\n'.join(reversed(table.splitlines())), 'cutoff_mhz')[0] == 100.0)
raises('per_code missing code', lambda: figures.per_code(table.replace('code 7\n', 'code 17\n'), 'cutoff_mhz'))
raises('per_code repeated code', lambda: figures.per_code(table + 'cutoff_mhz = 1 code 3\n', 'cutoff_mhz'))
raises('per_code garbled value', lambda: figures.per_code(table.replace('= 130 ', '= 1x30 '), 'cutoff_mhz'))
raises('single missing', lambda: figures.single('noise = 3\n', 'noise_uv'))
raises('single twice', lambda: figures.single('noise_uv = 3\nnoise_uv = 4\n', 'noise_uv'))
raises('single garbled', lambda: figures.single('noise_uv = nan\n', 'noise_uv'))
check('single known', figures.single('x = 1\nnoise_uv = -2.5e-1\n', 'noise_uv') == -0.25)
check('at_codes known', figures.at_codes('gm_us = 5 code 15\ngm_us = 2 code 0\n', 'gm_us', [0, 15]) == [2.0, 5.0])
raises('at_codes missing', lambda: figures.at_codes('gm_us = 2 code 0\n', 'gm_us', [0, 15]))

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

check('code_in_use nearest', figures.code_in_use([100 + 10 * code for code in range(16)]) == 5)
rising = [140.0 + code for code in range(16)]
check('code_in_use above target', figures.code_in_use(rising) == 10)
falling = list(reversed(rising))
check('code_in_use both orders', figures.code_in_use(falling) == 5)
check('code_in_use tie takes lower', figures.code_in_use([75.0, 225.0] + [400.0] * 14) == 0)
raises('code_in_use negative', lambda: figures.code_in_use([-1.0] + [150.0] * 15))

# A transconductor with gm 1 mS, tau 50 ps, tau11 80 ps, Cb 300 fF, C11 400 fF, Cm 5 fF,
# G22 20 uS and C22 15 fF, at 1 MHz and 150 MHz
def two_port(frequency, gm=1e-3, tau=50e-12, tau11=80e-12, cb=300e-15, c11=400e-15, cm=5e-15, g22=20e-6,
             c22=15e-15):
    s = 2j * math.pi * numpy.asarray(frequency)
    return (gm / (1 + s * tau) - s * cm, s * (c11 - cb) + s * cb / (1 + s * tau11), -s * cm, g22 + s * c22)


omega_low, omega_fit = 2 * math.pi * 1e6, 2 * math.pi * 150e6
known = figures.lumped(*two_port([1e6, 150e6]), omega_low, omega_fit)
check('lumped gm', close(known['GM'], 1e-3, 1e-3))
check('lumped tau', close(known['TAU'], 50e-12, 1e-3))
check('lumped Cb', close(known['CB'], 300e-15, 1e-3))
check('lumped tau11', close(known['TAU11'], 80e-12, 1e-3))
check('lumped C11 and Cm', close(known['C11'], 400e-15, 1e-3) and close(known['CM'], 5e-15, 1e-3))
check('lumped G22 and C22', close(known['G22'], 20e-6, 1e-3) and close(known['C22'], 15e-15, 1e-3))
doubled = figures.lumped(*two_port([1e6, 150e6], tau=100e-12), omega_low, omega_fit)
check('lumped tau doubled', close(doubled['TAU'], 100e-12, 1e-3))
raises('lumped inverted gm', lambda: figures.lumped(*two_port([1e6, 150e6], gm=-1e-3), omega_low, omega_fit))
raises('lumped lead', lambda: figures.lumped(*two_port([1e6, 150e6], tau=-50e-12), omega_low, omega_fit))
raises('lumped lossless input', lambda: figures.lumped(*two_port([1e6, 150e6], cb=0.0), omega_low, omega_fit))


def sweep_files(folder, gm_high=2e-3, rows=48):
    """Synthetic two-port sweeps: gm from 1 mS to gm_high over the codes."""
    driven_in, driven_out = [], []
    for code in range(16):
        gm = 1e-3 + code * (gm_high - 1e-3) / 15
        for frequency in (1e6, 75.5e6, 150e6):
            y21, y11, y12, y22 = two_port(frequency, gm=gm)
            s = 2j * math.pi * frequency
            # X: Gin's output, int1's output, int2's input, the self pair and the
            # cross pair; Y: int2's output, int1's input and GD; then the rest
            core_x = y22 + (y11 + y22) + (y11 + y12 + y21 + y22) + (y11 - y12 - y21 + y22) + s * 120e-15
            core_y = (y22 + y11) + (y11 + y12 + y21 + y22) + s * 30e-15
            columns = [y21, y11] * 5 + [y21 * 0.9, core_x]
            driven_in.append([frequency] + [part for value in columns for part in (value.real, value.imag)])
            columns = [y22, y12] * 5 + [core_y]
            driven_out.append([frequency] + [part for value in columns for part in (value.real, value.imag)])
    path_in, path_out = os.path.join(folder, 'in.txt'), os.path.join(folder, 'out.txt')
    numpy.savetxt(path_in, driven_in[:rows])
    numpy.savetxt(path_out, driven_out[:rows])
    return path_in, path_out


with tempfile.TemporaryDirectory() as folder:
    tables, rest_x, rest_y = figures.two_port_tables(*sweep_files(folder))
    check('tables gm by code', close(tables['DAMP_GM'][15], 2e-3, 1e-3) and close(tables['SELF_GM'][0], 1e-3, 1e-3))
    check('tables input', close(tables['INPUT_GM'][0], 0.9e-3, 1e-3))
    # the ADC's 100 fF joins the rest of Y
    check('tables rest', close(rest_x, 120e-15, 1e-3) and close(rest_y, 130e-15, 1e-3))
    cap_x, cap_y = figures.node_capacitance(tables, rest_x, rest_y, 0)
    # X: C22 + (C11 - Cb) + 2 (C11 - Cb + C22) + rest, Y: (C11 - Cb) + C22 + (C11 - Cb + C22 - 2 Cm) + rest
    check('node capacitance X', close(cap_x, (15 + 100 + 15 + 2 * 115 + 120) * 1e-15, 1e-3))
    check('node capacitance Y', close(cap_y, (15 + 100 + 115 - 10 + 130) * 1e-15, 1e-3))
    raises('tables short', lambda: figures.two_port_tables(*sweep_files(folder, rows=47)))
    path_in, path_out = sweep_files(folder)
    with open(path_in, 'a') as garbled:
        garbled.write('1e6 x\n')
    raises('tables garbled', lambda: figures.two_port_tables(path_in, path_out))
    tables['OSC_FREQ'] = [1e8 + 1e7 * code for code in range(16)]
    text = figures.parameter_file('tt', dict((name, 1.0) for name in figures.SCALARS), tables)
    check('parameter file clock', "real OSC_FREQ   [16] = '{1.000000e+08, 1.100000e+08" in text)
    check('parameter file scalar', 'localparam real C_REST_X        = 1.000000e+00;' in text)
    row = [line for line in text.splitlines() if line.startswith("real DAMP_GM    [16] = '{")]
    check('parameter file table', len(row) == 1 and close(float(row[0].split('{')[1].split(',')[0]), 1e-3, 1e-3))
    raises('parameter file missing scalar', lambda: figures.parameter_file('tt', {'VDD': 1.2}, tables))
    raises('parameter file missing table', lambda: figures.parameter_file(
        'tt', dict((name, 1.0) for name in figures.SCALARS), {'DAMP_GM': [1.0] * 16}))

# flicker corner 3 MHz on 1e-22 A2/Hz, as a density per root hertz
with tempfile.TemporaryDirectory() as folder:
    frequency = numpy.logspace(6, 9, 31)
    path = os.path.join(folder, 'noise.txt')
    numpy.savetxt(path, numpy.stack([frequency, numpy.sqrt(1e-22 * (1 + 3e6 / frequency))], axis=1))
    white, corner = figures.flicker_fit(path)
    check('flicker white', close(white, 1e-22, 1e-3))
    check('flicker corner', close(corner, 3e6, 1e-3))
    numpy.savetxt(path, numpy.stack([frequency, numpy.sqrt(1e-22 * (1 - 0.5e6 / frequency))], axis=1))
    raises('flicker falling', lambda: figures.flicker_fit(path))
    with open(path, 'w') as garbled:
        garbled.write('1e6 1e-11\n2e6\n')
    raises('flicker garbled', lambda: figures.flicker_fit(path))
fits = {'a': (1e-22, 2e6), 'b': (3e-22, 6e6)}
white, corner = figures.node_noise(fits, ('a', 'b'))
check('node noise sum', close(white, 4e-22) and close(corner, 5e6))

check('sigma known', close(figures.sigma([1.0, 2.0, 3.0, 4.0]), math.sqrt(5.0 / 3.0)))
raises('sigma one sample', lambda: figures.sigma([1.0]))

# ----------------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------------

check('error low', close(figures.error_pct(97.0, 100.0), 3.0))
check('error high', close(figures.error_pct(103.0, 100.0), 3.0))
check('error factor 2', close(figures.error_pct(50.0, 100.0), 50.0))
raises('error zero reference', lambda: figures.error_pct(1.0, 0.0))
errors = figures.cutoff_errors([100.0] * 15 + [110.0], [100.0] * 16)
check('cutoff errors last worst', max(errors) == errors[15] and close(errors[15], 10.0))
errors = figures.cutoff_errors([90.0] + [100.0] * 15, [100.0] * 16)
check('cutoff errors first worst', max(errors) == errors[0] and close(errors[0], 10.0))
raises('cutoff errors short', lambda: figures.cutoff_errors([100.0] * 15, [100.0] * 16))

# 30 mV rms at 10 MHz inside the band, 0.5 MHz and 2 GHz outside it
step = 20e-12
time = numpy.arange(500000) * step
inside = 0.03 * math.sqrt(2) * numpy.sin(2 * math.pi * 10e6 * time)
outside = 0.05 * numpy.sin(2 * math.pi * 2e9 * time) + 0.05 * numpy.sin(2 * math.pi * 0.5e6 * time)
check('band rms inside', close(figures.band_rms(step, inside + outside), 0.03, 1e-3))
check('band rms outside', figures.band_rms(step, outside) < 1e-4)
raises('band rms short record', lambda: figures.band_rms(step, inside[:1000]))

with tempfile.TemporaryDirectory() as folder:
    good = os.path.join(folder, 'good.txt')
    with open(good, 'w') as record:
        record.write('# step_ns 0.02\n' + ''.join('%g\n' % value for value in inside[:2000]))
    step_read, samples = figures.read_record(good)
    check('record read', close(step_read, 20e-12) and len(samples) == 2000)
    bare = os.path.join(folder, 'bare.txt')
    with open(bare, 'w') as record:
        record.write(''.join('%g\n' % value for value in inside[:2000]))
    raises('record without header', lambda: figures.read_record(bare))
    garbled = os.path.join(folder, 'garbled.txt')
    with open(garbled, 'w') as record:
        record.write('# step_ns 0.02\n' + '1.0\n' * 1500 + 'x\n' + '1.0\n' * 600)
    raises('record garbled', lambda: figures.read_record(garbled))

# step records: a 2 mV error over half the record is 1.41 mV rms, 1.41% of 100 mV
time = numpy.linspace(0.0, 30e-9, 301)
reference = 0.1 * (1 - numpy.exp(-time / 2e-9))
late = numpy.where(time > 15e-9, reference + 0.002, reference)
check('step error known', close(figures.step_error_pct((time, reference), (time, late), 0.1),
                                100 * 0.002 / math.sqrt(2) / 0.1, 2e-2))
check('step error sign', close(figures.step_error_pct((time, late), (time, reference), 0.1),
                               figures.step_error_pct((time, reference), (time, late), 0.1)))
check('step error fine model grid', figures.step_error_pct(
    (time, reference), (numpy.linspace(0.0, 30e-9, 3001), 0.1 * (1 - numpy.exp(-numpy.linspace(0.0, 30e-9, 3001) / 2e-9))), 0.1) < 0.01)
raises('step error short model', lambda: figures.step_error_pct((time, reference), (time[:100], reference[:100]), 0.1))
raises('step error zero step', lambda: figures.step_error_pct((time, reference), (time, reference), 0.0))

# white density 1e-8 V/rtHz from 1 MHz to 1 GHz: 1e-8 sqrt(9e6) = 30 uV in the lowest band
frequency = numpy.logspace(6, 9, 61)
flat = (frequency, numpy.full(61, 1e-8))
check('density rms known', close(figures.density_rms(flat, (1e6, 10e6)), 1e-8 * 3000, 1e-3))
check('density rms wider band', figures.density_rms(flat, (100e6, 1e9)) > figures.density_rms(flat, (10e6, 100e6)))
raises('density rms outside', lambda: figures.density_rms(flat, (0.5e6, 10e6)))

with tempfile.TemporaryDirectory() as folder:
    path = os.path.join(folder, 'columns.txt')
    numpy.savetxt(path, numpy.stack([time, reference], axis=1))
    check('columns read', len(figures.read_columns(path)[0]) == 301)
    numpy.savetxt(path, numpy.stack([time[::-1], reference], axis=1))
    raises('columns falling time', lambda: figures.read_columns(path))
    raises('columns missing', lambda: figures.read_columns(os.path.join(folder, 'none.txt')))

solution = ''.join('.ic v(node%d) = 0.6\n' % index for index in range(12))
check('nodeset lines', figures.nodeset('* header\n' + solution).count('.nodeset v(node') == 12)
raises('nodeset empty', lambda: figures.nodeset('* nothing\n'))

# ----------------------------------------------------------------------------
# Mismatch samples
# ----------------------------------------------------------------------------

header = '''* ss_cold
.lib /kit/cornerMOSlv.lib mos_ss
.lib /kit/cornerMOShv.lib mos_ss
.lib /kit/cornerRES.lib res_wcs
.lib /kit/cornerCAP.lib cap_wcs
.lib /kit/cornerHBT.lib hbt_wcs
.lib /kit/cornerDIO.lib dio_ss
.option seed=1 method=gear reltol=1e-4
.temp 0
'''
sample = figures.mismatch_header(header, 7)
check('mismatch sections', '.lib /kit/cornerMOSlv.lib mos_ss_mismatch' in sample
      and '.lib /kit/cornerCAP.lib cap_wcs_mismatch' in sample and 'dio_ss_mismatch' not in sample)
check('mismatch seed', '.option seed=7 method=gear' in sample and 'seed=1 ' not in sample)
raises('mismatch no seed', lambda: figures.mismatch_header(header.replace('seed=1 ', ''), 7))
raises('mismatch no library', lambda: figures.mismatch_header(header.replace('cornerRES', 'cornerX'), 7))

finish()
