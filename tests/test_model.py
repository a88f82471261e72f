# ----------------------------------------------------------------------------
# test_model.py    Known answers and bad inputs of the model
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import amplitude, noise, spice  # noqa: E402
from model.limiter import Limiter, describing_point, fundamental, output_impedance  # noqa: E402
from model.loop import Loop, phase_difference, pulling, worst_phase_error  # noqa: E402
from model.resonator import Resonator, worst_low  # noqa: E402
from model.tia import Tia  # noqa: E402

F0 = 10e6


# ----------------------------------------------------------------------------
# Resonator
# ----------------------------------------------------------------------------

def test_bvd_impedance_at_resonance_is_rm():
    resonator = Resonator(300e3, 20)
    assert resonator.motional(F0, "p") == pytest.approx(300e3, rel=1e-9)
    assert resonator.motional(F0, "n") == pytest.approx(306e3, rel=1e-9)


def test_bvd_reactance_sign_and_q():
    resonator = Resonator(300e3, 20)
    above = resonator.motional(F0 * (1 + 1e-3))
    # 2 Q delta f / f of reactance, inductive above resonance
    assert above.imag == pytest.approx(300e3 * 2 * 20 * 1e-3, rel=2e-3)


def test_feedthrough_residual_of_the_bench_model():
    # 0.6 fF left at each sense node against 300 kOhm, about 39 dB
    resonator = Resonator(300e3, 20)
    expected = 20 * math.log10(1 / (1.02 * 300e3 * 2 * math.pi * F0 * 0.6e-15))
    assert resonator.feedthrough_db() == pytest.approx(expected, abs=0.01)


def test_worst_low_in_both_orders():
    assert worst_low([38.9, 38.7]) == 38.7
    assert worst_low([38.7, 38.9]) == 38.7
    with pytest.raises(ValueError):
        worst_low([38.7, float("nan")])


# ----------------------------------------------------------------------------
# Limiter
# ----------------------------------------------------------------------------

def test_hard_limiter_fundamental_is_four_over_pi():
    t = np.linspace(0, 1e-6, 20001)
    out = np.sign(np.cos(2 * np.pi * F0 * t))
    assert abs(fundamental(t, out)) == pytest.approx(4 / np.pi, rel=1e-3)


def test_fundamental_phase_sign():
    t = np.linspace(0, 1e-6, 20001)
    lead = fundamental(t, 0.3 * np.cos(2 * np.pi * F0 * t + 0.4))
    assert abs(lead) == pytest.approx(0.3, rel=1e-4)
    assert np.angle(lead) == pytest.approx(0.4, abs=1e-3)


def write_wave(path, lag_rad, amplitude_in, amplitude_out, header="time v(inp) v(inn) v(drvp) v(drvn)"):
    t = np.linspace(1e-6, 1.6e-6, 3001)
    vin = amplitude_in / 2 * np.cos(2 * np.pi * F0 * t)
    vout = amplitude_out / 2 * np.sign(np.cos(2 * np.pi * F0 * t - lag_rad)) * np.pi / 4
    rows = np.column_stack([t, 0.9 + vin / 2, 0.9 - vin / 2, 1.7 + vout / 2, 1.7 - vout / 2])
    text = header + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows)
    path.write_text(text + "\n")


def test_describing_point_of_a_hard_limiter(tmp_path):
    path = tmp_path / "df_0.txt"
    write_wave(path, math.radians(80), 0.6, 0.7)
    amplitude_in, drive, lag, common = describing_point(path)
    assert amplitude_in == pytest.approx(0.6, rel=1e-3)
    assert drive == pytest.approx(0.7, rel=2e-3)
    assert lag == pytest.approx(80, abs=0.5)
    assert abs(common) < 1e-6


def test_describing_point_missing_column_fails(tmp_path):
    path = tmp_path / "df_0.txt"
    write_wave(path, 0.0, 0.6, 0.7, header="time v(inp) v(inn) v(drvp) v(out)")
    with pytest.raises(ValueError):
        describing_point(path)


def test_describing_point_garbled_file_fails(tmp_path):
    path = tmp_path / "df_0.txt"
    write_wave(path, 0.0, 0.6, 0.7)
    lines = path.read_text().splitlines()
    lines[100] = "1.2e-06 0.9 nonsense"
    path.write_text("\n".join(lines))
    with pytest.raises(ValueError):
        describing_point(path)
    with pytest.raises(OSError):
        describing_point(tmp_path / "absent.txt")


def make_limiter(gain=7.7 * np.exp(-1j * np.radians(85)), zout=15e3):
    return Limiter(gain, 3.0, 0.5 * np.exp(-1j * np.radians(60)), zout,
                   [0.05, 0.1, 0.2, 0.4, 0.8, 1.6], [0.35, 0.55, 0.65, 0.68, 0.68, 0.68],
                   [85, 84, 82, 80, 79, 79], [0.006j] * 6)


