* CENOTA DR-2: operating point started with every integrator node at 0 V

.include models_tt.spice
.include ../fixture.spice
vsup vsupply 0 dc {vdd}
.options reltol=1e-4 method=gear rshunt=1e12 klu
.nodeset v(xdut.v1p)=0 v(xdut.v1n)=0 v(xdut.v2p)=0 v(xdut.v2n)=0 v(xdut.v3p)=0
.nodeset v(xdut.v3n)=0 v(xdut.v4p)=0 v(xdut.v4n)=0 v(outp)=0 v(outn)=0

.control
set num_threads=1
op
let vref = v(vcm)
let c1 = 1000*((v(xdut.v1p) + v(xdut.v1n))/2 - vref)
let c2 = 1000*((v(xdut.v2p) + v(xdut.v2n))/2 - vref)
let c3 = 1000*((v(xdut.v3p) + v(xdut.v3n))/2 - vref)
let c4 = 1000*((v(xdut.v4p) + v(xdut.v4n))/2 - vref)
let c5 = 1000*((v(outp) + v(outn))/2 - vref)
echo "cm_error_mv = $&c1 $&c2 $&c3 $&c4 $&c5"
.endc
.end
