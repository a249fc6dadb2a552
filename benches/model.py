#!/usr/bin/env python3
"""Real-number model of the CENOTA ladder against its transistors at one corner.

Three ngspice runs give the model's parameters and the transistor cutoffs: one OTA with its
bias block (Gm and a3 per code from a DC sweep, Go, input and output capacitance), the capacitor
banks with their loads (AC, so the MIM corner is in C), and the whole ladder at the eight codes.
The parameters go to a SystemVerilog package, the model's testbench runs in Icarus, and the
model's cutoff is taken from its step response with the same -3 dB search as the transistors'.
"""

import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import trim  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CODES = range(8)
NODES = range(1, 6)
FREQUENCIES = [10 ** (k / 50) for k in range(201)]  # the ladder's ac dec 50 1 10k
ADMITTANCE_HZ = 250.0
SWEEP_V = 0.1  # DC sweep of the differential input, +-100 mV
TARGET_HZ = 249.0
SOURCE_NODES = {"v1": 1, "v2": 2, "v3": 3, "v4": 4, "out": 5}

# the trim bench's code pins, with the code's name for the record files
CODE_BITS = trim.CODE.strip() + '\nset codename = "$&code"'

# ONE OTA
# The lone OTA's operating point at code 7 and tt fails under KLU from every start that ngspice
# tries, and converges with the sparse solver at every code and corner (design note Model
# bench: the lone OTA's operating point at code 7).
OTA_SOLVER = ".options sparse"

# i is the current that each side delivers into its node, per volt of differential voltage
OTA_CONTROL = """
set num_threads=1
let supplyvalue = {vdd}
let code = 0
while code < 8
{code_bits}
  dc vdrive -{sweep} {sweep} 5m
  let vin = v(inp) - v(inn)
  let iout = (i(voutp) - i(voutn))/2
  wrdata ota_dc_{{$codename}}.dat vin iout
  destroy all

  alter vdrive acmag = 1
  ac lin 1 {hz} {hz}
  let yin = (i(vinp) - i(vinn))/2/(v(inp) - v(inn))
  wrdata ota_in_{{$codename}}.dat yin
  destroy all
  alter vdrive acmag = 0

  alter vout acmag = 1
  ac lin 1 {hz} {hz}
  let yout = -(i(voutp) - i(voutn))/2/(v(outp) - v(outn))
  wrdata ota_out_{{$codename}}.dat yout
  destroy all
  alter vout acmag = 0
  let code = code + 1
end
echo "@@ ota_runs = 8"
"""

# CAPACITOR BANKS
# 1 nA per side into each node; a bank's lines are the ladder's own
BANK_CONTROL = """
set num_threads=1
ac lin 1 {hz} {hz}
let z1 = (v(v1p) - v(v1n))/1n
let z2 = (v(v2p) - v(v2n))/1n
let z3 = (v(v3p) - v(v3n))/1n
let z4 = (v(v4p) - v(v4n))/1n
let z5 = (v(outp) - v(outn))/1n
wrdata bank_1.dat z1
wrdata bank_2.dat z2
wrdata bank_3.dat z3
wrdata bank_4.dat z4
wrdata bank_5.dat z5
echo "@@ bank_runs = 1"
"""

# LADDER
LADDER_CONTROL = """
set num_threads=1
option keepopinfo
let supplyvalue = {vdd}
let cmworst = 0
let code = 0
while code < 8
{code_bits}
  ac dec 50 1 10k
  setplot op1
  let vref = v(vcm)
  let cmnow = abs((v(outp) + v(outn))/2 - vref)
  let cmnode = abs((v(xdut.v1p) + v(xdut.v1n))/2 - vref)
  if cmnode > cmnow
    let cmnow = cmnode
  end
  let cmnode = abs((v(xdut.v2p) + v(xdut.v2n))/2 - vref)
  if cmnode > cmnow
    let cmnow = cmnode
  end
  let cmnode = abs((v(xdut.v3p) + v(xdut.v3n))/2 - vref)
  if cmnode > cmnow
    let cmnow = cmnode
  end
  let cmnode = abs((v(xdut.v4p) + v(xdut.v4n))/2 - vref)
  if cmnode > cmnow
    let cmnow = cmnode
  end
  if cmnow > cmworst
    let cmworst = cmnow
  end
  setplot ac1
  let gain = vdb(outd)
  wrdata ladder_{{$codename}}.dat gain
  destroy all
  let code = code + 1
end
let cmmv = 1000*cmworst
echo "@@ cm_err_mv = $&cmmv"
"""


def deck(title, environment, body, control):
    return "\n".join([
        f"* CENOTA model parameters: {title}",
        f".include {environment['SIGNOFF_HEADER']}",
        f".include {environment['SIGNOFF_NETLIST']}",
        body,
        ".control",
        control,
        ".endc",
        ".end",
    ]) + "\n"


