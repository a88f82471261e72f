#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop_model.py    Model of the loop from its own block runs
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import amplitude, limiter, noise, spice, tia  # noqa: E402
from model.loop import Loop, worst_phase_error  # noqa: E402
from model.resonator import F0, Resonator  # noqa: E402

DECKS = ROOT / "benches" / "loop_model"
RM_SWEEP = np.linspace(100e3, 300e3, 21)
Q_LOW = 20
Q_HIGH = 10000
OFFSET = 1e3
TAU = 1.0


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    levels = workdir / "levels.spice"
    levels.write_text("* levels above the leaf cells, from the project\n" + spice.level_text(ROOT))

    def run(deck, names):
        return spice.run_deck(DECKS / deck, names, workdir, header, netlist, levels)

    # ------------------------------------------------------------------------
    # Block runs at this corner
    # ------------------------------------------------------------------------
    tia_model = tia.Tia.from_figures(run("tia_code.sp", tia.figure_names()))
    limiter_model = limiter.Limiter.from_run(run("limiter_df.sp", limiter.figure_names()), workdir)
    loop = Loop(tia_model, limiter_model)

    figure("zt_code0_dbohm", tia_model.db_ohm(0))
    figure("zt_code15_dbohm", tia_model.db_ohm(15))
    figure("tia_phase_code0_deg", tia_model.phase_deg(0))
    figure("limiter_gain", abs(limiter_model.gain))
    figure("limiter_phase_deg", limiter_model.phase_deg())
    figure("stage1_gain", abs(limiter_model.stage1))
    figure("rc_gain", abs(limiter_model.rc))
    figure("rc_phase_deg", limiter_model.rc_phase_deg())
    figure("limiter_rout_kohm", limiter_model.output_impedance.real / 1e3)
    figure("drive_vppd", limiter_model.drive_vppd(0.6))
    figure("drive_cm_ratio", abs(limiter_model.drive_common_mode()))

    # ------------------------------------------------------------------------
    # Agreement with the transistor chain
    # ------------------------------------------------------------------------
    chain = run("chain_open.sp", ["chain_gain_0", "chain_deg_0", "chain_gain_15", "chain_deg_15"])
    model_deg = {code: loop.phase_deg(code) for code in (0, 15)}
    chain_deg = {code: chain[f"chain_deg_{code}"] for code in (0, 15)}
    for code in (0, 15):
        figure(f"model_phase_code{code}_deg", model_deg[code])
        figure(f"chain_phase_code{code}_deg", chain_deg[code])
        figure(f"model_gain_code{code}", loop.magnitude(code))
        figure(f"chain_gain_code{code}", chain[f"chain_gain_{code}"])
    figure("phase_error_deg", worst_phase_error(model_deg, chain_deg))
    figure("loop_gain_code0", loop.magnitude(0))

    # ------------------------------------------------------------------------
    # Pulling, amplitude and lock range
    # ------------------------------------------------------------------------
    settles = {Q_LOW: 0, Q_HIGH: amplitude.settle_for(Q_HIGH)}
    cases = {}
    for q in (Q_LOW, Q_HIGH):
        for rm in RM_SWEEP:
            cases[q, rm] = amplitude.Oscillator(loop, rm, q).calibrate(settles[q])
    for q in (Q_LOW, Q_HIGH):
        inside = [cases[q, rm]["inside"] for rm in RM_SWEEP]
        figure(f"lock_fraction_q{q}", sum(inside) / len(inside))
        figure(f"settle_q{q}", settles[q])
    figure("lock_fraction", np.mean([case["inside"] for case in cases.values()]))
    for rm in (100e3, 300e3):
        for q in (Q_LOW, Q_HIGH):
            case = cases[q, rm]
            tag = f"rm{int(rm / 1e3)}k_q{q}"
            figure(f"lock_code_{tag}", case["code"])
            figure(f"lock_clock_{tag}", case["clock"])
            figure(f"settled_vppd_{tag}", case["settled_vppd"])
    # The frequency is pulled by the loop phase at the settled amplitude, where
    # the limiter lags less than at small signal.
    for q in (Q_LOW, Q_HIGH):
        case = cases[q, RM_SWEEP[-1]]
        figure(f"pulling_small_signal_q{q}_ppm", 1e6 * loop.pulling(0, q=q))
        figure(f"pulling_q{q}_ppm",
               1e6 * loop.pulling(case["code"], q=q, amplitude=case["settled_vppd"]))
    figure("settled_code0_rm300k_vppd", amplitude.Oscillator(loop, 300e3, Q_LOW).settled(0))
    figure("arm_clock_rm300k_q10000", cases[Q_HIGH, RM_SWEEP[-1]]["armed"])

    # ------------------------------------------------------------------------
    # Feedthrough and noise
    # ------------------------------------------------------------------------
    resonator = Resonator(300e3, Q_LOW)
    figure("feedthrough_db", resonator.feedthrough_db(F0, limiter_model.drive_common_mode()))

    locked = cases[Q_LOW, RM_SWEEP[-1]]
    carrier = locked["settled_vppd"] / (2 * tia_model.magnitude(locked["code"])) / np.sqrt(2)
    density = np.hypot(tia_model.noise_a_rthz, noise.motional_noise(300e3, temp_c))
    floor = noise.phase_floor(density, carrier)
    figure("noise_in_pa_rthz", 1e12 * density)
    figure("phase_floor_dbc_hz", 10 * np.log10(0.5 * floor))
    for q in (Q_LOW, Q_HIGH):
        q_loaded = q * 300e3 / (300e3 + limiter_model.output_impedance.real)
        figure(f"loaded_q_q{q}", q_loaded)
        figure(f"phase_noise_estimate_1khz_q{q}_dbc",
               noise.phase_noise_dbc(OFFSET, floor, F0, q_loaded))
        h0 = noise.white_fm_level(floor, q_loaded)
        figure(f"allan_estimate_1s_q{q}", noise.allan_deviation(lambda f: h0 * np.ones_like(f), TAU))
    print("loop_model: the phase noise and Allan deviation are estimates from .noise at 10 MHz "
          "in Leeson's form. They count the TIA's input-referred noise and the motional "
          "resistors' thermal noise, and leave out the limiter, the detector, the bias and any "
          "upconverted flicker noise. The Allan deviation counts the white frequency noise alone.",
          flush=True)


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError, KeyError, OSError) as error:
        print(f"loop_model: {error}", file=sys.stderr)
        sys.exit(1)
