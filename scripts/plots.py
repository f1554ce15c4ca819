"""Datasheet plots from the waveforms that signoff leaves in build/."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from xomeasure import crossings, cycle_swings, read_wrdata  # noqa: E402


def boot_plot(run, out):
    data = read_wrdata(run / "boot.dat")
    t, vout, clk = data["time"], data["v(xout)"], data["v(clk)"]
    swings = cycle_swings(t, vout, 10e6, 2e-6)
    cycles = 2e-6 + np.arange(swings.size) / 10e6
    release = crossings(t, clk, 0.9)
    fig, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.semilogy(1e6 * (cycles - 2e-6), swings)
    if release.size:
        axis.axvline(1e6 * (release[0] - 2e-6), color="gray", linestyle="--", label="CLK released")
    axis.axhspan(0.6, 1.2, color="green", alpha=0.1, label="0.6 to 1.2 Vpp")
    axis.set_xlabel("time from EN (us)")
    axis.set_ylabel("XOUT swing (Vpp)")
    axis.set_title("Boot from EN, high range, tt, extracted core and detector")
    axis.legend(loc="lower right")
    fig.tight_layout()
    fig.savefig(out)


def rneg_plot(runs, out):
    fig, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner, run in runs.items():
        log = (run / "command.log").read_text().splitlines()
        for key, marker in (("hi", "o"), ("lo", "s")):
            points = []
            for line in log:
                if line.startswith(f"step {key} "):
                    words = line.replace(",", "").split()
                    points.append((float(words[words.index("swing") + 1]), float(words[words.index("rneg") + 1])))
            if points:
                swing, rneg = zip(*points)
                axis.plot(swing, rneg, marker=marker, label=f"{key}, {corner}")
    axis.axhline(40, color="gray", linestyle=":")
    axis.axhline(80, color="gray", linestyle=":")
    axis.set_xlabel("XOUT swing (Vpp)")
    axis.set_ylabel("-Re Z(XIN, XOUT) (ohm)")
    axis.set_title("Negative resistance with the loop closed, extracted core and detector")
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out)


def main():
    spec = ROOT / "build/signoff/godpierce_xo/spec"
    out = ROOT / "doc"
    boot_plot(spec / "boot/tt", out / "boot_hi_tt.png")
    runs = {corner: spec / "steady" / corner for corner in ("tt", "ss_cold", "ff_hot")}
    rneg_plot({corner: run for corner, run in runs.items() if (run / "command.log").is_file()}, out / "rneg_swing.png")


if __name__ == "__main__":
    main()
