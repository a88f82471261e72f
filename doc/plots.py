# ----------------------------------------------------------------------------
# plots.py    Datasheet plots from named sign-off runs
# ----------------------------------------------------------------------------
"""Run the benches behind each datasheet plot and draw it into doc/.

Every plot names, in its title, the bench and corner that made it. The runs go
to build/plots/, and nothing from them but the PNGs is kept.

    python3 doc/plots.py [--only NAME ...] [--reuse]
"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.spice import read_figures  # noqa: E402
RUNS = ROOT / "build" / "plots"
CONFIG = "signoff/antler.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
REUSE = False


def run_logs(out, bench):
    """A deck leaves run.log in each run folder, and a command bench command.log."""
    folder = out / "spec" / bench
    return sorted(folder.glob("*/run.log")) or sorted(folder.glob("*/command.log"))


def simulate(bench, corner, at=()):
    """Run one bench at one corner and give the log of its first run."""
    out = RUNS / f"{bench}.{corner}"
    if REUSE and run_logs(out, bench):
        return run_logs(out, bench)[0]
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
               "--out", str(out), "-j", "1"]
    for item in at:
        command += ["--at", item]
    subprocess.run(command, cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    logs = run_logs(out, bench)
    if not logs:
        raise RuntimeError(f"{bench} at {corner} left no log under {out}")
    return logs[0]


def figure(log_text, name):
    return read_figures(log_text, [name])[name]


def transimpedance_by_code(log_text):
    """Code 0's transimpedance less the running sum of the printed steps."""
    zt = [figure(log_text, "zt_code0_dbohm")]
    for code in range(1, 16):
        zt.append(zt[-1] - figure(log_text, f"step_db_{code}"))
    return np.array(zt)


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------
def plot_transimpedance(plt):
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        zt = transimpedance_by_code(simulate("tia_ac", corner).read_text())
        ax.plot(range(16), zt, marker="o", markersize=3, label=corner)
    ax.set_xlabel("code")
    ax.set_ylabel("transimpedance per half (dBOhm)")
    ax.set_title("tia_ac, extracted TIA, 10 MHz", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "transimpedance.png", dpi=90)


def plot_startup(plt):
    log = simulate("loop_start", "tt", at=["dump=1"])
    data = np.loadtxt(log.parent / "startup.txt")
    time = data[:, 0] * 1e6
    vdiff = data[:, 1]
    bits = data[:, 3:12:2] > 0.9
    code = bits[:, 0] + 2 * bits[:, 1] + 4 * bits[:, 2] + 8 * bits[:, 3]
    locked = bits[:, 4]

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True,
                                      gridspec_kw={"height_ratios": [3, 1]})
    top.plot(time, vdiff, linewidth=0.3)
    top.set_ylabel("TIA output (V, differential)")
    top.set_title("loop_start, tt, Rm 300 kOhm, Q 20, extracted TIA", fontsize=9)
    top.grid(alpha=0.3)
    bottom.step(time, code, where="post", label="code")
    bottom.step(time, locked, where="post", label="locked")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=8, loc="upper left")
    bottom.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "startup.png", dpi=90)


def plot_phase_noise(plt):
    from model import noise

    text = simulate("loop_model", "tt").read_text()
    floor = 2 * 10 ** (figure(text, "phase_floor_dbc_hz") / 10)
    offsets = np.logspace(1, 7, 200)
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for q in (20, 10000):
        loaded = figure(text, f"loaded_q_q{q}")
        ax.semilogx(offsets, noise.phase_noise_dbc(offsets, floor, 10e6, loaded), label=f"Q {q}")
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L(f) estimate (dBc/Hz)")
    ax.set_title("loop_model, tt, Rm 300 kOhm, estimate from .noise (TIA and Rm only)", fontsize=9)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "phase_noise.png", dpi=90)


def plot_layout(plt):
    import klayout.lay as lay

    gds = ROOT / "build" / "layout" / "tia_core.gds"
    if not gds.exists():
        raise RuntimeError(f"{gds} is missing; run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    layers = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(ROOT / "doc" / "tia_layout.png"), 900, 600)


PLOTS = {
    "transimpedance": plot_transimpedance,
    "startup": plot_startup,
    "layout": plot_layout,
    "phase_noise": plot_phase_noise,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--only", nargs="+", choices=sorted(PLOTS))
    parser.add_argument("--reuse", action="store_true", help="read runs left in build/plots")
    args = parser.parse_args(argv)
    global REUSE
    REUSE = args.reuse

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    RUNS.mkdir(parents=True, exist_ok=True)
    for name in args.only or PLOTS:
        PLOTS[name](plt)
        print(f"doc/{'tia_layout' if name == 'layout' else name}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
