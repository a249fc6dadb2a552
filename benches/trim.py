#!/usr/bin/env python3
"""Trim search and one measurement on the whole CENOTA ladder, in one ngspice run.

The run bisects the code table at 27 C and 3.3 V for the code nearest 249 Hz in log ratio,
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
# The code table rises with the code, so a bisection over it needs three or four AC analyses.
# Each analysis computes its own operating point; no separate op is run.
SEARCH = """
set num_threads=1
set supply = {trim_vdd}
{conditions}
option temp={trim_temp}
let low = -1
let high = 8
let cutoff = vector(8)
while high - low > 1
  let code = floor((low + high)/2)
{code_bits}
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
  destroy all
  if cutoff[code] < {target}
    let low = code
  else
    let high = code
  end
end

* nearest of the two codes that bracket the target, in log ratio; the lower wins a tie
let best = high
if high > 7
  let best = low
end
if low >= 0 and high <= 7
  if abs(ln(cutoff[low]/{target})) <= abs(ln(cutoff[high]/{target}))
    let best = low
  end
end
echo "@@ code = $&best"
let code = best

set supply = {vdd}
{conditions}
option temp={temp}
{code_bits}
option keepopinfo
"""

# every source that follows the supply
CONDITIONS = """
let supplyvalue = $supply
let halfsupply = supplyvalue/2
alter vsup dc = $&supplyvalue
alter vrefsupply dc = $&supplyvalue
alter vrefmirror dc = $&supplyvalue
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

# COMMON MODE
# read from the operating point of the measurement's own analysis (keepopinfo), or from the
# first point of a transient, which is its operating point
COMMON_MODE = """
let vref = v(vcm){index}
let cmworst = abs((v(outp){index} + v(outn){index})/2 - vref)
let cmnode = abs((v(xdut.v1p){index} + v(xdut.v1n){index})/2 - vref)
if cmnode > cmworst
  let cmworst = cmnode
end
let cmnode = abs((v(xdut.v2p){index} + v(xdut.v2n){index})/2 - vref)
if cmnode > cmworst
  let cmworst = cmnode
end
let cmnode = abs((v(xdut.v3p){index} + v(xdut.v3n){index})/2 - vref)
if cmnode > cmworst
  let cmworst = cmnode
end
let cmnode = abs((v(xdut.v4p){index} + v(xdut.v4n){index})/2 - vref)
if cmnode > cmworst
  let cmworst = cmnode
end
let cmmv = 1000*cmworst
echo "@@ cm_err_mv = $&cmmv"
let offset = 1000*abs(v(outp){index} - v(outn){index})
echo "@@ offset_mv = $&offset"
"""

MEASURE = {
    "trim": """
ac dec 50 1 10k
setplot op1
{common_mode}
setplot ac1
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
set wr_singlescale
set wr_vecnames
wrdata {dir}/response.dat gain
echo "@@ cutoff_hz = $&fcut"
echo "@@ gain_db = $&g10"
echo "@@ atten_db = $&atten"
""",
    "noise": """
noise v(outd) vdrive dec 20 0.5 250
let total = 1e6*inoise_total
echo "@@ inoise_uvrms = $&total"
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata {dir}/noise.dat inoise_spectrum
setplot op1
{common_mode}
""",
    "psrr": """
ac lin 1 100 100
setplot op1
{common_mode}
setplot ac1
let fromsignal = mag(v(outd))
set signal = "$&fromsignal"
alter vdrive acmag = 0
alter vsup acmag = 1
ac lin 1 100 100
let fromsupply = mag(v(outd))
let rejection = db($signal/fromsupply)
echo "@@ psrr_db = $&rejection"
""",
    # the record starts at 0 so that its first point, the operating point, gives the common mode
    "distortion": """
alter @vdrive[sin] = [ 0 50m 50 ]
alter @vsup[sin] = [ $&supplyvalue 5m 100 ]
save outd vcm outp outn xdut.v1p xdut.v1n xdut.v2p xdut.v2n xdut.v3p xdut.v3n xdut.v4p xdut.v4n
tran 20u 90m
{common_mode}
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
    index = "[0]" if kind == "distortion" else ""
    common_mode = COMMON_MODE.format(index=index).strip()
    parts = [
        f"* CENOTA {kind} after trim",
        f".include {header}",
        f".include {netlist}",
        # KLU breaks .noise, and in a long transient it needs tens of iterations a point, so those
        # runs go back to the sparse solver
        ".options sparse" if kind in ("noise", "distortion") else "",
        top_level(ROOT / "spice" / "cenota.spice"),
        top_level(ROOT / "benches" / "fixture.spice"),
        f"vsup vsupply 0 dc {vdd} ac 0 sin({vdd} 5m 100)",
        ".control",
        SEARCH.format(**values),
        MEASURE[kind].format(common_mode=common_mode, **values),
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
        figures = measure.parse_figures(log, ["code", "cm_err_mv", "offset_mv"] + REQUIRED[kind])
        searched = {int(name[len("search_fc"):-len("_hz")]): figures.pop(name)
                    for name in list(figures) if name.startswith("search_fc")}

        def cutoff(code):
            if code not in searched:
                raise measure.MeasureError(f"the search in ngspice did not try code {code}")
            return searched[code]

        chosen, visited = measure.bisect_code(cutoff, TARGET_HZ)
        if sorted(visited) != sorted(searched):
            raise measure.MeasureError(f"ngspice tried codes {sorted(searched)}, "
                                       f"the bisection visits {sorted(visited)}")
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

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
