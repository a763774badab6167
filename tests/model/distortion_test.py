#!/usr/bin/env python3
# ============================================================================
# distortion_test.py   Tests of the model distortion terms
# ============================================================================

import os
import sys
import tempfile

import numpy

here = os.path.dirname(os.path.abspath(__file__))
root = os.path.join(here, '..', '..')
sys.path.insert(0, here)
sys.path.insert(0, os.path.join(root, 'benches', 'model'))
import distortion  # noqa: E402

from checks import check, close, raises, finish  # noqa: E402


# ----------------------------------------------------------------------------
# Gin against gate and drain
# ----------------------------------------------------------------------------

# The deck's grid: gate -0.3 V to 0.3 V by 10 mV, drain -0.4 V to 0.4 V by 50 mV
gate, drain = [values.ravel() for values in numpy.meshgrid(numpy.arange(-0.3, 0.3001, 0.01),
                                                           numpy.arange(-0.4, 0.4001, 0.05))]
known = {'GM': 1.25e-3, 'A': 0.03, 'K3': 0.1, 'B21': 0.07, 'B12': -0.033, 'B3': 0.004}


def gin_current(values, fifth=0.0):
    return values['GM'] * (gate + values['A'] * drain - values['K3'] * gate ** 3
                           + values['B21'] * gate ** 2 * drain + values['B12'] * gate * drain ** 2
                           + values['B3'] * drain ** 3 + fifth * gate ** 3 * drain ** 2)


fitted = distortion.gin_terms(gate, drain, gin_current(known))
check('gin known', all(close(fitted[name], known[name]) for name in known))
fitted = distortion.gin_terms(gate, drain, gin_current(known, fifth=-0.17))
check('gin fifth term apart', all(close(fitted[name], known[name]) for name in known))
fitted = distortion.gin_terms(gate, drain, gin_current(dict(known, K3=0.2, B21=-0.07)))
check('gin factor 2 and sign', close(fitted['K3'], 0.2) and close(fitted['B21'], -0.07))
fitted = distortion.gin_terms(gate, drain, -gin_current(known))
check('gin inverted current', close(fitted['K3'], known['K3']) and close(fitted['GM'], -known['GM']))
fitted = distortion.gin_terms(drain, gate, gin_current(known))
check('gin columns swapped', not close(fitted['K3'], known['K3'], 1e-2))
level = numpy.abs(drain) < 1e-9
check('gin one drain has points', numpy.count_nonzero(level) == 61)
raises('gin one drain', lambda: distortion.gin_terms(gate[level], drain[level], gin_current(known)[level]))
raises('gin one-sided gate', lambda: distortion.gin_terms(gate[gate > 0], drain[gate > 0], gin_current(known)[gate > 0]))
raises('gin lengths', lambda: distortion.gin_terms(gate, drain[:-1], gin_current(known)))

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

with tempfile.TemporaryDirectory() as folder:
    numpy.savetxt(os.path.join(folder, 'gin_transfer.txt'), numpy.stack([gate, drain, gin_current(known)], axis=1))
    values = distortion.coefficients(folder)
    check('files known', close(values['K3'], 0.1) and close(values['B12'], -0.033))

    with open(os.path.join(folder, 'gin_transfer.txt'), 'w') as transfer:
        transfer.write('-0.3 -0.4 1e-4\n-0.2 x 1e-4\n')
    raises('files garbled', lambda: distortion.coefficients(folder))
    numpy.savetxt(os.path.join(folder, 'gin_transfer.txt'), numpy.stack([gate, drain], axis=1))
    raises('files two columns', lambda: distortion.coefficients(folder))
    os.remove(os.path.join(folder, 'gin_transfer.txt'))
    raises('files missing', lambda: distortion.coefficients(folder))
    with open(os.path.join(folder, 'gin_transfer.txt'), 'w') as transfer:
        transfer.write('-0.3 -0.4 nan\n-0.2 -0.4 1e-4\n')
    raises('files not finite', lambda: distortion.read_gin(os.path.join(folder, 'gin_transfer.txt')))

finish()
