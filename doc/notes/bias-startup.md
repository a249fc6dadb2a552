# Bias distribution start-up

The first cut of cenota_bias used cascodes of the mirror unit size (2/10 um) and a 2/40 um upper diode in the cascode bias. The start-up transient of bias_tb.sp (tt, 27 C, vdd and en ramped from 0 V to 3.3 V in 10 us) showed the outputs overshooting to 280 nA and settling within 2% only after 37 us.

The cause is the cascode gate net pc. Its thirteen cascode gates couple it up with the supply ramp, and only the 25 nA of MN2 pulls it back down, at about 17 mV/us. While pc is high the reference cascode MPRC is off, so MN1 drags pb low and every output copy is driven hard until pc arrives.

The cascodes (MPRC and MOC0 to MOC11) became 2/2 um, which cuts the load on pc by five, and MPC2 became 2/8 um so that it keeps the current density of the cascodes. The copies still see about 0.8 V across them.

| Corner | Start-up to 2% | Output at 3.0 V | Output at 3.6 V |
|---|---|---|---|
| tt, 27 C, 3.3 V ramp | 7.9 us | 101.1 nA | 101.9 nA |
| ss, 0 C, 3.0 V ramp | 8.7 us | 100.9 nA | 101.7 nA |
| ff, 70 C, 3.6 V ramp | 6.0 us | 101.3 nA | 102.2 nA |
