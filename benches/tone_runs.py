#!/usr/bin/env python3
"""Two-tone and long realistic transients on the trimmed CENOTA ladder, outside CI.

Each run bisects the code table as the trim bench does (benches/trim.py), then runs its transient
at the corner's supply and temperature in the same ngspice run.
"""

import math
import os
import pathlib
import random
import re
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import trim  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
DRIVE_LINE = re.compile(r"^vdrive\s+drive\s+0\b.*$", re.IGNORECASE | re.MULTILINE)
SAVED = "vcm outp outn xdut.v1p xdut.v1n xdut.v2p xdut.v2n xdut.v3p xdut.v3n xdut.v4p xdut.v4n"

# TWO TONES
# 60 Hz and 80 Hz of equal amplitude, as the model's testbench plays them, each run from rest:
# 50 mV a tone is the model's figure (100 mVpp each), 25 mV a tone sums to the 100 mVpp full
# scale. The supply carries no ripple here, because 100 Hz is the upper product's bin.
TWO_TONE_LEVELS = {"100mvpp": 50e-3, "50mvpp": 25e-3}
TWO_TONE_SETTLE = 50e-3  # s, as the model's testbench
TWO_TONE_PERIODS = 2     # of 20 Hz in the record after the settling

TWO_TONE_SOURCES = """
vdrive drive tone2 dc 0 ac 1
vtone2 tone2 0 dc 0
vsup vsupply 0 dc {vdd}
"""

TWO_TONE_RUN = """
alter @vdrive[sin] = [ 0 {amplitude} 60 ]
alter @vtone2[sin] = [ 0 {amplitude} 80 ]
save outd {saved}
tran 20u {stop}
{common_mode}
wrdata {dir}/two_tone_{level}.dat v(outd)
destroy all
"""

# LONG TRANSIENT
# A recorded input as an integration bench replays it: an ECG-like beat at 120 bpm, 50 Hz mains
# and a 500 Hz artefact, 48 mV peak together against the 50 mV differential full scale, with
# 1 mV rms of seeded white noise, sampled at 20 kS/s into a PWL source. The supply carries the
# benches' 100 Hz ripple. Every wave of the beat is a Gaussian that has decayed to nothing at
# the ends of its period.
ECG_PERIOD = 0.5  # s
ECG_WAVES = [  # V, s, s: height, centre and width of P, Q, R, S and T
    (5e-3, 0.10, 20e-3),
    (-4e-3, 0.17, 6e-3),
    (30e-3, 0.19, 8e-3),
    (-8e-3, 0.21, 6e-3),
    (10e-3, 0.35, 30e-3),
]
MAINS = 10e-3      # V at 50 Hz
ARTEFACT = 8e-3    # V at 500 Hz
NOISE = 1e-3       # V rms
NOISE_SEED = 1
SAMPLE = 50e-6     # s
LONG_STOP = 0.6    # s
LONG_START = 0.1   # s, the measured window runs from here to the end
LONG_PERIODS = 5   # of 10 Hz, whole periods of 50 Hz and 500 Hz
LONG_GRID = 10.0

LONG_SOURCES = """
vdrive drive ecg dc 0 ac 1
{record}
vsup vsupply 0 dc {vdd} sin({vdd} 5m 100)
"""

LONG_RUN = """
save drive outd {saved}
tran 20u {stop}
{common_mode}
let points = length(time)
echo "@@ points = $&points"
let last = time[points - 1]
echo "@@ stop_s = $&last"
wrdata {dir}/long_drive.dat v(drive)
wrdata {dir}/long_output.dat v(outd)
"""

# The long run on the sparse solver, and on the project's own options alone (KLU)
KINDS = ["two_tone", "long", "long_options"]


def ecg(t):
    phase = t - ECG_PERIOD * math.floor(t / ECG_PERIOD)
    beat = sum(height * math.exp(-0.5 * ((phase - centre) / width) ** 2)
               for height, centre, width in ECG_WAVES)
    return beat + MAINS * math.sin(2 * math.pi * 50 * t) + ARTEFACT * math.sin(2 * math.pi * 500 * t)


def recording(stop=LONG_STOP, noise=NOISE, seed=NOISE_SEED):
    """Samples (time, volts) of the long run's input, the first one free of noise for the op."""
    generator = random.Random(seed)
    count = round(stop / SAMPLE)
    samples = [(0.0, ecg(0.0))]
    for n in range(1, count + 1):
        t = n * SAMPLE
        samples.append((t, ecg(t) + generator.gauss(0.0, noise)))
    return samples


def pwl_source(name, samples):
    points = [f"{t:.7g} {v:.7g}" for t, v in samples]
    rows = [f"{name} ecg 0 pwl("] + ["+ " + " ".join(points[k:k + 8]) for k in range(0, len(points), 8)]
    return "\n".join(rows + ["+ )"])


def fixture(sources):
    text = trim.top_level(ROOT / "benches" / "fixture.spice")
    if len(DRIVE_LINE.findall(text)) != 1:
        raise measure.MeasureError("benches/fixture.spice has no single 'vdrive drive 0' line")
    return DRIVE_LINE.sub(lambda match: sources.strip(), text)


