#!/usr/bin/env python3
"""Datasheet curves from sign-off runs."""
import argparse
import os
import shutil
import subprocess
import sys
import tempfile

import numpy as np

import chaos
import multiplier_fit

WIDTH_IN = 6.0
HEIGHT_IN = 4.0
DPI = 100
VDD = 1.2
I0 = 5e-6
COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}


class PlotError(Exception):
    pass


def run_folder(specs, bench, corner):
    """The first of the spec folders that holds a run of bench at corner."""
    for spec in specs:
        folder = os.path.join(spec, bench, corner)
        if os.path.isdir(folder):
            return folder
    raise PlotError(f"no {bench} run at {corner} in {', '.join(specs)}")


def needed(folder, name):
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise PlotError(f"missing {path}")
    return path


def source(folder):
    """Whether the cells of a run were extracted, from the comments of its cell file."""
    path = needed(folder, "cells.spice")
    comments = [line for line in open(path) if line.startswith("*")]
    return "extracted" if any("extracted" in line for line in comments) else "schematic"


def new_figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    axis.grid(True, alpha=0.3)
    return plt, figure, axis


def save(plt, figure, out, name):
    figure.tight_layout()
    path = os.path.join(out, name)
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)
    print(f"datasheet_plots: {path} ({os.path.getsize(path) // 1024} kB)")


def plot_x1(specs, out):
    folder = run_folder(specs, "chaos", "tt")
    try:
        run = chaos.load_run(needed(folder, "run_a.dat"))
        start = chaos.release_time(run, VDD)
    except chaos.MeasureError as error:
        raise PlotError(str(error))

    # resample at 2 ns and draw without antialiasing, because the dense trace otherwise makes a 75 kB picture
    times = np.arange(start, run["time"][-1], 2e-9)
    plt, figure, axis = new_figure()
    axis.plot(1e6 * (times - start), 1e3 * np.interp(times, run["time"], run["x1"]), linewidth=0.5,
              color=COLOURS["tt"], antialiased=False)
    axis.set_xlabel("time after release (us)")
    axis.set_ylabel("x1, differential (mV)")
    axis.set_title(f"x1 at tt, {source(folder)}", fontsize=10)
    save(plt, figure, out, "x1_tt.png")


def plot_spectrum(specs, out):
    folder = run_folder(specs, "agree", "tt")
    path = needed(folder, "spectra.txt")
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: {error}")
    expected = ["transistor_mhz", "transistor_power", "model_mhz", "model_power"]
    if header != expected or data.shape[0] < 10 or data.shape[1] != 4 or not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: expected the columns {expected} with 10 rows or more")
    if np.any(data[:, [1, 3]] <= 0):
        raise PlotError(f"{path}: power that is not positive")

    # mark each peak and put the error in the title
    plt, figure, axis = new_figure()
    peaks = []
    for column, label, colour in ((0, f"transistors ({source(folder)})", "tab:blue"), (2, "model", "tab:orange")):
        frequency, power = data[:, column], data[:, column + 1]
        peak = frequency[np.argmax(power)]
        peaks.append(peak)
        axis.plot(frequency, 10 * np.log10(power), color=colour, linewidth=1.0, label=f"{label}, {peak:.2f} MHz")
        axis.axvline(peak, color=colour, linewidth=0.6, linestyle="--")
    error = 100 * abs(peaks[1] - peaks[0]) / peaks[0]
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("x1 power, relative (dB)")
    axis.set_ylim(-40, 3)
    axis.set_title(f"x1 line at tt, model {error:.1f} % from the transistors", fontsize=10)
    axis.legend(fontsize=8)
    save(plt, figure, out, "x1_spectrum_tt.png")


