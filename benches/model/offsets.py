# ============================================================================
# offsets.py   Block current offsets and the output offset they give
# ============================================================================

import math
import re

from figures import BenchError, values

PINS = ('INP', 'INN', 'OUTP', 'OUTN', 'EN4', 'EN3', 'EN2', 'EN1', 'EN0', 'VDD', 'VSS')
OUTPUTS = ('OUTP', 'OUTN')
RAILS = ('VDD', 'VSS')
INPUTS = ('INP', 'INN')
MOS_MODELS = ('sg13_lv_nmos', 'sg13_lv_pmos')
FINGERS = {'EN4': 12, 'EN3': 8, 'EN2': 4, 'EN1': 2, 'EN0': 1}

# Transconductors as the model draws them, each with its node and the width
# whose sigma it takes: Gin, G1 and the common-mode pairs at X, G2 and GD at Y
MODEL_BLOCKS = (('gin', 'x', 'UNIT'), ('g1', 'x', 'UNIT'), ('self', 'x', 'SELF'),
                ('cross', 'x', 'CROSS'), ('g2', 'y', 'UNIT'), ('gd', 'y', 'DAMP'))


# ----------------------------------------------------------------------------
# Extracted block
# ----------------------------------------------------------------------------

class Mos:
    def __init__(self, words, where):
        if len(words) < 6 or words[5] not in MOS_MODELS:
            raise BenchError('%s: not a device of %s: %s' % (where, '/'.join(MOS_MODELS), ' '.join(words)))
        self.name = words[0]
        self.drain, self.gate, self.source, self.bulk = words[1:5]
        self.model = words[5]
        self.parameters = words[6:]
        multiplier = [word.split('=', 1)[1] for word in self.parameters if word.lower().startswith('m=')]
        if len(multiplier) > 1 or (multiplier and not re.fullmatch(r'\d+', multiplier[0])):
            raise BenchError('%s: unreadable m on %s' % (where, self.name))
        self.count = int(multiplier[0]) if multiplier else 1

    def channel(self):
        return {self.drain, self.source}


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith('+') and lines:
            lines[-1] += ' ' + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuit_text(text, name):
    """One .subckt of a netlist, from its .subckt line to its .ends line."""
    lines = logical_lines(text)
    start = [index for index, line in enumerate(lines)
             if [word.lower() for word in line.split()[:1]] == ['.subckt'] and line.split()[1:2] == [name]]
    if len(start) != 1:
        raise BenchError('subcircuit %s found %d times' % (name, len(start)))
    for index in range(start[0] + 1, len(lines)):
        if lines[index].split()[:1] and lines[index].split()[0].lower() == '.ends':
            return '\n'.join(lines[start[0]:index + 1]) + '\n'
    raise BenchError('%s has no .ends' % name)


def subcircuit(text, name):
    """MOS devices of one .subckt, whose pins must be the transconductor's."""
    lines = subcircuit_text(text, name).splitlines()
    pins = tuple(lines[0].split()[2:])
    if pins != PINS:
        raise BenchError('%s has pins %s, %s expected' % (name, ' '.join(pins), ' '.join(PINS)))
    devices = []
    for line in lines[1:-1]:
        words = line.split()
        if not words or words[0].startswith('*'):
            continue
        if words[0][0] in 'xX':
            devices.append(Mos(words, name))
        elif words[0][0] not in 'cC':
            raise BenchError('%s: unexpected line %s' % (name, line))
    return devices


def enabled(code):
    if not 0 <= code < 16:
        raise BenchError('code %d out of range' % code)
    return {'EN4'} | {'EN%d' % bit for bit in range(4) if code >> bit & 1}


def output_fingers(devices, code):
    """The inverter fingers of the cells that the code turns on.

    An inverter finger has its channel between an output and a rail. Its gate
    net reaches the input of its own side through the cell's NMOS input gate,
    whose gate is the cell's enable pin. A device with gate, drain and source
    on one output is an end dummy and carries no current.
    """
    input_gates = {}
    for device in devices:
        if device.model == 'sg13_lv_nmos' and device.gate in FINGERS and device.channel() & set(INPUTS):
            for net in device.channel() - set(INPUTS):
                input_gates.setdefault(net, set()).add((device.gate, (device.channel() & set(INPUTS)).pop()))
    on = enabled(code)
    kept = []
    counts = {}
    for device in devices:
        touched = device.channel() & set(OUTPUTS)
        if not touched:
            continue
        if device.gate in OUTPUTS and device.channel() == {device.gate}:
            continue
        rail = device.channel() - touched
        if len(touched) != 1 or len(rail) != 1 or not rail <= set(RAILS) or device.bulk not in RAILS:
            raise BenchError('%s: channel %s and bulk %s are not an output to a rail'
                             % (device.name, sorted(device.channel()), device.bulk))
        gate = sorted(input_gates.get(device.gate, ()))
        if len(gate) != 1:
            raise BenchError('%s: gate %s has input gates %s' % (device.name, device.gate, gate))
        pin, side = gate[0]
        output = touched.pop()
        if side != INPUTS[OUTPUTS.index(output)]:
            raise BenchError('%s: %s driven from %s' % (device.name, output, side))
        if pin in on:
            kept.append(device)
            counts[(device.model, output)] = counts.get((device.model, output), 0) + device.count
    expected = sum(FINGERS[pin] for pin in on)
    for model in MOS_MODELS:
        for output in OUTPUTS:
            if counts.get((model, output), 0) != expected:
                raise BenchError('%d %s fingers on %s at code %d, %d expected'
                                 % (counts.get((model, output), 0), model, output, code, expected))
    return kept


