* CENOTA DR-6: input-referred noise of one OTA, 0.5 Hz to 250 Hz, with each device's share

.include models_tt.spice
.include ../ota_fixture.spice
vsup vsupply 0 dc {vdd}
.param code=3
.options reltol=1e-4 method=gear rshunt=1e12

* differential output current read as a voltage, 1 V per A
hop outd mid voutp 1
hon mid 0 voutn -1

.control
set num_threads=1
alter vdrive acmag = 1
noise v(outd) vdrive dec 20 0.5 250 1
print inoise_total onoise_total
print all > dr6_contributions.txt
.endc
.end
