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
    axis.set_title("Negative resistance with the loop closed, extracted core and detector", fontsize=9)
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out)


def printed(log, name):
    """The value printed as 'name = number' in a bench's log."""
    for line in Path(log).read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise ValueError(f"{log} prints no {name}")


def model_plot(run, out):
    taus = {"hi": 0.7035e-3, "lo": 2.11e-3}
    log = run / "command.log"
    fig, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for key, color in (("hi", "tab:blue"), ("lo", "tab:orange")):
        data = read_wrdata(run / f"envelope_{key}.dat")
        axis.semilogy(data["time"] / taus[key], 2 * data["v(env)"], color=color, label=f"{key} range")
        axis.axvline(printed(log, f"ampok_model_{key}_tau"), color=color, linestyle=":")
        axis.axvline(printed(log, f"startup_{key}_tau"), color=color, linestyle="--")
    axis.axvline(10, color="red", linewidth=1, label="limit, 10 tau")
    axis.set_xlim(0, 10.5)
    axis.set_ylim(1e-9, 3)
    axis.set_xlabel("time from EN (motional time constants)")
    axis.set_ylabel("XOUT envelope (Vpp)")
    axis.set_title("Start-up from 1 uV at XOUT, model, ss_cold (AMPOK dotted, release dashed)", fontsize=9)
    axis.legend(loc="lower right", fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


def duty_plot(runs, out):
    fig, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for position, (corner, logs) in enumerate(runs.items()):
        for key, marker, shift in (("hi", "o", -0.12), ("lo", "s", 0.12)):
            values = [printed(log, f"duty_{key}_pct") for log in logs]
            axis.plot(np.full(len(values), position + shift), values, marker, alpha=0.6,
                      label=f"{key} range" if position == 0 else None,
                      color="tab:blue" if key == "hi" else "tab:orange")
    axis.axhline(45, color="red", linewidth=1)
    axis.axhline(55, color="red", linewidth=1)
    axis.set_xticks(range(len(runs)), list(runs))
    axis.set_ylim(44, 56)
    axis.set_ylabel("CLK duty (%)")
    axis.set_title("CLK duty, worse of 0.6 and 1.2 Vpp at XIN, each mismatch sample, schematic", fontsize=9)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


def trap_plot(run, out):
    """Re Z(XIN, XOUT) of the trap bench at its tolerance ends and nominal, Q 40, both ranges."""
    ranges = {"hi": ("high", 10e6, 120.0), "lo": ("low", 5e6, 240.0)}
    fig, axes = plt.subplots(1, 2, figsize=(8, 5), dpi=100, sharey=True)
    for axis, (key, (name, fs, r3)) in zip(axes, ranges.items()):
        for tolerance, color in (("0.9", "tab:red"), ("1", "tab:blue"), ("1.1", "tab:green")):
            data = read_wrdata(run / f"trap_{key}_l{tolerance}_q40.dat")
            label = "nominal" if tolerance == "1" else f"inductor x{tolerance}"
            axis.plot(data["frequency"] / 1e6, data["rz"], color=color, label=label)
        marks = ((fs / 3, -r3 / 9, "-R1"), (fs, -r3, "-R3"), (fs, -4 * r3, "-4 R3"), (5 * fs / 3, -25 * r3 / 18, "-R5/2"))
        for freq, level, mark in marks:
            axis.plot([freq / 1e6 * 0.93, freq / 1e6 * 1.07], [level, level], color="black", linewidth=2)
            axis.annotate(mark, (freq / 1e6 * 1.08, level), fontsize=8, va="center",
                          bbox={"facecolor": "white", "edgecolor": "none", "pad": 1})
        for freq in (fs / 3, fs, 5 * fs / 3):
            axis.axvline(freq / 1e6, color="gray", linestyle=":", linewidth=0.8)
        axis.axhline(0, color="gray", linewidth=0.8)
        axis.set_xlim(fs / 4e6, 2 * fs / 1e6)
        axis.set_xlabel("frequency (MHz)")
        axis.set_title(f"{name} range, {fs / 1e6:g} MHz overtone, Q 40", fontsize=9)
    axes[0].set_ylabel("Re Z(XIN, XOUT) (ohm)")
    axes[0].legend(fontsize=8, loc="upper right")
    fig.suptitle("Board trap, overtone mode, full gain: trap bench at tt\n"
                 "extracted core and detector, schematic for the rest", fontsize=9)
    fig.tight_layout()
    fig.savefig(out)


def main():
    # the spec folder of a godpierce_xo run, this checkout's by default
    spec = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/godpierce_xo/spec"
    out = ROOT / "doc"
    boot_plot(spec / "boot/tt", out / "boot_hi_tt.png")
    runs = {corner: spec / "steady" / corner for corner in ("tt", "ss_cold", "ff_hot")}
    rneg_plot({corner: run for corner, run in runs.items() if (run / "command.log").is_file()}, out / "rneg_swing.png")
    model_plot(spec / "model/ss_cold", out / "model_startup.png")
    samples = {corner: sorted((spec / "duty").glob(f"{corner}_sample_*/post.log")) for corner in ("tt", "ss_cold", "ff_hot")}
    duty_plot(samples, out / "duty_samples.png")
    trap_plot(spec / "trap/tt", out / "trap_real_part.png")


if __name__ == "__main__":
    main()
