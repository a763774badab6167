#!/usr/bin/env python3
# ============================================================================
# hd3_blocks_test.py   Tests of the HD3 by block bench and its record
# ============================================================================

import os
import subprocess
import sys
import tempfile

import numpy

root = os.path.join(os.path.dirname(os.path.abspath(__file__)), '..')
sys.path.insert(0, os.path.join(root, 'records'))
sys.path.insert(0, os.path.join(root, 'doc'))
import hd3_blocks  # noqa: E402
import hd3_blocks_record  # noqa: E402

passed = 0
failed = 0


def check(name, condition):
    global passed, failed
    if condition:
        passed += 1
        print('PASS ' + name)
    else:
        failed += 1
        print('FAIL ' + name)


def raises(name, action, error=hd3_blocks.BenchError):
    try:
        action()
    except error:
        check(name, True)
        return
    check(name, False)


# ----------------------------------------------------------------------------
# Printed values
# ----------------------------------------------------------------------------

check('printed real', hd3_blocks.printed('a = 1\nhd3_db = -4.5e1\n', 'hd3_db') == -45.0)
check('printed complex', hd3_blocks.printed('response = 0.5,-0.25\n', 'response') == complex(0.5, -0.25))
raises('printed missing', lambda: hd3_blocks.printed('hd3 = 1\n', 'hd3_db'))
raises('printed twice', lambda: hd3_blocks.printed('hd3_db = 1\nhd3_db = 2\n', 'hd3_db'))
raises('printed garbled', lambda: hd3_blocks.printed('hd3_db = 4x5\n', 'hd3_db'))

# ----------------------------------------------------------------------------
# Admittance and its equivalent
# ----------------------------------------------------------------------------

omega = 2 * numpy.pi * hd3_blocks.FREQUENCY_HZ
known = numpy.array([[1e-3 + 1j * omega * 50e-15, -2e-4 - 1j * omega * 5e-15],
                     [1.2e-3 - 1j * omega * 60e-15, 3e-5 + 1j * omega * 120e-15]])
drive = numpy.array([[1.0, 0.3 - 0.1j], [-0.2j, 0.8]])
check('admittance known', numpy.allclose(hd3_blocks.admittance(drive, known @ drive), known, rtol=1e-12))
check('admittance order', not numpy.allclose(hd3_blocks.admittance(drive, known.T @ drive), known))
raises('admittance singular', lambda: hd3_blocks.admittance([[1, 2], [2, 4]], [[1, 0], [0, 1]]))
raises('admittance shape', lambda: hd3_blocks.admittance([[1, 0], [0, 1]], [[1, 0, 0]]))

# The equivalent in ngspice, driven through probes like the bench: its .ac
# must return the matrix, sign and size, and its operating point the bias.
lines = hd3_blocks.equivalent('test', ['na', 'nb'], [0.55, 0.6], [1e-6, -2e-6], known)
deck = '\n'.join(['* equivalent test'] + lines + [
    'va sa 0 dc 0.55 ac 0', 'vb sb 0 dc 0.6 ac 0',
    'vpa sa na dc 0', 'vpb sb nb dc 0',
    '.control', 'set noaskquit', 'op', 'print vpa#branch vpb#branch',
    'alter va ac = 1', 'ac lin 1 30e6 30e6', 'print vpa#branch vpb#branch',
    'alter va ac = 0', 'alter vb ac = 1', 'ac lin 1 30e6 30e6', 'print vpa#branch vpb#branch',
    '.endc', '.end']) + '\n'
with tempfile.TemporaryDirectory() as folder:
    with open(os.path.join(folder, 'equivalent.sp'), 'w') as handle:
        handle.write(deck)
    result = subprocess.run(['ngspice', '-b', 'equivalent.sp'], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.DEVNULL, text=True)
text = result.stdout
values = []
for line in text.splitlines():
    if line.startswith(('vpa#branch =', 'vpb#branch =')):
        parts = line.split('=')[1].split(',')
        values.append(complex(float(parts[0]), float(parts[1])) if len(parts) == 2 else float(parts[0]))
check('equivalent ran', result.returncode == 0 and len(values) == 6)
if len(values) == 6:
    check('equivalent bias', abs(values[0] - 1e-6) < 1e-12 and abs(values[1] + 2e-6) < 1e-12)
    measured = numpy.array([[values[2], values[4]], [values[3], values[5]]])
    check('equivalent matrix', numpy.allclose(measured, known, rtol=1e-6, atol=1e-12))
