.subckt comparator INP INN REFP REFN CLK CLKD Q QB VDDA VSSA
* STRONGARM
* The tail switches on with CLK, about 1.3 ns before CLKD releases the reset.
* The kickback of the input pairs settles in that gap while the reset devices load the
* X nodes, so the latch starts from settled inputs. A common tail edge gave thresholds
* tens of mV off, because the ladder taps and the inputs recover at different rates.
xtail tail CLK VSSA VSSA sg13_lv_nmos w=4u l=0.13u ng=2 ; full overdrive on the pairs, a weak tail doubled the threshold error
xin1 xp INP tail VSSA sg13_lv_nmos w=4u l=0.5u ng=2 ; L=0.5u for lower Vth at 0.6 V common mode, 2 um2 for offset
xin2 xn INN tail VSSA sg13_lv_nmos w=4u l=0.5u ng=2 ; matched to xin1
xref1 xp REFN tail VSSA sg13_lv_nmos w=4u l=0.5u ng=2 ; matched to xin1
xref2 xn REFP tail VSSA sg13_lv_nmos w=4u l=0.5u ng=2 ; matched to xin1
xnl1 outn outp xp VSSA sg13_lv_nmos w=2u l=0.13u ; minimum length for fast regeneration
xnl2 outp outn xn VSSA sg13_lv_nmos w=2u l=0.13u ; as xnl1
xpl1 outn outp VDDA VDDA sg13_lv_pmos w=2u l=0.13u ; minimum length for fast regeneration
xpl2 outp outn VDDA VDDA sg13_lv_pmos w=2u l=0.13u ; as xpl1

* RESET
xrs1 outn CLKD VDDA VDDA sg13_lv_pmos w=1u l=0.13u ; small, resets within the low phase
xrs2 outp CLKD VDDA VDDA sg13_lv_pmos w=1u l=0.13u ; as xrs1
xrs3 xp CLKD VDDA VDDA sg13_lv_pmos w=1u l=0.13u ; load of the pairs in the gap
xrs4 xn CLKD VDDA VDDA sg13_lv_pmos w=1u l=0.13u ; as xrs3

* OUTPUT INVERTERS
* The latch gates load the StrongARM differently in each held state, which gave about 10 mV
* of hysteresis. The inverters reset to the same state every cycle and keep the load balanced.
xip1 setp outn VDDA VDDA sg13_lv_pmos w=1u l=0.13u ; light load on the latch node
xin3 setp outn VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ; as xip1
xip2 setn outp VDDA VDDA sg13_lv_pmos w=1u l=0.13u ; as xip1
xin4 setn outp VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ; as xip1

* SR LATCH
xsp1 sq setn VDDA VDDA sg13_lv_pmos w=2u l=0.13u ; stacked pull-up
xsp2 Q QB sq VDDA sg13_lv_pmos w=2u l=0.13u ; as xsp1
xsn1 Q setn VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ; small NOR pull-down, Q drives only the logic input
xsn2 Q QB VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ; as xsn1
xsp3 sqb setp VDDA VDDA sg13_lv_pmos w=2u l=0.13u ; as xsp1
xsp4 QB Q sqb VDDA sg13_lv_pmos w=2u l=0.13u ; as xsp1
xsn3 QB setp VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ; as xsn1
xsn4 QB Q VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ; as xsn1
.ends
