import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from table import write, mos, cpara

ports = [("vdd", "io"), ("vss", "io"), ("senp", "in"), ("senn", "in"), ("vcm", "in"),
         ("cp", "out"), ("cn", "out"), ("nbias", "in"), ("pbias", "in"), ("en", "in"), ("enb", "in")]
d = []
N, P = "nmos", "pmos"

# differential-difference pair
d.append(mos("MTA", N, "ta", "nbias", "vss", "vss", "1u", "40u", "1/4 of nbias, 25 nA tail"))
d.append(mos("MTB", N, "tb", "nbias", "vss", "vss", "1u", "40u"))
d.append(mos("MA1", N, "x", "senp", "ta", "vss", "2u", "80u", "long pair, linear to +-100 mV of common-mode error"))
d.append(mos("MA2", N, "y", "vcm", "ta", "vss", "2u", "80u"))
d.append(mos("MB1", N, "x", "senn", "tb", "vss", "2u", "80u"))
d.append(mos("MB2", N, "y", "vcm", "tb", "vss", "2u", "80u"))

# source side, x copied four times into cp and cn
d.append(mos("MPX", P, "x", "x", "vdd", "vdd", "0.5u", "20u", "small gate area keeps the x pole near 70 kHz"))
d.append(mos("MPXP", P, "cp", "x", "vdd", "vdd", "2u", "20u", "x4 copy in four fingers, strong inversion for low gm", ng=4))
d.append(mos("MPXN", P, "cn", "x", "vdd", "vdd", "2u", "20u", ng=4))

# sink side, y folded to z and copied four times
d.append(mos("MPY", P, "y", "y", "vdd", "vdd", "0.5u", "20u"))
d.append(mos("MPYZ", P, "z", "y", "vdd", "vdd", "0.5u", "20u"))
d.append(mos("MNZ", N, "z", "z", "vss", "vss", "0.5u", "40u", "NMOS needs twice the length for the same low gm"))
d.append(mos("MNZP", N, "cp", "z", "vss", "vss", "2u", "40u", "x4 copy in four fingers, strong inversion for low gm", ng=4))
d.append(mos("MNZN", N, "cn", "z", "vss", "vss", "2u", "40u", ng=4))

# low recovery reference, lm sits near vcm - 0.3 V
d.append(mos("MLS", N, "ls", "nbias", "vss", "vss", "1u", "80u", "12.5 nA"))
d.append(mos("MLF", N, "vdd", "vcm", "ls", "vss", "0.5u", "100u", "narrow follower, VGS exceeds MLR by 0.3 V"))
d.append(mos("MLR", N, "lm", "lm", "ls", "vss", "4u", "2u", "wide, weak inversion"))
d.append(mos("MLC", N, "vl", "vl", "lm", "vss", "4u", "2u", "replica of the clamps"))
d.append(mos("MLB", P, "vl", "pbias", "vdd", "vdd", "2u", "160u", "1/16 of pbias, sets the onset current"))

# low recovery clamps
d.append(mos("MLCP", N, "ldp", "vl", "senp", "vss", "4u", "2u"))
d.append(mos("MLCN", N, "ldn", "vl", "senn", "vss", "4u", "2u"))
d.append(mos("MLLP1", P, "ldp", "pbias", "vdd", "vdd", "2u", "10u", "two units limit the clamp to 200 nA"))
d.append(mos("MLLP2", P, "ldp", "pbias", "vdd", "vdd", "2u", "10u"))
d.append(mos("MLLN1", P, "ldn", "pbias", "vdd", "vdd", "2u", "10u"))
d.append(mos("MLLN2", P, "ldn", "pbias", "vdd", "vdd", "2u", "10u"))

# high recovery reference, hm sits near vcm + 0.3 V
d.append(mos("MHS", P, "hs", "pbias", "vdd", "vdd", "2u", "80u", "12.5 nA"))
d.append(mos("MHF", P, "vss", "vcm", "hs", "vdd", "2u", "160u", "narrow follower, VSG exceeds MHR by 0.3 V"))
d.append(mos("MHR", P, "hm", "hm", "hs", "vdd", "8u", "2u", "wide, weak inversion"))
d.append(mos("MHC", P, "vh", "vh", "hm", "vdd", "8u", "2u", "replica of the clamps"))
d.append(mos("MHB", N, "vh", "nbias", "vss", "vss", "1u", "160u", "1/16 of nbias, sets the onset current"))

# high recovery clamps
d.append(mos("MHCP", P, "hdp", "vh", "senp", "vdd", "8u", "2u"))
d.append(mos("MHCN", P, "hdn", "vh", "senn", "vdd", "8u", "2u"))
d.append(mos("MHLP1", N, "hdp", "nbias", "vss", "vss", "1u", "10u", "two units limit the clamp to 200 nA"))
d.append(mos("MHLP2", N, "hdp", "nbias", "vss", "vss", "1u", "10u"))
d.append(mos("MHLN1", N, "hdn", "nbias", "vss", "vss", "1u", "10u"))
d.append(mos("MHLN2", N, "hdn", "nbias", "vss", "vss", "1u", "10u"))

# disabled state, every diode-held gate at its off rail
d.append(mos("MOX", P, "x", "en", "vdd", "vdd", "1u", "1u", "source copies off with en low"))
d.append(mos("MOY", P, "y", "en", "vdd", "vdd", "1u", "1u"))
d.append(mos("MOZ", N, "z", "enb", "vss", "vss", "1u", "1u", "sink copies off with en low"))
d.append(mos("MOVL", N, "vl", "enb", "vss", "vss", "1u", "1u", "low clamps off"))
d.append(mos("MOVH", P, "vh", "en", "vdd", "vdd", "1u", "1u", "high clamps off"))

write(sys.argv[1], ports, d)

with open(sys.argv[1], "a") as handle:
    handle.write("T {typed out by xschem/generators/cmfb.py, edit the script and run it again} 0 -260 0 0 0.3 0.3 {}\n")
