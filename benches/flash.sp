Flash quantizer with clock buffer, thresholds at both chop levels, resolve time, chop kickback and power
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

* CHOP BITS
* One source drives all seven. The kickback runs toggle it 0.4 ns after a falling edge with
* 100 ps edges, as the logic's registers do.
vchop chop 0 pwl(0 0 1n 0)

* INPUT
* The control block writes one value a cycle into the PWL before each run. A value is
* applied mid-way through the low phase before the edge that samples it.
vdiff vd 0 pwl(0 0 1n 0)
binp inps 0 v = v(vcm) + 0.5*v(vd)
binn inns 0 v = v(vcm) - 0.5*v(vd)
rinp inps inp 1k ; OTA2 output
rinn inns inn 1k

* FLASH
xflash inp inn clkc t6 t5 t4 t3 t2 t1 t0 chop chop chop chop chop chop chop vrefp vrefn vdda 0 flash
cl0 t0 0 10f ; level converter
cl1 t1 0 10f
cl2 t2 0 10f
cl3 t3 0 10f
cl4 t4 0 10f
cl5 t5 0 10f
cl6 t6 0 10f

.control
* Every run steps at 0.5 ns at most, because with 1 ns one mismatch sample at ss_cold
* stopped with 'timestep too small' on the clock.
save vdda clk t0 t1 t2 t3 t4 t5 t6 i(vdd) i(vrefp)
let ts = 31.25n
let tfirst = 10.05n
let fail = 0

* Vectors made after a run belong to its plot and are gone after the next run, so every
* one that must last is made here, in the constants plot.
let thresholds = vector(7)
let offsets = vector(7)
let worst = 0
let power = 0
let ladder = 0
let tstop = 0
let centre = 0
let uplow = 0
let uphigh = 0
let downlow = 0
let downhigh = 0
let round = 0
let resolve = 0
let hysteresis = 0
let level = 0
let flip = 0
let toggle = 0
let tap = 0
let bits = 0*vector(10)
let from = 0
let to = 0
let peak = 0
let rest = 0
let kickin = 0
let kickinedge = 0
let kicktap = 0
let kicktapedge = 0

* THRESHOLDS AT BOTH CHOP LEVELS
* Every threshold is bisected from its nominal value +/-64 mV to a 0.5 mV bracket, eight
* runs that test one value of each threshold, first with every chop bit low and then with
* every one high. Two mismatch samples put thresholds 21 mV off, so +/-32 mV would not hold
* 16 of them. A run holds -200 mV for two cycles, then tests threshold 0 to 6 in turn, so
* every test follows an input 50 mV below it. Each output is read 5 ns after the rising
* edge and again just before the next one, and inverted at chop level 1.
* The windows overlap, so a neighbour may rightly read against the nominal order. The
* other comparators' decisions are kept instead, and one is wrong if it contradicts that
* comparator's own bracket at the end. Entry m + 7 * level of low and high belongs to
* threshold m at that chop level.
let low = vector(14)
let high = vector(14)
let k = 0
while k lt 14
  let low[k] = -0.214 + 0.05*(k % 7)
  let high[k] = low[k] + 0.128
  let k = k + 1
end
let cycles = 9
let values = vector(cycles)
let pts = vector(4*cycles - 2)
let unstable = 0
let wrong = 0
let kept = 0
let keptvalue = 0*vector(7*cycles*16)
let keptone = 0*vector(7*cycles*16)
let keptentry = 0*vector(7*cycles*16)
* The chop pins go to the supply at level 1, as the logic drives them.
let supply = @vdd[dc]
while level lt 2
  let chopvolts = level*supply
  alter @vchop[pwl] = [ 0 $&chopvolts 1n $&chopvolts ]
  let step = 0
  while step lt 8
    let c = 0
    while c lt cycles
      let values[c] = -0.2
      if c gt 1
        let values[c] = (low[c - 2 + 7*level] + high[c - 2 + 7*level])/2
      end
      let c = c + 1
    end
    let pts[0] = 0
    let pts[1] = values[0]
    let c = 1
    while c lt cycles
      let tc = tfirst + c*ts - ts/2
      let pts[4*c - 2] = tc
      let pts[4*c - 1] = values[c - 1]
      let pts[4*c] = tc + 100p
      let pts[4*c + 1] = values[c]
      let c = c + 1
    end
    alter @vdiff[pwl] = pts
    let tstop = tfirst + cycles*ts
    tran 0.25n $&tstop 0 0.5n
    let half = 0.5*vdda[0]
    foreach m 0 1 2 3 4 5 6
      let entry = $m + 7*level
      let c = 2
      while c lt cycles
        let early = tfirst + c*ts + 5n
        let late = tfirst + (c + 1)*ts - 0.5n
        * A failed meas leaves the -1 here; an output undershoots ground by far less.
        let first = -1
        let second = -1
        meas tran first find v(t$m) at=$&early > /dev/null
        meas tran second find v(t$m) at=$&late > /dev/null
        if first lt -0.5 or second lt -0.5
          echo "ERROR: output $m not read in cycle $&c"
          let fail = 1
        end
        let one = (first gt half) ne level
        if (first gt half) ne (second gt half)
          let unstable = unstable + 1
        end
        let tested = c - 2
        if tested eq $m
          if one
            let high[entry] = values[c]
          else
            let low[entry] = values[c]
          end
        else
          let keptvalue[kept] = values[c]
          let keptone[kept] = one
          let keptentry[kept] = entry
          let kept = kept + 1
        end
        let c = c + 1
      end
    end
    let step = step + 1
  end
  let level = level + 1
