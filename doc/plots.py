# ------------------------------------------------------------------------------
# plots.py : datasheet plots from fresh bench runs
# ------------------------------------------------------------------------------

# Generates doc/acquire_tt.png, doc/settle_ss_hot.png, doc/loop_ff_cold.png, doc/noise_tt.png and
# doc/wake_CORNER.png. Names on the command line make only those plots; "main" makes the plot of
# the main job under build/main/ instead.

import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lazslew import post  # noqa: E402
from lazslew.settling import (SettlingError, edge_windows, find_edges, minimum_windows,  # noqa: E402
                              settle_windows)
from lazslew.waveform import WaveformError, read_waveform  # noqa: E402

CONFIG      = "signoff/lazslew.toml"
RUNS        = Path("build") / "plots"
MAIN        = Path("build") / "main"
DOC         = ROOT / "doc"
DPI         = 80
SETTLE_BAND = 0.18e-3       # V
ERROR_FLOOR = 1e-3          # mV, bottom of the log axis
WAKE_CORNER = "ss_hot"      # slowest wake-up of the release run


class PlotError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Bench runs
# ------------------------------------------------------------------------------

def run_bench(bench, corner, *options, runs=RUNS):
    out = runs / f"{bench}_{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, *options, "--out", str(out)]
    print(" ".join(command), flush=True)
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise PlotError(f"cannot start signoff ({error.strerror})") from None
    lines = result.stdout.splitlines()

    # signoff exits 1 on a missed row as well as on a failed run. Exit 1 is accepted only when every row
    # was measured, met or missed, because the curves behind a missed row are still worth a plot.
    rows = [line for line in lines if line.startswith("row ")]
    statuses = [line.split(", ", 1)[1].split(":", 1)[0] if ", " in line else line for line in rows]
    unmeasured = [row for row, status in zip(rows, statuses) if not status.startswith(("met", "missed"))]
    missed = any(status.startswith("missed") for status in statuses)
    if result.returncode not in (0, 1) or unmeasured or not rows or (result.returncode == 1 and not missed):
        tail = "\n".join((lines + result.stderr.splitlines())[-8:])
        raise PlotError(f"{' '.join(command)} failed (exit {result.returncode}), runs in {out}\n{tail}")

    prefix = f"{bench} {corner}: "
    figures_line = next((line for line in lines if line.startswith(prefix)), None)
    if figures_line is None:
        raise PlotError(f"{' '.join(command)} printed no figures for {bench} at {corner}")
    print(figures_line, flush=True)

    figures = {}
    for item in figures_line[len(prefix):].split(", "):
        name, _, value = item.partition("=")
        try:
            figures[name] = float(value)
        except ValueError:
            raise PlotError(f"{bench} at {corner} printed '{item}', which is not a figure") from None
    return ROOT / out / "spec" / bench / corner, figures, " ".join(command)


def figure_of(figures, name, bench, corner):
    if name not in figures:
        raise PlotError(f"{bench} at {corner} printed no {name} (it printed {', '.join(figures)})")
    return figures[name]


def title(text, corner, command):
    return f"{text} at {corner}, extracted core and bias\n{command}"


def save(figure, name, folder=DOC):
    figure.tight_layout()
    figure.savefig(folder / name, dpi=DPI)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Acquisition
# ------------------------------------------------------------------------------

def acquisition():
    folder, _, _ = run_bench("acquire", "tt")
    wave = read_waveform(folder / "acquire.txt", ["v(src)", "v(ctl)", "v(out)", "v(hold)"])
    time = wave["time"] * 1e9

    figure, axes = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True)
    for start, axis in zip((990, 2990), axes):
        window = (time >= start) & (time <= start + 1300)
        axis.plot(time[window] - start, wave["v(src)"][window], label="source", linewidth=1)
        axis.plot(time[window] - start, wave["v(out)"][window], label="out", linewidth=1)
        axis.plot(time[window] - start, wave["v(hold)"][window], label="sampling capacitor", linewidth=1)
        axis.set_ylabel("V")
        axis.grid(True, linewidth=0.3)
    axes[0].set_title("Acquisition at tt, extracted core and bias (signoff sim acquire --corner tt)", fontsize=9)
    axes[0].legend(fontsize=7, loc="right")
    axes[1].set_xlabel("ns after the switch opens")
    save(figure, "acquire_tt.png")


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def settled_edges(folder):
    """Time, source, capacitor and the settling of both edges of a settle record."""
    wave = read_waveform(folder / "settle.txt", ["v(src)", "v(hold)"])
    time, source, hold = wave["time"], wave["v(src)"], wave["v(hold)"]
    windows = edge_windows(find_edges(time, source), time[-1])
    if len(windows) != 2:
        raise PlotError(f"{folder / 'settle.txt'}: {len(windows)} source edges, the bench steps up and back")
    return time, source, hold, settle_windows(time, hold, windows, SETTLE_BAND, minimum_windows(windows))


