# ============================================================================
# figures.py   Model bench parameters and agreement figures
# ============================================================================

import math
import re

import numpy

CODES = 16
TARGET_MHZ = 150.0
BAND_HZ = (1.0e6, 1.0e9)


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Printed lines
# ----------------------------------------------------------------------------

NUMBER = r'[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?'


def values(text, name):
    """Every 'name = number' line, in order, as floats."""
    pattern = re.compile(r'^%s\s*=\s*(\S+)' % re.escape(name), re.M)
    found = []
    for token in pattern.findall(text):
        if not re.fullmatch(NUMBER, token):
            raise BenchError('%s: unreadable value %r' % (name, token))
        found.append(float(token))
    return found


def per_code(text, name):
    """'name = number code N' lines as a list indexed by code, all 16 present once."""
    pattern = re.compile(r'^%s\s*=\s*(\S+)\s+code\s+(\S+)\s*$' % re.escape(name), re.M)
    table = {}
    for token, code in pattern.findall(text):
        if not re.fullmatch(NUMBER, token) or not re.fullmatch(r'\d+', code):
            raise BenchError('%s: unreadable line %r code %r' % (name, token, code))
        index = int(code)
        if index in table or index >= CODES:
            raise BenchError('%s: code %d repeated or out of range' % (name, index))
        table[index] = float(token)
    if sorted(table) != list(range(CODES)):
        raise BenchError('%s: %d of %d codes found' % (name, len(table), CODES))
    return [table[index] for index in range(CODES)]


def single(text, name):
    found = values(text, name)
    if len(found) != 1:
        raise BenchError('%s: %d values found, 1 expected' % (name, len(found)))
    return found[0]


def at_codes(text, name, codes):
    """'name = number code N' for the given codes, each exactly once."""
    pattern = re.compile(r'^%s\s*=\s*(\S+)\s+code\s+(\d+)\s*$' % re.escape(name), re.M)
    table = {}
    for token, code in pattern.findall(text):
        if not re.fullmatch(NUMBER, token):
            raise BenchError('%s: unreadable value %r' % (name, token))
        if int(code) in table:
            raise BenchError('%s: code %s repeated' % (name, code))
        table[int(code)] = float(token)
    if sorted(table) != sorted(codes):
        raise BenchError('%s: codes %s found, %s expected' % (name, sorted(table), sorted(codes)))
    return [table[code] for code in codes]


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def code_in_use(cutoffs_mhz):
    """The code whose cutoff lies nearest the target, the lower on a tie."""
    if len(cutoffs_mhz) != CODES or min(cutoffs_mhz) <= 0:
        raise BenchError('cutoffs must be 16 positive values')
    misses = [abs(value / TARGET_MHZ - 1.0) for value in cutoffs_mhz]
    return misses.index(min(misses))


BLOCKS = ('unit', 'integ', 'damp', 'self', 'cross')
QUANTITIES = ('GM', 'TAU', 'TAU11', 'CB', 'C11', 'CM', 'G22', 'C22')
FIT_HZ = 150.0e6
LOW_HZ = 1.0e6


def load_table(path):
    """A file of numbers as rows of columns; missing, garbled or not finite fails."""
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError('%s: %s' % (path, error))
    if not numpy.all(numpy.isfinite(table)):
        raise BenchError('%s: values not finite' % path)
    return table


def read_sweep(path, columns, rows):
    """A wrdata file of complex vectors: frequency, then a real and an imaginary column each."""
    table = load_table(path)
    if table.shape != (rows, 1 + 2 * columns):
        raise BenchError('%s: %s values, %d rows of %d expected' % (path, table.shape, rows, 1 + 2 * columns))
    return table[:, 0], table[:, 1::2] + 1j * table[:, 2::2]


def lumped(y21, y11, y12, y22, omega_low, omega_fit):
    """One transconductor from its two-port at a low frequency and at the fit frequency.

    y21 = gm / (1 + s tau) - s Cm, y11 = s (C11 - Cb) + s Cb / (1 + s tau11),
    y12 = -s Cm, y22 = G22 + s C22. gm, C11, Cm, G22 and C22 come from the low
    frequency. tau comes from the phase of y21 + s Cm at the fit frequency,
    and tau11 and Cb from y11 there: the capacitance that y11 has lost since
    the low frequency, over its real part, is tau11.
    """
    low, fit = 0, 1
    gm = y21[low].real
    cm = -y12[low].imag / omega_low
    c11 = y11[low].imag / omega_low
    if gm <= 0:
        raise BenchError('transconductance is not positive: %g' % gm)
    lag = -numpy.angle(y21[fit] + 1j * omega_fit * cm)
    if not 0 < lag < math.pi / 2:
        raise BenchError('y21 phase %g rad is not a lag' % lag)
    lost = c11 - y11[fit].imag / omega_fit
    if lost <= 0 or y11[fit].real <= 0:
        raise BenchError('y11 has no lossy part behind the gates: %s' % (y11,))
    tau11 = lost / y11[fit].real
    cb = y11[fit].real * (1 + (omega_fit * tau11) ** 2) / (omega_fit ** 2 * tau11)
    if cb >= c11:
        raise BenchError('y11 lossy part %g F exceeds its capacitance %g F' % (cb, c11))
    return {'GM': gm, 'TAU': math.tan(lag) / omega_fit, 'TAU11': tau11, 'CB': cb, 'C11': c11,
            'CM': cm, 'G22': y22[low].real, 'C22': y22[low].imag / omega_low}


