# ----------------------------------------------------------------------------
# tia.py    TIA transimpedance and phase against code
# ----------------------------------------------------------------------------
import numpy as np

CODES = range(16)


def figure_names():
    names = ["in_diff_pa_rthz"]
    for code in CODES:
        names += [f"zt_ohm_{code}", f"zt_deg_{code}"]
    return names


class Tia:
    """Per-half transimpedance v_d / i_d at 10 MHz for every code."""

    def __init__(self, zt, noise_a_rthz):
        self.zt = np.asarray(zt, dtype=complex)
        if self.zt.shape != (16,) or not np.all(np.isfinite(self.zt)):
            raise ValueError("the TIA needs a finite transimpedance at each of 16 codes")
        if not noise_a_rthz > 0:
            raise ValueError("the TIA's input noise must be positive")
        self.noise_a_rthz = noise_a_rthz

    @classmethod
    def from_figures(cls, figures):
        zt = [figures[f"zt_ohm_{code}"] * np.exp(1j * np.radians(figures[f"zt_deg_{code}"]))
              for code in CODES]
        return cls(zt, figures["in_diff_pa_rthz"] * 1e-12)

    def magnitude(self, code):
        return abs(self.zt[code])

    def phase_deg(self, code):
        return float(np.degrees(np.angle(self.zt[code])))

    def db_ohm(self, code):
        return 20 * np.log10(self.magnitude(code))
