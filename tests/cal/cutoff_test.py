#!/usr/bin/env python3
# ============================================================================
# cutoff_test.py   Known answers of the calibrated cutoff bench's figures
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', '..', 'benches', 'cal'))
import cutoff  # noqa: E402


def fails(function, *arguments):
    try:
        function(*arguments)
    except (cutoff.CalibrationError, cutoff.figures.BenchError):
        return
    raise SystemExit('%s accepted %s' % (function.__name__, arguments))


def main():
    # the transient's clock scales every code's zero of susceptance
    small = [100.0 + 10 * code for code in range(16)]
    table, scale = cutoff.oscillation_table(small, 8, 171.0)
    if abs(scale - 0.95) > 1e-9 or abs(table[0] - 95.0) > 1e-9 or abs(table[15] - 237.5) > 1e-9:
        raise SystemExit('oscillation_table: scale %.4f, table %s' % (scale, table))
    fails(cutoff.oscillation_table, small[:15], 8, 171.0)
    fails(cutoff.oscillation_table, [-1e-6] + small[1:], 8, 171.0)
    fails(cutoff.oscillation_table, small, 8, 0.0)

    # the table goes into the parameter file once, in Hz
    template = "real UNIT_GM [16] = '{1};\nreal OSC_FREQ   [16] = '{1, 2};\nlocalparam real OSC_AMP = 0.3;\n"
    text = cutoff.parameter_file(template, table)
    if "'{9.500000e+07, 1.045000e+08" not in text or 'OSC_AMP' not in text:
        raise SystemExit('parameter_file wrote:\n' + text)
    fails(cutoff.parameter_file, "real UNIT_GM [16] = '{1};\n", table)

    # one code a search, whole and in range
    if cutoff.picked('cal_code = 7\n') != 7:
        raise SystemExit('picked: 7 not read')
    for text in ('', 'cal_code = 16\n', 'cal_code = 3\ncal_code = 4\n', 'cal_code = x\n'):
        fails(cutoff.picked, text)

    # only the edge search's last measure may fail
    if not cutoff.search_end('Error: measure  edge  when(WHEN) : out of interval'):
        raise SystemExit('search_end: the edge search end not recognised')
    for line in ('Error: measure  high  max(TRIG) : bad syntax', 'Error: no such vector edge'):
        if cutoff.search_end(line):
            raise SystemExit('search_end took %r' % line)

    # error of the picked code's cutoff, signed
    cutoffs = [150.0 * (1 + 0.02 * (code - 8)) for code in range(16)]
    if abs(cutoff.cutoff_error_pct(cutoffs, 10) - 4.0) > 1e-9 or abs(cutoff.cutoff_error_pct(cutoffs, 5) + 6.0) > 1e-9:
        raise SystemExit('cutoff_error_pct wrong')
    print('cutoff tests passed')


if __name__ == '__main__':
    main()
