#!/usr/bin/env python3
"""Trim search and one measurement on the whole CENOTA ladder, in one ngspice run.

The run tries the eight codes at 27 C and 3.3 V, keeps the code nearest 249 Hz in log ratio,
then measures at the supply and temperature that signoff gives. One run keeps one mismatch draw.
"""

import os
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
TARGET_HZ = 249.0
TRIM_VDD = 3.3
TRIM_TEMP = 27.0

# SEARCH
SEARCH = """
set num_threads=1
set supply = {trim_vdd}
{conditions}
option temp={trim_temp}
let cutoff = vector(8)
let code = 0
while code < 8
{code_bits}
  op
  ac dec 50 1 10k
  let gain = vdb(outd)
  meas ac g10 find gain at=10
  let g3 = g10 - 3
  let fcut = -1
  meas ac fcut when gain=$&g3 fall=1
  if fcut < 0
    echo "trim: no -3 dB point at code $&code"
    quit 1
  end
  let cutoff[code] = fcut
  set codename = "$&code"
  echo "@@ search_fc{{$codename}}_hz = $&fcut"
  destroy
  let code = code + 1
end

let best = 0
let bestcost = 1e9
let code = 0
while code < 8
  let cost = abs(ln(cutoff[code]/{target}))
  if cost < bestcost
    let bestcost = cost
    let best = code
  end
  let code = code + 1
end
echo "@@ code = $&best"
let code = best

set supply = {vdd}
{conditions}
option temp={temp}
{code_bits}
"""

# every source that follows the supply
CONDITIONS = """
let supplyvalue = $supply
let halfsupply = supplyvalue/2
alter vsup dc = $&supplyvalue
alter vrefsupply dc = $&supplyvalue
alter vvcm dc = $&halfsupply
alter vincm dc = $&halfsupply
alter ven dc = $&supplyvalue
"""

CODE = """
let bit0 = supplyvalue*(code - 2*floor(code/2))
let bit1 = supplyvalue*(floor(code/2) - 2*floor(code/4))
let bit2 = supplyvalue*floor(code/4)
alter vcode0 dc = $&bit0
alter vcode1 dc = $&bit1
alter vcode2 dc = $&bit2
"""

COMMON_MODE = """
op
let vref = v(vcm)
let cmworst = abs((v(outp) + v(outn))/2 - vref)
let cmnode = abs((v(xdut.v1p) + v(xdut.v1n))/2 - vref)
if cmnode > cmworst
  let cmworst = cmnode
end
let cmnode = abs((v(xdut.v2p) + v(xdut.v2n))/2 - vref)
if cmnode > cmworst
  let cmworst = cmnode
end
let cmnode = abs((v(xdut.v3p) + v(xdut.v3n))/2 - vref)
if cmnode > cmworst
  let cmworst = cmnode
end
let cmnode = abs((v(xdut.v4p) + v(xdut.v4n))/2 - vref)
if cmnode > cmworst
  let cmworst = cmnode
end
let cmmv = 1000*cmworst
echo "@@ cm_err_mv = $&cmmv"
let offset = 1000*abs(v(outp) - v(outn))
echo "@@ offset_mv = $&offset"
"""

MEASURE = {
    "trim": """
ac dec 50 1 10k
let gain = vdb(outd)
meas ac g10 find gain at=10
meas ac g1k find gain at=1000
let g3 = g10 - 3
let fcut = -1
meas ac fcut when gain=$&g3 fall=1
if fcut < 0
  echo "trim: no -3 dB point at the chosen code"
  quit 1
end
let atten = g10 - g1k
echo "@@ cutoff_hz = $&fcut"
echo "@@ gain_db = $&g10"
echo "@@ atten_db = $&atten"
""",
    "noise": """
noise v(outd) vdrive dec 20 0.5 250
let total = 1e6*inoise_total
echo "@@ inoise_uvrms = $&total"
""",
    "psrr": """
ac lin 1 100 100
let fromsignal = mag(v(outd))
set signal = "$&fromsignal"
alter vdrive acmag = 0
alter vsup acmag = 1
ac lin 1 100 100
let fromsupply = mag(v(outd))
let rejection = db($signal/fromsupply)
echo "@@ psrr_db = $&rejection"
""",
    "distortion": """
alter @vdrive[sin] = [ 0 50m 50 ]
alter @vsup[sin] = [ $&supplyvalue 5m 100 ]
tran 20u 90m 25m
wrdata {dir}/distortion.dat v(outd)
echo "@@ record = 1"
""",
}

REQUIRED = {
    "trim": ["cutoff_hz", "gain_db", "atten_db"],
    "noise": ["inoise_uvrms"],
    "psrr": ["psrr_db"],
    "distortion": ["record"],
}


def top_level(path):
    """The ladder's own lines, without its includes: signoff's netlist brings the cells."""
    lines = path.read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


def compose(kind, environment, folder):
    header = environment["SIGNOFF_HEADER"]
    netlist = environment["SIGNOFF_NETLIST"]
    vdd = float(environment["SIGNOFF_VDD"])
    temp = float(environment["SIGNOFF_TEMP"])
    values = dict(dir=folder, trim_vdd=TRIM_VDD, trim_temp=TRIM_TEMP, vdd=vdd, temp=temp,
                  target=TARGET_HZ, conditions=CONDITIONS.strip(), code_bits=CODE.strip())
    parts = [
        f"* CENOTA {kind} after trim",
        f".include {header}",
        f".include {netlist}",
        # KLU breaks .noise, so that run goes back to the sparse solver
        ".options sparse" if kind == "noise" else "",
        top_level(ROOT / "spice" / "cenota.spice"),
        top_level(ROOT / "benches" / "fixture.spice"),
        f"vsup vsupply 0 dc {vdd} ac 0 sin({vdd} 5m 100)",
        ".control",
        SEARCH.format(**values),
        COMMON_MODE,
        MEASURE[kind].format(**values),
        ".endc",
        ".end",
    ]
    return "\n".join(parts) + "\n"


def main(argv):
    if len(argv) != 2 or argv[1] not in MEASURE:
        print("usage: trim.py trim|noise|psrr|distortion", file=sys.stderr)
        return 2
    kind = argv[1]
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                 "SIGNOFF_VDD", "SIGNOFF_TEMP") if not os.environ.get(name)]
    if missing:
        print("trim.py: not set: " + ", ".join(missing), file=sys.stderr)
        return 2

    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    deck = folder / f"{kind}.sp"
    deck.write_text(compose(kind, os.environ, folder))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    (folder / f"{kind}.log").write_text(log)
    if result.returncode != 0:
        print(f"trim.py: ngspice exited {result.returncode}, see {kind}.log", file=sys.stderr)
        return 1

    try:
        search = [f"search_fc{code}_hz" for code in range(8)]
        figures = measure.parse_figures(log, search + ["code", "cm_err_mv", "offset_mv"]
                                        + REQUIRED[kind])
        chosen = measure.pick_code([figures[name] for name in search], TARGET_HZ)
        if chosen != int(figures["code"]):
            raise measure.MeasureError(f"ngspice chose code {figures['code']:g}, "
                                       f"the cutoffs give {chosen}")
        if kind == "distortion":
            times, values = measure.read_wrdata(folder / "distortion.dat")
            figures["hd3_db"] = measure.hd3_db(times, values, 50.0, 30e-3, 3)
            del figures["record"]
    except measure.MeasureError as error:
        print(f"trim.py: {error}", file=sys.stderr)
        return 1

    for name in search:
        del figures[name]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
