* Behavioural stand-in for the bias block in the common-mode loop test. It is no part of CENOTA:
* each output sources 100 nA into 7 Mohm, and en_out and enb sit at vdd and vss as they do with en high.
.subckt cenota_bias vdd vss iref en code0 code1 code2 en_out enb b0 b1 b2 ibias0 ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ibias7 ibias8 ibias9 ibias10 ibias11
venb enb vss 0
venout en_out vdd 0
i0 vdd ibias0 dc 100n
r0 ibias0 vss 7meg
i1 vdd ibias1 dc 100n
r1 ibias1 vss 7meg
i2 vdd ibias2 dc 100n
r2 ibias2 vss 7meg
i3 vdd ibias3 dc 100n
r3 ibias3 vss 7meg
i4 vdd ibias4 dc 100n
r4 ibias4 vss 7meg
i5 vdd ibias5 dc 100n
r5 ibias5 vss 7meg
i6 vdd ibias6 dc 100n
r6 ibias6 vss 7meg
i7 vdd ibias7 dc 100n
r7 ibias7 vss 7meg
i8 vdd ibias8 dc 100n
r8 ibias8 vss 7meg
i9 vdd ibias9 dc 100n
r9 ibias9 vss 7meg
i10 vdd ibias10 dc 100n
r10 ibias10 vss 7meg
i11 vdd ibias11 dc 100n
r11 ibias11 vss 7meg
eb0 b0 vss code0 vss 1
eb1 b1 vss code1 vss 1
eb2 b2 vss code2 vss 1
.ends
* a resistor in place of each kit PMOS of the fixture's reference copy, because the test loads
* no MOS models
.subckt sg13_hv_pmos d g s b w=1u l=1u ng=1 m=1
rds d s 1meg
.ends
