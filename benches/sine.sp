Modulator at -3 dBFS, 150 kHz, 20 cycles to settle and 640 codes
.param vdd_start={vdd} vdda_ramp=100p
.param vin_dc=0 vin_amp=0.3536 fin=150k t_reset=100n
.include $ROOT/cells/integ2.sp
.include $ROOT/cells/flash.sp
.include $ROOT/cells/dqdsm.sp
.include $ROOT/benches/modulator.inc
.include $ROOT/benches/initial.inc
.save v(code2) v(code1) v(code0) i(vdda) v(vdda_src) v(xdut.x1p) v(xdut.x1n) v(xdut.yp) v(xdut.yn)

* INTEGRATION
* Trapezoidal at a truncation tolerance of 3 (xtrtol), in place of gear at the 1 that
* ngspice forces with XSPICE devices, and reltol 3e-4 in place of the kit-wide 1e-4. Each
* whole-modulator bench keeps a setting under which all its records have run: this record
* stopped with 'timestep too small' at 5e-4 with xmu 0.45 (design notes, simulation cost).
.options method=trap reltol=3e-4

.control
set xtrtol=3
set wr_singlescale
set wr_vecnames
tran 0.2n 20.66u 0 1n

* record from the 20th rising edge to the 660th
meas tran ivdd avg i(vdda) from=0.63u to=20.63u > /dev/null
meas tran vsupply avg v(vdda_src) from=0.63u to=20.63u > /dev/null
meas tran x1_max max v(xdut.x1p) from=0.63u to=20.63u > /dev/null
meas tran x1_min min v(xdut.x1p) from=0.63u to=20.63u > /dev/null
let x1_diff = v(xdut.x1p) - v(xdut.x1n)
let y_diff = v(xdut.yp) - v(xdut.yn)
meas tran x1_hi max x1_diff from=0.63u to=20.63u > /dev/null
meas tran x1_lo min x1_diff from=0.63u to=20.63u > /dev/null
meas tran y_hi max y_diff from=0.63u to=20.63u > /dev/null
meas tran y_lo min y_diff from=0.63u to=20.63u > /dev/null
meas tran y_max max v(xdut.yp) from=0.63u to=20.63u > /dev/null
meas tran y_min min v(xdut.yp) from=0.63u to=20.63u > /dev/null
let power_mw = -ivdd * vsupply * 1000
let ota1_swing_mv = 1000 * ((x1_hi gt -x1_lo) * x1_hi + (x1_hi le -x1_lo) * -x1_lo)
let ota2_swing_mv = 1000 * ((y_hi gt -y_lo) * y_hi + (y_hi le -y_lo) * -y_lo)
echo "power_mw = $&power_mw"
echo "ota1_swing_mv = $&ota1_swing_mv"
echo "ota2_swing_mv = $&ota2_swing_mv"
echo "ota1_out_max_v = $&x1_max"
echo "ota1_out_min_v = $&x1_min"
echo "ota2_out_max_v = $&y_max"
echo "ota2_out_min_v = $&y_min"
wrdata codes.txt v(code2) v(code1) v(code0)
.endc
.end
