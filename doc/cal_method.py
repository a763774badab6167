#!/usr/bin/env python3
# ============================================================================
# cal_method.py   Calibration method from the model's node equations
# ============================================================================
# Usage: cal_method.py PARAMS_FOLDER OUT.rst [SOURCE]
# SOURCE names the parameter files in the record.

import cmath
import math
import os
import re
import sys

CORNERS = ['tt', 'ss_cold', 'ss_hot', 'ff_cold', 'ff_hot']
CODES = range(16)
CUTOFF_HZ = 150e6
COUNT_SECONDS = 2048 * 4e-9 / 8
SELF_PART = 0.62
MODE_PART = 0.76
DAMPING = 1.38
SWAP_TAU = 46e-12


class MethodError(Exception):
    pass


def read_parameters(path):
    """Scalars and 16-code tables of one corner's parameter file."""
    if not os.path.isfile(path):
        raise MethodError('no parameter file ' + path)
    text = open(path).read()
    values = {}
    for name, value in re.findall(r'localparam real (\w+)\s*=\s*([-+0-9.eE]+);', text):
        values[name] = float(value)
    for name, body in re.findall(r'real (\w+)\s*\[16\]\s*=\s*\'\{([^}]*)\};', text):
        table = [float(item) for item in body.split(',')]
        if len(table) != 16:
            raise MethodError('%s: table %s has %d entries' % (path, name, len(table)))
        values[name] = table
    for name in ('C_REST_X', 'C_REST_Y', 'INTEG_GM', 'DAMP_GM', 'UNIT_C22', 'INPUT_GM'):
        if name not in values:
            raise MethodError('%s: %s missing' % (path, name))
    return values


def lag(tau, s):
    return 1.0 / (1.0 + s * tau)


def node_terms(p, code, s, calibrating):
    """Capacitances and admittances of X and Y at one code, without the integrators' gm."""
    def q(name):
        return p[name][code]

    cross = MODE_PART / DAMPING
    self_loaded = SELF_PART / DAMPING if calibrating else 1.0 - cross
    mode_sign = 1.0 if calibrating else -1.0
    cap_x = (2 * q('UNIT_C22') + q('INTEG_C11') - q('INTEG_CB') + q('SELF_C11') - q('SELF_CB')
             + q('SELF_C22') - 2 * q('SELF_CM') + q('CROSS_C11') - q('CROSS_CB') + q('CROSS_C22')
             + 2 * q('CROSS_CM') + p['C_REST_X'])
    cap_y = (q('INTEG_C22') + q('INTEG_C11') - q('INTEG_CB') + q('DAMP_C11') - q('DAMP_CB')
             + q('DAMP_C22') - 2 * q('DAMP_CM') * (self_loaded - mode_sign * cross) + p['C_REST_Y'])
    admit_x = (q('SELF_GM') * lag(q('SELF_TAU'), s) - q('CROSS_GM') * lag(q('CROSS_TAU'), s)
               + 2 * q('UNIT_G22') + q('SELF_G22') + q('CROSS_G22')
               + q('INTEG_CB') * s * lag(q('INTEG_TAU11'), s)
               + q('SELF_CB') * s * lag(q('SELF_TAU11'), s)
               + q('CROSS_CB') * s * lag(q('CROSS_TAU11'), s))
    damping = q('DAMP_GM') * lag(q('DAMP_TAU'), s)
    admit_y = (damping * self_loaded - mode_sign * damping * cross * lag(SWAP_TAU, s)
               + q('INTEG_G22') + q('DAMP_G22')
               + q('INTEG_CB') * s * lag(q('INTEG_TAU11'), s)
               + q('DAMP_CB') * s * lag(q('DAMP_TAU11'), s))
    return cap_x, cap_y, admit_x, admit_y


def y_admittance(p, code, frequency, calibrating):
    """Admittance seen at Y, with X and the integrators behind it."""
    s = 2j * math.pi * frequency
    cap_x, cap_y, admit_x, admit_y = node_terms(p, code, s, calibrating)
    gm = p['INTEG_GM'][code] * lag(p['INTEG_TAU'][code], s)
    return cap_y * s + admit_y + gm * gm / (cap_x * s + admit_x)


def response(p, code, frequency):
    """Normal-mode y / vin."""
    s = 2j * math.pi * frequency
    gm_in = p['INPUT_GM'][code] * lag(p['INPUT_TAU'][code], s)
    cap_x, cap_y, admit_x, admit_y = node_terms(p, code, s, False)
    gm = p['INTEG_GM'][code] * lag(p['INTEG_TAU'][code], s)
    return gm_in * gm / ((cap_x * s + admit_x) * (cap_y * s + admit_y) + gm * gm)