raises('equivalent size', lambda: hd3_blocks.equivalent('t', ['a'], [0.5], [0.0], known))

# ----------------------------------------------------------------------------
# Diagnostic copy of the circuit
# ----------------------------------------------------------------------------

core = open(os.path.join(root, 'netlist', 'castor_core.spice')).read()
gm = open(os.path.join(root, 'netlist', 'castor_gm.spice')).read()
load = open(os.path.join(root, 'benches', 'macro_load.inc')).read()
dta = '''.subckt castor_dta IN EN OUT VDD VSS nf=1 ws=1
XMN OUT GN VSS VSS sg13_lv_nmos w=1u l=1u
XMP OUT GP VDD VDD sg13_lv_pmos w=1u l=1u
XMTNN IN EN GN VSS sg13_lv_nmos w=1u l=1u
XMTNP IN ENB GN VDD sg13_lv_pmos w=1u l=1u
XMTPN IN EN GP VSS sg13_lv_nmos w=1u l=1u
XMTPP IN ENB GP VDD sg13_lv_pmos w=1u l=1u
XMEN ENB EN VSS VSS sg13_lv_nmos w=1u l=1u
.ends
'''
circuit = hd3_blocks.Circuit(core, gm, dta, load)
check('circuit blocks', set(hd3_blocks.WHOLE) <= set(circuit.blocks()) and len(circuit.expand(['gates'])) == 10)
check('circuit ports', circuit.ports['g1'] == ['outp', 'outn', 'xn', 'xp'] and circuit.ports['gd'] == ['outp', 'outn'])
text = circuit.text(['gin'], {'gin': ['* gin equivalent']})
check('circuit replaces gin whole', '* gin equivalent' in text and 'xgin_ph_rest' not in text
      and 'xgin_ph_gates' not in text and 'xint1 ' in text)
text = circuit.text(['gates'], {block: ['* %s equivalent' % block] for block in circuit.expand(['gates'])})
check('circuit replaces gates', '* gates_n0 equivalent' in text and 'xgin_n0_gates' not in text
      and 'xgin_n0_rest' in text)
raises('circuit no gates', lambda: hd3_blocks.Circuit(core, gm, dta.replace('XMTPP IN', 'XMTPP VDD'), load))
raises('circuit missing block', lambda: hd3_blocks.Circuit(core.replace('xgd ', 'xdamp '), gm, dta, load))
raises('circuit no macro', lambda: hd3_blocks.Circuit(core, gm, dta, load.replace('xdut', '*xdut')))

# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def log_text(values):
    lines = ['code_in_use = 6']
    for name, _ in hd3_blocks.RUNS:
        default = 80.0 if name.startswith('only_') else 50.0
        lines += ['hd3_%s_db = %.2f' % (name, values.get(name, default)),
                  'response_error_%s = 1.0e-11' % name, 'harmonic_response_error_%s = 1.0e-02' % name]
    return '\n'.join(lines) + '\n'


base = {'transistors': 48.0, 'only_gin': 57.0, 'only_cmfb': 54.0, 'only_g2': 56.0, 'all': 76.0}
code, table = hd3_blocks_record.figures(log_text(base))
check('record code', code == 6 and table['only_cmfb']['hd3_db'] == 54.0)
words = hd3_blocks_record.conclusion(table)
check('record shared', words.startswith('No single block') and 'largest share comes from the common-mode' in words
      and 'next from G2' in words)
code, table = hd3_blocks_record.figures(log_text(dict(base, only_gin=49.0)))
words = hd3_blocks_record.conclusion(table)
check('record one block', words.startswith('Gin sets'))
code, table = hd3_blocks_record.figures(log_text(dict(base, only_gin=53.0)))
check('record other order', 'largest share comes from Gin' in hd3_blocks_record.conclusion(table))
raises('record missing run', lambda: hd3_blocks_record.figures(log_text(base).replace('hd3_only_gd_db', 'x')),
       hd3_blocks_record.RecordError)
raises('record garbled', lambda: hd3_blocks_record.figures(log_text(base).replace('= 76.00', '= 7x6')),
       hd3_blocks_record.RecordError)

print('%d passed, %d failed' % (passed, failed))
sys.exit(1 if failed else 0)
