.subckt flash INP INN CLK T6 T5 T4 T3 T2 T1 T0 CHOP6 CHOP5 CHOP4 CHOP3 CHOP2 CHOP1 CHOP0
+ VREFP VREFN VDDA VSSA
xladder VREFP VREFN tp3 tp2 tp1 tmid tn1 tn2 tn3 VSSA ladder

* RESET DELAY
* CLKD follows CLK by 2.55 ns at tt, 3.56 ns at ss_cold and 2.11 ns at ff_hot. The delay must
* exceed the kickback recovery of the inputs and leave the latch time within the 5 ns resolve
* budget at ss_cold. Behind the chop switches the gates recover more slowly, and at 45 fF
* (1.75 ns at tt) the thresholds spread 4% wide of the ladder.
xdn1 clkdb CLK VSSA VSSA sg13_lv_nmos w=0.5u l=1.5u ; weak on purpose
xdp1 clkdb CLK VDDA VDDA sg13_lv_pmos w=1u l=1.5u ; weak on purpose
xdc clkdb VSSA cap_cmim w=7.75u l=7.75u ; 90 fF
xdn2 clkd clkdb VSSA VSSA sg13_lv_nmos w=2u l=0.13u ; half of xdp2 for even edges
xdp2 clkd clkdb VDDA VDDA sg13_lv_pmos w=4u l=0.13u ; drives 28 reset gates

* COMPARATORS, THRESHOLDS -150 TO +150 MV
xc0 INP INN tn3 tp3 CLK clkd CHOP0 T0 t0b VDDA VSSA comparator
xc1 INP INN tn2 tp2 CLK clkd CHOP1 T1 t1b VDDA VSSA comparator
xc2 INP INN tn1 tp1 CLK clkd CHOP2 T2 t2b VDDA VSSA comparator
xc3 INP INN tmid tmid CLK clkd CHOP3 T3 t3b VDDA VSSA comparator
xc4 INP INN tp1 tn1 CLK clkd CHOP4 T4 t4b VDDA VSSA comparator
xc5 INP INN tp2 tn2 CLK clkd CHOP5 T5 t5b VDDA VSSA comparator
xc6 INP INN tp3 tn3 CLK clkd CHOP6 T6 t6b VDDA VSSA comparator

cw1 INP VSSA 20f ; estimated wire load
cw2 INN VSSA 20f ; estimated wire load
cw3 clkd VSSA 20f ; estimated wire load
.ends
