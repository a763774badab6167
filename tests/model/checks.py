# ============================================================================
# checks.py   Pass and fail counting for the model bench tests
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', '..', 'benches', 'model'))
import figures  # noqa: E402

counts = {'passed': 0, 'failed': 0}


def check(name, condition):
    key = 'passed' if condition else 'failed'
    counts[key] += 1
    print(('PASS ' if condition else 'FAIL ') + name)


def raises(name, action, error=figures.BenchError):
    try:
        action()
    except error:
        check(name, True)
        return
    check(name, False)


def close(value, expected, tolerance=1e-6):
    """Relative agreement, so that femtofarads and picoseconds are held as tightly as volts."""
    if expected == 0:
        return abs(value) <= tolerance
    return abs(value - expected) <= tolerance * abs(expected)


def finish():
    print('%d passed, %d failed' % (counts['passed'], counts['failed']))
    sys.exit(1 if counts['failed'] else 0)
