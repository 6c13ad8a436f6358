Modulator at zero input, 10 cycles to settle and 64 codes for the offset
.param vdd_start={vdd} vdda_ramp=100p
.param vin_dc=0 vin_amp=0 fin=150k t_reset=100n
.include $ROOT/cells/integ2.sp
.include $ROOT/cells/flash.sp
.include $ROOT/cells/dqdsm.sp
.include $ROOT/benches/modulator.inc
.include $ROOT/benches/initial.inc

.save v(code2) v(code1) v(code0)

.control
set wr_singlescale
set wr_vecnames
tran 0.2n 2.34u 0 1n
wrdata codes.txt v(code2) v(code1) v(code0)
.endc
.end
