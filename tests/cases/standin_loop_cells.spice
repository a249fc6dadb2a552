* Behavioural stand-in for the common-mode loop test. It is no part of CENOTA: each output sinks
* 20 nS times the sensed common-mode error, and each sense input carries 1 pF, as much as the
* node it senses, so that a voltage injection alone cannot measure the loop.
.subckt cenota_ota vdd vss inp inn outp outn senp senn vcm ibias b0 b1 b2 en enb
bcmp outp vss i = 20n*((v(senp)+v(senn))/2-v(vcm))
bcmn outn vss i = 20n*((v(senp)+v(senn))/2-v(vcm))
csp senp vss 1p
csn senn vss 1p
rop outp vss 1t
ron outn vss 1t
rib ibias vss 7meg
.ends
