#!/usr/bin/env python3
# ============================================================================
# cutoff.py   Calibrated cutoff: oscillation table, search, picked code
# ============================================================================

import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'model'))
import figures  # noqa: E402

CUTOFF_MHZ = 150.0
TRANSIENT_CODE = 8
SIMULATION_TIMEOUT = 900

root = os.getcwd()


class CalibrationError(Exception):
    pass


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def oscillation_table(small_signal_mhz, transient_code, transient_mhz):
    """Each code's clock frequency: the zero of Y's susceptance in calibration,
    scaled by the transient's clock over that zero at one code."""
    if len(small_signal_mhz) != 16:
        raise CalibrationError('%d oscillation frequencies, 16 expected' % len(small_signal_mhz))
    if any(value <= 0 for value in small_signal_mhz):
        raise CalibrationError('a code has no zero of susceptance')
    if transient_mhz <= 0:
        raise CalibrationError('the transient clock never steadied')
    scale = transient_mhz / small_signal_mhz[transient_code]
    return [value * scale for value in small_signal_mhz], scale


def parameter_file(template, table_mhz):
    """A corner's model parameters with the oscillation table replaced."""
    line = 'real OSC_FREQ   [16] = \'{%s};' % ', '.join('%.6e' % (value * 1e6) for value in table_mhz)
    text, count = re.subn(r'real OSC_FREQ\s*\[16\]\s*=\s*\'\{[^}]*\};', line, template)
    if count != 1:
        raise CalibrationError('the parameter file holds %d oscillation tables' % count)
    return text


def search_end(line):
    """True for ngspice's report of the failed measure that ends the clock's edge search."""
    return line.startswith('Error: measure  edge ')


def picked(text):
    codes = figures.values(text, 'cal_code')
    if len(codes) != 1 or codes[0] != int(codes[0]) or not 0 <= codes[0] <= 15:
        raise CalibrationError('the search printed %s' % codes)
    return int(codes[0])


def cutoff_error_pct(cutoffs_mhz, code):
    return 100.0 * (cutoffs_mhz[code] / CUTOFF_MHZ - 1.0)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(command, log_name, folder):
    with open(os.path.join(folder, log_name), 'w') as log:
        try:
            result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE,
                                    stderr=subprocess.STDOUT, text=True,
                                    timeout=SIMULATION_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise CalibrationError('%s timed out' % ' '.join(command))
        log.write(result.stdout)
    if result.returncode != 0:
        raise CalibrationError('%s exited %d, see %s' % (' '.join(command), result.returncode, log_name))
    return result.stdout


def ngspice(deck, folder):
    shutil.copy(os.path.join(root, deck), folder)
    name = os.path.basename(deck)
    text = run(['ngspice', '-b', name], name.replace('.sp', '.log'), folder)
    for line in text.splitlines():
        if (line.startswith(('Error', 'ERROR')) and not search_end(line)) or 'simulation(s) aborted' in line:
            raise CalibrationError('%s: %s' % (name, line))
    return text


def main():
    folder = os.environ.get('SIGNOFF_DIR')
    corner = os.environ.get('SIGNOFF_CORNER')
    header = os.environ.get('SIGNOFF_HEADER')
    netlist = os.environ.get('SIGNOFF_NETLIST')
    kit = os.environ.get('PDK_ROOT')
    if not all((folder, corner, header, netlist, kit)):
        raise CalibrationError('SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_HEADER, SIGNOFF_NETLIST and PDK_ROOT must be set')
    # Only the clock table matters in calibration, where the model's loop
    # rests, so the typical file serves every corner and crossing.
    params = os.path.join(root, 'model', 'params', 'tt', 'castor_gmc_params.svh')
    if not os.path.isfile(params):
        raise CalibrationError('no model parameters at %s' % params)

    # run folder, as the model bench sets it up
    for source, name in ((header, 'header.spice'), (netlist, 'cells.spice')):
        target = os.path.join(folder, name)
        if os.path.abspath(source) != os.path.abspath(target):
            shutil.copy(source, target)
    osdi = os.path.join(kit, 'ihp-sg13g2', 'libs.tech', 'ngspice', 'osdi')
    with open(os.path.join(folder, '.spiceinit'), 'w') as spiceinit:
        spiceinit.write('set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n')
        for model_file in ('psp103.osdi', 'psp103_nqs.osdi', 'r3_cmc.osdi', 'mosvar.osdi'):
            spiceinit.write("osdi '%s'\n" % os.path.join(osdi, model_file))
        spiceinit.write("setcs sourcepath = ( $sourcepath '%s' )\n" % root)
    with open(os.path.join(folder, 'transient_code.inc'), 'w') as include:
        include.write('.param transient_code = %d\n' % TRANSIENT_CODE)

    # transistors: normal cutoff, calibration oscillation, one transient
    cutoffs = figures.per_code(ngspice('benches/model/reference.sp', folder), 'transistor_cutoff_mhz')
    text = ngspice('benches/cal/oscillation.sp', folder)
    small_signal = figures.per_code(text, 'oscillation_mhz')
    conductance = figures.per_code(text, 'start_conductance_us')
    clock = figures.single(ngspice('benches/cal/transient.sp', folder), 'clock_mhz')
    table, scale = oscillation_table(small_signal, TRANSIENT_CODE, clock)

    # the search in Icarus around the model in calibration mode
    with open(params) as source:
        written = parameter_file(source.read(), table)
    with open(os.path.join(folder, 'castor_gmc_params.svh'), 'w') as target:
        target.write(written)
    image = os.path.join(folder, 'cal_cutoff_tb.vvp')
    run(['iverilog', '-g2012', '-I', folder, '-s', 'cal_cutoff_tb', '-o', image,
         os.path.join(root, 'benches', 'cal', 'cal_cutoff_tb.sv'),
         os.path.join(root, 'rtl', 'castor_cal.sv'),
         os.path.join(root, 'model', 'castor_gmc_model.sv')], 'cal_cutoff_tb.build', folder)
    code = picked(run(['vvp', '-n', image], 'cal_cutoff_tb.log', folder))

    for index in range(16):
        print('cutoff_mhz = %.3f code %d' % (cutoffs[index], index))
        print('clock_mhz = %.3f code %d' % (table[index], index))
        print('clock_ratio = %.4f code %d' % (table[index] / cutoffs[index], index))
        print('start_conductance_us = %.3f code %d' % (conductance[index], index))
    print('transient_scale = %.4f' % scale)
    print('cal_code = %d' % code)
    print('cal_cutoff_mhz = %.3f' % cutoffs[code])
    print('cal_cutoff_error_pct = %.3f' % abs(cutoff_error_pct(cutoffs, code)))


if __name__ == '__main__':
    try:
        main()
    except (CalibrationError, figures.BenchError) as error:
        print('Error: %s' % error, file=sys.stderr)
        sys.exit(1)