def bank_lines():
    """The ladder's capacitors, common-mode capacitors and wire loads, with the output loads."""
    wanted = re.compile(r"^x(c|m|w)\d", re.IGNORECASE)
    ladder = [line for line in (ROOT / "spice" / "cenota.spice").read_text().splitlines()
              if wanted.match(line)]
    loads = [line for line in (ROOT / "benches" / "fixture.spice").read_text().splitlines()
             if line.lower().startswith("cload")]
    if len(ladder) != 30 or len(loads) != 2:
        raise measure.MeasureError(f"expected 30 bank lines and 2 output loads, found "
                                   f"{len(ladder)} and {len(loads)}")
    sources = [f"ibank{node} {negative} {positive} dc 0 ac 1n"
               for node, (positive, negative) in enumerate(
                   [("v1p", "v1n"), ("v2p", "v2n"), ("v3p", "v3n"), ("v4p", "v4n"),
                    ("outp", "outn")], 1)]
    return "\n".join(["vgnd vss 0 0"] + ladder + loads + sources)


def pin_counts():
    """OTA inputs and outputs on each node, read from the ladder's instance lines."""
    inputs = {node: 0 for node in NODES}
    outputs = {node: 0 for node in NODES}
    for line in (ROOT / "spice" / "cenota.spice").read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("xg") or fields[-1] != "cenota_ota":
            continue
        for pins, table in ((fields[3:5], inputs), (fields[5:7], outputs)):
            node = SOURCE_NODES.get(pins[0][:-1])
            if node is not None:
                table[node] += 1
    if sum(outputs.values()) != 12:
        raise measure.MeasureError(f"expected 12 OTA outputs on the nodes, found {outputs}")
    return inputs, outputs


