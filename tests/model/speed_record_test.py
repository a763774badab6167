#!/usr/bin/env python3
# ============================================================================
# speed_record_test.py   Tests of the model's speed record
# ============================================================================

import os
import sys
import tempfile

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, here)
sys.path.insert(0, os.path.join(here, '..', '..', 'doc'))
import model_records  # noqa: E402
import figures  # noqa: E402

from checks import check, close, raises, finish  # noqa: E402


# ----------------------------------------------------------------------------
# Model bench log
# ----------------------------------------------------------------------------

log = ('code_in_use = 5\nstep_error_pct = 0.341\ntransistor_step_cpu_s = 52.75\n'
       'model_step_cpu_s = 0.580\nstep_cpu_ratio = 90.9\n')
code, bench_error, transistor_cpu = model_records.bench_step(log)
check('bench step known', code == 5 and close(bench_error, 0.341) and close(transistor_cpu, 52.75))
raises('bench step no CPU', lambda: model_records.bench_step(log.replace('transistor_step_cpu_s', 'cpu')))
raises('bench step garbled', lambda: model_records.bench_step(log.replace('= 0.341', '= 0.3.41')))
raises('bench step twice', lambda: model_records.bench_step(log + 'code_in_use = 6\n'))

# ----------------------------------------------------------------------------
# Record text
# ----------------------------------------------------------------------------


def row(corner, step_ps, error_pct, cpu_s):
    return {'corner': corner, 'code': 5, 'step_ps': step_ps, 'error_pct': error_pct, 'cpu_s': cpu_s,
            'span_ns': 141.0, 'transistor_cpu_s': 52.75, 'bench_error_pct': 0.341}


lines = model_records.speed_lines([row('tt', 10, 0.34, 0.564), row('tt', 40, 3.5, 0.141)])
text = '\n'.join(lines)
check('record rows', '   * - tt (5)\n     - 10\n     - 0.34\n     - 0.56\n     - 4.00\n     - 52.8' in text)
check('record miss marked', '     - 3.50 (miss)' in text and '     - 0.34 (miss)' not in text)
check('record bench figure', text.count('0.34% at tt') == 1)
raises('record empty', lambda: model_records.speed_lines([]))

stable = {20: (0.06, 3, []), 40: (0.5, 0, [])}
unstable = {20: (0.07, 8, [12]), 40: (0.4, 2, [8, 12])}
text = '\n'.join(model_records.stability_lines([('ff_cold', stable), ('ff_hot', unstable)]))
check('stability rows', '   * - ff_cold\n     - 0.06 (code 3)\n     - 0.50 (code 0)' in text)
check('stability divergence', '   * - ff_hot\n     - 0.07 (code 8), diverges at code 12\n'
      '     - 0.40 (code 2), diverges at codes 8, 12' in text)
text = '\n'.join(model_records.stability_lines([('ff_hot', {20: (0.0, 0, list(range(16))), 40: (0.0, 0, list(range(16)))})]))
check('stability divergence everywhere', text.count('diverges at every code') == 2)
raises('stability empty', lambda: model_records.stability_lines([]))

# ----------------------------------------------------------------------------
# Step records
# ----------------------------------------------------------------------------

with tempfile.TemporaryDirectory() as folder:
    path = os.path.join(folder, 'step.txt')

    def write(values):
        with open(path, 'w') as record:
            record.write(''.join('%g %s\n' % (index * 1e-11, value) for index, value in enumerate(values)))

    write(['0.05'] * 20)
    record, diverged = model_records.step_record(path)
    check('record steady', not diverged and len(record[0]) == 20 and close(record[1][5], 0.05))
    write(['0.05'] * 19 + ['inf'])
    check('record infinite diverges', model_records.step_record(path)[1])
    write(['0.05'] * 19 + ['nan'])
    check('record nan diverges', model_records.step_record(path)[1])
    write(['0.05'] * 10 + ['-5.0'] + ['0.05'] * 9)
    check('record beyond the supply diverges', model_records.step_record(path)[1])
    write(['0.05'] * 10 + ['0.0x5'] + ['0.05'] * 9)
    raises('record garbled', lambda: model_records.step_record(path))
    with open(path, 'w') as record:
        record.write(''.join('%g 0.05\n' % (1e-9 - index * 1e-11) for index in range(20)))
    raises('record time falling', lambda: model_records.step_record(path))
    raises('record missing', lambda: model_records.step_record(os.path.join(folder, 'none.txt')))

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

with tempfile.TemporaryDirectory() as runs:
    raises('runs missing', lambda: model_records.speed_rows(runs), OSError)
    os.makedirs(os.path.join(runs, 'tt'))
    with open(os.path.join(runs, 'tt', 'command.log'), 'w') as command_log:
        command_log.write(log)
    raises('runs without step record', lambda: model_records.speed_rows(runs), figures.BenchError)

# The committed tt parameters at 40 ps: 31 ns of record after 110 ns of wake-up
with tempfile.TemporaryDirectory() as folder:
    path, span_ns, cpu = model_records.model_step('tt', 5, 40, folder)
    record, diverged = model_records.step_record(path)
    check('model step span', close(span_ns, 141.04, 1e-4) and len(record[0]) > 700 and not diverged)
    check('model step CPU', 0 < cpu < 30)

finish()
