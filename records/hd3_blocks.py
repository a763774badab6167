#!/usr/bin/env python3
# ============================================================================
# hd3_blocks.py   Filter HD3 with one block linearised
# ============================================================================

import concurrent.futures
import os
import re
import shutil
import subprocess
import sys

import numpy

FREQUENCY_HZ = 30.0e6
SIMULATION_TIMEOUT = 1500
# Two ngspice runs at a time. HD3_BLOCKS_RUNS can name some runs, while
# working, and the transistor run is always made.
JOBS = int(os.environ.get('HD3_BLOCKS_JOBS', '2'))
SELECTED = ['transistors'] + [name for name in os.environ.get('HD3_BLOCKS_RUNS', '').split(',') if name]

# A linear block must leave the filter's response where the transistors put
# it, to this tolerance at the fitting frequency.
AGREEMENT = 2.0e-3

# Nets that carry signal. A block pin on any other net (supply, code, PRE,
# MID_EN) is static and stays out of the linear equivalent.
SIGNAL_NETS = ('inp', 'inn', 'xp', 'xn', 'outp', 'outn', 'vcm')

# Core pins to the testbench nets, as castor_gmc ties them
CORE_PINS = {'inp': 'inp', 'inn': 'inn', 'outp': 'outp', 'outn': 'outn', 'fbp': 'outp',
             'fbn': 'outn', 'vcm': 'vcm', 'en4': 'e4', 'en3': 'e3', 'en2': 'e2', 'en1': 'e1',
             'en0': 'e0', 'pre': 'pre', 'mid_en': 'mid', 'cal': '0', 'cal_clk': 'calclk',
             'vdd': 'vdd', 'vss': '0'}

BLOCKS = {
    'gin': 'xgin',
    'g1': 'xint1',
    'g2': 'xint2',
    'gd': 'xgd',
    'cmfb': 'xcmfb',
    'midrail': 'xmid',
}

# Blocks linearised one at a time. 'gates' stands for the input transmission
# gates of every Gin cell, and 'gin_body' for the rest of Gin.
SINGLE = ['gin', 'gates', 'g1', 'g2', 'gd', 'cmfb', 'midrail']
WHOLE = ['gin', 'g1', 'g2', 'gd', 'cmfb', 'midrail']


def others(block):
    if block == 'gates':
        return [name for name in WHOLE if name != 'gin'] + ['gin_body']
    return [name for name in WHOLE if name != block]


# Run name and the blocks that it replaces by their linear equivalents
RUNS = ([('transistors', [])]
        + [(block, [block]) for block in SINGLE]
        + [('only_' + block, others(block)) for block in SINGLE]
        + [('gin_cmfb', ['gin', 'cmfb']), ('all', WHOLE)])

root = os.getcwd()
records = os.path.join(root, 'records')


class BenchError(Exception):
    pass


def fail(message):
    print('Error: ' + message, file=sys.stderr)
    sys.exit(1)


# ----------------------------------------------------------------------------
# Netlist text
# ----------------------------------------------------------------------------

