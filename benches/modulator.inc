* Whole-modulator fixture shared by the sine, offset and startup benches.
* The including deck sets vin_dc, vin_amp, fin, t_reset, vdd_start and vdda_ramp.

* SUPPLY AND REFERENCES
vdda vdda_src 0 PWL(0 {vdd_start} {vdda_ramp} {vdd})
rdda vdda_src vdda 0.5
cdda vdda 0 10n
* The IP assumes at most 20 Ohm per reference, with its own decoupling on chip.
vrefp vrefp_src 0 0.85
rrefp vrefp_src vrefp 20
vrefn vrefn_src 0 0.35
rrefn vrefn_src vrefn 20
vcm vcm_src 0 0.6
rcm vcm_src vcm 20
ibias 0 ibias 10u
rbias ibias 0 20meg

* CLOCK, FIRST RISING EDGE AT 5 NS
vclk clk_src 0 PULSE(0 {vdd} 5n 100p 100p 15.525n 31.25n)
rclk clk_src clk 50

* INPUT THROUGH 50 OHM PER SIDE
vinp inp_src 0 SIN({0.6 + vin_dc/2} {vin_amp/2} {fin} 0 0 0)
rinp inp_src inp 50
vinn inn_src 0 SIN({0.6 - vin_dc/2} {vin_amp/2} {fin} 0 0 180)
rinn inn_src inn 50

* MODULATOR
xdut inp inn vrefp vrefn vcm ibias clk rst_n
+ therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ inner_t6 inner_t5 inner_t4 inner_t3 inner_t2 inner_t1 inner_t0
+ out_p out_z out_n
+ corr_p3 corr_p2 corr_p1 corr_p0 corr_z3 corr_z2 corr_z1 corr_z0 corr_n3 corr_n2 corr_n1 corr_n0
+ chop6 chop5 chop4 chop3 chop2 chop1 chop0
+ vdda 0 dqdsm

* REQUANTIZER LOGIC
* THERM is read through bridges that stand for the logic's input pins, loaded as such.
cl_t6 therm6 0 10f
cl_t5 therm5 0 10f
cl_t4 therm4 0 10f
cl_t3 therm3 0 10f
cl_t2 therm2 0 10f
cl_t1 therm1 0 10f
cl_t0 therm0 0 10f
vrst rst_src 0 PWL(0 0 {t_reset} 0 {t_reset + 100p} {vdd})
rrst rst_src rst_n 1k
.model logic_in adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
* Output delay of a standard-cell flip-flop and its pin buffer, in place of the 1 ns default.
.model requant d_cosim(simulation="$ROOT/build/cosim/dq_requant_cosim.so" delay=0.4n)
alogic_in [rst_n therm6 therm5 therm4 therm3 therm2 therm1 therm0 clk]
+ [d_rst d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_clk] logic_in
alogic [d_rst d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_clk]
+ [d_ch6 d_ch5 d_ch4 d_ch3 d_ch2 d_ch1 d_ch0
+  d_i6 d_i5 d_i4 d_i3 d_i2 d_i1 d_i0 d_op d_oz d_on d_cp3 d_cp2 d_cp1 d_cp0 d_cz3 d_cz2 d_cz1 d_cz0
+  d_cn3 d_cn2 d_cn1 d_cn0 d_code2 d_code1 d_code0] requant
alogic_out [d_ch6 d_ch5 d_ch4 d_ch3 d_ch2 d_ch1 d_ch0
+  d_i6 d_i5 d_i4 d_i3 d_i2 d_i1 d_i0 d_op d_oz d_on d_cp3 d_cp2 d_cp1 d_cp0 d_cz3 d_cz2 d_cz1 d_cz0
+  d_cn3 d_cn2 d_cn1 d_cn0 d_code2 d_code1 d_code0]
+ [chop6 chop5 chop4 chop3 chop2 chop1 chop0
+  inner_t6 inner_t5 inner_t4 inner_t3 inner_t2 inner_t1 inner_t0 out_p out_z out_n
+  corr_p3 corr_p2 corr_p1 corr_p0 corr_z3 corr_z2 corr_z1 corr_z0 corr_n3 corr_n2 corr_n1 corr_n0
+  code2 code1 code0] logic_out