def run(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise measure.MeasureError(f"ngspice exited {result.returncode} on {name}.sp, "
                                   f"see {name}.log")
    return log


def complex_point(path):
    rows = measure.read_columns(path, 3)
    if len(rows) != 1:
        raise measure.MeasureError(f"{path}: expected one AC point, got {len(rows)}")
    return complex(rows[0][1], rows[0][2])


def ota_parameters(folder):
    gm, a3, go, cin, cout = {}, {}, [], [], []
    for code in CODES:
        rows = measure.read_columns(folder / f"ota_dc_{code}.dat", 4)
        volts = [row[1] for row in rows]
        currents = [row[3] for row in rows]
        gm[code], a3[code] = measure.transconductance(volts, currents)
        _, capacitance = measure.admittance(ADMITTANCE_HZ,
                                            complex_point(folder / f"ota_in_{code}.dat"), 1)
        cin.append(capacitance)
        conductance, capacitance = measure.admittance(
            ADMITTANCE_HZ, complex_point(folder / f"ota_out_{code}.dat"), 1)
        go.append(conductance)
        cout.append(capacitance)
    return gm, a3, go, cin, cout


def bank_capacitances(folder):
    banks = {}
    for node in NODES:
        impedance = complex_point(folder / f"bank_{node}.dat")
        _, banks[node] = measure.admittance(ADMITTANCE_HZ, 1, impedance)
    return banks


def ladder_cutoffs(folder):
    cutoffs = {}
    for code in CODES:
        rows = measure.read_columns(folder / f"ladder_{code}.dat", 2)
        cutoffs[code] = measure.cutoff_hz([row[0] for row in rows], [row[1] for row in rows])
    return cutoffs


def write_parameters(path, corner, gm, a3, go, capacitance):
    lines = [f"// CENOTA model parameters at corner {corner}, written by benches/model.py "
             "from transistor runs; do not edit",
             "package cenota_params;",
             f'  localparam string CORNER = "{corner}";']
    lines += [f"  localparam real GM_{code} = {gm[code]:.6e};" for code in CODES]
    lines += [f"  localparam real A3_{code} = {a3[code]:.6e};" for code in CODES]
    lines.append(f"  localparam real GO = {go:.6e};")
    lines += [f"  localparam real C{node} = {capacitance[node]:.6e};" for node in NODES]
    lines.append("endpackage")
    path.write_text("\n".join(lines) + "\n")


def model_testbench(folder, parameters, code):
    """Compile and run the model's testbench; its step responses land in model_steps.dat."""
    sources = [str(parameters)] + [str(ROOT / "model" / name) for name in
                                   ("cenota_measure.sv", "cenota.sv", "cenota_tb.sv")]
    binary = folder / "cenota_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + sources,
                              cwd=folder, capture_output=True, text=True)
    if compiled.returncode != 0:
        (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
        raise measure.MeasureError("iverilog failed, see iverilog.log")
    result = subprocess.run(["vvp", "-n", str(binary), f"+code={code}",
                             "+steps=model_steps.dat", "+spectrum=model_spectrum.dat"],
                            cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "model_tb.log").write_text(log)
    if result.returncode != 0 or "cenota_tb: PASS" not in log:
        raise measure.MeasureError(f"the model testbench did not pass (exit {result.returncode}),"
                                   " see model_tb.log")
    return log


def model_cutoffs(folder):
    rows = measure.read_columns(folder / "model_steps.dat", 3)
    cutoffs = {}
    for code in CODES:
        record = [row for row in rows if row[0] == code]
        if not record:
            raise measure.MeasureError(f"model_steps.dat has no step response at code {code}")
        gains = measure.step_gain_db([row[1] for row in record], [row[2] for row in record],
                                     FREQUENCIES, 1.0)
        cutoffs[code] = measure.cutoff_hz(FREQUENCIES, gains)
    return cutoffs


def main():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                 "SIGNOFF_VDD", "SIGNOFF_CORNER") if not os.environ.get(name)]
    if missing:
        print("model.py: not set: " + ", ".join(missing), file=sys.stderr)
        return 2
    environment = os.environ
    folder = pathlib.Path(environment["SIGNOFF_DIR"]).resolve()
    vdd = float(environment["SIGNOFF_VDD"])
    figures = {}

    try:
        # TRANSISTOR RUNS
        values = dict(vdd=vdd, sweep=SWEEP_V, hz=ADMITTANCE_HZ, code_bits=CODE_BITS.strip())
        log = run(folder, "ota", deck(
            "one OTA", environment,
            "\n".join([trim.top_level(ROOT / "benches" / "model_fixture.spice"),
                       f"vsup vsupply 0 dc {vdd}", OTA_SOLVER]),
            OTA_CONTROL.format(**values)))
        measure.parse_figures(log, ["ota_runs"])
        log = run(folder, "banks", deck("capacitor banks", environment, bank_lines(),
                                        BANK_CONTROL.format(**values)))
        measure.parse_figures(log, ["bank_runs"])
        log = run(folder, "ladder", deck(
            "ladder at eight codes", environment,
            "\n".join([trim.top_level(ROOT / "spice" / "cenota.spice"),
                       trim.top_level(ROOT / "benches" / "fixture.spice"),
                       f"vsup vsupply 0 dc {vdd}"]),
            LADDER_CONTROL.format(**values)))
        figures.update(measure.parse_figures(log, ["cm_err_mv"]))

        # PARAMETERS
        gm, a3, go, cin, cout = ota_parameters(folder)
        banks = bank_capacitances(folder)
        inputs, outputs = pin_counts()
        input_c = sum(cin) / len(cin)
        output_c = sum(cout) / len(cout)
        capacitance = {node: banks[node] + inputs[node] * input_c + outputs[node] * output_c
                       for node in NODES}
        if any(not value > 0 for value in capacitance.values()) or any(
                not value > 0 for value in gm.values()):
            raise measure.MeasureError(f"non-positive parameter: Gm {gm}, C {capacitance}")
        output_g = sum(go) / len(go)
        parameters = folder / "cenota_params.sv"
        write_parameters(parameters, environment["SIGNOFF_CORNER"], gm, a3, output_g,
                         capacitance)

        # MODEL
        transistor = ladder_cutoffs(folder)
        code = measure.pick_code([transistor[c] for c in CODES], TARGET_HZ)
        log = model_testbench(folder, parameters, code)
        tone_figures = {}
        for name in ("hd3_db", "im3_40_db", "im3_100_db"):
            match = re.search(rf"^{name} = (\S+)\s*$", log, re.MULTILINE)
            if not match:
                raise measure.MeasureError(f"the model testbench printed no {name}")
            tone_figures[name] = float(match.group(1))
        model = model_cutoffs(folder)
        error, worst = measure.worst_ratio_pct(model, transistor)
    except measure.MeasureError as error_text:
        print(f"model.py: {error_text}", file=sys.stderr)
        return 1

    figures["cutoff_error_pct"] = error
    figures["worst_code"] = worst
    figures["tone_code"] = code
    figures.update(tone_figures)
    for c in CODES:
        figures[f"fc{c}_transistor_hz"] = transistor[c]
        figures[f"fc{c}_model_hz"] = model[c]
        figures[f"gm{c}_ns"] = 1e9 * gm[c]
        figures[f"a3_{c}_per_v2"] = a3[c]
    figures["go_ps"] = 1e12 * output_g
    figures["cin_ff"] = 1e15 * input_c
    figures["cout_ff"] = 1e15 * output_c
    for node in NODES:
        figures[f"c{node}_pf"] = 1e12 * capacitance[node]
        figures[f"bank{node}_pf"] = 1e12 * banks[node]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
