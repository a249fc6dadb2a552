CENOTA common-mode feedback block testbench

.include ../../build/xschem/cenota_cmfb.spice

* The header brings the ladder's 1 Tohm node shunts and KLU. KLU gives way to the sparse solver,
* because KLU breaks .noise. The shunts stay, because the recovery sweep does not converge at ss
* and 0 C without them.
.options sparse

* SUPPLIES
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0
evref vref 0 vdd 0 0.5
rvcm vref vcm 10k

* OTA LOCAL BIAS
ibias vddb nbias 100n
XMNB nbias nbias vss vss sg13_hv_nmos w=1u l=10u ng=1 m=1
XMNP pbias nbias vss vss sg13_hv_nmos w=1u l=10u ng=1 m=1
XMPB pbias pbias vddb vddb sg13_hv_pmos w=2u l=10u ng=1 m=1

* SENSE INPUTS
verr err 0 0 ac 1
vdif dif 0 0
esenp senp 0 vol='v(vref)+v(err)+v(dif)'
esenn senn 0 vol='v(vref)+v(err)-v(dif)'

* BUFFER OUTPUTS
* The buffer output sits one follower VGS below vcm, so the holding sources track vdd/2.
ecp cp 0 vol='v(vref)-0.75'
ecn cn 0 vol='v(vref)-0.75'
hcp np 0 ecp 1e12
hcn nn 0 ecn 1e12

XDUT vdd vss senp senn vcm cp cn nbias pbias vdd vss cenota_cmfb

.control
set num_threads=1
let supply = @vdd[dc]

* Each analysis opens a new plot, so every figure is kept in a string variable.

* TRANSFER AT THE CORNER SUPPLY
dc verr -0.15 0.15 0.01
let icp = i(ecp)
let icn = i(ecn)
let icp_na = icp[15]*1e9
let icn_na = icn[15]*1e9
let gm_us = (icp[16]-icp[14])/0.02*1e6
let icp_hi_na = icp[30]*1e9
let icp_lo_na = icp[0]*1e9
set r_icp_na = "$&icp_na"
set r_icn_na = "$&icn_na"
set r_gm_us = "$&gm_us"
set r_icp_hi_na = "$&icp_hi_na"
set r_icp_lo_na = "$&icp_lo_na"

* GAIN AT LARGE DIFFERENTIAL SWING
alter vdif dc=0.1
dc verr -0.01 0.01 0.01
let gm_d100_us = (i(ecp)[2]-i(ecp)[0])/0.02*1e6
set r_gm_d100_us = "$&gm_d100_us"
alter vdif dc=0.25
dc verr -0.01 0.01 0.01
let gm_d250_us = (i(ecp)[2]-i(ecp)[0])/0.02*1e6
set r_gm_d250_us = "$&gm_d250_us"
alter vdif dc=0

* RECOVERY PATH
dc verr -1.65 1.65 0.05
let ils = i(esenp)
let ils_low_na = ils[0]*1e9
let ils_off_na = ils[29]*1e9
let ils_offhi_na = ils[37]*1e9
let ils_high_na = ils[66]*1e9
set r_ils_low_na = "$&ils_low_na"
set r_ils_off_na = "$&ils_off_na"
set r_ils_offhi_na = "$&ils_offhi_na"
set r_ils_high_na = "$&ils_high_na"

* SPEED
ac dec 20 100 1meg
let gac = i(ecp)
let gdc = vm(gac)[0]
meas ac f3 when vm(gac)=0.7071*gdc fall=1
meas ac phase10k find vp(gac) at=10k
let f3_khz = f3/1000
let ph10k_deg = phase10k*180/pi
set r_f3_khz = "$&f3_khz"
set r_ph10k_deg = "$&ph10k_deg"

* STANDBY
op
let istby_na = -i(vdd)*1e9
set r_istby_na = "$&istby_na"

* SUPPLY RANGE
alter vdd dc=3.0
alter vddb dc=3.0
op
let icp_3v0_na = i(ecp)*1e9
set r_icp_3v0_na = "$&icp_3v0_na"
alter vdd dc=3.6
alter vddb dc=3.6
op
let icp_3v6_na = i(ecp)*1e9
set r_icp_3v6_na = "$&icp_3v6_na"
alter vdd dc = $&supply
alter vddb dc = $&supply

* NOISE
noise v(np) verr dec 10 1 100
setplot previous
let in_1hz_pa = onoise_spectrum[0]
let in_100hz_pa = onoise_spectrum[20]
set r_in_1hz_pa = "$&in_1hz_pa"
set r_in_100hz_pa = "$&in_100hz_pa"
noise v(np,nn) verr dec 10 1 100
setplot previous
let in_dif_1hz_pa = onoise_spectrum[0]/sqrt(2)
let in_dif_100hz_pa = onoise_spectrum[20]/sqrt(2)
set r_in_dif_1hz_pa = "$&in_dif_1hz_pa"
set r_in_dif_100hz_pa = "$&in_dif_100hz_pa"

* RESULTS
echo "icp_na = $r_icp_na"
echo "icn_na = $r_icn_na"
echo "gm_us = $r_gm_us"
echo "icp_hi_na = $r_icp_hi_na"
echo "icp_lo_na = $r_icp_lo_na"
echo "gm_d100_us = $r_gm_d100_us"
echo "gm_d250_us = $r_gm_d250_us"
echo "ils_low_na = $r_ils_low_na"
echo "ils_high_na = $r_ils_high_na"
echo "ils_off_na = $r_ils_off_na"
echo "ils_offhi_na = $r_ils_offhi_na"
echo "f3_khz = $r_f3_khz"
echo "ph10k_deg = $r_ph10k_deg"
echo "istby_na = $r_istby_na"
echo "icp_3v0_na = $r_icp_3v0_na"
echo "icp_3v6_na = $r_icp_3v6_na"
echo "in_1hz_pa = $r_in_1hz_pa"
echo "in_100hz_pa = $r_in_100hz_pa"
echo "in_dif_1hz_pa = $r_in_dif_1hz_pa"
echo "in_dif_100hz_pa = $r_in_dif_100hz_pa"
.endc

.end
