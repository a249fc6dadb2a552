import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from table import write, mos, cpara

ports = [("vdd", "io"), ("vss", "io"), ("iref", "in"), ("en", "in"), ("enb", "out")] + [(f"ibias{k}", "out") for k in range(12)]
d = []
N, P = "nmos", "pmos"

# enable
d.append(mos("MIP", P, "enb", "en", "vdd", "vdd", "1u", "1u"))
d.append(mos("MIN", N, "enb", "en", "vss", "vss", "1u", "1u"))
d.append(mos("MOFF", N, "iref", "enb", "vss", "vss", "2u", "1u", "takes iref to vss, 2 mV at 1 uA"))
d.append(mos("MUB", P, "pb", "en", "vdd", "vdd", "1u", "1u"))
d.append(mos("MUC", P, "pc", "en", "vdd", "vdd", "1u", "1u"))

# reference diode, ten units at 1 uA
for k in range(10):
    d.append(mos(f"MR{k}", N, "iref", "iref", "vss", "vss", "1u", "10u", "ten units of the OTA nbias device" if k == 0 else ""))

# PMOS reference and cascode bias
d.append(mos("MN1", N, "pb", "iref", "vss", "vss", "1u", "10u", "one unit, 100 nA"))
d.append(mos("MPR", P, "pr", "pb", "vdd", "vdd", "2u", "10u", "OTA pbias unit"))
d.append(mos("MPRC", P, "pb", "pc", "pr", "vdd", "2u", "2u", "short cascodes keep pc light for start-up"))
d.append(mos("MN2", N, "pc", "iref", "vss", "vss", "1u", "40u", "25 nA for the cascode bias"))
d.append(mos("MPC1", P, "pcu", "pcu", "vdd", "vdd", "2u", "40u", "quarter density, same VSG as MPR"))
d.append(mos("MPC2", P, "pc", "pc", "pcu", "vdd", "2u", "8u", "same density and body bias as the cascodes"))

# outputs
for k in range(12):
    d.append(mos(f"MO{k}", P, f"po{k}", "pb", "vdd", "vdd", "2u", "10u", "copy of MPR" if k == 0 else ""))
    d.append(mos(f"MOC{k}", P, f"ibias{k}", "pc", f"po{k}", "vdd", "2u", "2u", "cascode, holds 2% over supply" if k == 0 else ""))

# wire loads
d.append(cpara("CWPB", "pb", "vdd", "20f", "runs past all twelve outputs"))
d.append(cpara("CWPC", "pc", "vdd", "20f"))
d.append(cpara("CWREF", "iref", "vss", "10f"))

write(sys.argv[1], ports, d, cols=8)

with open(sys.argv[1], "a") as handle:
    handle.write("T {typed out by xschem/generators/bias.py, edit the script and run it again} 0 -260 0 0 0.3 0.3 {}\n")
