* CENOTA fifth-order Butterworth leapfrog OTA-C low-pass filter

.include cenota_ota.spice
.include ../build/xschem/cenota_bias.spice

.subckt cenota vdd vss inp inn outp outn vcm iref en code0 code1 code2

* BIAS
xbias vdd vss iref en code0 code1 code2 en_ota enb b0 b1 b2 ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 cenota_bias

* LADDER
* Every OTA sources Gm*(inp - inn) into outp. A negative ladder branch swaps its inputs.
* Its CMFB senses the node that it drives.
xgin1 vdd vss inp inn v1p v1n v1p v1n vcm ib0 b0 b1 b2 en_ota enb cenota_ota
xgin2 vdd vss inp inn v1p v1n v1p v1n vcm ib1 b0 b1 b2 en_ota enb cenota_ota
xgs   vdd vss v1n v1p v1p v1n v1p v1n vcm ib2 b0 b1 b2 en_ota enb cenota_ota
xg21  vdd vss v2n v2p v1p v1n v1p v1n vcm ib3 b0 b1 b2 en_ota enb cenota_ota
xg12  vdd vss v1p v1n v2p v2n v2p v2n vcm ib4 b0 b1 b2 en_ota enb cenota_ota
xg32  vdd vss v3n v3p v2p v2n v2p v2n vcm ib5 b0 b1 b2 en_ota enb cenota_ota
xg23  vdd vss v2p v2n v3p v3n v3p v3n vcm ib6 b0 b1 b2 en_ota enb cenota_ota
xg43  vdd vss v4n v4p v3p v3n v3p v3n vcm ib7 b0 b1 b2 en_ota enb cenota_ota
xg34  vdd vss v3p v3n v4p v4n v4p v4n vcm ib8 b0 b1 b2 en_ota enb cenota_ota
xg54  vdd vss outn outp v4p v4n v4p v4n vcm ib9 b0 b1 b2 en_ota enb cenota_ota
xg45  vdd vss v4p v4n outp outn outp outn vcm ib10 b0 b1 b2 en_ota enb cenota_ota
xgl   vdd vss outn outp outp outn outp outn vcm ib11 b0 b1 b2 en_ota enb cenota_ota

* INTEGRATING CAPACITORS
* Ci = gi*Gm/(2*pi*fc) with a 10.62 pF unit: the OTA gives 16.7 nS at 1.0 times nominal, because
* the buffer gain is 0.80, and 250 Hz falls between codes 3 and 4. g = 0.618 1.618 2.000 1.618 0.618.
* Each floating bank is two halves with opposite plates on each side, less the 0.5 pF differential
* of the common-mode caps (and at node 5 the 0.25 pF differential of the 0.5 pF output loads).
xc1a v1p v1n cap_cmim w=44.90u l=44.90u m=1
xc1b v1n v1p cap_cmim w=44.90u l=44.90u m=1
xc2a v2p v2n cap_cmim w=74.51u l=74.51u m=1
xc2b v2n v2p cap_cmim w=74.51u l=74.51u m=1
xc3a v3p v3n cap_cmim w=83.09u l=83.09u m=1
xc3b v3n v3p cap_cmim w=83.09u l=83.09u m=1
xc4a v4p v4n cap_cmim w=74.51u l=74.51u m=1
xc4b v4n v4p cap_cmim w=74.51u l=74.51u m=1
xc5a outp outn cap_cmim w=43.96u l=43.96u m=1
xc5b outn outp cap_cmim w=43.96u l=43.96u m=1

* COMMON-MODE CAPACITORS
* 1 pF to vss per side loads every common-mode loop
xm1p v1p vss cap_cmim w=25.77u l=25.77u m=1
xm1n v1n vss cap_cmim w=25.77u l=25.77u m=1
xm2p v2p vss cap_cmim w=25.77u l=25.77u m=1
xm2n v2n vss cap_cmim w=25.77u l=25.77u m=1
xm3p v3p vss cap_cmim w=25.77u l=25.77u m=1
xm3n v3n vss cap_cmim w=25.77u l=25.77u m=1
xm4p v4p vss cap_cmim w=25.77u l=25.77u m=1
xm4n v4n vss cap_cmim w=25.77u l=25.77u m=1
xm5p outp vss cap_cmim w=25.77u l=25.77u m=1
xm5n outn vss cap_cmim w=25.77u l=25.77u m=1

* WIRE LOADS
* about 50 fF per side on each node net, which runs past several OTAs and its banks
xw1p v1p vss cparasitic c=50f
xw1n v1n vss cparasitic c=50f
xw2p v2p vss cparasitic c=50f
xw2n v2n vss cparasitic c=50f
xw3p v3p vss cparasitic c=50f
xw3n v3n vss cparasitic c=50f
xw4p v4p vss cparasitic c=50f
xw4n v4n vss cparasitic c=50f
xw5p outp vss cparasitic c=50f
xw5n outn vss cparasitic c=50f

.ends cenota
