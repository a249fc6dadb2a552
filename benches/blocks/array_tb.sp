CENOTA triode array, code sweep, supply, linearity, temperature and noise

.include ../../build/xschem/cenota_array.spice
* The header brings the ladder's 1 Tohm node shunts and KLU. KLU gives way to the sparse solver,
* because KLU breaks .noise. The shunts stay, because without them some operating points at ss
* fall back to a transient start.
.options reltol=1e-5 abstol=1e-14 vntol=1e-8 gminsteps=100 sparse

* SUPPLY AND LOCAL BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd nbias 100n
XMNB nbias nbias vss vss sg13_hv_nmos w=1u l=10u ng=1 m=1
XMNP pbias nbias vss vss sg13_hv_nmos w=1u l=10u ng=1 m=1
XMPB pbias pbias vdd vdd sg13_hv_pmos w=2u l=10u ng=1 m=1

* CODE BITS
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0

* ARRAY ENDS
Vra ra 0 dc 0.905 ac 1
Vrb rb 0 0.895
Xarray vdd vss ra rb b0 b1 b2 nbias pbias vdd vss cenota_array

* Differential array current as a voltage, 1 V per A, so that .noise can read it.
Bsense isense 0 V = 0.5*(i(Vrb) - i(Vra))

.control
set num_threads=1

* RESULT VECTORS
* Made before the first analysis so that they live in the const plot.
let r = vector(8)
let imid = vector(8)
let imid_lo = vector(8)
let imid_hi = vector(8)
let hd3 = vector(8)
let vov = vector(2)
let vsd = vector(8)
let rtemp = vector(3)
let rcm = vector(2)
let rsup = vector(2)
let supply = @Vdd[dc]
let vdd_now = supply
let corner_temp = $temp
let vcm = 0.9
let vd = 0.01
let bad = 0
let k = 0
let j = 0
let s = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let celsius = 27
let n = 16
let samples = vector(16)
let theta = 2*pi*vector(16)/16
let ends = 0
let tsweep = vector(3)
let tsweep[0] = 0
let tsweep[1] = 27
let tsweep[2] = 70

* CODE SWEEP AT THE CORNER SUPPLY
let k = 0
while k < 8
  let bit0 = (k - 2*floor(k/2))*vdd_now
  let bit1 = (floor(k/2) - 2*floor(k/4))*vdd_now
  let bit2 = floor(k/4)*vdd_now
  alter Vb0 dc = $&bit0
  alter Vb1 dc = $&bit1
  alter Vb2 dc = $&bit2
  let ends = vcm + vd/2
  alter Vra dc = $&ends
  let ends = vcm - vd/2
  alter Vrb dc = $&ends
  destroy all
  op
  let ia = -i(Vra)
  let ib = i(Vrb)
  let r[k] = vd/((ia + ib)/2)
  let imid[k] = ib - ia
  let vsd[k] = v(vdd) - v(xarray.vg)
  if v(xarray.vg) - v(xarray.mid) < 0.8 or v(xarray.vg) - v(xarray.mid) > 2.5 or v(nbias) < 0.4
    let bad = bad + 1
  end
  if k = 3
    let vov[0] = 2*@n.xarray.xmr.nsg13_hv_nmos[ids]/@n.xarray.xmr.nsg13_hv_nmos[gm]
  end
  if k = 4
    let vov[1] = 2*@n.xarray.xmr.nsg13_hv_nmos[ids]/@n.xarray.xmr.nsg13_hv_nmos[gm]
  end

  * 16 points over one period of a 200 mV cosine
  let j = 0
  while j < n
    let ends = vcm + 0.1*cos(theta[j])
    alter Vra dc = $&ends
    let ends = vcm - 0.1*cos(theta[j])
    alter Vrb dc = $&ends
    destroy all
    op
    let samples[j] = 0.5*(i(Vrb) - i(Vra))
    let j = j + 1
  end
  let first = 2*mean(samples*cos(theta))
  let third = 2*mean(samples*cos(3*theta))
  let hd3[k] = 20*log10(abs(first)/abs(third))
  let k = k + 1
end

* SUPPLY AT 3.0 AND 3.6 V
* Every code is rerun for the midpoint current, code 3 gives R.
let ends = vcm + vd/2
alter Vra dc = $&ends
let ends = vcm - vd/2
alter Vrb dc = $&ends
let s = 0
while s < 2
  let vdd_now = 3.0 + 0.6*s
  alter Vdd dc = $&vdd_now
  let k = 0
  while k < 8
    let bit0 = (k - 2*floor(k/2))*vdd_now
    let bit1 = (floor(k/2) - 2*floor(k/4))*vdd_now
    let bit2 = floor(k/4)*vdd_now
    alter Vb0 dc = $&bit0
    alter Vb1 dc = $&bit1
    alter Vb2 dc = $&bit2
    destroy all
    op
    let ia = -i(Vra)
    let ib = i(Vrb)
    if s = 0
      let imid_lo[k] = ib - ia
    else
      let imid_hi[k] = ib - ia
    end
    if k = 3
      let rsup[s] = vd/((ia + ib)/2)
    end
    let k = k + 1
  end
  let s = s + 1
