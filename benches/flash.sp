Flash quantizer with clock buffer, thresholds, resolve time and power
.include $ROOT/cells/flash.sp

* SUPPLIES AND REFERENCES
vdd vdda 0 {vdd}
vrefp vrefp 0 0.85
vrefn vrefn 0 0.35
vcm vcm 0 0.6

* CLOCK, RISING EDGES AT 10 NS + N * 31.25 NS
vclk clksrc 0 pulse(0 {vdd} 9.95n 100p 100p 15.525n 31.25n)
rclk clksrc clk 50
xclkbuf clk clkc vdda 0 clkbuf

* INPUT
* Each window ramps 1 mV per cycle through one threshold, from 10 mV below to 10 mV above,
* and the last eight cycles toggle +/-2 mV around zero for the resolve time.
vdiff vd 0 pwl(
+ 0.000n 0.00000
+ 56.825n 0.00000
+ 56.925n -0.16050
+ 713.075n -0.13950
+ 713.175n -0.11050
+ 1369.325n -0.08950
+ 1369.425n -0.06050
+ 2025.575n -0.03950
+ 2025.675n -0.01050
+ 2681.825n 0.01050
+ 2681.925n 0.03950
+ 3338.075n 0.06050
+ 3338.175n 0.08950
+ 3994.325n 0.11050
+ 3994.425n 0.13950
+ 4650.575n 0.16050
+ 4650.675n -0.00200
+ 4681.825n -0.00200
+ 4681.925n 0.00200
+ 4713.075n 0.00200
+ 4713.175n -0.00200
+ 4744.325n -0.00200
+ 4744.425n 0.00200
+ 4775.575n 0.00200
+ 4775.675n -0.00200
+ 4806.825n -0.00200
+ 4806.925n 0.00200
+ 4838.075n 0.00200
+ 4838.175n -0.00200
+ 4869.325n -0.00200
+ 4869.425n 0.00200
+ 4916.250n 0.00200 )
binp inps 0 v = v(vcm) + 0.5*v(vd)
binn inns 0 v = v(vcm) - 0.5*v(vd)
rinp inps inp 1k ; OTA2 output
rinn inns inn 1k

* FLASH
xflash inp inn clkc t6 t5 t4 t3 t2 t1 t0 vrefp vrefn vdda 0 flash
cl0 t0 0 10f ; level converter
cl1 t1 0 10f
cl2 t2 0 10f
cl3 t3 0 10f
cl4 t4 0 10f
cl5 t5 0 10f
cl6 t6 0 10f

.control
save vdda clk t0 t1 t2 t3 t4 t5 t6 i(vdd) i(vrefp)
tran 0.25n 4916n 0 1n

let vsup = v(vdda)[0]
let half = 0.5*vsup
let vhigh = 0.9*vsup
let vlow = 0.1*vsup

* POWER
let isup = 0
meas tran isup avg i(vdd) from=20n to=4900n > /dev/null
let power = -1e6*vsup*isup
echo "power_uw = $&power"
let iladder = 0
meas tran iladder avg i(vrefp) from=20n to=4900n > /dev/null
let ladder = -1e6*iladder
echo "ladder_ua = $&ladder"

* RESOLVE TIME, T3 AT +/-2 MV
let resolve = 0
let n = 149
let up = 0
while n lt 157
  let tedge = 10e-9 + n*31.25e-9
  let tcross = 0
  if up gt 0.5
    meas tran tcross when v(t3)=$&vhigh rise=1 td=$&tedge > /dev/null
  else
    meas tran tcross when v(t3)=$&vlow fall=1 td=$&tedge > /dev/null
  end
  let delay = tcross - tedge
  if delay lt 0
    let delay = 1
  end
  if delay gt resolve
    let resolve = delay
  end
  let up = 1 - up
  let n = n + 1
end
let resolve = 1e9*resolve
echo "resolve_ns = $&resolve"

* THRESHOLDS
* Every output is read 5 ns after the rising edge and again just before the next one.
* The ramp places threshold k at 10.5 mV above its nominal value less the count of ones.
linearize vdda t0 t1 t2 t3 t4 t5 t6
let half = 0.5*vdda[0]
let worst = 0
let unstable = 0
let wrong = 0
foreach m 0 1 2 3 4 5 6
  let output = t$m
  let ones = 0
  let k = 0
  while k lt 7
    let j = 0
    while j lt 21
      let n = 2 + 21*k + j
      let early = 40 + 125*n + 20
      let late = 40 + 125*n + 123
      let first = output[$&early] gt half
      let second = output[$&late] gt half
      if first ne second
        let unstable = unstable + 1
      end
      if k eq $m
        let ones = ones + first
      else
        let expect = $m lt k
        if first ne expect
          let wrong = wrong + 1
        end
      end
      let j = j + 1
    end
    let k = k + 1
  end
  let threshold = -150 + 50*$m + 10.5 - ones
  echo "thr_mv_t$m = $&threshold"
  let error = abs(threshold + 150 - 50*$m)
  if error gt worst
    let worst = error
  end
end
echo "threshold_error_mv = $&worst"
echo "unstable_count = $&unstable"
echo "wrong_count = $&wrong"
.endc
.end
