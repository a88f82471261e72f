# ----------------------------------------------------------------------------
# amplitude.py    Amplitude against Rm and Q through the calibration
# ----------------------------------------------------------------------------
import bisect
import math

import numpy as np

from .loop import C_WIRE, pulling
from .resonator import F0, Resonator

# The detector's trips are taken at their design values, which det_trip holds
# within 5% at every corner, and the detector itself as ideal.
DETECTOR_WINDOW = (0.46, 0.635)
LOCK_WINDOW = (0.4, 0.7)
START_VPPD = 50e-6
IDLE_CLOCKS = 32
TIMEOUT_CLOCKS = 65536
BASE_INTERVAL = 16
LONGEST_SETTLE = 10


def settle_for(q):
    """Smallest settle whose interval covers the resonator's 5 Q / pi clocks."""
    need = 5 * q / math.pi
    settle = 0
    while BASE_INTERVAL << settle < need and settle < LONGEST_SETTLE:
        settle += 1
    return settle


class Oscillator:
    """Steady and growing amplitude of the closed loop at one Rm and Q.

    The state is the motional current i_d. The TIA output is i_d times the
    code's transimpedance, and the current relaxes towards what the limiter's
    drive sustains with the envelope time constant 2 Lm / Rm, Q / pi clocks.
    """

    def __init__(self, loop, rm, q):
        self.loop = loop
        self.rm = rm
        self.q = q
        self.resonator = Resonator(rm, q)
        limiter = loop.limiter
        self.phase_deg = loop.phase_deg(0, rm, q)
        self.f_osc = F0 * (1 + pulling(self.phase_deg, q))
        self.admittance = abs(self.resonator.differential_current(self.f_osc, 1.0))

        # The describing function was taken with a 300 kOhm resonator on the
        # drive, so its drive is rescaled to this Rm through the output impedance.
        jw = 2j * math.pi * F0
        measured = Resonator(300e3, 20).drive_admittance(F0) + jw * C_WIRE
        here = self.resonator.drive_admittance(self.f_osc) + jw * C_WIRE
        zout = limiter.output_impedance
        self.load_ratio = abs((1 + zout * measured) / (1 + zout * here))

        knee = limiter.amplitudes[0] / 10
        self._log_points = [math.log(knee)] + [math.log(a) for a in limiter.amplitudes]
        self._log_drives = ([math.log(abs(limiter.gain) * knee)]
                            + [math.log(d) for d in limiter.drives])
        self._small_gain = abs(limiter.gain)
        self._knee = knee
        self.tau_clocks = q / math.pi

    def drive(self, amplitude):
        """Drive fundamental in Vpp differential for a TIA output amplitude."""
        if amplitude < self._knee:
            return self._small_gain * amplitude * self.load_ratio
        u = math.log(amplitude)
        points = self._log_points
        if u >= points[-1]:
            return math.exp(self._log_drives[-1]) * self.load_ratio
        k = bisect.bisect_right(points, u) - 1
        share = (u - points[k]) / (points[k + 1] - points[k])
        log_drive = self._log_drives[k] + share * (self._log_drives[k + 1] - self._log_drives[k])
        return math.exp(log_drive) * self.load_ratio

    def small_signal_gain(self, code):
        return self._small_gain * self.load_ratio * self.admittance * self.loop.tia.magnitude(code)

    def settled(self, code):
        """Steady TIA output amplitude in Vpp differential, 0 if it cannot start."""
        zt = self.loop.tia.magnitude(code)
        if self.small_signal_gain(code) <= 1:
            return 0.0

        def excess(amplitude):
            return zt * self.admittance * self.drive(amplitude) - amplitude

        low, high = self._knee / 1e3, 1.0
        while excess(high) > 0:
            high *= 2
            if high > 1e3:
                raise ValueError("the loop amplitude does not settle")
        for _ in range(100):
            middle = math.sqrt(low * high)
            if excess(middle) > 0:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    # ------------------------------------------------------------------------
    # Calibration sequence
    # ------------------------------------------------------------------------

    def calibrate(self, settle=0, window=DETECTOR_WINDOW, trace=False):
        """Run the calibrator's sequence on the envelope, one step a clock.

        Clock 0 is reset release, when the envelope is at its start-up level.
        Flags pass two synchroniser stages before the logic sees them.
        """
        low, high = window
        interval = BASE_INTERVAL << settle
        decay = math.exp(-1 / self.tau_clocks)
        code = 0
        current = START_VPPD / self.loop.tia.magnitude(code)
        history = []
        below_run = 0
        armed_at = None
        next_check = None
        in_window = 0
        last_step = 0
        outcome = None
        clock = 0
        limit = TIMEOUT_CLOCKS + 64 * interval

        while outcome is None:
            zt = self.loop.tia.magnitude(code)
            amplitude = zt * current
            history.append(amplitude)
            target = self.admittance * self.drive(amplitude)
            current = target + (current - target) * decay

            seen = history[clock - 2] if clock >= 2 else 0.0
            if armed_at is None:
                if clock >= IDLE_CLOCKS:
                    below_run = below_run + 1 if seen >= low else 0
                    if below_run >= 2:
                        armed_at = clock
                        next_check = clock + interval
                if clock >= TIMEOUT_CLOCKS and armed_at is None:
                    outcome = "timeout"
            elif clock == next_check:
                half = [history[m - 2] for m in range(clock - interval // 2 + 1, clock + 1)]
                above = any(value > high for value in half)
                below = all(value < low for value in half)
                if above and below:
                    outcome = "fail"
                elif above:
                    if code == 15 or last_step < 0:
                        outcome = "fail"
                    else:
                        code, last_step, in_window = code + 1, 1, 0
                elif below:
                    if code == 0 or last_step > 0:
                        outcome = "fail"
                    else:
                        code, last_step, in_window = code - 1, -1, 0
                else:
                    in_window += 1
                    if in_window == 2:
                        outcome = "locked"
                next_check = clock + interval
            clock += 1
            if clock > limit and outcome is None:
                outcome = "timeout"

        result = {"outcome": outcome, "code": code, "clock": clock - 1, "armed": armed_at,
                  "settle": settle, "settled_vppd": self.settled(code)}
        result["inside"] = (outcome == "locked"
                            and LOCK_WINDOW[0] <= result["settled_vppd"] <= LOCK_WINDOW[1])
        if trace:
            result["trace"] = np.array(history)
        return result

