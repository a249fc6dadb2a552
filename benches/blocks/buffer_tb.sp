cenota_buffer block testbench
.include ../../build/xschem/cenota_buffer.spice

.param swing=0.2

* SUPPLY AND LOCAL BIAS
Vdd vdd 0 {vdd}
Vdut vddb 0 {vdd}
Iib 0 nbias 100n
XMNB nbias nbias 0 0 sg13_hv_nmos w=1u l=10u ng=1 m=1
XMNP pbias nbias 0 0 sg13_hv_nmos w=1u l=10u ng=1 m=1
XMPB pbias pbias vdd vdd sg13_hv_pmos w=2u l=10u ng=1 m=1

* BUFFER UNDER TEST AND THE FAR END OF THE ARRAY
Vin in 0 dc {vdd/2} ac 1 sin({vdd/2} {swing} 50)
Vfar far 0 dc {vdd/2} sin({vdd/2} {-swing} 50)
Xbuf vddb 0 in out gp gn nbias pbias vddb 0 cenota_buffer
Xfar vdd 0 far outfar gpfar gnfar nbias pbias vdd 0 cenota_buffer
Rarr out outfar 331k noisy=0
Iout 0 out dc 0 ac 0

* LOADS ON THE BUFFER NODES
Ccmfb out 0 0.3p
Ccmfbfar outfar 0 0.3p
XMCP copyp gp vdd vdd sg13_hv_pmos w=4u l=10u ng=1 m=1
XMCN copyn gn 0 0 sg13_hv_nmos w=4u l=10u ng=1 m=1
XMCPFAR copypfar gpfar vdd vdd sg13_hv_pmos w=4u l=10u ng=1 m=1
XMCNFAR copynfar gnfar 0 0 sg13_hv_nmos w=4u l=10u ng=1 m=1
Vcopyp copyp 0 {vdd/2}
Vcopyn copyn 0 {vdd/2}
Vcopypfar copypfar 0 {vdd/2}
Vcopynfar copynfar 0 {vdd/2}

* NOISELESS COPIES FOR THE NOISE OUTPUT
* Gains are set from the operating point to one finger of M5 and M6.
Gsp 0 sense vdd gp 1
Gsn sense 0 gn 0 1
Gfp sense 0 vdd gpfar 1
Gfn 0 sense gnfar 0 1
Rsense sense 0 1 noisy=0

* The header brings the ladder's 1 Tohm node shunts and KLU. A shunt of 1e30 ohm turns the
* shunts off, because they would swamp the leakage-level currents here, and KLU gives way to
* the sparse solver, because KLU breaks .noise.
.options reltol=1e-4 method=gear sparse rshunt=1e30

.control
set num_threads=1

* STANDBY
op
let value = 1e9 * (@n.xbuf.xm5.nsg13_hv_pmos[ids] + @n.xbuf.xm6.nsg13_hv_nmos[ids]) / 2
set isb_na = $&value
let value = 1e9 * @n.xbuf.xm1.nsg13_hv_nmos[ids]
set ib_na = $&value
let value = -1e9 * i(Vdut)
set ibuf_na = $&value
let value = 1e9 * (@n.xbuf.xm5.nsg13_hv_pmos[ids] - @n.xbuf.xm6.nsg13_hv_nmos[ids])
set offset_na = $&value

* SATURATION MARGIN
* Stacks are checked at their drain-end device, the others in a stack run in triode by design.
let margin = 10
foreach device xm1 xm6 xmfn xmk1 xmk2 xmb xmsp xmd6 xmdn
  let value = abs(@n.xbuf.{$device}.nsg13_hv_nmos[vds]) - abs(@n.xbuf.{$device}.nsg13_hv_nmos[vdss])
  if value < margin
    let margin = value
  end
end
foreach device xm5 xmfp xmt1 xmt2 xmt3 xmsn xmd5 xmdp
  let value = abs(@n.xbuf.{$device}.nsg13_hv_pmos[vds]) - abs(@n.xbuf.{$device}.nsg13_hv_pmos[vdss])
  if value < margin
    let margin = value
  end
end
let value = 1e3 * margin
set headroom_mv = $&value

