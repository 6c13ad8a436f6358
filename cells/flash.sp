.subckt flash INP INN CLK T6 T5 T4 T3 T2 T1 T0 VREFP VREFN VDDA VSSA
xladder VREFP VREFN tp3 tp2 tp1 tmid tn1 tn2 tn3 VSSA ladder

* RESET DELAY
* CLKD follows CLK by about 1.3 ns at tt. The delay must exceed the kickback recovery of the
* inputs and leave the latch time within the 5 ns resolve budget at ss_cold.
xdn1 clkdb CLK VSSA VSSA sg13_lv_nmos w=0.5u l=1.5u ; weak on purpose
xdp1 clkdb CLK VDDA VDDA sg13_lv_pmos w=1u l=1.5u ; weak on purpose
xdc clkdb VSSA cap_cmim w=5.48u l=5.48u ; 45 fF
xdn2 clkd clkdb VSSA VSSA sg13_lv_nmos w=2u l=0.13u ; half of xdp2 for even edges
xdp2 clkd clkdb VDDA VDDA sg13_lv_pmos w=4u l=0.13u ; drives 28 reset gates

* COMPARATORS, THRESHOLDS -150 TO +150 MV
xc0 INP INN tn3 tp3 CLK clkd T0 t0b VDDA VSSA comparator
xc1 INP INN tn2 tp2 CLK clkd T1 t1b VDDA VSSA comparator
xc2 INP INN tn1 tp1 CLK clkd T2 t2b VDDA VSSA comparator
xc3 INP INN tmid tmid CLK clkd T3 t3b VDDA VSSA comparator
xc4 INP INN tp1 tn1 CLK clkd T4 t4b VDDA VSSA comparator
xc5 INP INN tp2 tn2 CLK clkd T5 t5b VDDA VSSA comparator
xc6 INP INN tp3 tn3 CLK clkd T6 t6b VDDA VSSA comparator

cw1 INP VSSA 20f ; estimated wire load
cw2 INN VSSA 20f ; estimated wire load
cw3 clkd VSSA 20f ; estimated wire load
.ends
