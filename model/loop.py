# ----------------------------------------------------------------------------
# loop.py    Loop gain, phase and pulling against code
# ----------------------------------------------------------------------------
import numpy as np

from .resonator import F0, Resonator

C_WIRE = 10e-15


class Loop:
    """The chain opened at the drive: resonator, TIA and limiter in series.

    The source stands for the limiter, behind its own output impedance, so
    the loop gain is v(drvp, drvn) per volt of differential source.
    """

    def __init__(self, tia, limiter):
        self.tia = tia
        self.limiter = limiter

    def gain(self, code, rm=300e3, q=20, f=F0):
        resonator = Resonator(rm, q)
        current = resonator.driven_current(f, self.limiter.output_impedance, C_WIRE)
        return current * self.tia.zt[code] * self.limiter.gain

    def magnitude(self, code, rm=300e3, q=20):
        return float(abs(self.gain(code, rm, q)))

    def phase_deg(self, code, rm=300e3, q=20):
        return float(np.degrees(np.angle(self.gain(code, rm, q))))

    def large_signal_phase_deg(self, code, amplitude, rm=300e3, q=20):
        """Loop phase with the limiter's lag taken at a TIA output amplitude."""
        lag = float(self.limiter.lag_deg(amplitude))
        return self.phase_deg(code, rm, q) - self.limiter.phase_deg() - lag

    def pulling(self, code, rm=300e3, q=20, amplitude=None):
        """Pull at small signal, or at a settled amplitude when one is given."""
        if amplitude is None:
            return pulling(self.phase_deg(code, rm, q), q)
        return pulling(self.large_signal_phase_deg(code, amplitude, rm, q), q)


def pulling(phase_deg, q):
    """Fractional frequency pull of a series resonator, delta f / f."""
    return np.tan(np.radians(phase_deg)) / (2 * q)


def phase_difference(a_deg, b_deg):
    """a - b wrapped into -180 to 180 degrees."""
    return (a_deg - b_deg + 180.0) % 360.0 - 180.0


def worst_phase_error(model_deg, chain_deg):
    """Largest model-against-transistor phase error over the codes of both."""
    if not model_deg or set(model_deg) != set(chain_deg):
        raise ValueError("model and transistor phases must cover the same codes")
    errors = [abs(phase_difference(model_deg[code], chain_deg[code])) for code in model_deg]
    if not all(np.isfinite(errors)):
        raise ValueError("a phase is not a number")
    return max(errors)
