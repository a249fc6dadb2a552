* Behavioural stand-in for the common-mode loop test. It is no part of CENOTA: the stand-in of
* standin_loop_cells.spice with a pole at 1.6 kHz in its correction, which costs node 1, the
* faster loop, more phase than node 5.
.subckt cenota_ota vdd vss inp inn outp outn senp senn vcm ibias b0 b1 b2 en enb
be error vss v = (v(senp)+v(senn))/2-v(vcm)
rk error slow 100meg
ck slow vss 1p
bcmp outp vss i = 20n*v(slow)
bcmn outn vss i = 20n*v(slow)
csp senp vss 1p
csn senn vss 1p
rop outp vss 1t
ron outn vss 1t
rib ibias vss 7meg
.ends
