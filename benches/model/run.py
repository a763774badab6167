#!/usr/bin/env python3
# ============================================================================
# run.py   Model bench: parameters, model runs and agreement
# ============================================================================

import os
import resource
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import distortion  # noqa: E402
import figures  # noqa: E402
import offsets  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'cal'))
import cutoff as calibration  # noqa: E402

FILTER_SAMPLES = 60
OFFSET_CORNERS = ('tt', 'ss_cold', 'ff_hot')
HD3_CORNERS = ('tt',)
SIMULATION_TIMEOUT = 900
BOLTZMANN = 1.380649e-23
SOURCE_OHM = 500.0

# Copies and seed of each width drawn alone. Decks of one structure and seed
# draw the same normalised mismatch, so every width has a seed of its own,
# apart from the filter samples' seeds 1 to 60. The counts follow each
# width's share of the output offset's variance: the unit enters three
# times, and GD's current is cancelled at Y by the loop.
BLOCK_SAMPLES = (
    ('castor_gin',      'UNIT',  100, 101),
    ('castor_gd',       'DAMP',   20, 102),
    ('castor_gc_self',  'SELF',   40, 103),
    ('castor_gc_cross', 'CROSS',  40, 104),
)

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


# CPU seconds of each finished run, by log name
cpu_seconds = {}


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(command, log_name, folder):
    start = children_cpu()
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
    cpu_seconds[log_name] = children_cpu() - start
    return result.stdout


def simulate(deck, folder, log_name):
    text = run(['ngspice', '-b', deck], log_name, folder)
    for line in text.splitlines():
        if (line.startswith(('Error', 'ERROR')) and not calibration.search_end(line)) \
                or 'simulation(s) aborted' in line:
            fail('%s: %s' % (deck, line))
    return text


def ngspice(deck, folder, log_name):
    """A deck of the model bench by name, or of another bench by its path from the root."""
    if os.sep in deck:
        shutil.copy(os.path.join(root, deck), folder)
        deck = os.path.basename(deck)
    else:
        shutil.copy(os.path.join(bench, deck), folder)
    return simulate(deck, folder, log_name)


def icarus(top, folder, parameters, log_name):
    image = os.path.join(folder, top + '.vvp')
    options = ['-P%s.%s=%s' % (top, name, value) for name, value in parameters.items()]
    run(['iverilog', '-g2012', '-I', folder, '-I', bench, '-s', top, '-o', image] + options
        + [os.path.join(bench, top + '.sv'), model], log_name + '.build', folder)
    return run(['vvp', '-n', image], log_name, folder)


# ----------------------------------------------------------------------------
# Transistor runs shared by both parts
# ----------------------------------------------------------------------------

def code_in_use(folder):
    reference = ngspice('reference.sp', folder, 'reference.log')
    cutoffs = figures.per_code(reference, 'transistor_cutoff_mhz')
    code = figures.code_in_use(cutoffs)
    with open(os.path.join(folder, 'noise_code.inc'), 'w') as include:
        include.write('.param noise_code = %d\n' % code)
    return cutoffs, code


def oscillation(folder):
    """Calibration clock of every code, its start and its amplitude, from the transistors.

    The clock is the zero of Y's susceptance in calibration mode at each
    code, scaled by the steady clock of a transient at one code; the start
    time and amplitude are that transient's, from a 20 uA, 1 ns kick.
    """
    with open(os.path.join(folder, 'transient_code.inc'), 'w') as include:
        include.write('.param transient_code = %d\n' % calibration.TRANSIENT_CODE)
    small = figures.per_code(ngspice('benches/cal/oscillation.sp', folder, 'oscillation.log'),
                             'oscillation_mhz')
    text = ngspice('benches/cal/transient.sp', folder, 'transient.log')
    table, _ = calibration.oscillation_table(small, calibration.TRANSIENT_CODE,
                                             figures.single(text, 'clock_mhz'))
    scalars = {'OSC_START_NS': figures.single(text, 'start_ns'),
               'OSC_AMP': figures.single(text, 'amplitude_mv') * 1e-3}
    return scalars, [value * 1e6 for value in table]


