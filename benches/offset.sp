Modulator at zero input, 10 cycles to settle and 64 codes for the offset
.param vdd_start={vdd} vdda_ramp=100p
.param vin_dc=0 vin_amp=0 fin=150k t_reset=100n
.include $ROOT/cells/integ2.sp
.include $ROOT/cells/flash.sp
.include $ROOT/cells/dqdsm.sp
.include $ROOT/benches/modulator.inc
.include $ROOT/benches/initial.inc

.save v(code2) v(code1) v(code0)

* INTEGRATION
* Trapezoidal at a truncation tolerance of 3 (xtrtol), in place of gear at the 1 that
* ngspice forces with XSPICE devices, and reltol 3e-4 in place of the kit-wide 1e-4. Each
* whole-modulator bench keeps a setting under which all its records have run: with xmu
* 0.45 added, sample 3 stopped with 'timestep too small' (design notes, simulation cost).
.options method=trap reltol=3e-4

.control
set xtrtol=3
set wr_singlescale
set wr_vecnames
tran 0.2n 2.34u 0 1n
wrdata codes.txt v(code2) v(code1) v(code0)
.endc
.end
