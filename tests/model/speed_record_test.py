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
    record, span_ns, cpu = model_records.model_step('tt', 5, 40, folder)
    check('model step span', close(span_ns, 141.04, 1e-4) and len(record[0]) > 700)
    check('model step CPU', 0 < cpu < 30)

finish()
