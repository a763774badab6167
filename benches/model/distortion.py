#!/usr/bin/env python3
# ============================================================================
# distortion.py   Model distortion terms from the distortion bench
# ============================================================================

import os

import numpy

from figures import BenchError, load_table  # noqa: F401

# The filter swings its input to 0.15 V, X to 0.21 V and Y to 0.15 V
# (differential peaks) at 300 mVpp, so each fit reaches a little beyond.
GATE_RANGE_V = 0.2
DRAIN_RANGE_V = 0.3


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def read_columns(path, count):
    rows = load_table(path)
    if rows.shape[1] != count or rows.shape[0] < 2:
        raise BenchError('%s: %d columns expected, %s read' % (path, count, rows.shape))
    return [rows[:, column] for column in range(count)]


def read_gin(path):
    """Gate voltage, drain voltage and current of Gin's transfer."""
    return read_columns(path, 3)


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

# Odd terms of gate v and drain d to the fifth order, (power of v, power of d)
CROSS_TERMS = [(1, 0), (0, 1), (3, 0), (2, 1), (1, 2), (0, 3),
               (5, 0), (4, 1), (3, 2), (2, 3), (1, 4), (0, 5)]


def gin_terms(gate, drain, current):
    """Normalised terms of i = gm (v + A d - K3 v^3 + B21 v^2 d + B12 v d^2 + B3 d^3 + ...).

    v is the differential gate voltage and d the differential output voltage,
    and i the differential current into the output pins. Fifth-order terms
    are fitted and dropped, so that they do not bias the cubic ones.
    """
    gate = numpy.asarray(gate, dtype=float)
    drain = numpy.asarray(drain, dtype=float)
    current = numpy.asarray(current, dtype=float)
    if not gate.shape == drain.shape == current.shape or gate.ndim != 1:
        raise BenchError('transfer columns differ in length')
    inside = (numpy.abs(gate) <= GATE_RANGE_V + 1e-9) & (numpy.abs(drain) <= DRAIN_RANGE_V + 1e-9)
    for name, values, reach in (('gate', gate, GATE_RANGE_V), ('drain', drain, DRAIN_RANGE_V)):
        chosen = values[inside]
        if chosen.size == 0 or chosen.min() > -reach / 2 or chosen.max() < reach / 2:
            raise BenchError('transfer does not span the %s range' % name)
    if len(set(zip(gate[inside], drain[inside]))) < 3 * len(CROSS_TERMS):
        raise BenchError('transfer too short')
    matrix = numpy.stack([gate[inside] ** p * drain[inside] ** q for p, q in CROSS_TERMS], axis=1)
    solution = numpy.linalg.lstsq(matrix, current[inside], rcond=None)[0]
    term = dict(zip(CROSS_TERMS, solution))
    gm = term[(1, 0)]
    if gm == 0:
        raise BenchError('transfer has no linear term')
    return {'GM': gm, 'A': term[(0, 1)] / gm, 'K3': -term[(3, 0)] / gm,
            'B21': term[(2, 1)] / gm, 'B12': term[(1, 2)] / gm, 'B3': term[(0, 3)] / gm}


def coefficients(folder):
    """Gin's terms from one run of the deck."""
    return gin_terms(*read_gin(os.path.join(folder, 'gin_transfer.txt')))