# ----------------------------------------------------------------------------
# Deck of many copies
# ----------------------------------------------------------------------------

def copies_deck(cell, code, fingers, count, header):
    """Copies of a block's inverter fingers with gates and outputs held at VCM.

    Each copy's fingers are separate instances of the kit's devices, so each
    draws its own mismatch. The held node is a buffered copy of the mid-rail
    generator's output, because the copies together would load it by
    milliamperes.
    """
    lines = [
        '* Castor-GMC model bench: output current offset of %s, %d copies' % (cell, count),
        '* Written by benches/model/run.py from the extracted %s: the inverter' % cell,
        '* fingers of the cells on at code %d, gates and outputs at VCM.' % code,
        '',
        '.include %s' % header,
        '.include cells.spice',
        '.include benches/static_controls.inc',
        '.options klu',
        '',
        'xmid   mid 0 cm mx mx my my vdd 0 castor_midrail',
        'eheld  held 0 cm 0 1',
    ]
    nets = {'VDD': 'vdd', 'VSS': '0'}
    for copy in range(count):
        nets.update({'OUTP': 'p%d' % copy, 'OUTN': 'n%d' % copy})
        lines += ['', 'vp%d    held p%d 0' % (copy, copy), 'vn%d    held n%d 0' % (copy, copy)]
        for index, device in enumerate(fingers):
            lines.append(' '.join(['x%d_%d' % (copy, index), nets[device.drain], 'held', nets[device.source],
                                   nets[device.bulk], device.model] + device.parameters))
    lines += ['', '.control', 'set noaskquit', 'op']
    for copy in range(count):
        lines += ['let current = (i(vp%d) - i(vn%d)) * 1e6' % (copy, copy),
                  'echo block_current_ua = $&current']
    lines += ['.endc', '.end']
    return '\n'.join(lines) + '\n'


def copy_currents(text, count):
    """The copies' differential output currents in amperes; copies that share a draw fail."""
    currents = [value * 1e-6 for value in values(text, 'block_current_ua')]
    if len(currents) != count:
        raise BenchError('%d block currents printed, %d expected' % (len(currents), count))
    if not all(math.isfinite(value) for value in currents):
        raise BenchError('block currents not finite')
    if len(set('%.5e' % value for value in currents)) != count:
        raise BenchError('copies share a mismatch draw')
    return currents


# ----------------------------------------------------------------------------
# Output offset from the node equations at DC
# ----------------------------------------------------------------------------

def node_terms(tables, code):
    """gm of the integrators, the net conductance at X and the load at Y, at one code."""
    def q(name):
        return tables[name][code]
    gm = q('INTEG_GM')
    residual = q('SELF_GM') - q('CROSS_GM') + 2 * q('UNIT_G22') + q('SELF_G22') + q('CROSS_G22')
    load = q('DAMP_GM') + q('INTEG_G22') + q('DAMP_G22')
    return gm, residual, load


def node_gains(terms):
    """Output offset for a unit current at X and at Y.

    At DC the node equations are 0 = gm y - residual x + i_X and
    0 = -gm x - load y + i_Y, so y = (residual i_Y - gm i_X) / (gm^2 + residual load).
    """
    gm, residual, load = terms
    determinant = gm * gm + residual * load
    if gm <= 0 or determinant <= 0:
        raise BenchError('node equations have no stable DC solution: gm %g, determinant %g' % (gm, determinant))
    return {'x': -gm / determinant, 'y': residual / determinant}


def output_offset(terms, current_x, current_y):
    gains = node_gains(terms)
    return gains['x'] * current_x + gains['y'] * current_y


def output_sigma(terms, sigmas, counts=None):
    """Output offset sigma from each width's current sigma, and its relative scatter.

    The blocks draw independently, so their variances add at the output. A
    width's sample variance scatters by sqrt(2 / (n - 1)) of itself, and the
    blocks that share a width share that error. The scatter is given only
    with the sample counts.
    """
    gains = node_gains(terms)
    shares = {}
    for block, node, width in MODEL_BLOCKS:
        if sigmas.get(width) is None or sigmas[width] < 0:
            raise BenchError('no current sigma for %s' % width)
        shares[width] = shares.get(width, 0.0) + (gains[node] * sigmas[width]) ** 2
    variance = sum(shares.values())
    if variance <= 0:
        raise BenchError('output offset variance is zero')
    if counts is None:
        return math.sqrt(variance), None
    spread = 0.0
    for width, share in shares.items():
        if counts.get(width, 0) < 2:
            raise BenchError('fewer than two samples of %s' % width)
        spread += share ** 2 * 2.0 / (counts[width] - 1)
    return math.sqrt(variance), 0.5 * math.sqrt(spread) / variance


def parameter_names():
    return sorted({'OFFSET_' + width for block, node, width in MODEL_BLOCKS})