def write_parameters(folder, corner, vdd, temperature, full, current_sigmas=None):
    """Two-port tables of every transconductor width, then the include.

    Only a full set adds each width's noise, offset current, the cubic
    terms and the calibration clock. The cutoff and step runs leave them at
    zero, and the model refuses calibration with no clock: their model runs
    have noise and offset off, and the cubic terms move the 10 mV response by
    under 0.1%. They do move the final value of the 100 mV step, by 0.9% at
    ss_cold, which the step figure keeps.
    """
    with open(os.path.join(folder, 'twoport_noise.inc'), 'w') as include:
        include.write('.param block_noise = %d\n' % int(full))
    ngspice('twoport.sp', folder, 'twoport.log')
    tables, rest_x, rest_y = figures.two_port_tables(
        os.path.join(folder, 'twoport_in.txt'), os.path.join(folder, 'twoport_out.txt'))
    white_x = corner_x = white_y = corner_y = 0.0
    cubic = {'K3': 0.0, 'B21': 0.0, 'B12': 0.0, 'B3': 0.0}
    if full:
        ngspice('distortion.sp', folder, 'distortion.log')
        terms = distortion.coefficients(folder)
        cubic = dict((name, terms[name]) for name in cubic)
        fits = {block: figures.flicker_fit(os.path.join(folder, 'noise_%s.txt' % block))
                for block in figures.BLOCKS}
        white_x, corner_x = figures.node_noise(fits, ('unit', 'integ', 'self', 'cross'))
        white_y, corner_y = figures.node_noise(fits, ('integ', 'damp'))
    scalars = {
        'VDD': vdd,
        'C_REST_X': rest_x,
        'C_REST_Y': rest_y,
        'NOISE_X_WHITE': white_x,
        'NOISE_X_CORNER': corner_x,
        'NOISE_Y_WHITE': white_y,
        'NOISE_Y_CORNER': corner_y,
        'NOISE_SOURCE': 2 * 4 * BOLTZMANN * (temperature + 273.15) * SOURCE_OHM,
    }
    for name in offsets.parameter_names():
        scalars[name] = current_sigmas[name[len('OFFSET_'):]] if full else 0.0
    scalars.update(cubic)
    clock, tables['OSC_FREQ'] = oscillation(folder) if full else (
        {'OSC_START_NS': 0.0, 'OSC_AMP': 0.0}, [0.0] * figures.CODES)
    scalars.update(clock)
    with open(os.path.join(folder, 'castor_gmc_params.svh'), 'w') as parameter_file:
        parameter_file.write(figures.parameter_file(corner, scalars, tables))
    return tables, scalars


def block_offsets(folder, corner_header, code, netlist):
    """Current offset sigma of each width drawn alone at the code in use, and its sample count.

    With input and output held at VCM only the inverter fingers of the cells
    that are on carry current, so the copies hold those fingers alone.
    """
    with open(netlist) as source:
        text = source.read()
    sigmas, counts = {}, {}
    for cell, width, count, seed in BLOCK_SAMPLES:
        fingers = offsets.output_fingers(offsets.subcircuit(text, cell), code)
        header_name = 'header_%s.spice' % cell
        with open(os.path.join(folder, header_name), 'w') as sample:
            sample.write(figures.mismatch_header(corner_header, seed))
        deck = 'offset_%s.sp' % cell
        with open(os.path.join(folder, deck), 'w') as deck_file:
            deck_file.write(offsets.copies_deck(cell, code, fingers, count, header_name))
        currents = offsets.copy_currents(simulate(deck, folder, 'offset_%s.log' % cell), count)
        sigmas[width] = figures.sigma(currents)
        counts[width] = count
    return sigmas, counts