def error_plot(axis, time, hold, results, span):
    """Error of each edge against its final value, on a log axis."""
    for result, color in zip(results, ("C0", "C1")):
        window, edge = result.window, result.window.edge
        inside = (time >= edge.time) & (time <= window.end)
        after = (time[inside] - edge.time) * 1e9
        error = np.maximum(np.abs(hold[inside] - result.final) * 1e3, ERROR_FLOOR)
        axis.semilogy(after, error, color=color, linewidth=1, label=f"{edge.direction}, {result.time * 1e9:.0f} ns")
        axis.axvline(result.time * 1e9, color=color, linewidth=0.8, linestyle=":")
    axis.axhline(SETTLE_BAND * 1e3, color="k", linewidth=0.8, linestyle="--", label="0.18 mV band")
    axis.set_xlim(-20, span)
    axis.set_ylim(ERROR_FLOOR, 2e3)
    axis.set_xlabel("ns after the source edge", fontsize=8)
    axis.set_ylabel("|error| (mV)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(True, which="major", linewidth=0.3)
    axis.legend(fontsize=7, loc="upper right")


def settling():
    # Leave out the 30 mismatch samples of the settle rows. They take minutes on every core and are not plotted.
    options = ("--samples", "0")
    folder, figures, command = run_bench("settle", "ss_hot", *options)
    worst_ns = figure_of(figures, "time_ns", "settle", "ss_hot")
    time, source, hold, results = settled_edges(folder)

    figure = plt.figure(figsize=(7, 4.4))
    grid = figure.add_gridspec(2, 2, height_ratios=(1, 1.2))
    edges = [figure.add_subplot(grid[0, column]) for column in range(2)]
    errors = figure.add_subplot(grid[1, :])
    span = 500

    # the two edges
    for axis, result in zip(edges, results):
        edge = result.window.edge
        after = (time - edge.time) * 1e9
        shown = (after >= -20) & (after <= span)
        axis.plot(after[shown], source[shown], label="source", linewidth=1)
        axis.plot(after[shown], hold[shown], label="sampling capacitor", linewidth=1)
        axis.set_title(f"{edge.direction} edge", fontsize=8)
        axis.set_xlim(-20, span)
        axis.set_ylabel("V", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    edges[0].legend(fontsize=7, loc="lower right")

    error_plot(errors, time, hold, results, span)

    figure.suptitle(title(f"Settling of 0.4 to 1.6 V and back within 0.18 mV in {worst_ns:.0f} ns", "ss_hot",
                          command), fontsize=9)
    save(figure, "settle_ss_hot.png")


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def loop_gain():
    folder, figures, command = run_bench("loop", "ff_cold")
    states = {}
    for state in ("closed", "open"):
        wave = read_waveform(folder / f"loop_{state}.txt", ["loop_db", "loop_deg"], first="frequency")
        unity = figure_of(figures, f"fu_{state}", "loop", "ff_cold")
        margin = figure_of(figures, f"pm_{state}_deg", "loop", "ff_cold")
        states[state] = wave, unity, margin

    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(7, 4.4), sharex=True)
    for (state, (wave, unity, margin)), color in zip(states.items(), ("C0", "C1")):
        frequency = wave["frequency"]
        label = f"switch {state}, unity gain at {unity / 1e6:.1f} MHz, margin {margin:.1f} deg"
        magnitude.semilogx(frequency, wave["loop_db"], color=color, linewidth=1, label=label)
        phase.semilogx(frequency, wave["loop_deg"], color=color, linewidth=1)
        for axis in (magnitude, phase):
            axis.axvline(unity, color=color, linewidth=0.8, linestyle=":")
    magnitude.axhline(0, color="k", linewidth=0.6)
    phase.axhline(-180, color="k", linewidth=0.6)

    magnitude.set_ylabel("loop gain (dB)", fontsize=8)
    phase.set_ylabel("phase (deg)", fontsize=8)
    phase.set_xlabel("Hz", fontsize=8)
    phase.set_yticks(range(-360, 1, 45))
    for axis in (magnitude, phase):
        axis.tick_params(labelsize=7)
        axis.grid(True, which="major", linewidth=0.3)
    magnitude.legend(fontsize=7, loc="lower left")

    margins = " and ".join(f"{states[state][2]:.1f}" for state in states)
    magnitude.set_title(title(f"Loop gain, switch closed and open, margins {margins} deg", "ff_cold", command),
                        fontsize=9)
    save(figure, "loop_ff_cold.png")


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def noise():
    folder, figures, command = run_bench("noise", "tt")
    total = figure_of(figures, "out_uvrms", "noise", "tt")
    wave = read_waveform(folder / "noise.txt", ["onoise_spectrum"], first="frequency")

    figure, axis = plt.subplots(figsize=(7, 4))
    axis.loglog(wave["frequency"], wave["onoise_spectrum"] * 1e9, linewidth=1)
    axis.set_xlim(1e3, 1e8)
    axis.set_xlabel("Hz", fontsize=8)
    axis.set_ylabel(r"output noise (nV/$\sqrt{\mathrm{Hz}}$)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(True, which="both", linewidth=0.3)
    axis.set_title(title(f"Output noise, {total:.1f} uVrms from 1 kHz to 100 MHz", "tt", command), fontsize=9)
    save(figure, "noise_tt.png")


# ------------------------------------------------------------------------------
# Wake-up
# ------------------------------------------------------------------------------

def wake_up():
    folder, figures, command = run_bench("wake", WAKE_CORNER)
    worst_ns = figure_of(figures, "time_ns", "wake", WAKE_CORNER)
    wave = read_waveform(folder / "wake.txt", ["v(pd)"])
    time = wave["time"]
    cases = post.wake_cases(wave)
    edge = post.wake_case(time, *cases[0][1:])[0].time
    grid = np.linspace(-50, 1000, 2101)
    at = edge + grid * 1e-9

    figure, (levels, current) = plt.subplots(2, 1, figsize=(7, 4.6), sharex=True, height_ratios=(1.4, 1))
    levels.plot(grid, np.interp(at, time, wave["v(pd)"]), color="0.6", linewidth=1, label="pd")
    for (case, pd, hold, supply), level in zip(cases, (0.4, 1.0, 1.6)):
        settled = post.wake_case(time, pd, hold, supply)[1].time
        levels.plot(grid, np.interp(at, time, hold), linewidth=1,
                    label=f"in = {level} V, {settled * 1e9:.0f} ns")
        current.plot(grid, -np.interp(at, time, supply) * 1e6, linewidth=1)
    levels.set_xlim(-50, 1000)
    levels.set_ylabel("V", fontsize=8)
    levels.legend(fontsize=7, loc="center right")
    current.set_ylabel("vdd current (uA)", fontsize=8)
    current.set_xlabel("ns after pd falls", fontsize=8)
    for axis in (levels, current):
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    figure.suptitle(title(f"Wake-up onto 4 pF from the other end, within 0.59 mV in {worst_ns:.0f} ns",
                          WAKE_CORNER, command), fontsize=9)
    save(figure, f"wake_{WAKE_CORNER}.png")


# ------------------------------------------------------------------------------
# Main job
# ------------------------------------------------------------------------------

def main_job():
    acquire_folder, acquire_figures, _ = run_bench("acquire", "tt", runs=MAIN)
    settle_folder, settle_figures, _ = run_bench("settle", "tt", "--samples", "0", runs=MAIN)
    acquire_ns = figure_of(acquire_figures, "time_ns", "acquire", "tt")
    settle_ns = figure_of(settle_figures, "time_ns", "settle", "tt")

    acquired = read_waveform(acquire_folder / "acquire.txt", ["v(src)", "v(out)", "v(hold)"])
    time, _, hold, results = settled_edges(settle_folder)

    figure, (wave, errors) = plt.subplots(2, 1, figsize=(7, 5))
    stamp = acquired["time"] * 1e9
    shown = (stamp >= 990) & (stamp <= 2290)
    for name, label in (("v(src)", "source"), ("v(out)", "out"), ("v(hold)", "sampling capacitor")):
        wave.plot(stamp[shown] - 990, acquired[name][shown], label=label, linewidth=1)
    wave.set_xlabel("ns after the switch opens", fontsize=8)
    wave.set_ylabel("V", fontsize=8)
    wave.set_title(f"Acquisition, within 0.59 mV in {acquire_ns:.0f} ns (acquire)", fontsize=9)
    wave.legend(fontsize=7, loc="right")

    error_plot(errors, time, hold, results, 500)
    errors.set_title(f"Settling of 0.4 to 1.6 V and back, within 0.18 mV in {settle_ns:.0f} ns (settle)",
                     fontsize=9)
    wave.tick_params(labelsize=7)
    wave.grid(True, linewidth=0.3)
    figure.suptitle("lazslew at tt, extracted core and bias", fontsize=9)
    save(figure, "acquire_settle_tt.png", ROOT / MAIN)
    print(f"plot: {MAIN / 'acquire_settle_tt.png'}")


PLOTS = {"acquire": acquisition, "settle": settling, "loop": loop_gain, "noise": noise, "wake": wake_up}


def main(names):
    unknown = [name for name in names if name not in PLOTS and names != ["main"]]
    if unknown:
        print(f"plots.py: no plot {', '.join(unknown)} (choose from {', '.join(PLOTS)})", file=sys.stderr)
        return 1
    try:
        if names == ["main"]:
            main_job()
            return 0
        for name in names or PLOTS:
            PLOTS[name]()
    except (PlotError, post.PostError, WaveformError, SettlingError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
