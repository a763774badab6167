#!/usr/bin/env python3
# ============================================================================
# run.py   Model bench: parameters, model runs and agreement
# ============================================================================

import os
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import figures  # noqa: E402

OFFSET_SAMPLES = 10
SIMULATION_TIMEOUT = 900

root = os.getcwd()
bench = os.path.join(root, 'benches', 'model')
model = os.path.join(root, 'model', 'castor_gmc_model.sv')


def fail(message):
    print('Error: ' + message, file=sys.stderr)
    sys.exit(1)


def environment(name):
    value = os.environ.get(name)
    if not value:
        fail('%s is not set' % name)
    return value


def run(command, log_name, folder):
    with open(os.path.join(folder, log_name), 'w') as log:
        try:
            result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE,
                                    stderr=subprocess.STDOUT, text=True,
                                    timeout=SIMULATION_TIMEOUT)
        except subprocess.TimeoutExpired:
            fail('%s timed out' % ' '.join(command))
        log.write(result.stdout)
    if result.returncode != 0:
        fail('%s exited %d, see %s' % (' '.join(command), result.returncode, log_name))
    return result.stdout


def ngspice(deck, folder, log_name):
    shutil.copy(os.path.join(bench, deck), folder)
    text = run(['ngspice', '-b', deck], log_name, folder)
    for line in text.splitlines():
        if line.startswith(('Error', 'ERROR')) or 'simulation(s) aborted' in line:
            fail('%s: %s' % (deck, line))
    return text


def icarus(top, folder, parameters, log_name):
    image = os.path.join(folder, top + '.vvp')
    options = ['-P%s.%s=%s' % (top, name, value) for name, value in parameters.items()]
    run(['iverilog', '-g2012', '-I', folder, '-I', bench, '-s', top, '-o', image] + options
        + [os.path.join(bench, top + '.sv'), model], log_name + '.build', folder)
    return run(['vvp', '-n', image], log_name, folder)


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

folder = environment('SIGNOFF_DIR')
corner = environment('SIGNOFF_CORNER')
vdd = float(environment('SIGNOFF_VDD'))
header = environment('SIGNOFF_HEADER')
netlist = environment('SIGNOFF_NETLIST')
kit = os.path.join(environment('PDK_ROOT'), 'ihp-sg13g2', 'libs.tech', 'ngspice', 'osdi')

for path in (header, netlist):
    if os.path.dirname(os.path.abspath(path)) != os.path.abspath(folder):
        shutil.copy(path, folder)
with open(os.path.join(folder, '.spiceinit'), 'w') as spiceinit:
    spiceinit.write('set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n')
    for model_file in ('psp103.osdi', 'psp103_nqs.osdi', 'r3_cmc.osdi', 'mosvar.osdi'):
        spiceinit.write("osdi '%s'\n" % os.path.join(kit, model_file))
    spiceinit.write("setcs sourcepath = ( $sourcepath '%s' )\n" % root)

try:
    # ------------------------------------------------------------------------
    # Transistors
    # ------------------------------------------------------------------------

    reference = ngspice('reference.sp', folder, 'reference.log')
    transistor_mhz = figures.per_code(reference, 'transistor_cutoff_mhz')
    code = figures.code_in_use(transistor_mhz)
    with open(os.path.join(folder, 'noise_code.inc'), 'w') as include:
        include.write('.param noise_code = %d\n' % code)

    blocks = ngspice('blocks.sp', folder, 'blocks.log')
    gm_us = figures.at_codes(blocks, 'gm_us', [0, 15])
    node_c_ff = figures.at_codes(blocks, 'node_c_ff', [0, 15])
    noise_uv = figures.single(blocks, 'noise_uv')
    cubic = figures.cubic_coefficient(*figures.read_transfer(os.path.join(folder, 'transfer.txt')))

    with open(header) as source:
        corner_header = source.read()
    offsets_mv = []
    for seed in range(1, OFFSET_SAMPLES + 1):
        with open(os.path.join(folder, 'header_mismatch.spice'), 'w') as sample:
            sample.write(figures.mismatch_header(corner_header, seed))
        text = ngspice('offset.sp', folder, 'offset_%d.log' % seed)
        offsets_mv.append(figures.single(text, 'offset_mv'))
    offset_sigma_mv = figures.sigma(offsets_mv)

    # ------------------------------------------------------------------------
    # Parameter file
    # ------------------------------------------------------------------------

    values = figures.parameters(gm_us, node_c_ff)
    values['NOISE_UV'] = noise_uv
    values['OFFSET_SIGMA_MV'] = offset_sigma_mv
    values['K3'] = cubic
    with open(os.path.join(folder, 'castor_gmc_params.svh'), 'w') as parameter_file:
        parameter_file.write(figures.parameter_file(corner, vdd, values))

    # ------------------------------------------------------------------------
    # Model
    # ------------------------------------------------------------------------

    cutoff_text = icarus('model_cutoff_tb', folder, {}, 'model_cutoff.log')
    model_mhz = figures.per_code(cutoff_text, 'model_cutoff_mhz')

    icarus('model_noise_tb', folder, {'CODE': code, 'RECORD': '"noise.txt"'}, 'model_noise.log')
    step, record = figures.read_record(os.path.join(folder, 'noise.txt'))
    model_noise_uv = figures.band_rms(step, record) * 1e6

    offset_text = icarus('model_offset_tb', folder, {'CODE': code}, 'model_offset.log')
    model_offsets_mv = figures.values(offset_text, 'model_offset_mv')
    if len(model_offsets_mv) < 100:
        fail('model_offset_tb printed %d offsets' % len(model_offsets_mv))
    model_sigma_mv = figures.sigma(model_offsets_mv)

    errors = figures.cutoff_errors(model_mhz, transistor_mhz)
except figures.BenchError as error:
    fail(str(error))

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

print('g0_us = %.4f' % (values['G0'] * 1e6))
print('gh_us = %.4f' % (values['GH'] * 1e6))
print('c0_ff = %.3f' % (values['C0'] * 1e15))
print('cu_ff = %.4f' % (values['CU'] * 1e15))
print('k3_per_v2 = %.4f' % cubic)
print('code_in_use = %d' % code)
for index in range(figures.CODES):
    print('transistor_cutoff_mhz = %.3f code %d' % (transistor_mhz[index], index))
    print('model_cutoff_mhz = %.3f code %d' % (model_mhz[index], index))
    print('cutoff_error_pct = %.3f code %d' % (errors[index], index))
print('transistor_noise_uv = %.2f' % noise_uv)
print('model_noise_uv = %.2f' % model_noise_uv)
print('noise_error_pct = %.3f' % figures.error_pct(model_noise_uv, noise_uv))
print('transistor_offset_3sigma_mv = %.3f' % (3 * offset_sigma_mv))
print('model_offset_3sigma_mv = %.3f' % (3 * model_sigma_mv))
print('offset_error_pct = %.3f' % figures.error_pct(model_sigma_mv, offset_sigma_mv))