def offset_start(folder, corner_header):
    """Nominal operating point at the code in use, left as .nodeset for the samples."""
    nodeset_path = os.path.join(folder, 'offset_nodeset.inc')
    with open(nodeset_path, 'w') as nodeset:
        nodeset.write('* none for the nominal run\n')
    with open(os.path.join(folder, 'header_mismatch.spice'), 'w') as sample:
        sample.write(corner_header)
    figures.single(ngspice('offset.sp', folder, 'offset_nominal.log'), 'offset_mv')
    with open(os.path.join(folder, 'offset.op')) as state, open(nodeset_path, 'w') as nodeset:
        nodeset.write(figures.nodeset(state.read()))


def offset_samples(folder, corner_header, seeds):
    """Output offset of one transistor mismatch sample a seed, at the code in use."""
    samples_mv = []
    for seed in seeds:
        with open(os.path.join(folder, 'header_mismatch.spice'), 'w') as sample:
            sample.write(figures.mismatch_header(corner_header, seed))
        text = ngspice('offset.sp', folder, 'offset_%d.log' % seed)
        samples_mv.append(figures.single(text, 'offset_mv'))
    return samples_mv


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

part = sys.argv[1] if len(sys.argv) == 2 else ''
if part not in ('agreement', 'statistics'):
    fail('usage: run.py agreement|statistics')

folder = environment('SIGNOFF_DIR')
corner = environment('SIGNOFF_CORNER')
vdd = float(environment('SIGNOFF_VDD'))
temperature = float(environment('SIGNOFF_TEMP'))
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
with open(header) as source:
    corner_header = source.read()

printed = []