def compose(kind, environment, folder):
    vdd = float(environment["SIGNOFF_VDD"])
    temp = float(environment["SIGNOFF_TEMP"])
    values = dict(dir=folder, trim_vdd=trim.TRIM_VDD, trim_temp=trim.TRIM_TEMP, vdd=vdd, temp=temp,
                  target=trim.TARGET_HZ, conditions=trim.CONDITIONS.strip(),
                  code_bits=trim.CODE.strip())
    common_mode = trim.COMMON_MODE.format(index="[0]").strip()
    if kind == "two_tone":
        sources = TWO_TONE_SOURCES.format(vdd=vdd)
        stop = TWO_TONE_SETTLE + TWO_TONE_PERIODS / measure.GRID_HZ
        runs = [TWO_TONE_RUN.format(amplitude=amplitude, level=level, stop=f"{stop:.6g}", saved=SAVED,
                                    dir=folder,
                                    common_mode=common_mode.replace("cm_err_mv", f"cm_err_{level}_mv")
                                    .replace("offset_mv", f"offset_{level}_mv"))
                for level, amplitude in TWO_TONE_LEVELS.items()]
        measurement = "\n".join(runs)
    else:
        sources = LONG_SOURCES.format(vdd=vdd, record=pwl_source("vecg", recording()))
        measurement = LONG_RUN.format(stop=LONG_STOP, saved=SAVED, dir=folder,
                                      common_mode=common_mode)

    # KLU does not carry the long run through: it stopped at a breakpoint of the sampled input, and
    # on a later circuit had not finished after two hours (design note Long transients stop under
    # KLU), so every transient here but the one that shows it goes back to the sparse solver
    parts = [
        f"* CENOTA {kind.replace('_', ' ')} after trim",
        f".include {environment['SIGNOFF_HEADER']}",
        f".include {environment['SIGNOFF_NETLIST']}",
        "" if kind == "long_options" else ".options sparse",
        trim.top_level(ROOT / "spice" / "cenota.spice"),
        fixture(sources),
        ".control",
        trim.SEARCH.format(**values),
        measurement,
        ".endc",
        ".end",
    ]
    return "\n".join(parts) + "\n"


def two_tone_figures(folder):
    figures = {}
    for level in TWO_TONE_LEVELS:
        times, values = measure.read_wrdata(folder / f"two_tone_{level}.dat")
        low, high, amplitudes = measure.im3_db(times, values, TWO_TONE_SETTLE, TWO_TONE_PERIODS)
        figures[f"im3_40_{level}_db"] = low
        figures[f"im3_100_{level}_db"] = high
        figures[f"tone_60_{level}_mv"] = 1000 * amplitudes[60.0]
        figures[f"tone_80_{level}_mv"] = 1000 * amplitudes[80.0]
    return figures


def long_figures(folder, figures):
    if abs(figures["stop_s"] - LONG_STOP) > 1e-9:
        raise measure.MeasureError(f"the transient stopped at {1000 * figures['stop_s']:g} ms")
    drive = measure.read_wrdata(folder / "long_drive.dat")
    output = measure.read_wrdata(folder / "long_output.dat")
    mains = measure.tone_gain_db(drive, output, 50.0, LONG_START, LONG_PERIODS, LONG_GRID)
    artefact = measure.tone_gain_db(drive, output, 500.0, LONG_START, LONG_PERIODS, LONG_GRID)
    return {"gain_50hz_db": mains, "gain_500hz_db": artefact,
            "artefact_rejection_db": mains - artefact}


def main(argv):
    if len(argv) != 2 or argv[1] not in KINDS:
        print("usage: tone_runs.py " + "|".join(KINDS), file=sys.stderr)
        return 2
    kind = argv[1]
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                 "SIGNOFF_VDD", "SIGNOFF_TEMP") if not os.environ.get(name)]
    if missing:
        print("tone_runs.py: not set: " + ", ".join(missing), file=sys.stderr)
        return 2

    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    deck = folder / f"{kind}.sp"
    try:
        deck.write_text(compose(kind, os.environ, folder))
    except measure.MeasureError as error:
        print(f"tone_runs.py: {error}", file=sys.stderr)
        return 1
    began = time.monotonic()
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                            text=True)
    wall = time.monotonic() - began
    log = result.stdout + result.stderr
    (folder / f"{kind}.log").write_text(log)
    print(f"wall_s = {wall:.1f}")
    if result.returncode != 0:
        stops = [line.strip() for line in log.splitlines() if "Timestep too small" in line]
        for line in stops:
            print(f"tone_runs.py: {line}", file=sys.stderr)
        print(f"tone_runs.py: ngspice exited {result.returncode}, see {kind}.log", file=sys.stderr)
        return 1

    required = ["code"] + (["points", "stop_s", "cm_err_mv"] if kind != "two_tone" else
                           [f"cm_err_{level}_mv" for level in TWO_TONE_LEVELS])
    try:
        figures = measure.parse_figures(log, required)
        figures = {name: value for name, value in figures.items()
                   if not name.startswith("search_fc")}
        if kind == "two_tone":
            figures.update(two_tone_figures(folder))
        else:
            figures.update(long_figures(folder, figures))
    except (OSError, measure.MeasureError) as error:
        print(f"tone_runs.py: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