def logical_lines(text):
    """Lines with continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith('*'):
            continue
        if line.startswith('+'):
            if not lines:
                raise BenchError('continuation with no line: %r' % raw)
            lines[-1] += ' ' + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(text, name):
    """Pins, default parameters and body lines of one .subckt, names lowered."""
    inside = None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == '.subckt' and words[1].lower() == name:
            if inside is not None:
                raise BenchError('%s defined twice' % name)
            pins = [word.lower() for word in words[2:] if '=' not in word]
            defaults = dict(word.lower().split('=', 1) for word in words[2:] if '=' in word)
            inside = []
        elif head == '.ends' and inside is not None and not isinstance(inside, tuple):
            inside = (pins, defaults, inside)
        elif isinstance(inside, list):
            inside.append(line)
    if not isinstance(inside, tuple):
        raise BenchError('.subckt %s not found or not closed' % name)
    return inside


def instance(line):
    """Name, nets, subcircuit or model, and parameters of an X line."""
    words = line.split()
    if not words[0].lower().startswith('x'):
        raise BenchError('not a subcircuit instance: %r' % line)
    plain = [word for word in words[1:] if '=' not in word]
    parameters = [word for word in words[1:] if '=' in word]
    if len(plain) < 2:
        raise BenchError('instance without nets: %r' % line)
    return words[0].lower(), [net.lower() for net in plain[:-1]], plain[-1].lower(), parameters


def rename_nets(line, names):
    """A device or instance line with its nets mapped through names."""
    words = line.split()
    kind = words[0][0].lower()
    if kind == 'x':
        name, nets, cell, parameters = instance(line)
        return ' '.join([name] + [names.get(net, net) for net in nets] + [cell] + parameters)
    if kind in 'rc':
        return ' '.join([words[0].lower()] + [names.get(net.lower(), net.lower()) for net in words[1:3]]
                        + words[3:])
    raise BenchError('unexpected element in the core: %r' % line)


# ----------------------------------------------------------------------------
# Diagnostic copy of the circuit
# ----------------------------------------------------------------------------

class Circuit:
    """Castor-GMC core laid flat at the testbench's top level.

    Every signal pin of every block reaches its net through a 0 V probe
    source, so that an .ac with one probe excited at a time gives each
    block's admittance matrix in place. Gin is laid flat to its cells, and
    each cell is split into its input transmission gates and the rest.
    """

    def __init__(self, core_text, gm_text, dta_text, load_text):
        pins, _, body = subcircuit(core_text, 'castor_core')
        if set(pins) != set(CORE_PINS):
            raise BenchError('castor_core pins not understood: %s' % sorted(set(pins) ^ set(CORE_PINS)))
        self.gm = subcircuit(gm_text, 'castor_gm')
        self.dta = subcircuit(dta_text, 'castor_dta')
        self.driver = testbench(load_text)
        self.fixed = []
        self.groups = {}
        self.parent = {}
        self.ports = {}
        self.holds = {}
        self.split_dta()
        self.lay_out(body)

    # castor_dta as two cells: its input transmission gates, and the rest
    def split_dta(self):
        pins, defaults, body = self.dta
        gates, rest = [], []
        for line in body:
            drain, gate, source = (word.lower() for word in line.split()[1:4])
            if 'in' in (drain, source) and drain != source and gate != 'in':
                gates.append(line)
            else:
                rest.append(line)
        touched = set()
        for line in gates:
            touched |= {word.lower() for word in line.split()[1:5]}
        self.dta_inner = sorted(touched - set(pins))
        self.gate_nodes = sorted({word.lower() for line in gates for word in (line.split()[1], line.split()[3])}
                                 - {'in'})
        if len(gates) != 4 or len(self.gate_nodes) != 2:
            raise BenchError('castor_dta input gates not understood: %d devices' % len(gates))
        parameters = ' '.join('%s=%s' % item for item in defaults.items())
        rest_pins = ' '.join(pins + self.dta_inner)
        gate_pins = ' '.join([pin for pin in pins if pin != 'out'] + self.dta_inner)
        self.dta_cells = (['.subckt diag_dta_rest %s %s' % (rest_pins, parameters)] + rest
                          + ['.ends diag_dta_rest', '.subckt diag_dta_gates %s %s' % (gate_pins, parameters)]
                          + gates + ['.ends diag_dta_gates'])

    def probe(self, block, net):
        """The net of a block's pin behind its probe source."""
        inner = '%s_%s' % (block, net)
        if net not in self.ports.setdefault(block, []):
            self.ports[block].append(net)
            self.groups.setdefault(block, []).append('vp_%s %s %s dc 0 ac 0' % (inner, net, inner))
        return inner

    def add(self, block, line, parent=None):
        self.groups.setdefault(block, []).append(line)
        if parent:
            self.parent[block] = parent

    def lay_out(self, body):
        names = dict(CORE_PINS)
        blocks = {value: key for key, value in BLOCKS.items()}
        found = set()
        for line in body:
            kind = line.split()[0][0].lower()
            if kind != 'x' or instance(line)[0] not in blocks:
                self.fixed.append(rename_nets(line, names))
                continue
            name, nets, cell, parameters = instance(line)
            nets = [names.get(net, net) for net in nets]
            block = blocks[name]
            found.add(block)
            if block == 'gin':
                self.lay_out_gin(nets, cell, parameters)
                continue
            pinned = [self.probe(block, net) if net in SIGNAL_NETS else net for net in nets]
            self.add(block, ' '.join([name] + pinned + [cell] + parameters))
        if found != set(BLOCKS):
            raise BenchError('blocks not in castor_core: %s' % sorted(set(BLOCKS) - found))

    # Gin to its cells. The rest of every cell is one block (gin_body), the
    # gates of each cell one block of their own.
    def lay_out_gin(self, nets, cell, parameters):
        pins, defaults, body = self.gm
        if cell != 'castor_gm' or len(nets) != len(pins):
            raise BenchError('Gin is not a castor_gm instance')
        values = dict(defaults)
        values.update(word.lower().split('=', 1) for word in parameters)
        outer = {pin: (self.probe('gin', net) if net in SIGNAL_NETS else net) for pin, net in zip(pins, nets)}
        for line in body:
            name, cell_nets, cell_name, cell_parameters = instance(line)
            if cell_name != 'castor_dta':
                raise BenchError('castor_gm holds %s' % cell_name)
            tag = name[1:]
            settings = []
            for word in cell_parameters:
                key, value = word.lower().split('=', 1)
                settings.append('%s=%s' % (key, values.get(value, value)))
            nodes = dict(zip(self.dta[0], [outer.get(net, net) for net in cell_nets]))
            nodes.update({node: 'gin_%s_%s' % (tag, node) for node in self.dta_inner})
            signal = ['in', 'out'] + self.gate_nodes

            rest = [self.probe('gin_body', nodes[pin]) if pin in signal else nodes[pin]
                    for pin in self.dta[0] + self.dta_inner]
            self.add('gin_body', ' '.join(['xgin_%s_rest' % tag] + rest + ['diag_dta_rest'] + settings), 'gin')
            for node in self.dta_inner:
                if node not in self.gate_nodes:
                    self.holds.setdefault('gin_body', []).append(nodes[node])

            block = 'gates_' + tag
            gates = [self.probe(block, nodes[pin]) if pin in signal else nodes[pin]
                     for pin in self.dta[0] + self.dta_inner if pin != 'out']
            self.add(block, ' '.join(['xgin_%s_gates' % tag] + gates + ['diag_dta_gates'] + settings), 'gin')

    def blocks(self):
        """Every block with probes of its own, in the order of the netlist."""
        return list(self.groups)

    def expand(self, names):
        """Run names to blocks: 'gates' is every cell's gates."""
        blocks = set()
        for name in names:
            if name == 'gates':
                blocks |= {block for block in self.groups if block.startswith('gates_')}
            elif name in self.groups:
                blocks.add(name)
            else:
                raise BenchError('no block %s' % name)
        return blocks

    def text(self, replaced, equivalents):
        """The circuit with the named blocks replaced by their linear equivalents."""
        replaced = self.expand(replaced)
        lines = ['* Diagnostic copy of castor_core, written by records/hd3_blocks.py']
        lines += self.dta_cells + self.driver + self.fixed
        for block, group in self.groups.items():
            if self.parent.get(block) in replaced:
                continue
            lines += equivalents[block] if block in replaced else group
        return '\n'.join(lines) + '\n'


