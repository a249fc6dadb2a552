* CENOTA programmable OTA: two class-AB buffers, triode array, mirrored outputs, CMFB

.include ../build/xschem/cenota_buffer.spice
.include ../build/xschem/cenota_array.spice
.include ../build/xschem/cenota_outstage.spice
.include ../build/xschem/cenota_cmfb.spice

.subckt cenota_ota vdd vss inp inn outp outn senp senn vcm ibias b0 b1 b2

* LOCAL BIAS
* ibias is the gate node of the unit NMOS; the unit PMOS diode mirrors it for the sources
XMNB ibias ibias vss vss sg13_hv_nmos w=1u l=10u ng=1 m=1
XMNP pbias ibias vss vss sg13_hv_nmos w=1u l=10u ng=1 m=1
XMPB pbias pbias vdd vdd sg13_hv_pmos w=2u l=10u ng=1 m=1

* BUFFERS
xbufp vdd vss inp bufp gpp gnp ibias pbias cenota_buffer
xbufn vdd vss inn bufn gpn gnn ibias pbias cenota_buffer

* ARRAY
xarray vdd vss bufp bufn b0 b1 b2 ibias pbias cenota_array

* OUTPUT COPIES
xout vdd vss gpp gnp gpn gnn outp outn ibias pbias cenota_outstage

* COMMON-MODE FEEDBACK
xcmfb vdd vss senp senn vcm bufp bufn ibias pbias cenota_cmfb

.ends cenota_ota
