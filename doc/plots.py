#!/usr/bin/env python3
import argparse
import pathlib
import re
import sys

import matplotlib
import matplotlib.pyplot as plt
import matplotlib.ticker
import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "cenota"
LADDER = "extracted OTA, schematic bias and capacitors"
NODES = "nodes 1 and 5 alone, extracted OTA, schematic bias and capacitors"
CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
SIZE = (6.4, 4.0)
DPI = 100


class PlotError(Exception):
    pass


# INPUTS
def bench_folder(tree, bench):
    """A bench's point folders, from a run folder, a sim folder or the build/signoff above them."""
    candidates = [tree / "spec" / bench, tree / CONFIG / "spec" / bench,
                  tree / f"{CONFIG}.sim.{bench}" / "spec" / bench]
    for folder in candidates:
        if folder.is_dir():
            return folder
    looked = ", ".join(str(folder) for folder in candidates)
    raise PlotError(f"no {bench} runs under {tree} (looked in {looked})")


def read_columns(path, names, skip=None):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, checked by name."""
    if not path.is_file():
        raise PlotError(f"missing curve file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise PlotError(f"{path} is empty")
    if skip is not None and lines[0] == skip:
        lines[0] = names
    if [name.lower() for name in lines[0]] != [name.lower() for name in names]:
        raise PlotError(f"{path}: columns {lines[0]}, expected {names}")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(names):
            raise PlotError(f"{path}:{number}: expected {len(names)} columns, got {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number: {' '.join(fields)!r}") from None
    if len(rows) < 2:
        raise PlotError(f"{path}: only {len(rows)} points")
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)):
        raise PlotError(f"{path}: a value is not finite")
    return table.T


def chosen_code(folder):
    """The code that the trim search chose, as the command printed it."""
    log = folder / "command.log"
    if not log.is_file():
        raise PlotError(f"missing {log}")
    found = re.findall(r"(?m)^code = (\d+)\s*$", log.read_text())
    if len(found) != 1:
        raise PlotError(f"{log}: expected one 'code = N' line, found {len(found)}")
    return int(found[0])


def trim_points(folder, corner):
    """The trim bench's conditions at one corner, from its point folder names."""
    points = []
    for point in sorted(folder.glob(f"{corner}_temp_*_vdd_*")):
        match = re.fullmatch(rf"{corner}_temp_(-?[\d.]+)_vdd_([\d.]+)", point.name)
        if not match:
            raise PlotError(f"unexpected trim run folder {point}")
        points.append((float(match[1]), float(match[2]), point))
    if not points:
        raise PlotError(f"no trim runs at {corner} in {folder}")
    return points


def load(tree, corners, noise_corners, cmloop_code):
    data = {}

    sweep = bench_folder(tree, "sweep")
    data["sweep"] = [read_columns(sweep / "tt" / f"response_code{code}.dat", ["frequency", "gain"])
                     for code in range(8)]

    trim = bench_folder(tree, "trim")
    data["trim"] = {}
    for corner in corners:
        curves = []
        for temp, vdd, point in trim_points(trim, corner):
            curves.append((temp, vdd, chosen_code(point),
                           read_columns(point / "response.dat", ["frequency", "gain"])))
        if len({code for _, _, code, _ in curves}) != 1:
            raise PlotError(f"the trim runs at {corner} chose different codes")
        data["trim"][corner] = curves

    noise = bench_folder(tree, "noise")
    data["noise"] = {corner: (chosen_code(noise / corner),
                              read_columns(noise / corner / "noise.dat", ["frequency", "inoise_spectrum"]))
                     for corner in noise_corners(noise)}

    cmloop = bench_folder(tree, "cmloop")
    data["cmloop"] = {corner: read_columns(cmloop / f"{corner}_code_{cmloop_code}" / "loopgain.dat",
                                           ["frequency", "t1db", "t1ph", "t5db", "t5ph"])
                      for corner in corners}
    data["folders"] = dict(sweep=sweep, trim=trim, noise=noise, cmloop=cmloop)
    return data


# TWO-TONE SPECTRUM
def model_spectrum(path):
    """Frequency (Hz) and tone amplitude (dBV) from the model testbench's spectrum file.

    The testbench writes one single-bin amplitude every 20 Hz of its two-tone record, under a
    header line "# frequency_hz amplitude_v".
    """
    if not path.is_file():
        raise PlotError(f"missing model spectrum {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["#", "frequency_hz", "amplitude_v"]:
        raise PlotError(f"{path}: expected the header '# frequency_hz amplitude_v'")
    frequency, amplitude = read_columns(path, lines[0][1:], skip=lines[0])
    if numpy.any(amplitude <= 0):
        raise PlotError(f"{path}: an amplitude is not positive")
    return frequency, 20 * numpy.log10(amplitude)


def plot_two_tone(path, output, caption):
    frequency, amplitude = model_spectrum(path)
    floor = amplitude.max() - 120
    figure, axes = plt.subplots(figsize=SIZE)
    axes.vlines(frequency, floor, amplitude, color="tab:blue", linewidth=1.5)
    axes.set_ylim(bottom=floor)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output tone amplitude (dBV)")
    axes.set_title(f"Two-tone output, 60 Hz and 80 Hz at 100 mVpp each\n{caption}", fontsize=10)
    axes.grid(True, linewidth=0.3)
    save(figure, output)


# FIGURES
def save(figure, output):
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)
    print(f"wrote {output} ({output.stat().st_size // 1024} kB)")


