OTA1 loop gain in the first integrator

* SUPPLY, REFERENCES AND BIAS
vdd vdda 0 {vdd}
vrefp vrefp_src 0 0.85
rrefp vrefp_src vrefp 20
vrefn vrefn_src 0 0.35
rrefn vrefn_src vrefn 20
vcm vcm_src 0 0.6
rcm vcm_src vcm 20
xdecap vrefp vrefn vcm 0 refdecap
ibias 0 ibias 10u
xbias ibias ib1 ib2 vdda 0 bias

* INPUT AT VCM THROUGH 50 OHM PER SIDE
vgain gain_src vcm dc 0 ac 0
rinp gain_src inp 50
rinn vcm inn 50

* STATIC DAC CONTROLS, OUTER HELD AT ZERO BY ITS RESET, CORRECTIONS AT ZERO, INNER AT +1
* The resonator holds the operating point, as the loop does in the modulator.
vhi hi_src 0 {vdd}
rhi hi_src hi 100
vlo lo_src 0 0
rlo lo_src lo 100

* CLOCK HELD LOW
vclk clk_src 0 0
rclk clk_src clk 50

* FIRST INTEGRATOR, LOOP BROKEN BETWEEN OUTP/FBP AND OUTN/FBN
xi1 inp inn x1p x1n fbp fbn yp yn lo hi lo clk lo vrefp vrefn vcm ib1 vdda 0 integ1
vrp jp x1p dc 0
vzp jp fbp dc 0 ac 0
izp 0 jp dc 0 ac 0
vrn jn x1n dc 0
vzn jn fbn dc 0 ac 0
izn 0 jn dc 0 ac 0
cwx1p x1p 0 30f ; estimated wire load, integ1 to integ2
cwx1n x1n 0 30f ; estimated wire load, integ1 to integ2

* SECOND INTEGRATOR AND FLASH AS LOAD
* A configuration that lists only integ1 supplies none of the other cells, so the deck
* includes every one that it reaches. signoff drops these copies where a cell is listed.
.include $ROOT/cells/integ2.sp
.include $ROOT/cells/flash.sp
.include $ROOT/cells/ota.sp
.include $ROOT/cells/dac_inner.sp
.include $ROOT/cells/ladder.sp
.include $ROOT/cells/comparator.sp
.include $ROOT/cells/bias.sp
.include $ROOT/cells/refdecap.sp
xi2 x1p x1n yp yn yp yn lo lo lo hi hi hi hi lo lo lo lo hi hi hi hi lo lo lo lo
+ vrefp vrefn vcm ib2 vdda 0 integ2
xflash yp yn clk t6 t5 t4 t3 t2 t1 t0 lo lo lo lo lo lo lo vrefp vrefn vdda 0 flash
cwyp yp 0 40f ; estimated wire load, integ2 to the comparators
cwyn yn 0 40f ; estimated wire load, integ2 to the comparators
* The comparators' gates sit behind the chop switches, with no DC path of their own while
* source stepping starts the supply low, as in ota2_loop. 1 TOhm from every node to ground
* keeps the matrix regular there and leaves the loop gain alone.
.options rshunt=1e12

.control
set units=degrees
let fail = 0

* INPUT OFFSET
* The differential summing-node voltage at the operating point is the offset of OTA1 as
* loaded, positive when SUMP sits above SUMN. The resonator holds integ2 at about 150 times
* that voltage, so the value counts only while every integrator output is off its rails.
let vos = 1e6
op
let vos = 1000*(v(xi1.sump) - v(xi1.sumn))
if vos gt 1e5
  echo "ERROR: no operating point for the offset"
  let fail = 1
else
  let outs = vector(4)
  let outs[0] = v(x1p)
  let outs[1] = v(x1n)
  let outs[2] = v(yp)
  let outs[3] = v(yn)
  let headroom = 0.2
  if minimum(outs) lt headroom or maximum(outs) gt v(vdda) - headroom
    echo "ERROR: an integrator output is at its rail, so the summing node holds no offset"
    let fail = 1
  end
end

* DIFFERENTIAL
alter vzp acmag=1
alter vzn acmag=1
alter vzn acphase=180
ac dec 20 1 10g
let tv = -(v(x1p)-v(x1n))/(v(fbp)-v(fbn))
alter vzp acmag=0
alter vzn acmag=0
alter izp acmag=1
alter izn acmag=1
alter izn acphase=180
ac dec 20 1 10g
let ti = (i(vrp)-i(vrn))/(i(vzp)-i(vzn))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = cph(t)
let ugf = -1
let phu = 1000
meas ac ugf when tdb=0 fall=last > /dev/null
meas ac phu find tph when tdb=0 fall=last > /dev/null
if ugf lt 0
  echo "ERROR: no unity-gain crossing of the differential loop"
  let fail = 1
end
if phu gt 999
  echo "ERROR: no phase at the differential crossing"
  let fail = 1
end
* The resonator turns the phase by a full turn near 289 kHz, so the phase at the crossing
* is taken along the curve from 2 MHz, where it is that of an integrator and unambiguous.
let ph2m = 1000
meas ac ph2m find tph at=2meg > /dev/null
if ph2m gt 999
  echo "ERROR: no phase at 2 MHz"
  let fail = 1
end
let base = ph2m - 360*floor((ph2m + 180)/360)
let pm = 180 + base + phu - ph2m
let ugf_mhz = ugf/1e6

* COMMON MODE
alter izp acmag=0
alter izn acmag=0
alter izn acphase=0
alter vzp acmag=1
alter vzn acmag=1
alter vzn acphase=0
ac dec 20 1 10g
let tvc = -(v(x1p)+v(x1n))/(v(fbp)+v(fbn))
alter vzp acmag=0
alter vzn acmag=0
alter izp acmag=1
alter izn acmag=1
ac dec 20 1 10g
let tic = (i(vrp)+i(vrn))/(i(vzp)+i(vzn))
let tc = (ac3.tvc*tic - 1)/(ac3.tvc + tic + 2)
let tcdb = db(tc)
let tcph = cph(tc)
let cmugf = -1
let cmphu = 1000
meas ac cmugf when tcdb=0 fall=last > /dev/null
meas ac cmphu find tcph when tcdb=0 fall=last > /dev/null
if cmugf lt 0
  echo "ERROR: no unity-gain crossing of the common-mode loop"
  let fail = 1
end
if cmphu gt 999
  echo "ERROR: no phase at the common-mode crossing"
  let fail = 1
end
let cmpm = 180 + cmphu
let cmugf_mhz = cmugf/1e6
let cmdc = -1000
meas ac cmdc find tcdb at=10 > /dev/null

* OTA GAIN
* Both loops closed and a signal at INP, so the ratio of output to summing node is the
* OTA's own gain, read at 10 kHz, below its first pole.
alter izp acmag=0
alter izn acmag=0
alter vgain acmag=1
ac lin 1 10k 10k
let gain = -1000
let gain = db((v(x1p)-v(x1n))/(v(xi1.sump)-v(xi1.sumn)))
if gain lt -999
  echo "ERROR: no OTA gain at 10 kHz"
  let fail = 1
end
setplot ac4

if fail eq 0
  echo "ota1_vos_mv = $&vos"
  echo "pm_deg = $&ac2.pm"
  echo "ugf_mhz = $&ac2.ugf_mhz"
  echo "gain_db = $&ac5.gain"
  echo "cm_pm_deg = $&cmpm"
  echo "cm_ugf_mhz = $&cmugf_mhz"
  echo "cm_gain_db = $&cmdc"
end
.endc
.end
