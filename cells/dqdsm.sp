.subckt dqdsm INP INN VREFP VREFN VCM IBIAS CLK RST_N
+ THERM6 THERM5 THERM4 THERM3 THERM2 THERM1 THERM0
+ INNER_T6 INNER_T5 INNER_T4 INNER_T3 INNER_T2 INNER_T1 INNER_T0
+ OUT_P OUT_Z OUT_N
+ CORR_P3 CORR_P2 CORR_P1 CORR_P0 CORR_Z3 CORR_Z2 CORR_Z1 CORR_Z0 CORR_N3 CORR_N2 CORR_N1 CORR_N0
+ CHOP6 CHOP5 CHOP4 CHOP3 CHOP2 CHOP1 CHOP0
+ VDDA VSSA

* BIAS AND CLOCK
xbias IBIAS IB1 IB2 VDDA VSSA bias
xclk CLK CLKC VDDA VSSA clkbuf

* REFERENCE DECOUPLING
xdecap VREFP VREFN VCM VSSA refdecap

* LOOP FILTER
xint1 INP INN X1P X1N X1P X1N YP YN OUT_P OUT_Z OUT_N CLKC RST_N VREFP VREFN VCM IB1 VDDA VSSA integ1
xint2 X1P X1N YP YN YP YN
+ INNER_T6 INNER_T5 INNER_T4 INNER_T3 INNER_T2 INNER_T1 INNER_T0
+ CORR_P3 CORR_P2 CORR_P1 CORR_P0 CORR_Z3 CORR_Z2 CORR_Z1 CORR_Z0 CORR_N3 CORR_N2 CORR_N1 CORR_N0
+ VREFP VREFN VCM IB2 VDDA VSSA integ2

* QUANTIZER
xflash YP YN CLKC THERM6 THERM5 THERM4 THERM3 THERM2 THERM1 THERM0
+ CHOP6 CHOP5 CHOP4 CHOP3 CHOP2 CHOP1 CHOP0 VREFP VREFN VDDA VSSA flash

* ROUTING BETWEEN BLOCKS
cw_x1p X1P VSSA 30f ; estimated wire load, integ1 to integ2
cw_x1n X1N VSSA 30f ; estimated wire load, integ1 to integ2
cw_yp YP VSSA 40f ; estimated wire load, integ2 to the seven comparators
cw_yn YN VSSA 40f ; estimated wire load, integ2 to the seven comparators
cw_clkc CLKC VSSA 30f ; estimated wire load, clock spine
.ends dqdsm