end
let j = 0
while j lt kept
  let entry = keptentry[j]
  if keptvalue[j] ge high[entry] and keptone[j] eq 0
    let wrong = wrong + 1
  end
  if keptvalue[j] le low[entry] and keptone[j] eq 1
    let wrong = wrong + 1
  end
  let j = j + 1
end

* The static threshold is the mean of the two levels, the offset half their difference
foreach m 0 1 2 3 4 5 6
  let entry = $m + 7
  if low[$m] le -0.214 + 0.05*$m or high[$m] ge -0.086 + 0.05*$m
    echo "ERROR: threshold $m at chop level 0 lies outside its search range"
    let fail = 1
  end
  if low[entry] le -0.214 + 0.05*$m or high[entry] ge -0.086 + 0.05*$m
    echo "ERROR: threshold $m at chop level 1 lies outside its search range"
    let fail = 1
  end
  let thresholds[$m] = 250*(low[$m] + high[$m] + low[entry] + high[entry])
  let offsets[$m] = 250*(low[$m] + high[$m] - low[entry] - high[entry])
  let error = abs(thresholds[$m] + 150 - 50*$m)
  if error gt worst
    let worst = error
  end
end

* POWER
* Over the last run of the search, past its first edge
let isup = 0
meas tran isup avg i(vdd) from=20n to=$&tstop > /dev/null
let power = -1e6*vdda[0]*isup
let iladder = 0
meas tran iladder avg i(vrefp) from=20n to=$&tstop > /dev/null
let ladder = -1e6*iladder

* RESOLVE TIME, T3 AT 0.1 MV OF OVERDRIVE, CHOP LOW
* The comparator remembers its last input by up to a few mV, so its threshold is bracketed
* to 0.05 mV twice: rising, after an input 50 mV below, and falling, after one 50 mV above.
* A run is -50 mV twice, the rising test, +50 mV and the falling test. The resolve time is
* the later of the rising output's 90% and the falling output's 10% crossing, each taken
* from the sampling edge with the input 0.1 mV past the far end of its bracket.
alter @vchop[pwl] = [ 0 0 1n 0 ]
let centre = (low[3] + high[3])/2
let uplow = low[3]
let uphigh = high[3]
let downlow = centre - 0.003
let downhigh = centre + 0.003
let cycles = 5
let values = vector(cycles)
let pts = vector(4*cycles - 2)
let tstop = tfirst + cycles*ts
while round lt 8
  let values[0] = centre - 0.05
  let values[1] = centre - 0.05
  let values[2] = (uplow + uphigh)/2
  let values[3] = centre + 0.05
  let values[4] = (downlow + downhigh)/2
  if round eq 7
    let values[2] = uphigh + 0.1m
    let values[4] = downlow - 0.1m
  end
  let pts[0] = 0
  let pts[1] = values[0]
  let c = 1
  while c lt cycles
    let tc = tfirst + c*ts - ts/2
    let pts[4*c - 2] = tc
    let pts[4*c - 1] = values[c - 1]
    let pts[4*c] = tc + 100p
    let pts[4*c + 1] = values[c]
    let c = c + 1
  end
  alter @vdiff[pwl] = pts
  tran 0.25n $&tstop 0 0.5n
  let half = 0.5*vdda[0]
  let upread = -1
  let downread = -1
  let tup = tfirst + 3*ts - 0.5n
  let tdown = tfirst + 5*ts - 0.5n
  meas tran upread find v(t3) at=$&tup > /dev/null
  meas tran downread find v(t3) at=$&tdown > /dev/null
  if upread lt -0.5 or downread lt -0.5
    echo "ERROR: t3 not read in the resolve search"
    let fail = 1
  end
  if round lt 7
    if upread gt half
      let uphigh = values[2]
    else
      let uplow = values[2]
    end
    if downread gt half
      let downhigh = values[4]
    else
      let downlow = values[4]
    end
  end
  let round = round + 1
end
if downlow le centre - 0.003 or downhigh ge centre + 0.003
  echo "ERROR: the falling threshold of t3 lies outside its search range"
  let fail = 1