# The ADC's sampling capacitance on each output, outside the core
ADC_LOAD_F = 0.1e-12

# Block terms at each node as the core joins them: (block, y11, y12, y21, y22)
# weights. X takes the outputs of Gin and G1, both the unit transconductor
# without a MIM, and the input of G2; Y the output of G2 (castor_integ, with
# its MIM), the input of G1 and GD. The cross pair drives the other side.
NODE_TERMS = {
    'x': (('unit', 0, 0, 0, 2), ('integ', 1, 0, 0, 0), ('self', 1, 1, 1, 1), ('cross', 1, -1, -1, 1)),
    'y': (('integ', 1, 0, 0, 1), ('damp', 1, 1, 1, 1)),
}


def node_admittance(driven_in, driven_out, row, node):
    """Admittance that the blocks drawn alone put on node x or y at one sweep row."""
    total = 0j
    for block, s11, s12, s21, s22 in NODE_TERMS[node]:
        index = BLOCKS.index(block)
        total += (s11 * driven_in[row, 2 * index + 1] + s12 * driven_out[row, 2 * index + 1]
                  + s21 * driven_in[row, 2 * index] + s22 * driven_out[row, 2 * index])
    return total


def two_port_tables(path_in, path_out):
    """Per-code tables of every block's lumped quantities, the input's gm and lag, and the rest of X and Y.

    The last column of each sweep is node X (input sweep) or Y (output
    sweep) of the drawn core in place, driven with the other node held. The
    rest of a node is what it holds beyond the blocks drawn alone, at 1 MHz:
    the mid-rail generator's switches, the wiring between the blocks, and
    the ADC load for Y.
    """
    rows = CODES * 3
    frequency, driven_in = read_sweep(path_in, 2 * len(BLOCKS) + 2, rows)
    frequency_out, driven_out = read_sweep(path_out, 2 * len(BLOCKS) + 1, rows)
    expected = numpy.tile([LOW_HZ, (LOW_HZ + FIT_HZ) / 2, FIT_HZ], CODES)
    if not (numpy.allclose(frequency, expected) and numpy.allclose(frequency_out, expected)):
        raise BenchError('two-port sweeps are not 1 MHz, 75.5 MHz and 150 MHz at 16 codes')
    omega_low, omega_fit = 2 * math.pi * LOW_HZ, 2 * math.pi * FIT_HZ
    tables = {'%s_%s' % (block.upper(), name): [] for block in BLOCKS for name in QUANTITIES}
    tables.update({'INPUT_GM': [], 'INPUT_TAU': []})
    rest_x, rest_y = [], []
    for code in range(CODES):
        pick = [3 * code, 3 * code + 2]
        for index, block in enumerate(BLOCKS):
            values = lumped(driven_in[pick, 2 * index], driven_in[pick, 2 * index + 1],
                            driven_out[pick, 2 * index + 1], driven_out[pick, 2 * index],
                            omega_low, omega_fit)
            for name in QUANTITIES:
                tables['%s_%s' % (block.upper(), name)].append(values[name])
        source = driven_in[pick, 2 * len(BLOCKS)]
        feedthrough = 1j * omega_fit * tables['UNIT_CM'][-1]
        lag = -numpy.angle(source[1] + feedthrough)
        if source[0].real <= 0 or not 0 < lag < math.pi / 2:
            raise BenchError('input transconductor at code %d: %s' % (code, source))
        tables['INPUT_GM'].append(source[0].real)
        tables['INPUT_TAU'].append(math.tan(lag) / omega_fit)
        rest_x.append((driven_in[3 * code, -1] - node_admittance(driven_in, driven_out, 3 * code, 'x')).imag
                      / omega_low)
        rest_y.append((driven_out[3 * code, -1] - node_admittance(driven_in, driven_out, 3 * code, 'y')).imag
                      / omega_low + ADC_LOAD_F)
    if min(rest_x + rest_y) <= 0:
        raise BenchError('rest of a node has no capacitance')
    return tables, sum(rest_x) / CODES, sum(rest_y) / CODES