def test_limiter_is_linear_below_its_table():
    limiter = make_limiter()
    assert limiter.drive_vppd(1e-4) == pytest.approx(7.7e-4, rel=1e-9)
    assert limiter.drive_vppd(5.0) == pytest.approx(0.68, rel=1e-9)


def test_output_impedance_removes_the_resonator():
    resonator = Resonator(300e3, 20)
    jw = 2j * np.pi * F0
    load = (resonator.drive_admittance(F0, "p") + resonator.drive_admittance(F0, "n")) / 2
    load += jw * 10e-15
    zout = 15e3 - 2e3j
    zload = 1 / (1 / zout + load)
    assert output_impedance(zload) == pytest.approx(zout, rel=1e-9)


# ----------------------------------------------------------------------------
# Loop and pulling
# ----------------------------------------------------------------------------

def test_pulling_of_a_known_phase():
    # 10 degrees of lead at Q 20 pulls up by tan(10 deg) / 40
    assert pulling(10.0, 20) == pytest.approx(4.4081e-3, rel=1e-4)
    assert pulling(-10.0, 20) == pytest.approx(-4.4081e-3, rel=1e-4)
    assert pulling(5.0, 10000) == pytest.approx(4.3744e-6, rel=1e-4)


def test_phase_difference_wraps():
    assert phase_difference(179.0, -179.0) == pytest.approx(-2.0)
    assert phase_difference(-179.0, 179.0) == pytest.approx(2.0)


def test_worst_phase_error_in_both_orders():
    assert worst_phase_error({0: -5.0, 15: -2.0}, {0: -6.0, 15: -5.5}) == pytest.approx(3.5)
    assert worst_phase_error({0: -2.0, 15: -5.0}, {0: -5.5, 15: -6.0}) == pytest.approx(3.5)


def test_worst_phase_error_needs_both_codes():
    with pytest.raises(ValueError):
        worst_phase_error({0: -5.0, 15: -2.0}, {0: -6.0})
    with pytest.raises(ValueError):
        worst_phase_error({0: float("nan")}, {0: 1.0})


def make_tia():
    zt = [300e3 * 10 ** (-0.05 * code) * np.exp(1j * np.radians(83)) for code in range(16)]
    return Tia(zt, 0.17e-12)


def test_loop_gain_of_ideal_blocks():
    tia = make_tia()
    limiter = make_limiter(gain=8.0 * np.exp(-1j * np.radians(83)), zout=1e-3)
    loop = Loop(tia, limiter)
    # per volt of source, i_d is (1 + 1/1.02) / (2 Rm) with the feedthrough cancelled
    expected = 8.0 * 300e3 * (1 + 1 / 1.02) / (2 * 300e3)
    assert loop.magnitude(0) == pytest.approx(expected, rel=2e-3)
    assert loop.phase_deg(0) == pytest.approx(0.0, abs=0.2)


def test_tia_needs_every_code():
    with pytest.raises(ValueError):
        Tia([300e3] * 15, 0.17e-12)


# ----------------------------------------------------------------------------
# Amplitude and calibration
# ----------------------------------------------------------------------------

def test_settled_amplitude_balances_the_loop():
    loop = Loop(make_tia(), make_limiter())
    oscillator = amplitude.Oscillator(loop, 300e3, 20)
    settled = oscillator.settled(0)
    balance = loop.tia.magnitude(0) * oscillator.admittance * oscillator.drive(settled)
    assert balance == pytest.approx(settled, rel=1e-6)


def test_calibration_steps_down_the_gain_at_low_rm():
    loop = Loop(make_tia(), make_limiter())
    high = amplitude.Oscillator(loop, 300e3, 20).calibrate()
    low = amplitude.Oscillator(loop, 100e3, 20).calibrate()
    assert high["outcome"] == "locked" and low["outcome"] == "locked"
    assert low["code"] > high["code"]
    assert 0.46 <= low["settled_vppd"] <= 0.635


def test_short_checks_lock_early_at_high_q():
    # At Q 10,000 the 16-clock checks see a rising envelope in the window
    loop = Loop(make_tia(), make_limiter())
    oscillator = amplitude.Oscillator(loop, 100e3, 10000)
    early = oscillator.calibrate(settle=0)
    assert early["outcome"] == "locked" and early["code"] == 0
    assert not early["inside"]
    assert amplitude.settle_for(10000) == 10


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def test_allan_deviation_of_white_frequency_noise():
    h0 = 3e-22
    for tau in (0.1, 1.0, 10.0):
        sigma = noise.allan_deviation(lambda f: h0 * np.ones_like(f), tau)
        assert sigma == pytest.approx(math.sqrt(h0 / (2 * tau)), rel=1e-3)


