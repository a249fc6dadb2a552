* CENOTA supply injection: differential output current of one OTA per volt on vdd at 100 Hz

.include ota_fixture.spice
vsup vsupply 0 dc {vdd} ac 1
.param code=3

.control
set num_threads=1
ac lin 1 100 100
let idiff = i(voutp) - i(voutn)
let inject = 1e12*mag(idiff)/mag(v(vdd))
echo "injection_pa_per_v = $&inject"
.endc
.end