end

* CODE 3 AT THE CORNER SUPPLY
let vdd_now = supply
alter Vdd dc = $&supply
alter Vb0 dc = $&supply
alter Vb1 dc = $&supply
alter Vb2 dc = 0

* ARRAY COMMON MODE 0.7 AND 1.2 V
let s = 0
while s < 2
  let ends = 0.7 + 0.5*s + vd/2
  alter Vra dc = $&ends
  let ends = 0.7 + 0.5*s - vd/2
  alter Vrb dc = $&ends
  destroy all
  op
  let rcm[s] = vd/(0.5*(i(Vrb) - i(Vra)))
  let s = s + 1
end
let ends = vcm + vd/2
alter Vra dc = $&ends
let ends = vcm - vd/2
alter Vrb dc = $&ends

* TEMPERATURE
let s = 0
while s < 3
  let celsius = tsweep[s]
  option temp = $&celsius
  destroy all
  op
  let rtemp[s] = vd/(0.5*(i(Vrb) - i(Vra)))
  let s = s + 1
end
option temp = $&corner_temp

* NOISE AT ZERO DIFFERENTIAL VOLTAGE
* The sweep has 10 points a decade from 1 Hz, so index 10 is 10 Hz and index 30 is 1 kHz.
alter Vra dc = 0.9
alter Vrb dc = 0.9
destroy all
noise v(isense) Vra dec 10 1 100k
setplot noise1
let in_10hz = onoise_spectrum[10]
let in_1khz = onoise_spectrum[30]
let thermal = 4*1.380649e-23*(corner_temp + 273.15)/r[3]
let noise_ratio = in_1khz^2/thermal

* FIGURES
let rk = r/1e3
let steps = vector(7)
let k = 0
while k < 7
  let steps[k] = 100*(rk[k]/rk[k + 1] - 1)
  let k = k + 1
end
let span = rk[0]/rk[7]
let imid_worst = 0
let k = 0
while k < 8
  if abs(imid[k]) > abs(imid_worst)
    let imid_worst = imid[k]
  end
  let k = k + 1
end
let imid_worst = 1e9*imid_worst
echo
let rcode = rk[0]
echo "r_code0_kohm = $&rcode"
let rcode = rk[1]
echo "r_code1_kohm = $&rcode"
let rcode = rk[2]
echo "r_code2_kohm = $&rcode"
let rcode = rk[3]
echo "r_code3_kohm = $&rcode"
let rcode = rk[4]
echo "r_code4_kohm = $&rcode"
let rcode = rk[5]
echo "r_code5_kohm = $&rcode"
let rcode = rk[6]
echo "r_code6_kohm = $&rcode"
let rcode = rk[7]
echo "r_code7_kohm = $&rcode"
let step_max = maximum(steps)
let step_min = minimum(steps)
echo "span = $&span"
echo "step_max_pct = $&step_max"
echo "step_min_pct = $&step_min"
echo "imid_na = $&imid_worst"
let imid_3v0 = 1e9*maximum(abs(imid_lo))
let imid_3v6 = 1e9*maximum(abs(imid_hi))
echo "imid_3v0_na = $&imid_3v0"
echo "imid_3v6_na = $&imid_3v6"
let r3v0 = rsup[0]/1e3
let r3v6 = rsup[1]/1e3
echo "r_3v0_kohm = $&r3v0"
echo "r_3v6_kohm = $&r3v6"
let rcm07 = rcm[0]/1e3
let rcm12 = rcm[1]/1e3
echo "r_cm0v7_kohm = $&rcm07"
echo "r_cm1v2_kohm = $&rcm12"
let hd3_worst = minimum(hd3)
echo "hd3_db = $&hd3_worst"
let vov3 = 1e3*vov[0]
let vov4 = 1e3*vov[1]
echo "vov_code3_mv = $&vov3"
echo "vov_code4_mv = $&vov4"
let vsd_min = 1e3*minimum(vsd)
echo "vsd_ig_min_mv = $&vsd_min"
let r0c = rtemp[0]/1e3
let r27c = rtemp[1]/1e3
let r70c = rtemp[2]/1e3
echo "r_0c_kohm = $&r0c"
echo "r_27c_kohm = $&r27c"
echo "r_70c_kohm = $&r70c"
let exponent = ln(rtemp[2]/rtemp[0])/ln(343.15/273.15)
echo "temp_exponent = $&exponent"
let in10 = 1e15*in_10hz
let in1k = 1e15*in_1khz
echo "in_10hz_fa_rthz = $&in10"
echo "in_1khz_fa_rthz = $&in1k"
echo "noise_ratio = $&noise_ratio"
echo "op_failures = $&bad"
.endc
.end