end
let vhigh = 0.9*vdda[0]
let vlow = 0.1*vdda[0]
let edgeup = tfirst + 2*ts
let edgedown = tfirst + 4*ts
let crossup = 0
let crossdown = 0
meas tran crossup when v(t3)=$&vhigh rise=1 td=$&edgeup > /dev/null
meas tran crossdown when v(t3)=$&vlow fall=1 td=$&edgedown > /dev/null
let delayup = crossup - edgeup
let delaydown = crossdown - edgedown
if delayup le 0 or delayup gt ts or delaydown le 0 or delaydown gt ts
  echo "ERROR: t3 did not resolve at 0.1 mV of overdrive"
  let fail = 1
end
let resolve = 1e9*delayup
if delaydown gt delayup
  let resolve = 1e9*delaydown
end
let hysteresis = 1000*((uplow + uphigh) - (downlow + downhigh))/2

* CHOP KICKBACK
* The input is held at +150 mV, where the gates that a swap exchanges differ most among
* the thresholds, and the chop bits rise 0.4 ns after the first falling edge and fall 0.4 ns
* after the second. A second run with the bits held low gives the undisturbed waveforms,
* and both are resampled on one 10 ps grid. The kickback is the difference, on the differential
* input after 1 kOhm and on the tap pair of each threshold. Its peak is taken from the
* toggle to the next rising edge, its rest 50 ps before that edge.
save inp inn xflash.tp1 xflash.tp2 xflash.tp3 xflash.tn1 xflash.tn2 xflash.tn3
alter @vdiff[pwl] = [ 0 0.15 1n 0.15 ]
let toggle = tfirst + ts/2 + 0.35n
let bits[2] = toggle
let bits[4] = toggle + 100p
let bits[5] = vdda[0]
let bits[6] = toggle + ts
let bits[7] = vdda[0]
let bits[8] = toggle + ts + 100p
alter @vchop[pwl] = bits
let tstop = tfirst + 2*ts
tran 10p $&tstop 0 0.5n
linearize inp inn xflash.tp1 xflash.tn1 xflash.tp2 xflash.tn2 xflash.tp3 xflash.tn3
set toggled = $curplot
alter @vchop[pwl] = [ 0 0 1n 0 ]
tran 10p $&tstop 0 0.5n
linearize inp inn xflash.tp1 xflash.tn1 xflash.tp2 xflash.tn2 xflash.tp3 xflash.tn3
set held = $curplot
let kick = abs(({$toggled}.v(inp) - {$toggled}.v(inn)) - ({$held}.v(inp) - {$held}.v(inn)))
let tap1 = abs(({$toggled}.v(xflash.tp1) - {$toggled}.v(xflash.tn1)) - ({$held}.v(xflash.tp1) - {$held}.v(xflash.tn1)))
let tap2 = abs(({$toggled}.v(xflash.tp2) - {$toggled}.v(xflash.tn2)) - ({$held}.v(xflash.tp2) - {$held}.v(xflash.tn2)))
let tap3 = abs(({$toggled}.v(xflash.tp3) - {$toggled}.v(xflash.tn3)) - ({$held}.v(xflash.tp3) - {$held}.v(xflash.tn3)))
foreach window 0 1
  let from = toggle + $window*ts
  let to = tfirst + ($window + 1)*ts - 50p
  let tap = 0
  foreach wave kick tap1 tap2 tap3
    let peak = -1
    let rest = -1
    meas tran peak max $wave from=$&from to=$&to > /dev/null
    meas tran rest find $wave at=$&to > /dev/null
    if peak lt 0 or rest lt 0
      echo "ERROR: no kickback read on $wave"
      let fail = 1
    end
    let peak = 1000*peak
    let rest = 1000*rest
    if tap eq 0
      if peak gt kickin
        let kickin = peak
      end
      if rest gt kickinedge
        let kickinedge = rest
      end
    else
      if peak gt kicktap
        let kicktap = peak
      end
      if rest gt kicktapedge
        let kicktapedge = rest
      end
    end
    let tap = 1
  end
end

if fail eq 0
  foreach m 0 1 2 3 4 5 6
    let threshold = thresholds[$m]
    echo "thr_mv_t$m = $&threshold"
  end
  foreach m 0 1 2 3 4 5 6
    let offset = offsets[$m]
    echo "offset_mv_t$m = $&offset"
  end
  echo "threshold_error_mv = $&worst"
  echo "power_uw = $&power"
  echo "ladder_ua = $&ladder"
  echo "resolve_ns = $&resolve"
  echo "hysteresis_mv_t3 = $&hysteresis"
  echo "unstable_count = $&unstable"
  echo "wrong_count = $&wrong"
  echo "kick_in_peak_mv = $&kickin"
  echo "kick_in_edge_mv = $&kickinedge"
  echo "kick_tap_peak_mv = $&kicktap"
  echo "kick_tap_edge_mv = $&kicktapedge"
end
.endc
.end
