cenota_outstage block testbench
.include ../../build/xschem/cenota_buffer.spice
.include ../../build/xschem/cenota_outstage.spice

* SUPPLY AND LOCAL BIAS
Vdd vdd 0 {vdd}
Iib 0 nbias 100n
XMNB nbias nbias 0 0 sg13_hv_nmos w=1u l=10u ng=1 m=1
XMNP pbias nbias 0 0 sg13_hv_nmos w=1u l=10u ng=1 m=1
XMPB pbias pbias vdd vdd sg13_hv_pmos w=2u l=10u ng=1 m=1

* BUFFERS AND ARRAY
Vinp inp 0 dc {vdd/2} ac 0.5
Vinn inn 0 dc {vdd/2} ac -0.5
Xbufp vdd 0 inp bufp gpp gnp nbias pbias vdd 0 cenota_buffer
Xbufn vdd 0 inn bufn gpn gnn nbias pbias vdd 0 cenota_buffer
Rarr bufp bufn 490k noisy=0
Ccmfbp bufp 0 0.3p
Ccmfbn bufn 0 0.3p

* OUTPUT STAGE WITH ITS OUTPUTS HELD AT VCM
Xout vdd 0 gpp gnp gpn gnn outp outn nbias pbias vdd 0 cenota_outstage
Voutp outp 0 dc {vdd/2} ac 0
Voutn outn 0 dc {vdd/2} ac 0
Hsensep sensep 0 Voutp 1
Hsensed sensed sensep Voutn -1

* The header brings the ladder's 1 Tohm node shunts and KLU. A shunt of 1e30 ohm turns the
* shunts off, because they would swamp the leakage-level currents here, and KLU gives way to
* the sparse solver, because KLU breaks .noise.
.options reltol=1e-4 method=gear sparse rshunt=1e30

.control
set num_threads=1

* STANDBY
op
let value = 1e9 * (@n.xout.xmcpp.nsg13_hv_pmos[ids] + @n.xout.xmcnp.nsg13_hv_nmos[ids] + @n.xout.xmcpn.nsg13_hv_pmos[ids] + @n.xout.xmcnn.nsg13_hv_nmos[ids]) / 4
set iq_na = $&value
let value = -1e9 * i(Voutp)
set imbalance_p_na = $&value
let value = -1e9 * i(Voutn)
set imbalance_n_na = $&value
let value = -1e9 * i(Vdd)
set isupply_na = $&value
let value = v(outp)
set middle = $&value

* TRANSCONDUCTANCE
ac lin 1 10 10
let value = 1e9 * real(i(Voutp) - i(Voutn)) / 2
set gm_ns = $&value

* OUTPUT RESISTANCE
alter Vinp acmag=0
alter Vinn acmag=0
alter Voutp acmag=1
ac lin 1 1 1
let value = -1e-9 / real(i(Voutp))
set rout_p_gohm = $&value
alter Voutp acmag=0
alter Voutn acmag=1
ac lin 1 1 1
let value = -1e-9 / real(i(Voutn))
set rout_n_gohm = $&value
alter Voutn acmag=0

* OUTPUT NOISE CURRENT
noise v(sensep) Vinp dec 10 1 100
setplot previous
let value = 1e15 * onoise_spectrum[0]
set inoise_1hz_fa = $&value
let value = 1e15 * onoise_spectrum[20]
set inoise_100hz_fa = $&value

* NOISE AT THE INPUT, 0.5 TO 250 HZ
* The differential output current over the differential input, without the array and the CMFB.
noise v(sensed) Vinp dec 20 0.5 250
let value = 1e6 * inoise_total
set noise_uv = $&value

* SATURATION MARGIN AT THE ENDS OF THE OUTPUT SWING
set margin = 10
foreach level -0.25 0.25
  let value = $middle + $level
  alter Voutp dc = $&value
  alter Voutn dc = $&value
  op
  foreach device xmcnp xmknp xmcnn xmknn
    let value = abs(@n.xout.{$device}.nsg13_hv_nmos[vds]) - abs(@n.xout.{$device}.nsg13_hv_nmos[vdss])
    if value < $margin
      set margin = $&value
    end
  end
  foreach device xmcpp xmkpp xmcpn xmkpn
    let value = abs(@n.xout.{$device}.nsg13_hv_pmos[vds]) - abs(@n.xout.{$device}.nsg13_hv_pmos[vdss])
    if value < $margin
      set margin = $&value
    end
  end
end
let value = 1e3 * $margin
set headroom_mv = $&value

* SUPPLY ENDS
alterparam vdd=3.0
reset
op
let value = -1e9 * i(Voutp)
set imbalance_3v0_na = $&value
alterparam vdd=3.6
reset
op
let value = -1e9 * i(Voutp)
set imbalance_3v6_na = $&value

echo "gm_ns = $gm_ns"
echo "iq_na = $iq_na"
echo "imbalance_p_na = $imbalance_p_na"
echo "imbalance_n_na = $imbalance_n_na"
echo "imbalance_3v0_na = $imbalance_3v0_na"
echo "imbalance_3v6_na = $imbalance_3v6_na"
echo "rout_p_gohm = $rout_p_gohm"
echo "rout_n_gohm = $rout_n_gohm"
echo "inoise_1hz_fa = $inoise_1hz_fa"
echo "inoise_100hz_fa = $inoise_100hz_fa"
echo "noise_uv = $noise_uv"
echo "headroom_mv = $headroom_mv"
echo "isupply_na = $isupply_na"
.endc
.end