def plot_sweep(curves, output):
    figure, axes = plt.subplots(figsize=SIZE)
    colours = plt.get_cmap("viridis")(numpy.linspace(0, 0.9, 8))
    for code, (frequency, gain) in enumerate(curves):
        axes.semilogx(frequency, gain, color=colours[code], linewidth=1, label=f"code {code}")
    axes.axhline(-3, color="grey", linewidth=0.6, linestyle=":")
    axes.set_xlim(1, 10e3)
    axes.set_ylim(-80, 5)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Differential gain (dB)")
    axes.set_title(f"Response at the eight codes, tt (3.3 V, 27 C)\n{LADDER}", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2, loc="lower left")
    save(figure, output)


def plot_trim(corners, output):
    styles = ["-", "--", "-.", ":"]
    figure, axes = plt.subplots(figsize=SIZE)
    conditions = sorted({(temp, vdd) for curves in corners.values() for temp, vdd, _, _ in curves})
    for corner, curves in corners.items():
        for temp, vdd, code, (frequency, gain) in curves:
            axes.semilogx(frequency, gain, color=COLOURS.get(corner, "black"), linewidth=0.9,
                          linestyle=styles[conditions.index((temp, vdd)) % len(styles)])
        axes.plot([], [], color=COLOURS.get(corner, "black"), label=f"{corner}, code {code}")
    for index, (temp, vdd) in enumerate(conditions):
        axes.plot([], [], color="grey", linestyle=styles[index % len(styles)],
                  label=f"{temp:g} C, {vdd:.1f} V")
    axes.axhline(-3, color="grey", linewidth=0.6, linestyle=":")
    axes.set_xlim(1, 10e3)
    axes.set_ylim(-80, 5)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Differential gain (dB)")
    axes.set_title(f"Trimmed response at {', '.join(corners)}, code chosen at 27 C and 3.3 V\n"
                   f"{LADDER}", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    save(figure, output)


def plot_noise(corners, output):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, (code, (frequency, density)) in corners.items():
        axes.loglog(frequency, 1e6 * density, color=COLOURS.get(corner, "black"), linewidth=1,
                    label=f"{corner}, code {code}")
    axes.set_xlabel("Frequency (Hz)")
    axes.yaxis.set_major_locator(matplotlib.ticker.LogLocator(subs=(1.0, 2.0, 5.0)))
    axes.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_ylabel("Input-referred noise (uV/rtHz)")
    axes.set_title(f"Input-referred noise density at {', '.join(corners)}, trimmed code\n{LADDER}",
                   fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, output)


def plot_cmloop(corners, code, output):
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    for corner, (frequency, gain1, phase1, gain5, phase5) in corners.items():
        colour = COLOURS.get(corner, "black")
        gain_axes.semilogx(frequency, gain1, color=colour, linewidth=1, label=f"{corner} node 1")
        gain_axes.semilogx(frequency, gain5, color=colour, linewidth=1, linestyle="--",
                           label=f"{corner} node 5")
        phase_axes.semilogx(frequency, phase1, color=colour, linewidth=1)
        phase_axes.semilogx(frequency, phase5, color=colour, linewidth=1, linestyle="--")
    gain_axes.axhline(0, color="grey", linewidth=0.6, linestyle=":")
    gain_axes.set_ylabel("|T| (dB)")
    phase_axes.set_ylabel("Phase of T (deg)")
    phase_axes.set_xlabel("Frequency (Hz)")
    for axes in (gain_axes, phase_axes):
        axes.grid(True, which="both", linewidth=0.3)
    gain_axes.legend(fontsize=7, ncol=3, loc="upper right")
    gain_axes.set_title(f"Common-mode loop gain at {', '.join(corners)}, code {code}\n{NODES}",
                        fontsize=10)
    save(figure, output)


def main(argv):
    matplotlib.use("Agg")
    parser = argparse.ArgumentParser(description="datasheet figures from the curve files of a signoff run")
    parser.add_argument("tree", type=pathlib.Path,
                        help="build/signoff, or one run folder of signoff run or signoff sim")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc" / "figures")
    parser.add_argument("--corners", default=",".join(CORNERS),
                        help="corners of the trimmed response and the loop gain")
    parser.add_argument("--cmloop-code", type=int, default=3)
    parser.add_argument("--two-tone", type=pathlib.Path, help="the model testbench's spectrum file")
    parser.add_argument("--two-tone-caption", default="real-number model, tt")
    args = parser.parse_args(argv[1:])
    corners = [corner for corner in args.corners.split(",") if corner]

    # tt is required, ss and ff are drawn where the run has them
    def noise_corners(folder):
        return [corner for corner in dict.fromkeys(["tt", *corners])
                if corner == "tt" or (folder / corner).is_dir()]

    # Every input is read before the first figure is written, so a missing file leaves no
    # half-updated set behind.
    try:
        data = load(args.tree.resolve(), corners, noise_corners, args.cmloop_code)
        if args.two_tone:
            model_spectrum(args.two_tone)
    except PlotError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1

    for bench, folder in data["folders"].items():
        print(f"{bench}: {folder}")
    plot_sweep(data["sweep"], args.out / "response_codes.png")
    plot_trim(data["trim"], args.out / "response_trimmed.png")
    plot_noise(data["noise"], args.out / "noise_density.png")
    plot_cmloop(data["cmloop"], args.cmloop_code, args.out / "cmloop_gain.png")
    if args.two_tone:
        plot_two_tone(args.two_tone, args.out / "two_tone.png", args.two_tone_caption)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