def node_capacitance(tables, rest_x, rest_y, code):
    """C_X and C_Y of the model's node equations at one code."""
    def q(name):
        return tables[name][code]
    cap_x = (2 * q('UNIT_C22') + q('INTEG_C11') - q('INTEG_CB')
             + q('SELF_C11') - q('SELF_CB') + q('SELF_C22') - 2 * q('SELF_CM')
             + q('CROSS_C11') - q('CROSS_CB') + q('CROSS_C22') + 2 * q('CROSS_CM') + rest_x)
    cap_y = (q('INTEG_C22') + q('INTEG_C11') - q('INTEG_CB')
             + q('DAMP_C11') - q('DAMP_CB') + q('DAMP_C22') - 2 * q('DAMP_CM') + rest_y)
    return cap_x, cap_y


def flicker_fit(path, low=LOW_HZ, high=100.0e6):
    """White density and flicker corner of a noise spectrum, S = S_w (1 + f_c / f).

    The file holds frequency and the density in units per root hertz, as
    ngspice's onoise_spectrum. Fitted between low and high with relative
    weights.
    """
    frequency, root = read_columns(path)
    density = root ** 2
    inside = (frequency >= low * 0.999) & (frequency <= high * 1.001)
    if numpy.count_nonzero(inside) < 4:
        raise BenchError('%s: too few points between %g and %g Hz' % (path, low, high))
    weight = 1.0 / density[inside]
    terms = numpy.stack([numpy.ones(numpy.count_nonzero(inside)), 1.0 / frequency[inside]], axis=1)
    solution = numpy.linalg.lstsq(terms * weight[:, None], density[inside] * weight, rcond=None)[0]
    white, flicker = solution
    if white <= 0 or flicker < 0:
        raise BenchError('%s: no white floor with a flicker rise' % path)
    return white, flicker / white


def sigma(samples):
    """Sample standard deviation."""
    if len(samples) < 2:
        raise BenchError('at least two samples are needed')
    mean = sum(samples) / len(samples)
    return math.sqrt(sum((value - mean) ** 2 for value in samples) / (len(samples) - 1))


SCALARS = ('VDD', 'C_REST_X', 'C_REST_Y', 'NOISE_X_WHITE', 'NOISE_X_CORNER', 'NOISE_Y_WHITE',
           'NOISE_Y_CORNER', 'NOISE_SOURCE', 'K3', 'B21', 'B12', 'B3', 'OFFSET_UNIT', 'OFFSET_DAMP',
           'OFFSET_SELF', 'OFFSET_CROSS', 'OSC_START_NS', 'OSC_AMP')


def parameter_file(corner, scalars, tables):
    """The model's include for one corner: scalars, then a 16-code table per quantity."""
    lines = [
        '// ' + '=' * 76,
        '// castor_gmc_params.svh   Model parameters, %s' % corner,
        '// ' + '=' * 76,
        '// Generated by benches/model/run.py from transistor runs at this corner.',
        '',
    ]
    for name in SCALARS:
        if name not in scalars:
            raise BenchError('parameter %s missing' % name)
        lines.append('localparam real %-15s = %.6e;' % (name, scalars[name]))
    lines.append('')
    names = ['%s_%s' % (block.upper(), name) for block in BLOCKS for name in QUANTITIES]
    for name in names + ['INPUT_GM', 'INPUT_TAU', 'OSC_FREQ']:
        table = tables.get(name)
        if table is None or len(table) != CODES:
            raise BenchError('table %s missing or not of 16 codes' % name)
        lines.append('real %-10s [16] = \'{%s};' % (name, ', '.join('%.6e' % value for value in table)))
    return '\n'.join(lines) + '\n'


# ----------------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------------

def error_pct(model, transistor):
    if transistor == 0:
        raise BenchError('transistor figure is zero')
    return 100.0 * abs(model / transistor - 1.0)


def cutoff_errors(model_mhz, transistor_mhz):
    if len(model_mhz) != CODES or len(transistor_mhz) != CODES:
        raise BenchError('16 cutoffs are needed from each side')
    if min(model_mhz) <= 0 or min(transistor_mhz) <= 0:
        raise BenchError('a cutoff is not positive')
    return [error_pct(model, transistor) for model, transistor in zip(model_mhz, transistor_mhz)]


