* CENOTA OTA transconductance at codes 0 and 7, outputs held at vcm through ammeters

.include ota_fixture.spice
vsup vsupply 0 dc {vdd}
.param code=0

.control
set num_threads=1

* CODE 0
alter vdrive acmag = 1
ac lin 1 1 1
let gm = mag(i(voutp) - i(voutn))/mag(v(inp) - v(inn))
set gm0 = "$&gm"

* CODE 7
* reset takes back every alter, so the drive is set again
alterparam code=7
reset
alter vdrive acmag = 1
ac lin 1 1 1
let gm = mag(i(voutp) - i(voutn))/mag(v(inp) - v(inn))
set gm7 = "$&gm"

let gm0ns = 1e9*$gm0
let gm7ns = 1e9*$gm7
let span = $gm7/$gm0
echo "gm0_ns = $&gm0ns"
echo "gm7_ns = $&gm7ns"
echo "gm_span = $&span"
.endc
.end
