* CENOTA programmable OTA: two class-AB buffers, triode array, mirrored outputs, CMFB

.include ../build/xschem/cenota_buffer.spice
.include ../build/xschem/cenota_array.spice
.include ../build/xschem/cenota_outstage.spice
.include ../build/xschem/cenota_cmfb.spice

.subckt cenota_ota vdd vss inp inn outp outn senp senn vcm ibias b0 b1 b2 en enb

* LOCAL BIAS
* ibias is the gate node of the unit NMOS; the PMOS diode mirrors it for the sources
XMNB ibias ibias vss vss sg13_hv_nmos w=1u l=10u ng=1 m=1
* the PMOS diode runs at half of ibias to save supply current, at the current density of a 2/10
* unit at 100 nA, so the 2/10 and 2/20 source copies keep their ratios
XMNP pbias ibias vss vss sg13_hv_nmos w=1u l=20u ng=1 m=1
XMPB pbias pbias vdd vdd sg13_hv_pmos w=2u l=20u ng=1 m=1

* DISABLED STATE
* the bias block stops ibias with en low; these hold both bias rails so no mirror is left to leakage
XMOIB ibias enb vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1
XMOPB pbias en vdd vdd sg13_hv_pmos w=1u l=1u ng=1 m=1

* BUFFERS
xbufp vdd vss inp bufp gpp gnp ibias pbias en enb cenota_buffer
xbufn vdd vss inn bufn gpn gnn ibias pbias en enb cenota_buffer

* ARRAY
xarray vdd vss bufp bufn b0 b1 b2 ibias pbias en enb cenota_array

* OUTPUT COPIES
xout vdd vss gpp gnp gpn gnn outp outn ibias pbias en enb cenota_outstage

* COMMON-MODE FEEDBACK
xcmfb vdd vss senp senn vcm bufp bufn ibias pbias en enb cenota_cmfb

.ends cenota_ota
