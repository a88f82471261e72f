# ----------------------------------------------------------------------------
# limiter.py    Limiter describing function and RC phase network
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np

from .resonator import Resonator

# TIA output amplitudes in Vppd, as the limiter deck's foreach lists them and
# names its waveform files
AMPLITUDES = ["0.05", "0.1", "0.2", "0.4", "0.8", "1.6"]
C_WIRE = 10e-15


def figure_names():
    return ["gain_re", "gain_im", "stage1_re", "stage1_im", "rc_re", "rc_im", "zload_re",
            "zload_im"]


# ----------------------------------------------------------------------------
# Fundamentals of the transient runs
# ----------------------------------------------------------------------------

def fundamental(time, signal, f=10e6):
    """Complex fundamental over whole periods, lead positive.

    A cos(w t + phi) gives A exp(j phi). The record is cut to the largest
    whole number of periods from its start.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 16:
        raise ValueError("a fundamental needs matching time and signal records")
    periods = np.floor((time[-1] - time[0]) * f + 1e-6)
    if periods < 1:
        raise ValueError("the record is shorter than one period")
    keep = time <= time[0] + periods / f + 1e-15
    t, x = time[keep], signal[keep]
    span = t[-1] - t[0]
    w = 2 * np.pi * f
    return 2 / span * np.trapezoid(x * np.exp(-1j * w * t), t)


def read_waveforms(path):
    """Columns of an ngspice wrdata file written with a single scale and names."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 17:
        raise ValueError(f"{path}: too few lines")
    names = lines[0].split()
    try:
        rows = np.array([[float(item) for item in line.split()] for line in lines[1:]])
    except ValueError:
        raise ValueError(f"{path}: a line is not numbers")
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise ValueError(f"{path}: rows do not match the {len(names)} named columns")
    return dict(zip(names, rows.T))


def describing_point(path, f=10e6):
    """Input and drive amplitude, lag and common-mode drive of one transient."""
    columns = read_waveforms(path)
    try:
        time = columns["time"]
        vi = columns["v(inp)"] - columns["v(inn)"]
        vd = columns["v(drvp)"] - columns["v(drvn)"]
        vc = (columns["v(drvp)"] + columns["v(drvn)"]) / 2
    except KeyError as missing:
        raise ValueError(f"{path}: no column {missing}")
    zi = fundamental(time, vi, f)
    zd = fundamental(time, vd, f)
    zc = fundamental(time, vc, f)
    if abs(zi) == 0 or abs(zd) == 0:
        raise ValueError(f"{path}: no fundamental")
    return 2 * abs(zi), 2 * abs(zd), -np.degrees(np.angle(zd / zi)), zc / zd


class Limiter:
    """Small-signal gain, output impedance and describing function at 10 MHz.

    gain is v(drvp, drvn) over v(inp, inn) with the resonator on the drive.
    The describing function is a table of input amplitude against drive
    amplitude (both in Vpp differential), lag, and the drive's common-mode
    fundamental over its differential one.
    """

    def __init__(self, gain, stage1, rc, output_impedance, amplitudes, drives, lags_deg,
                 drive_cm):
        self.gain = complex(gain)
        self.stage1 = complex(stage1)
        self.rc = complex(rc)
        self.output_impedance = complex(output_impedance)
        order = np.argsort(amplitudes)
        self.amplitudes = np.asarray(amplitudes, dtype=float)[order]
        self.drives = np.asarray(drives, dtype=float)[order]
        self.lags_deg = np.asarray(lags_deg, dtype=float)[order]
        self.drive_cm = np.asarray(drive_cm, dtype=complex)[order]
        if len(self.amplitudes) < 2 or np.any(self.amplitudes <= 0) or np.any(self.drives <= 0):
            raise ValueError("the describing function needs positive amplitudes and drives")
        if np.any(np.diff(self.amplitudes) <= 0):
            raise ValueError("the describing function's amplitudes must differ")

    @classmethod
    def from_run(cls, figures, workdir):
        points = [describing_point(Path(workdir) / f"df_{level}") for level in AMPLITUDES]
        return cls.from_figures(figures, points)

    @classmethod
    def from_figures(cls, figures, points):
        gain = figures["gain_re"] + 1j * figures["gain_im"]
        stage1 = figures["stage1_re"] + 1j * figures["stage1_im"]
        rc = figures["rc_re"] + 1j * figures["rc_im"]
        zload = figures["zload_re"] + 1j * figures["zload_im"]
        amplitudes, drives, lags, drive_cm = zip(*points)
        return cls(gain, stage1, rc, output_impedance(zload), amplitudes, drives, lags, drive_cm)

    # ------------------------------------------------------------------------
    # Describing function
    # ------------------------------------------------------------------------

    def drive_vppd(self, amplitude):
        """Drive fundamental for a TIA output amplitude, both in Vpp differential.

        A tenth of the table's lowest amplitude is taken as small signal, and
        below it the stage is linear. Above the table the drive is held,
        because the output stage is fully switched there.
        """
        amplitude = np.asarray(amplitude, dtype=float)
        knee = self.amplitudes[0] / 10
        points = np.concatenate(([knee], self.amplitudes))
        drives = np.concatenate(([abs(self.gain) * knee], self.drives))
        table = np.exp(np.interp(np.log(np.maximum(amplitude, knee)), np.log(points),
                                 np.log(drives)))
        return np.where(amplitude < knee, abs(self.gain) * amplitude, table)

    def lag_deg(self, amplitude):
        knee = self.amplitudes[0] / 10
        points = np.concatenate(([knee], self.amplitudes))
        lags = np.concatenate(([-self.phase_deg()], self.lags_deg))
        return np.interp(amplitude, points, lags)

    def drive_common_mode(self):
        """Common-mode drive fundamental per volt of differential drive, lead positive.

        The largest entry of the table is returned.
        """
        return complex(self.drive_cm[np.argmax(np.abs(self.drive_cm))])

    def phase_deg(self):
        return float(np.degrees(np.angle(self.gain)))

    def rc_phase_deg(self):
        return float(np.degrees(np.angle(self.rc)))


def output_impedance(zload, f=10e6):
    """Limiter output impedance per side from the loaded differential impedance.

    zload is v(drvp, drvn) for half a unit of current into drvp and out of
    drvn, which is the impedance of one side, with the resonator and the
    wires on it. Both are taken off, so what is left stands for the limiter.
    """
    resonator = Resonator(300e3, 20)
    jw = 2j * np.pi * f
    load_per_side = (resonator.drive_admittance(f, "p") + resonator.drive_admittance(f, "n")) / 2
    load_per_side += jw * C_WIRE
    remainder = 1 / zload - load_per_side
    if abs(remainder) == 0:
        raise ValueError("the loaded drive impedance leaves no limiter output")
    return 1 / remainder
