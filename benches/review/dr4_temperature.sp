* CENOTA DR-4: cutoff at code 3 at 0, 27 and 70 C, and its temperature exponent

.include models_tt.spice
.include ../fixture.spice
vsup vsupply 0 dc {vdd}
.options reltol=1e-4 method=gear rshunt=1e12 klu

.control
set num_threads=1
alter vcode0 dc = 3.3
alter vcode1 dc = 3.3
let fc = vector(3)
let kelvin = vector(3)
let k = 0
foreach celsius 0 27 70
  option temp=$celsius
  ac dec 50 1 10k
  let gain = vdb(outd)
  meas ac g10 find gain at=10
  let g3 = g10 - 3
  meas ac fcut when gain=$&g3 fall=1
  let fc[k] = fcut
  let kelvin[k] = $celsius + 273.15
  echo "fc_code3_at_$celsius = $&fcut"
  destroy
  let k = k + 1
end
let exponent = ln(fc[2]/fc[0])/ln(kelvin[2]/kelvin[0])
echo "cutoff_temperature_exponent = $&exponent"
.endc
.end