* NOISE OF BOTH BUFFERS, 0.5 TO 250 HZ
let gain = @n.xbuf.xm5.nsg13_hv_pmos[gm] / 100
alter Gsp gain = $&gain
let gain = @n.xbuf.xm6.nsg13_hv_nmos[gm] / 100
alter Gsn gain = $&gain
let gain = @n.xfar.xm5.nsg13_hv_pmos[gm] / 100
alter Gfp gain = $&gain
let gain = @n.xfar.xm6.nsg13_hv_nmos[gm] / 100
alter Gfn gain = $&gain
noise v(sense) Vin dec 20 0.5 250
let value = 1e6 * inoise_total
set noise_uv = $&value

* TRANSFER, CODE 7 AND CODE 0
ac dec 40 1 100meg
meas ac gain find vdb(out) at=10
meas ac top max vdb(out)
meas ac corner when vdb(out)=gain-3
let value = top - gain
set peaking_code7_db = $&value
set gain_db = $&gain
let value = corner / 1e3
set bw_khz = $&value
alter Rarr 731k
ac dec 40 1 100meg
meas ac gain find vdb(out) at=10
meas ac top max vdb(out)
let value = top - gain
set peaking_code0_db = $&value
let value = max($peaking_code7_db, $peaking_code0_db)
set peaking_db = $&value
alter Rarr 331k

* OUTPUT RESISTANCE
alter Vin acmag=0
alter Iout acmag=1
ac dec 10 10 10k
meas ac zhundred find vm(out) at=100
meas ac zkilo find vm(out) at=1k
let value = zhundred / 1e3
set rout_kohm = $&value
let value = zkilo / 1e3
set rout_1k_kohm = $&value
alter Vin acmag=1
alter Iout acmag=0

* THIRD HARMONIC, CODE 7, 200 MV PER SIDE
tran 20u 60m 20m
linearize v(out) v(outfar)
let diff = v(out) - v(outfar)
let phase = 2 * pi * 50 * time
let first = sqrt(mean(diff * sin(phase))^2 + mean(diff * cos(phase))^2)
let third = sqrt(mean(diff * sin(3 * phase))^2 + mean(diff * cos(3 * phase))^2)
let value = 20 * log10(first / third)
set hd3_db = $&value

* INPUT BELOW RANGE
alter Vin dc=0
op
let value = @n.xbuf.xm6.nsg13_hv_nmos[ids] / (1e-9 * $isb_na)
set low_input_i6_ratio = $&value
let value = @Vdd[dc] / 2
alter Vin dc = $&value

* BIAS OFF
alter Iib dc=0
op
let value = -1e9 * i(Vdut)
set ioff_na = $&value
alter Iib dc=100n

* SUPPLY ENDS
alterparam vdd=3.0
reset
op
let value = 1e9 * (@n.xbuf.xm5.nsg13_hv_pmos[ids] + @n.xbuf.xm6.nsg13_hv_nmos[ids]) / 2
set isb_3v0_na = $&value
alterparam vdd=3.6
reset
op
let value = 1e9 * (@n.xbuf.xm5.nsg13_hv_pmos[ids] + @n.xbuf.xm6.nsg13_hv_nmos[ids]) / 2
set isb_3v6_na = $&value

echo "isb_na = $isb_na"
echo "ib_na = $ib_na"
echo "ibuf_na = $ibuf_na"
echo "offset_na = $offset_na"
echo "headroom_mv = $headroom_mv"
echo "gain_db = $gain_db"
echo "bw_khz = $bw_khz"
echo "peaking_db = $peaking_db"
echo "peaking_code7_db = $peaking_code7_db"
echo "peaking_code0_db = $peaking_code0_db"
echo "rout_kohm = $rout_kohm"
echo "rout_1k_kohm = $rout_1k_kohm"
echo "hd3_db = $hd3_db"
echo "noise_uv = $noise_uv"
echo "low_input_i6_ratio = $low_input_i6_ratio"
echo "ioff_na = $ioff_na"
echo "isb_3v0_na = $isb_3v0_na"
echo "isb_3v6_na = $isb_3v6_na"
.endc
.end
