* CENOTA code sweep: cutoff of every code at the corner's supply and temperature

.include fixture.spice
vsup vsupply 0 dc {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option keepopinfo
let vsupply = @vsup[dc]
let fc = vector(8)
let cmworst = 0
let code = 0

while code < 8
  * CODE
  let bit0 = vsupply*(code - 2*floor(code/2))
  let bit1 = vsupply*(floor(code/2) - 2*floor(code/4))
  let bit2 = vsupply*floor(code/4)
  alter vcode0 dc = $&bit0
  alter vcode1 dc = $&bit1
  alter vcode2 dc = $&bit2

  * COMMON MODE OF EVERY NODE
  * from the operating point that the AC analysis keeps, so no separate op is run
  ac dec 50 1 10k
  setplot op1
  let vref = v(vcm)
  let cm1 = abs((v(xdut.v1p) + v(xdut.v1n))/2 - vref)
  let cm2 = abs((v(xdut.v2p) + v(xdut.v2n))/2 - vref)
  let cm3 = abs((v(xdut.v3p) + v(xdut.v3n))/2 - vref)
  let cm4 = abs((v(xdut.v4p) + v(xdut.v4n))/2 - vref)
  let cm5 = abs((v(outp) + v(outn))/2 - vref)
  let cmnow = cm1
  if cm2 > cmnow
    let cmnow = cm2
  end
  if cm3 > cmnow
    let cmnow = cm3
  end
  if cm4 > cmnow
    let cmnow = cm4
  end
  if cm5 > cmnow
    let cmnow = cm5
  end
  if cmnow > cmworst
    let cmworst = cmnow
  end

  setplot ac1

  * CUTOFF
  let gain = vdb(outd)
  meas ac g10 find gain at=10
  let g3 = g10 - 3
  let fcut = -1
  meas ac fcut when gain=$&g3 fall=1
  if fcut < 0
    echo "sweep: no -3 dB point at code $&code"
    quit 1
  end
  let fc[code] = fcut
  set codename = "$&code"
  echo "fc{$codename}_hz = $&fcut"
  wrdata response_code{$codename}.dat gain
  destroy all
  let code = code + 1
end

* CODE TABLE
let stepmax = 0
let stepmin = 1e9
let i = 0
while i < 7
  let step = 100*(fc[i+1]/fc[i] - 1)
  if step > stepmax
    let stepmax = step
  end
  if step < stepmin
    let stepmin = step
  end
  let i = i + 1
end
let span = fc[7]/fc[0]
let cmmv = 1000*cmworst
echo "span = $&span"
echo "step_max_pct = $&stepmax"
echo "step_min_pct = $&stepmin"
echo "cm_err_mv = $&cmmv"
.endc
.end
