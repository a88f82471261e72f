# ----------------------------------------------------------------------------
# envelope.py    Settled amplitude per code and envelope settling
# ----------------------------------------------------------------------------
import math

import numpy as np


CODES = 16


def _positive(name, value):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive number, got {value!r}")
    return value


def _table(name, values):
    table = np.asarray(values, dtype=float)
    if table.ndim != 1 or table.size == 0:
        raise ValueError(f"{name} must be a non-empty list of numbers")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ValueError(f"{name} must hold positive finite numbers")
    return table


# ----------------------------------------------------------------------------
# Feedback bank
# ----------------------------------------------------------------------------

def feedback_capacitance(fixed, parasitic, unit, codes=CODES):
    """Feedback capacitance of one half for each code, in the unit given."""
    fixed = _positive("fixed capacitance", fixed)
    unit = _positive("unit capacitance", unit)
    parasitic = float(parasitic)
    if not math.isfinite(parasitic) or parasitic < 0:
        raise ValueError(f"parasitic capacitance must be at least 0, got {parasitic!r}")
    return fixed + parasitic + unit * np.arange(codes)


def transimpedance(capacitance, frequency=10e6):
    """|Zf| = 1 / (2 pi f C) for each entry of a capacitance table in farads."""
    capacitance = _table("capacitance", capacitance)
    frequency = _positive("frequency", frequency)
    return 1.0 / (2 * math.pi * frequency * capacitance)


# ----------------------------------------------------------------------------
# Amplitude
# ----------------------------------------------------------------------------

def settled_amplitude(zf, drive, rm, clip):
    """TIA amplitude per code, drive x |Zf| / Rm, limited to the clipping swing.

    zf is a table of |Zf| in ohms, from transimpedance() or from a simulation.
    drive and clip are in the same unit as the result (Vppd here).
    """
    zf = _table("transimpedance", zf)
    drive = _positive("drive", drive)
    rm = _positive("motional resistance", rm)
    clip = _positive("clipping swing", clip)
    return np.minimum(drive * zf / rm, clip)


def decay_per_clock(q, clock=10e6, resonance=10e6):
    """Per-clock factor on the envelope's distance from its settled value.

    The envelope of a resonator of quality Q settles with a time constant of
    Q / (pi f0), so one clock period multiplies the remaining error by
    exp(-pi f0 / (Q fclk)).
    """
    q = _positive("Q", q)
    clock = _positive("clock", clock)
    resonance = _positive("resonance", resonance)
    return math.exp(-math.pi * resonance / (q * clock))


def envelope(settled, decay, start, clocks):
    """Amplitude on each of clocks clocks at one code, from start towards settled."""
    settled = _positive("settled amplitude", settled)
    start = float(start)
    if not math.isfinite(start) or start < 0:
        raise ValueError(f"start amplitude must be at least 0, got {start!r}")
    decay = float(decay)
    if not 0 < decay < 1:
        raise ValueError(f"decay must lie between 0 and 1, got {decay!r}")
    clocks = int(clocks)
    if clocks < 1:
        raise ValueError("clocks must be at least 1")
    return settled + (start - settled) * decay ** np.arange(clocks)


def first_clock_above(sequence, level):
    """Index of the first entry at or above level, or None."""
    sequence = np.asarray(sequence, dtype=float)
    if sequence.ndim != 1 or sequence.size == 0 or not np.all(np.isfinite(sequence)):
        raise ValueError("sequence must be a non-empty list of finite numbers")
    hits = np.flatnonzero(sequence >= level)
    return int(hits[0]) if hits.size else None
