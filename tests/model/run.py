#!/usr/bin/env python3
# ============================================================================
# run.py   Tests of the model bench figures
# ============================================================================

import math
import os
import sys
import tempfile

import numpy

root = os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', '..')
sys.path.insert(0, os.path.join(root, 'benches', 'model'))
import figures  # noqa: E402

passed = 0
failed = 0


def check(name, condition):
    global passed, failed
    if condition:
        passed += 1
        print('PASS ' + name)
    else:
        failed += 1
        print('FAIL ' + name)


def raises(name, action):
    try:
        action()
    except figures.BenchError:
        check(name, True)
        return
    check(name, False)


def close(value, expected, tolerance=1e-6):
    return abs(value - expected) <= tolerance * max(1.0, abs(expected))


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

# g_H = 12 g0 with g0 = 70 uS, C0 = 1000 fF, Cu = 2 fF
parameters = figures.parameters([840.0, 840.0 + 15 * 70.0], [1000.0 + 12 * 2.0, 1000.0 + 27 * 2.0])
check('parameters g0', close(parameters['G0'], 70e-6))
check('parameters g_H', close(parameters['GH'], 840e-6))
check('parameters Cu', close(parameters['CU'], 2e-15))
check('parameters C0', close(parameters['C0'], 1000e-15))
raises('parameters falling gm', lambda: figures.parameters([900.0, 800.0], [1000.0, 1010.0]))
raises('parameters negative C', lambda: figures.parameters([800.0, 900.0], [-1000.0, -1010.0]))

check('sigma known', close(figures.sigma([1.0, 2.0, 3.0, 4.0]), math.sqrt(5.0 / 3.0)))
raises('sigma one sample', lambda: figures.sigma([1.0]))

text = figures.parameter_file('tt', 1.2, dict(parameters, K3=1.5, NOISE_UV=200.0, OFFSET_SIGMA_MV=3.0))
check('parameter file values', 'localparam real G0              = 7.000000e-05;' in text)
raises('parameter file missing', lambda: figures.parameter_file('tt', 1.2, parameters))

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

# ----------------------------------------------------------------------------
# Large-signal transfer
# ----------------------------------------------------------------------------

sweep = numpy.arange(-0.3, 0.3001, 0.01)
check('cubic compressive', close(figures.cubic_coefficient(sweep, 1e-3 * (sweep - 2.0 * sweep ** 3)), 2.0, 1e-6))
check('cubic expansive', close(figures.cubic_coefficient(sweep, 1e-3 * (sweep + 1.0 * sweep ** 3)), -1.0, 1e-6))
check('cubic inverted output', close(figures.cubic_coefficient(sweep, -1e-3 * (sweep - 2.0 * sweep ** 3)), 2.0, 1e-6))
check('cubic fifth term apart', close(figures.cubic_coefficient(sweep, sweep - 2.0 * sweep ** 3 + 5.0 * sweep ** 5), 2.0, 1e-6))
raises('cubic short sweep', lambda: figures.cubic_coefficient(sweep[:5], sweep[:5]))
raises('cubic one-sided sweep', lambda: figures.cubic_coefficient(sweep[30:], sweep[30:]))
with tempfile.TemporaryDirectory() as folder:
    garbled = os.path.join(folder, 'transfer.txt')
    with open(garbled, 'w') as transfer:
        transfer.write('-0.3 1e-4\n-0.2 x\n')
    raises('transfer garbled', lambda: figures.read_transfer(garbled))
    single = os.path.join(folder, 'single.txt')
    with open(single, 'w') as transfer:
        transfer.write('-0.3\n-0.2\n')
    raises('transfer one column', lambda: figures.read_transfer(single))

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

print('%d passed, %d failed' % (passed, failed))
sys.exit(1 if failed else 0)
