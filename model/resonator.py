# ----------------------------------------------------------------------------
# resonator.py    Differential BVD resonator bench model
# ----------------------------------------------------------------------------
import numpy as np

F0 = 10e6
C_FEED = 30e-15
MISMATCH = 0.02


class Resonator:
    """Two BVD halves, the N half weaker by the mismatch, with feedthrough."""

    def __init__(self, rm, q, f0=F0, c_feed=C_FEED, mismatch=MISMATCH):
        self.rm = rm
        self.q = q
        self.f0 = f0
        self.c_feed = c_feed
        self.mismatch = mismatch

    def motional(self, f, half="p"):
        scale = 1 + self.mismatch if half == "n" else 1.0
        w0 = 2 * np.pi * self.f0
        w = 2 * np.pi * np.asarray(f, dtype=float)
        rm = self.rm * scale
        lm = self.q * rm / w0
        cm = 1 / (w0 * self.q * rm)
        return rm + 1j * w * lm + 1 / (1j * w * cm)

    # ------------------------------------------------------------------------
    # Sense currents into quiet summing nodes
    # ------------------------------------------------------------------------

    def sense_currents(self, f, vp, vn):
        """Currents into snsp and snsn for drive-port voltages vp and vn."""
        jw = 2j * np.pi * np.asarray(f, dtype=float)
        cp = self.c_feed
        cn = self.c_feed * (1 + self.mismatch)
        ip = vp / self.motional(f, "p") + jw * (cp * vp + cn * vn)
        i_n = vn / self.motional(f, "n") + jw * (cn * vn + cp * vp)
        return ip, i_n

    def drive_admittance(self, f, half="p"):
        """Admittance of one drive port with both sense nodes quiet."""
        jw = 2j * np.pi * np.asarray(f, dtype=float)
        scale = 1 + self.mismatch if half == "n" else 1.0
        return 1 / self.motional(f, half) + jw * 2 * self.c_feed * scale

    def differential_current(self, f, vd):
        """i_d = i_p - i_n for an antiphase drive of differential vd."""
        ip, i_n = self.sense_currents(f, vd / 2, -vd / 2)
        return ip - i_n

    def driven_current(self, f, source_impedance, c_wire=10e-15):
        """i_d per volt of differential source behind an impedance on each side."""
        jw = 2j * np.pi * np.asarray(f, dtype=float)
        vp = 0.5 / (1 + source_impedance * (self.drive_admittance(f, "p") + jw * c_wire))
        vn = -0.5 / (1 + source_impedance * (self.drive_admittance(f, "n") + jw * c_wire))
        ip, i_n = self.sense_currents(f, vp, vn)
        return ip - i_n

    # ------------------------------------------------------------------------
    # Residual feedthrough
    # ------------------------------------------------------------------------

    def feedthrough_db(self, f=None, drive_cm=0.0):
        """Motional over feedthrough current at the worse sense node, in dB.

        drive_cm is the drive's common-mode fundamental per volt of
        differential drive, which both couplings of a node carry alike.
        """
        f = self.f0 if f is None else f
        jw = 2j * np.pi * f
        cp = self.c_feed
        cn = self.c_feed * (1 + self.mismatch)
        vp = 0.5 + drive_cm
        vn = -0.5 + drive_cm
        ratios = []
        for half, v_own in (("p", vp), ("n", vn)):
            motional = abs(v_own / self.motional(f, half))
            feed = abs(jw * (cp * vp + cn * vn))
            ratios.append(20 * np.log10(motional / feed))
        return worst_low(ratios)


def worst_low(values):
    """The lowest of the values, which must all be finite numbers."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise ValueError("no finite value to take the worst of")
    return min(values)