def testbench(load_text):
    """The driver and ADC load of the macro bench, without the macro."""
    kept = []
    macros = 0
    for line in logical_lines(load_text):
        words = line.split()
        if words[0].lower() == '.include':
            continue
        if words[0].lower() == 'xdut':
            name, nets, cell, _ = instance(line)
            if cell != 'castor_gmc' or nets[:4] != ['inp', 'inn', 'outp', 'outn']:
                raise BenchError('macro instance not understood: %r' % line)
            macros += 1
            continue
        kept.append(line)
    if macros != 1:
        raise BenchError('%d macro instances in the load include' % macros)
    return kept


# ----------------------------------------------------------------------------
# Linear equivalents
# ----------------------------------------------------------------------------

def admittance(voltages, currents):
    """Y from N excitations: currents = Y voltages, one excitation a column."""
    voltages = numpy.asarray(voltages, dtype=complex)
    currents = numpy.asarray(currents, dtype=complex)
    size = voltages.shape[0]
    if voltages.shape != (size, size) or currents.shape != (size, size):
        raise BenchError('admittance needs square tables of equal size')
    if numpy.linalg.cond(voltages) > 1e9:
        raise BenchError('excitations not independent')
    return currents @ numpy.linalg.inv(voltages)


def equivalent(prefix, nets, bias_v, bias_a, matrix, frequency=FREQUENCY_HZ):
    """Lines of VCCS, C, VCVS and CCCS with the admittance matrix at one frequency.

    The current into pin i is I0_i + sum_j (G_ij (v_j - V0_j) + C_ij dv_j/dt),
    with Y_ij = G_ij + j w C_ij, so the operating point is kept exactly.
    """
    omega = 2.0 * numpy.pi * frequency
    matrix = numpy.asarray(matrix, dtype=complex)
    size = len(nets)
    if matrix.shape != (size, size) or len(bias_v) != size or len(bias_a) != size:
        raise BenchError('%s: matrix and pins disagree' % prefix)
    lines = ['* %s: linear equivalent at %.0f MHz, ideal elements for diagnosis only'
             % (prefix, frequency / 1e6)]
    for j, net in enumerate(nets):
        lines.append('v%s_ref%d %s_ref%d 0 dc %.10e' % (prefix, j, prefix, j, bias_v[j]))
        lines.append('e%s_copy%d %s_copy%d 0 %s 0 1' % (prefix, j, prefix, j, net))
    for i, net in enumerate(nets):
        lines.append('i%s_bias%d %s 0 dc %.10e' % (prefix, i, net, bias_a[i]))
        for j, control in enumerate(nets):
            conductance = matrix[i, j].real
            capacitance = matrix[i, j].imag / omega
            lines.append('g%s_%d_%d %s 0 %s %s_ref%d %.10e'
                         % (prefix, i, j, net, control, prefix, j, conductance))
            tag = '%s_%d_%d' % (prefix, i, j)
            lines.append('c%s %s_copy%d %s_sense %.10e' % (tag, prefix, j, tag, abs(capacitance)))
            lines.append('v%s_sense %s_sense 0 dc 0' % (tag, tag))
            lines.append('f%s %s 0 v%s_sense %d' % (tag, net, tag, 1 if capacitance >= 0 else -1))
    return lines


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