def bisect(function, low, high, steps=60):
    f_low = function(low)
    if f_low * function(high) > 0:
        raise MethodError('no sign change between %.4g and %.4g' % (low, high))
    for _ in range(steps):
        middle = math.sqrt(low * high)
        f_middle = function(middle)
        if f_middle * f_low > 0:
            low, f_low = middle, f_middle
        else:
            high = middle
    return math.sqrt(low * high)


def cutoff(p, code):
    dc = abs(response(p, code, 1e3))
    return bisect(lambda f: abs(response(p, code, f)) - dc / math.sqrt(2), 10e6, 2e9)


def oscillation(p, code):
    """Frequency where Y's susceptance in calibration is zero, and its conductance there."""
    frequency = bisect(lambda f: y_admittance(p, code, f, True).imag, 10e6, 2e9)
    return frequency, y_admittance(p, code, frequency, True).real


def corner_figures(p):
    rows = []
    unit = p['INTEG_GM'][0] / 12.0
    for code in CODES:
        f3 = cutoff(p, code)
        fo, conductance = oscillation(p, code)
        rows.append({'code': code, 'cutoff': f3, 'oscillation': fo,
                     'ratio': fo / f3, 'margin_units': -conductance / unit})
    return rows


def pick(rows, target_count):
    """Code whose count is nearest the target, lower code on a tie."""
    best = None
    for row in rows:
        miss = abs(round(row['oscillation'] * COUNT_SECONDS) - target_count)
        if best is None or miss < best[0]:
            best = (miss, row)
    return best[1]


def main(arguments):
    if len(arguments) not in (2, 3):
        raise MethodError('usage: cal_method.py PARAMS_FOLDER OUT.rst [SOURCE]')
    folder, out = arguments[:2]
    source = arguments[2] if len(arguments) == 3 else folder
    tables = {corner: corner_figures(read_parameters(
        os.path.join(folder, corner, 'castor_gmc_params.svh'))) for corner in CORNERS}

    # ratio spread over the codes that can be picked at each corner
    ratios = []
    for corner in CORNERS:
        for row in tables[corner]:
            if abs(row['cutoff'] / CUTOFF_HZ - 1) < 0.10:
                ratios.append(row['ratio'])
    if not ratios:
        raise MethodError('no code within 10% of the cutoff at any corner')
    centre = (min(ratios) + max(ratios)) / 2
    target = round(CUTOFF_HZ * centre * COUNT_SECONDS)

    lines = ['Calibration method from the model equations', '=' * 44, '',
             'Generated by doc/cal_method.py from the model parameter files of %s.' % source, '',
             'GD is split into a self-loaded part of %.2f and a crossed part of %.2f units behind '
             'a swap of %.0f ps.' % (SELF_PART, MODE_PART, SWAP_TAU * 1e12), '',
             'Ratio of oscillation to -3 dB frequency, codes within 10%% of 150 MHz: '
             '%.4f to %.4f, centre %.4f, target count %d.' % (min(ratios), max(ratios), centre, target), '']
    lines += ['.. list-table::', '   :header-rows: 1', '',
              '   * - Corner', '     - Code', '     - -3 dB (MHz)', '     - Oscillation (MHz)',
              '     - Ratio', '     - Start margin (g0)']
    for corner in CORNERS:
        for row in tables[corner]:
            if row['code'] in (0, 8, 15):
                lines += ['   * - %s' % corner, '     - %d' % row['code'],
                          '     - %.2f' % (row['cutoff'] / 1e6), '     - %.2f' % (row['oscillation'] / 1e6),
                          '     - %.4f' % row['ratio'], '     - %.2f' % row['margin_units']]
    lines += ['', '.. list-table::', '   :header-rows: 1', '',
              '   * - Corner', '     - Picked code', '     - Count', '     - -3 dB (MHz)',
              '     - Error (%)', '     - Bound (%)']
    for corner in CORNERS:
        rows = tables[corner]
        chosen = pick(rows, target)
        code = chosen['code']
        neighbours = [rows[c]['cutoff'] for c in (code - 1, code, code + 1) if 0 <= c < 16]
        half_step = 50.0 * max(abs(b / a - 1) for a, b in zip(neighbours, neighbours[1:]))
        bound = 100 * abs(chosen['ratio'] / centre - 1) + half_step + 100.0 / target
        lines += ['   * - %s' % corner, '     - %d' % code,
                  '     - %d' % round(chosen['oscillation'] * COUNT_SECONDS),
                  '     - %.2f' % (chosen['cutoff'] / 1e6),
                  '     - %.2f' % (100 * (chosen['cutoff'] / CUTOFF_HZ - 1)), '     - %.2f' % bound]
    with open(out, 'w') as handle:
        handle.write('\n'.join(lines) + '\n')
    print('\n'.join(lines))


if __name__ == '__main__':
    try:
        main(sys.argv[1:])
    except MethodError as error:
        print('Error: %s' % error, file=sys.stderr)
        sys.exit(1)