def test_leeson_corner_and_floor():
    floor = 1e-13
    assert noise.phase_noise_dbc(1e9, floor, F0, 20) == pytest.approx(10 * math.log10(0.5e-13), abs=1e-6)
    at_corner = noise.phase_noise_dbc(F0 / 40, floor, F0, 20)
    assert at_corner == pytest.approx(10 * math.log10(1e-13), abs=1e-6)


def test_motional_noise_of_both_halves():
    expected = math.sqrt(4 * 1.380649e-23 * 300.15 * (1 / 300e3 + 1 / 306e3))
    assert noise.motional_noise(300e3, 27.0) == pytest.approx(expected, rel=1e-9)


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

def test_read_figures_finds_every_name():
    text = "zt_ohm_0 = 3.02e+05\nnoise here\nzt_deg_0     =  8.31e+01 at=  1e7\n"
    assert spice.read_figures(text, ["zt_ohm_0", "zt_deg_0"]) == {"zt_ohm_0": 3.02e5, "zt_deg_0": 83.1}


def test_read_figures_missing_line_fails():
    with pytest.raises(spice.SpiceError):
        spice.read_figures("zt_ohm_0 = 3.02e+05\n", ["zt_ohm_0", "zt_deg_0"])


def test_read_figures_garbled_value_fails():
    with pytest.raises(spice.SpiceError):
        spice.read_figures("zt_ohm_0 = 3.02e+0x5\n", ["zt_ohm_0"])
    with pytest.raises(spice.SpiceError):
        spice.read_figures("zt_ohm_0 = nan\n", ["zt_ohm_0"])


def test_large_signal_pull_follows_the_limiter_lag():
    # The table lags 80 degrees at 0.4 Vppd against 85 at small signal, so the
    # loop gains 5 degrees of lead there.
    loop = Loop(make_tia(), make_limiter())
    small = loop.phase_deg(0)
    assert loop.large_signal_phase_deg(0, 0.4) == pytest.approx(small + 5.0, abs=1e-6)
    assert loop.pulling(0, q=20, amplitude=0.4) == pytest.approx(pulling(small + 5.0, 20))


def test_drive_common_mode_picks_the_largest_in_both_orders():
    rows = ([0.05, 0.1, 0.2, 0.4, 0.8, 1.6], [0.35, 0.55, 0.65, 0.68, 0.68, 0.68], [85, 84, 82, 80, 79, 79])
    for cm in ([0.001, 0.004j, 0.002, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.002, 0.004j, 0.001]):
        limiter = Limiter(7.7, 3.0, 0.5, 15e3, *rows, cm)
        assert limiter.drive_common_mode() == pytest.approx(0.004j)


def test_limiter_table_order_does_not_matter():
    forward = make_limiter()
    backward = Limiter(forward.gain, 3.0, 0.5, 15e3, forward.amplitudes[::-1], forward.drives[::-1],
                       forward.lags_deg[::-1], forward.drive_cm[::-1])
    assert backward.drive_vppd(0.3) == pytest.approx(forward.drive_vppd(0.3))
    assert backward.lag_deg(0.3) == pytest.approx(forward.lag_deg(0.3))


def test_common_mode_drive_adds_to_the_residual():
    # 1% of common mode against the drive puts 0.606 fF per volt on each node
    # beside the 0.3 fF left by the mismatch. The P node, driven at 0.49 V,
    # is then the worse one.
    resonator = Resonator(300e3, 20)
    plain = resonator.feedthrough_db()
    with_cm = resonator.feedthrough_db(drive_cm=-0.01)
    expected = 20 * math.log10(0.49 / (300e3 * 2 * math.pi * F0 * 0.906e-15))
    assert with_cm == pytest.approx(expected, abs=0.01)
    assert with_cm < plain - 3


# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------

DECK = """* tiny deck
vs a 0 1
rs a b 1k
rl b 0 1k
.control
set num_threads=1
op
let vb = v(b)
echo "vb = $&vb"
{extra}
.endc
.end
"""


def run_tiny(tmp_path, names, extra=""):
    deck = tmp_path / "tiny.sp"
    deck.write_text(DECK.replace("{extra}", extra))
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    workdir = tmp_path / "run"
    workdir.mkdir()
    return spice.run_deck(deck, names, workdir, empty, empty, empty)


def test_run_deck_reads_its_figures(tmp_path):
    assert run_tiny(tmp_path, ["vb"])["vb"] == pytest.approx(0.5)


def test_run_deck_without_a_figure_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        run_tiny(tmp_path, ["vb", "vc"])


def test_run_deck_with_an_ngspice_error_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        run_tiny(tmp_path, ["vb"], extra="let vc = v(nowhere)")
