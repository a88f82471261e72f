# ----------------------------------------------------------------------------
# noise.py    Phase-noise and Allan-deviation estimate
# ----------------------------------------------------------------------------
import numpy as np
from scipy import integrate

BOLTZMANN = 1.380649e-23


def motional_noise(rm, temp_c, mismatch=0.02):
    """Current noise density of i_d = i_p - i_n from both motional resistors."""
    kt4 = 4 * BOLTZMANN * (temp_c + 273.15)
    return np.sqrt(kt4 / rm + kt4 / (rm * (1 + mismatch)))


def phase_floor(noise_a_rthz, carrier_a_rms):
    """One-sided phase noise S_phi far from the carrier, rad^2/Hz.

    Additive white noise splits evenly into amplitude and phase, so the floor
    is the noise density over the carrier's mean-square current.
    """
    if not carrier_a_rms > 0 or not noise_a_rthz > 0:
        raise ValueError("the carrier and the noise must be positive")
    return noise_a_rthz ** 2 / carrier_a_rms ** 2


def phase_noise_dbc(offset, floor, f0, q_loaded):
    """Leeson's single-sideband phase noise L(f) in dBc/Hz."""
    corner = f0 / (2 * q_loaded)
    return 10 * np.log10(0.5 * floor * (1 + (corner / offset) ** 2))


def white_fm_level(floor, q_loaded):
    """h0 of the white frequency noise inside the resonator's half bandwidth."""
    return floor / (4 * q_loaded ** 2)


# ----------------------------------------------------------------------------
# Allan deviation
# ----------------------------------------------------------------------------

def allan_deviation(spectrum, tau, periods=200):
    """sigma_y(tau) from a one-sided S_y(f), by the Allan transfer function.

    sigma^2 = 2 * integral S_y(f) sin^4(pi f tau) / (pi f tau)^2 df. The first
    periods of sin^4 are summed on a grid, and beyond them sin^4 is taken at
    its mean of 3/8, which holds while S_y moves slowly over one period.
    """
    if not tau > 0:
        raise ValueError("tau must be positive")
    scale = np.pi * tau
    x_near = periods * np.pi
    x = np.linspace(1e-9, x_near, periods * 400 + 1)
    near = np.trapezoid(spectrum(x / scale) * np.sin(x) ** 4 / x ** 2, x)
    far, _ = integrate.quad(lambda u: 0.375 * spectrum(np.exp(u) / scale) / np.exp(u),
                            np.log(x_near), np.log(x_near) + 60, limit=200)
    variance = 2 / scale * (near + far)
    if not np.isfinite(variance) or variance < 0:
        raise ValueError("the Allan variance did not converge")
    return float(np.sqrt(variance))