try:
    transistor_mhz, code = code_in_use(folder)

    if part == 'agreement':
        # --------------------------------------------------------------------
        # Cutoff at every code and the step at the code in use
        # --------------------------------------------------------------------

        tables, scalars = write_parameters(folder, corner, vdd, temperature, False)
        ngspice('step.sp', folder, 'step.log')
        cutoff_text = icarus('model_cutoff_tb', folder, {}, 'model_cutoff.log')
        model_mhz = figures.per_code(cutoff_text, 'model_cutoff_mhz')
        errors = figures.cutoff_errors(model_mhz, transistor_mhz)
        icarus('model_step_tb', folder, {'CODE': code, 'RECORD': '"model_step.txt"'}, 'model_step.log')
        step_error = figures.step_error_pct(
            figures.read_columns(os.path.join(folder, 'step.txt')),
            figures.read_columns(os.path.join(folder, 'model_step.txt')), figures.STEP_V)

        gm = tables['UNIT_GM']
        printed.append('g0_us = %.4f' % ((gm[15] - gm[0]) / 15 * 1e6))
        printed.append('gh_us = %.4f' % (gm[0] * 1e6))
        for index in (0, 15):
            cap_x, cap_y = figures.node_capacitance(tables, scalars['C_REST_X'], scalars['C_REST_Y'], index)
            printed.append('node_x_ff = %.2f code %d' % (cap_x * 1e15, index))
            printed.append('node_y_ff = %.2f code %d' % (cap_y * 1e15, index))
            printed.append('integ_tau_ps = %.2f code %d' % (tables['INTEG_TAU'][index] * 1e12, index))
        printed.append('code_in_use = %d' % code)
        for index in range(figures.CODES):
            printed.append('transistor_cutoff_mhz = %.3f code %d' % (transistor_mhz[index], index))
            printed.append('model_cutoff_mhz = %.3f code %d' % (model_mhz[index], index))
            printed.append('cutoff_error_pct = %.3f code %d' % (errors[index], index))
        printed.append('step_error_pct = %.3f' % step_error)

        # CPU of the step alone: ngspice's whole run against vvp's, without
        # the model's compilation
        transistor_cpu = cpu_seconds['step.log']
        model_cpu = cpu_seconds['model_step.log']
        if model_cpu <= 0:
            fail('model step run took no measurable CPU time')
        printed.append('transistor_step_cpu_s = %.2f' % transistor_cpu)
        printed.append('model_step_cpu_s = %.3f' % model_cpu)
        printed.append('model_step_build_cpu_s = %.3f' % cpu_seconds['model_step.log.build'])
        printed.append('step_cpu_ratio = %.1f' % (transistor_cpu / model_cpu))

    else:
        # --------------------------------------------------------------------
        # Offset current of each width drawn alone, and the filter samples
        # --------------------------------------------------------------------

        current_sigmas, counts = block_offsets(folder, corner_header, code, netlist)
        filter_offsets_mv = []
        if corner in OFFSET_CORNERS:
            offset_start(folder, corner_header)
            filter_offsets_mv = offset_samples(folder, corner_header, range(1, FILTER_SAMPLES + 1))
        tables, scalars = write_parameters(folder, corner, vdd, temperature, True, current_sigmas)

        # --------------------------------------------------------------------
        # Noise in three bands against the transistors' .noise
        # --------------------------------------------------------------------

        ngspice('noise.sp', folder, 'noise.log')
        icarus('model_noise_tb', folder, {'CODE': code, 'RECORD': '"noise.txt"'}, 'model_noise.log')
        step, record = figures.read_record(os.path.join(folder, 'noise.txt'))
        density = figures.read_columns(os.path.join(folder, 'noise_density.txt'))
        printed.append('code_in_use = %d' % code)
        worst = 0.0
        for low, high in figures.NOISE_BANDS:
            model_uv = figures.band_rms(step, record, (low, high)) * 1e6
            transistor_uv = figures.density_rms(density, (low, high)) * 1e6
            error = figures.error_pct(model_uv, transistor_uv)
            worst = max(worst, error)
            band = '%g_%g_mhz' % (low / 1e6, high / 1e6)
            printed.append('transistor_noise_uv_%s = %.2f' % (band, transistor_uv))
            printed.append('model_noise_uv_%s = %.2f' % (band, model_uv))
        printed.append('noise_error_pct = %.3f' % worst)

        # --------------------------------------------------------------------
        # Distortion at 300 mVpp and 30 MHz
        # --------------------------------------------------------------------

        if corner in HD3_CORNERS:
            transistor_hd3 = figures.single(ngspice('hd3.sp', folder, 'hd3.log'), 'transistor_hd3_db')
            tone = icarus('model_tone_tb', folder, {'CODE': code}, 'model_tone.log')
            model_hd3 = figures.single(tone, 'model_hd3_db')
            printed.append('transistor_hd3_db = %.2f' % transistor_hd3)
            printed.append('model_hd3_db = %.2f' % model_hd3)
            printed.append('hd3_error_db = %.2f' % (model_hd3 - transistor_hd3))

        # --------------------------------------------------------------------
        # Offset: the model's instances against the node equations and the
        # filter samples
        # --------------------------------------------------------------------

        terms = offsets.node_terms(tables, code)
        node_sigma, node_scatter = offsets.output_sigma(terms, current_sigmas, counts)
        offset_text = icarus('model_offset_tb', folder, {'CODE': code}, 'model_offset.log')
        model_offsets_mv = figures.values(offset_text, 'model_offset_mv')
        if len(model_offsets_mv) < 100:
            fail('model_offset_tb printed %d offsets' % len(model_offsets_mv))
        model_sigma_mv = figures.sigma(model_offsets_mv)
        for cell, width, count, seed in BLOCK_SAMPLES:
            name = cell.replace('castor_', '')
            printed.append('%s_current_sigma_ua = %.4f' % (name, current_sigmas[width] * 1e6))
        printed.append('node_offset_3sigma_mv = %.3f' % (3e3 * node_sigma))
        printed.append('node_offset_scatter_pct = %.2f' % (100 * node_scatter))
        printed.append('model_offset_3sigma_mv = %.3f' % (3 * model_sigma_mv))
        if corner in OFFSET_CORNERS:
            filter_sigma_mv = figures.sigma(filter_offsets_mv)
            printed.append('filter_offset_3sigma_mv = %.3f' % (3 * filter_sigma_mv))
            printed.append('offset_error_pct = %.3f' % figures.error_pct(model_sigma_mv, filter_sigma_mv))
except figures.BenchError as error:
    fail(str(error))

print('\n'.join(printed))