def squarer_curve(folder):
    """Replay the squarer run's own deck with its sweep written out, because the bench prints only the worst error."""
    deck = needed(folder, "run.sp")
    lines = []
    for line in open(deck).read().splitlines():
        words = line.split()
        if words and words[0].lower() in (".include", ".lib") and not os.path.isabs(words[1]):
            words[1] = os.path.join(os.path.abspath(folder), words[1])
            needed(folder, os.path.basename(words[1]))
            line = " ".join(words)
        if line.strip().lower() == ".endc":
            lines += ["set wr_singlescale", "wrdata curve.txt iib iob law"]
        lines.append(line)
    # ngspice loads the kit's compiled models from the .spiceinit that sign-off wrote beside the spec folder
    init = os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(folder)))), "spice", ".spiceinit")
    if not os.path.isfile(init):
        raise PlotError(f"missing {init}")
    with tempfile.TemporaryDirectory() as work:
        shutil.copy(init, os.path.join(work, ".spiceinit"))
        path = os.path.join(work, "replay.sp")
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        try:
            done = subprocess.run(["ngspice", "-b", path], cwd=work, capture_output=True, text=True)
        except OSError as error:
            raise PlotError(f"ngspice: {error}")
        if done.returncode != 0 or not os.path.isfile(os.path.join(work, "curve.txt")):
            raise PlotError(f"the replay of {deck} failed: {done.stderr.strip()[-300:]}")
        data = np.loadtxt(os.path.join(work, "curve.txt"), ndmin=2)
    if data.shape[0] < 20 or data.shape[1] != 4 or not np.all(np.isfinite(data)):
        raise PlotError(f"the replay of {deck} wrote {data.shape}")
    return data[:, 1], 100 * (data[:, 2] - data[:, 3]) / (4 * I0)


def plot_squarer(specs, out, corners):
    folders = {corner: run_folder(specs, "squarer", corner) for corner in corners}
    curves = {corner: squarer_curve(folder) for corner, folder in folders.items()}
    plt, figure, axis = new_figure()
    for corner, (current, error) in curves.items():
        worst = np.max(np.abs(error))
        axis.plot(1e6 * current, error, color=COLOURS.get(corner), linewidth=1.0,
                  label=f"{corner}, worst {worst:.2f} %")
    for limit in (-5, 5):
        axis.axhline(limit, color="black", linewidth=0.8, linestyle=":")
    axis.set_xlabel("input current i_ib (uA)")
    axis.set_ylabel("error against the square law (% of 4 I0)")
    axis.set_title(f"squarer error, I0 = 5 uA, {source(folders[corners[0]])}", fontsize=10)
    axis.legend(fontsize=8)
    save(plt, figure, out, "squarer_error.png")


def plot_tanh(specs, out, corners):
    plt, figure, axis = new_figure()
    for corner in corners:
        folder = run_folder(specs, "chaos", corner)
        path = needed(folder, "tanh.txt")
        try:
            data = multiplier_fit.load(path, 2)
            fit = multiplier_fit.fit_tanh(data[:, 0], data[:, 1])
        except multiplier_fit.FitError as error:
            raise PlotError(str(error))
        volts, current = data[:, 0], data[:, 1]
        colour = COLOURS.get(corner)
        axis.plot(1e3 * volts, 1e6 * current, color=colour, linewidth=1.2,
                  label=f"{corner}, k = {fit['k']:.3g} /V, b3 = {fit['b3']:.3f}")
        axis.plot(1e3 * volts, 1e6 * fit["amplitude"] * np.tanh(fit["k"] * volts - fit["b3"]), color=colour,
                  linewidth=0.8, linestyle="--")
    axis.set_xlabel("differential input (mV)")
    axis.set_ylabel("output current i1 (uA)")
    axis.set_title(f"tanh cell transfer, {source(folder)}, dashed: fitted tanh", fontsize=10)
    axis.legend(fontsize=8)
    save(plt, figure, out, "tanh_transfer.png")


CURVES = {"x1": plot_x1, "spectrum": plot_spectrum, "squarer": plot_squarer, "tanh": plot_tanh}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="folder for the pictures")
    parser.add_argument("--spec", action="append", required=True,
                        help="spec folder of a sign-off or sim run, searched in the order given")
    parser.add_argument("--corners", nargs="+", default=["tt", "slow", "fast"],
                        help="corners of the squarer and tanh curves")
    parser.add_argument("--curves", nargs="+", choices=list(CURVES), default=list(CURVES),
                        help="curves to draw")
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    try:
        for name in args.curves:
            if name in ("squarer", "tanh"):
                CURVES[name](args.spec, args.out, args.corners)
            else:
                CURVES[name](args.spec, args.out)
    except PlotError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
