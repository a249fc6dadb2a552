* CENOTA DR-2: supply up, every integrator node starting at vdd

.include models_tt.spice
.include ../fixture.spice
vsup vsupply 0 dc {vdd}
.ic v(xdut.v1p)={vdd} v(xdut.v1n)={vdd} v(xdut.v2p)={vdd} v(xdut.v2n)={vdd} v(xdut.v3p)={vdd}
.ic v(xdut.v3n)={vdd} v(xdut.v4p)={vdd} v(xdut.v4n)={vdd} v(outp)={vdd} v(outn)={vdd}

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
