#!/usr/bin/env python3
# ============================================================================
# method_test.py   Known answers of the calibration method script
# ============================================================================

import math
import os
import sys
import tempfile

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', '..', 'doc'))
import cal_method  # noqa: E402

GM = 1e-3
CAP = 1e-12
NAMES = ['UNIT_C22', 'UNIT_G22', 'INTEG_C11', 'INTEG_CB', 'INTEG_C22', 'INTEG_G22', 'INTEG_TAU11',
         'SELF_GM', 'SELF_TAU', 'SELF_C11', 'SELF_CB', 'SELF_C22', 'SELF_CM', 'SELF_G22', 'SELF_TAU11',
         'CROSS_GM', 'CROSS_TAU', 'CROSS_C11', 'CROSS_CB', 'CROSS_C22', 'CROSS_CM', 'CROSS_G22',
         'CROSS_TAU11', 'DAMP_TAU', 'DAMP_C11', 'DAMP_CB', 'DAMP_C22', 'DAMP_CM', 'DAMP_G22',
         'DAMP_TAU11', 'INPUT_TAU']


def ideal(cap_x=CAP, cap_y=CAP, entries=16):
    """Ideal integrators: no lag, no loss, no load but the node capacitors."""
    lines = ['localparam real C_REST_X = %e;' % cap_x, 'localparam real C_REST_Y = %e;' % cap_y]
    tables = {name: [1e-15 if name.endswith('TAU11') else 0.0] * entries for name in NAMES}
    tables['INTEG_GM'] = [GM] * entries
    tables['INPUT_GM'] = [GM] * entries
    tables['INTEG_TAU'] = [0.0] * entries
    tables['DAMP_GM'] = [math.sqrt(2) * GM] * entries
    for name, table in tables.items():
        lines.append("real %s [16] = '{%s};" % (name, ', '.join('%e' % value for value in table)))
    return '\n'.join(lines) + '\n'


def write(text):
    handle = tempfile.NamedTemporaryFile('w', suffix='.svh', delete=False)
    handle.write(text)
    handle.close()
    return handle.name


def check(name, value, expected, tolerance):
    if abs(value / expected - 1) > tolerance:
        raise SystemExit('%s: %.6g, expected %.6g' % (name, value, expected))


def main():
    cal_method.SWAP_TAU = 0.0
    f0 = GM / (2 * math.pi * CAP)

    # equal nodes: a Butterworth -3 dB at f0, the oscillation at f0, and a
    # start margin of the crossed part's excess over the self-loaded part
    rows = cal_method.corner_figures(cal_method.read_parameters(write(ideal())))
    check('cutoff', rows[0]['cutoff'], f0, 1e-4)
    check('oscillation', rows[0]['oscillation'], f0, 1e-4)
    excess = (cal_method.MODE_PART - cal_method.SELF_PART) / cal_method.DAMPING * math.sqrt(2) * GM
    check('margin', rows[0]['margin_units'], excess / (GM / 12), 1e-6)

    # twice the capacitance on Y: the oscillation at f0 / sqrt(2)
    rows = cal_method.corner_figures(cal_method.read_parameters(write(ideal(cap_y=2 * CAP))))
    check('oscillation, C_Y doubled', rows[0]['oscillation'], f0 / math.sqrt(2), 1e-4)

    # the nearest count wins, whichever order the rows come in
    low = {'code': 3, 'oscillation': 100e6}
    high = {'code': 4, 'oscillation': 110e6}
    target = round(104e6 * cal_method.COUNT_SECONDS)
    for rows in ([low, high], [high, low]):
        if cal_method.pick(rows, target)['code'] != 3:
            raise SystemExit('pick: the nearer count lost')

    # a missing file and a short table fail
    for path in ('/nonexistent/castor_gmc_params.svh', write(ideal(entries=15))):
        try:
            cal_method.read_parameters(path)
        except cal_method.MethodError:
            continue
        raise SystemExit('read_parameters accepted %s' % path)
    print('cal_method tests passed')


if __name__ == '__main__':
    main()