def read_record(path):
    """A noise record: '# step_ns S' then one value a line."""
    with open(path) as record:
        head = record.readline().split()
        if len(head) != 3 or head[:2] != ['#', 'step_ns']:
            raise BenchError('%s: no step_ns header' % path)
        step = float(head[2]) * 1e-9
        try:
            samples = numpy.loadtxt(record, ndmin=1)
        except ValueError as error:
            raise BenchError('%s: %s' % (path, error))
    if samples.ndim != 1 or len(samples) < 1000 or step <= 0:
        raise BenchError('%s: too short or malformed' % path)
    return step, samples


def band_rms(step, samples, band=BAND_HZ):
    """RMS of a record within a band, from its periodogram (Parseval)."""
    count = len(samples)
    spectrum = numpy.fft.rfft(samples - numpy.mean(samples))
    frequency = numpy.fft.rfftfreq(count, step)
    low, high = band
    if frequency[1] > low or frequency[-1] < high:
        raise BenchError('record does not resolve the band')
    inside = (frequency >= low) & (frequency <= high)
    power = 2.0 * numpy.sum(numpy.abs(spectrum[inside]) ** 2) / count ** 2
    return math.sqrt(power)


NOISE_BANDS = ((1.0e6, 10.0e6), (10.0e6, 100.0e6), (100.0e6, 1.0e9))
STEP_V = 0.1


def node_noise(fits, blocks):
    """Summed white density and the corner of the summed flicker part at one node."""
    white = sum(fits[block][0] for block in blocks)
    flicker = sum(fits[block][0] * fits[block][1] for block in blocks)
    if white <= 0:
        raise BenchError('no noise at the node')
    return white, flicker / white


def read_columns(path):
    """Two columns of numbers: time or frequency, then a value."""
    table = load_table(path)
    if table.shape[1] != 2 or table.shape[0] < 10:
        raise BenchError('%s: two columns of at least ten rows expected' % path)
    if numpy.any(numpy.diff(table[:, 0]) <= 0):
        raise BenchError('%s: first column does not rise' % path)
    return table[:, 0], table[:, 1]


def step_error_pct(transistor, model, step_v):
    """RMS difference of two step records over the transistor record, in percent of the step.

    Each record is (time, value). The model is read at the transistor's time
    points, with no shift, and the difference is weighted by the time each
    point stands for.
    """
    time, reference = transistor
    model_time, model_value = model
    if step_v == 0:
        raise BenchError('step of zero')
    if model_time[0] > time[0] + 1e-12 or model_time[-1] < time[-1] - 1e-12:
        raise BenchError('model record does not cover the transistor record')
    difference = numpy.interp(time, model_time, model_value) - reference
    weight = numpy.gradient(time)
    mean_square = numpy.sum(difference ** 2 * weight) / numpy.sum(weight)
    return 100.0 * math.sqrt(mean_square) / abs(step_v)


def density_rms(density, band):
    """RMS within a band of a density given in units per root hertz, by the trapezoid rule on log f."""
    frequency, value = density
    low, high = band
    if frequency[0] > low * 1.001 or frequency[-1] < high * 0.999:
        raise BenchError('density does not cover %g to %g Hz' % band)
    grid = numpy.logspace(math.log10(low), math.log10(high), 400)
    power = numpy.exp(numpy.interp(numpy.log(grid), numpy.log(frequency), numpy.log(value ** 2)))
    return math.sqrt(numpy.sum((power[1:] + power[:-1]) / 2 * numpy.diff(grid)))


def nodeset(solution):
    """.nodeset lines from the .ic lines that ngspice's wrnodev writes."""
    lines = []
    for line in solution.splitlines():
        words = line.split()
        if words and words[0] == '.ic':
            lines.append('.nodeset ' + line.split(None, 1)[1])
    if len(lines) < 10:
        raise BenchError('operating point has %d nodes' % len(lines))
    return '\n'.join(lines) + '\n'


# ----------------------------------------------------------------------------
# Mismatch samples
# ----------------------------------------------------------------------------

MISMATCH_LIBRARIES = ('cornerMOSlv.lib', 'cornerMOShv.lib', 'cornerRES.lib', 'cornerCAP.lib',
                      'cornerHBT.lib')


def mismatch_header(header, seed):
    """The corner's header with the kit's mismatch sections and a seed of its own."""
    lines = []
    switched = 0
    seeded = 0
    for line in header.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == '.lib' and words[1].endswith(MISMATCH_LIBRARIES):
            if not words[2].endswith('_mismatch'):
                words[2] += '_mismatch'
            line = ' '.join(words)
            switched += 1
        elif words and words[0].lower() == '.option':
            line, count = re.subn(r'\bseed=\d+', 'seed=%d' % seed, line)
            seeded += count
        lines.append(line)
    if switched != len(MISMATCH_LIBRARIES) or seeded != 1:
        raise BenchError('header not understood: %d libraries, %d seeds' % (switched, seeded))
    return '\n'.join(lines) + '\n'
