# ------------------------------------------------------------------------------
# plots.py : datasheet curves from the tt benches
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lazslew.waveform import read_waveform  # noqa: E402

RUN = ROOT / "build" / "signoff" / "lazslew.sim.acquire" / "spec" / "acquire" / "tt"


def acquisition():
    subprocess.run(["signoff", "sim", "signoff/lazslew.toml", "acquire", "--corner", "tt"], cwd=ROOT, check=True,
                   capture_output=True)
    wave = read_waveform(RUN / "acquire.txt", ["v(src)", "v(ctl)", "v(out)", "v(hold)"])
    time = wave["time"] * 1e9

    figure, axes = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True)
    for start, axis in zip((990, 2990), axes):
        window = (time >= start) & (time <= start + 1300)
        axis.plot(time[window] - start, wave["v(src)"][window], label="source", linewidth=1)
        axis.plot(time[window] - start, wave["v(out)"][window], label="out", linewidth=1)
        axis.plot(time[window] - start, wave["v(hold)"][window], label="sampling capacitor", linewidth=1)
        axis.set_ylabel("V")
        axis.grid(True, linewidth=0.3)
    axes[0].set_title("Acquisition at tt, extracted core (signoff sim acquire --corner tt)", fontsize=9)
    axes[0].legend(fontsize=7, loc="right")
    axes[1].set_xlabel("ns after the switch opens")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "acquire_tt.png", dpi=80)


if __name__ == "__main__":
    acquisition()
