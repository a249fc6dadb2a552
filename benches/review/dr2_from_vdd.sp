* CENOTA DR-2: supply up, every integrator node starting at vdd

.include models_tt.spice
.include ../fixture.spice
vsup vsupply 0 dc {vdd}
.options reltol=1e-4 method=gear rshunt=1e12 klu
.ic v(xdut.v1p)=3.3 v(xdut.v1n)=3.3 v(xdut.v2p)=3.3 v(xdut.v2n)=3.3 v(xdut.v3p)=3.3
.ic v(xdut.v3n)=3.3 v(xdut.v4p)=3.3 v(xdut.v4n)=3.3 v(outp)=3.3 v(outn)=3.3

.control
set num_threads=1
tran 5u 10m uic
let vref = v(vcm)
let worst = abs((v(xdut.v1p) + v(xdut.v1n))/2 - vref)
foreach node v2 v3 v4
  let e = abs((v(xdut.{$node}p) + v(xdut.{$node}n))/2 - vref)
  let worst = (e > worst)*e + (e <= worst)*worst
end
let e = abs((v(outp) + v(outn))/2 - vref)
let worst = (e > worst)*e + (e <= worst)*worst
meas tran settle when worst=0.02 fall=last
let n = length(worst) - 1
let endmv = 1000*worst[n]
echo "worst_cm_at_10ms_mv = $&endmv"
.endc
.end