def ngspice(deck, folder, log_name):
    """Runs a deck; its notes go to a log of their own, so that stdout parses."""
    log_path = os.path.join(folder, log_name)
    with open(log_path, 'w') as log, open(log_path + '.notes', 'w') as notes:
        try:
            result = subprocess.run(['ngspice', '-b', deck], cwd=folder, stdout=log, stderr=notes,
                                    timeout=SIMULATION_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise BenchError('%s timed out in %s' % (deck, folder))
    text = read(log_path)
    if result.returncode != 0:
        raise BenchError('%s exited %d, see %s' % (deck, result.returncode, log_path))
    for line in (text + read(log_path + '.notes')).splitlines():
        if line.startswith(('Error', 'ERROR')) or 'simulation(s) aborted' in line:
            raise BenchError('%s: %s' % (deck, line))
    return text


def run_folder(folder, header, netlist, name):
    """A folder of its own for one ngspice run, with the corner's files."""
    path = os.path.join(folder, name)
    os.makedirs(path, exist_ok=True)
    shutil.copy(header, os.path.join(path, 'header.spice'))
    shutil.copy(netlist, os.path.join(path, 'cells.spice'))
    shutil.copy(os.path.join(folder, '.spiceinit'), path)
    return path


# ----------------------------------------------------------------------------
# Printed values
# ----------------------------------------------------------------------------

NUMBER = r'[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?'


def printed(text, name):
    """The one value printed as 'name = number' or 'name = real,imaginary'."""
    pattern = re.compile(r'^%s\s*=\s*(%s)(?:\s*,\s*(%s))?\s*$' % (re.escape(name), NUMBER, NUMBER),
                         re.M | re.I)
    found = pattern.findall(text)
    if len(found) != 1:
        raise BenchError('%s: printed %d times' % (name, len(found)))
    real, imaginary = found[0]
    return complex(float(real), float(imaginary)) if imaginary else float(real)


def read_excitation(path, count):
    """Probe currents and block-side voltages from a one-point .ac record."""
    try:
        row = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError('%s: %s' % (path, error))
    if row.shape != (1, 1 + 4 * count):
        raise BenchError('%s: %s values, %d expected' % (path, row.shape, 1 + 4 * count))
    if abs(row[0, 0] / FREQUENCY_HZ - 1.0) > 1e-9:
        raise BenchError('%s: not at %.0f Hz' % (path, FREQUENCY_HZ))
    values = row[0, 1::2] + 1j * row[0, 2::2]
    return values[:count], values[count:]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def nets(circuit):
    """Every net that a block's pin reaches, in the order of the netlist."""
    found = []
    for block in circuit.blocks():
        found += [net for net in circuit.ports[block] if net not in found]
    return found


def probe_control(circuit):
    """Control lines: the operating point, then one .ac for a current into each net."""
    probes = ['%s_%s' % (block, net) for block in circuit.blocks() for net in circuit.ports[block]]
    lines = ['echo code_in_use = $&best', 'op']
    for probe in probes:
        lines += ['print vp_%s#branch' % probe, 'print v(%s)' % probe]
    for nodes in circuit.holds.values():
        lines += ['print v(%s)' % node for node in nodes]
    vectors = ['vp_%s#branch' % probe for probe in probes] + ['v(%s)' % probe for probe in probes]
    lines += ['destroy all', 'alter vin ac = 0', 'set wr_singlescale']
    for net in nets(circuit):
        lines += ['alter ij_%s ac = 1' % net,
                  'ac lin 1 %g %g' % (FREQUENCY_HZ, FREQUENCY_HZ),
                  'wrdata ac_%s.txt %s' % (net, ' '.join(vectors)),
                  'destroy all',
                  'alter ij_%s ac = 0' % net]
    return '\n'.join(lines) + '\n'


def excitation_sources(circuit):
    return ''.join('ij_%s 0 %s dc 0 ac 0\n' % (net, net) for net in nets(circuit))


def equivalents(circuit, text, folder):
    """Every block's linear equivalent from the probe run."""
    probes = [(block, net) for block in circuit.blocks() for net in circuit.ports[block]]
    excitations = {}
    for net in nets(circuit):
        excitations[net] = read_excitation(os.path.join(folder, 'ac_%s.txt' % net), len(probes))
    table = {}
    for block in circuit.blocks():
        ports = circuit.ports[block]
        columns = [probes.index((block, net)) for net in ports]
        inner = ['%s_%s' % (block, net) for net in ports]
        bias_v = [printed(text, 'v(%s)' % node) for node in inner]
        bias_a = [printed(text, 'vp_%s#branch' % node) for node in inner]
        currents = numpy.array([excitations[net][0][columns] for net in ports]).T
        voltages = numpy.array([excitations[net][1][columns] for net in ports]).T
        matrix = admittance(voltages, currents)
        lines = equivalent('lin_' + block, ports, bias_v, bias_a, matrix)
        for node in circuit.holds.get(block, []):
            lines.append('vhold_%s %s 0 dc %.10e' % (node, node, printed(text, 'v(%s)' % node)))
        table[block] = lines
    return table


def tone(name, replaced, circuit, table, code, folder, header, netlist):
    """HD3 and the 30 MHz response of one run."""
    path = run_folder(folder, header, netlist, 'run_' + name)
    with open(os.path.join(path, 'circuit.inc'), 'w') as include:
        include.write(circuit.text(replaced, table))
    with open(os.path.join(path, 'code.inc'), 'w') as include:
        include.write('let code = %d\n' % code)
    shutil.copy(os.path.join(records, 'hd3_blocks_tone.sp'), path)
    text = ngspice('hd3_blocks_tone.sp', path, 'hd3_blocks_tone.log')
    return {'hd3_db': printed(text, 'suppression_db'),
            'response': printed(text, 'response'),
            'harmonic_response': printed(text, 'harmonic_response')}


def environment(name):
    value = os.environ.get(name)
    if not value:
        fail('%s is not set' % name)
    return value


def read(path):
    with open(path) as source:
        return source.read()


def main():
    folder = environment('SIGNOFF_DIR')
    header = environment('SIGNOFF_HEADER')
    netlist = environment('SIGNOFF_NETLIST')
    kit = os.path.join(environment('PDK_ROOT'), 'ihp-sg13g2', 'libs.tech', 'ngspice', 'osdi')
    with open(os.path.join(folder, '.spiceinit'), 'w') as spiceinit:
        spiceinit.write('set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n')
        for model_file in ('psp103.osdi', 'psp103_nqs.osdi', 'r3_cmc.osdi', 'mosvar.osdi'):
            spiceinit.write("osdi '%s'\n" % os.path.join(kit, model_file))
        spiceinit.write("setcs sourcepath = ( $sourcepath '%s' )\n" % root)

    try:
        circuit = Circuit(read(os.path.join(root, 'netlist', 'castor_core.spice')),
                          read(os.path.join(root, 'netlist', 'castor_gm.spice')),
                          read(netlist),
                          read(os.path.join(root, 'benches', 'macro_load.inc')))

        # --------------------------------------------------------------------
        # Code in use and admittances of every block in place
        # --------------------------------------------------------------------

        probe = run_folder(folder, header, netlist, 'probe')
        with open(os.path.join(probe, 'circuit.inc'), 'w') as include:
            include.write(circuit.text([], {}) + excitation_sources(circuit))
        with open(os.path.join(probe, 'probe_control.inc'), 'w') as include:
            include.write(probe_control(circuit))
        shutil.copy(os.path.join(records, 'hd3_blocks_probe.sp'), probe)
        text = ngspice('hd3_blocks_probe.sp', probe, 'hd3_blocks_probe.log')
        code = int(printed(text, 'code_in_use'))
        table = equivalents(circuit, text, probe)

        # --------------------------------------------------------------------
        # HD3 of every run
        # --------------------------------------------------------------------

        chosen = [(name, replaced) for name, replaced in RUNS if not SELECTED or name in SELECTED]
        with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
            futures = {name: pool.submit(tone, name, replaced, circuit, table, code, folder, header, netlist)
                       for name, replaced in chosen}
            results = {name: future.result() for name, future in futures.items()}
    except BenchError as error:
        fail(str(error))

    # ------------------------------------------------------------------------
    # Figures
    # ------------------------------------------------------------------------

    reference = results['transistors']
    print('code_in_use = %d' % code)
    for name, _ in chosen:
        result = results[name]
        error = abs(result['response'] / reference['response'] - 1.0)
        harmonic_error = abs(result['harmonic_response'] / reference['harmonic_response'] - 1.0)
        print('hd3_%s_db = %.2f' % (name, result['hd3_db']))
        print('response_error_%s = %.2e' % (name, error))
        print('harmonic_response_error_%s = %.2e' % (name, harmonic_error))
    for name, _ in chosen:
        error = abs(results[name]['response'] / reference['response'] - 1.0)
        if error > AGREEMENT:
            fail('run %s: 30 MHz response %.2e away from the transistors' % (name, error))


if __name__ == '__main__':
    main()
