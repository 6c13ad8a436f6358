Modulator from a 1 us supply ramp, settling of bias, common modes and integrator states
.param vdd_start=0 vdda_ramp=1u
.param vin_dc=0 vin_amp=0 fin=150k t_reset=1.1u
.include $ROOT/cells/integ2.sp
.include $ROOT/cells/flash.sp
.include $ROOT/cells/dqdsm.sp
.include $ROOT/benches/modulator.inc

.save v(xdut.x1p) v(xdut.x1n) v(xdut.yp) v(xdut.yn) v(xdut.ib1) v(xdut.ib2)

* INTEGRATION
* Trapezoidal at a truncation tolerance of 3 (xtrtol), in place of gear at the 1 that
* ngspice forces with XSPICE devices, with reltol 3e-4 in place of the kit-wide 1e-4.
* Plain trapezoidal at 3e-4 stopped with 'timestep too small' at 1.49 us at tt, so xmu
* 0.45 mixes a little backward Euler into each step to damp its ringing; the bench then
* runs at every corner and reads the settling times of 1e-4 (design notes, simulation cost).
.options method=trap reltol=3e-4 xmu=0.45

.control
set xtrtol=3
set wr_singlescale
set wr_vecnames
tran 0.2n 2.5u 0 1n
let cm1 = (v(xdut.x1p) + v(xdut.x1n)) / 2
let cm2 = (v(xdut.yp) + v(xdut.yn)) / 2
let ib1 = v(xdut.ib1)
let ib2 = v(xdut.ib2)
let x1 = v(xdut.x1p) - v(xdut.x1n)
let y = v(xdut.yp) - v(xdut.yn)
wrdata settle.txt cm1 cm2 ib1 ib2 x1 y
.endc
.end
