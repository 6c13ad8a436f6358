.subckt comparator INP INN REFP REFN CLK CLKD CHOP Q QB VDDA VSSA
* CHOP SWITCHES
* CHOP high swaps both pairs' inputs, which flips the sign of the offset and of Q. It changes
* on the falling edge, so the gates settle in the low phase before the next sample.
* Every switch is a transmission gate. A single device on each position, PMOS for the upper
* and NMOS for the lower node, put a 16 mV offset on t3 at ss_cold, because each side's kick
* then recovers through another device type. The pins drive half of the gates, so one
* inverter gives the other polarity.
xcb1 chopb CHOP VSSA VSSA sg13_lv_nmos w=1u l=0.13u ; drives eight switch gates, 95 fF
xcb2 chopb CHOP VDDA VDDA sg13_lv_pmos w=2u l=0.13u ; twice xcb1 for even edges
xsw1 INP chopb gp VSSA sg13_lv_nmos w=2u l=0.5u ; long for its lower threshold, conducts at 0.6 V at ss_cold
xsw2 INP CHOP gp VDDA sg13_lv_pmos w=2u l=0.2u ; 0.2 um conducts 1.5 times better than 0.13 um below 0.6 V at ss_cold
xsw3 INN chopb gn VSSA sg13_lv_nmos w=2u l=0.5u ; as xsw1
xsw4 INN CHOP gn VDDA sg13_lv_pmos w=2u l=0.2u ; as xsw2
xsw5 INP CHOP gn VSSA sg13_lv_nmos w=2u l=0.5u ; as xsw1
xsw6 INP chopb gn VDDA sg13_lv_pmos w=2u l=0.2u ; as xsw2
xsw7 INN CHOP gp VSSA sg13_lv_nmos w=2u l=0.5u ; as xsw1
xsw8 INN chopb gp VDDA sg13_lv_pmos w=2u l=0.2u ; as xsw2
xsw9 REFP chopb rp VSSA sg13_lv_nmos w=2u l=0.5u ; as xsw1
xsw10 REFP CHOP rp VDDA sg13_lv_pmos w=2u l=0.2u ; as xsw2
xsw11 REFN chopb rn VSSA sg13_lv_nmos w=2u l=0.5u ; as xsw1
xsw12 REFN CHOP rn VDDA sg13_lv_pmos w=2u l=0.2u ; as xsw2
xsw13 REFP CHOP rn VSSA sg13_lv_nmos w=2u l=0.5u ; as xsw1
xsw14 REFP chopb rn VDDA sg13_lv_pmos w=2u l=0.2u ; as xsw2
xsw15 REFN CHOP rp VSSA sg13_lv_nmos w=2u l=0.5u ; as xsw1
xsw16 REFN chopb rp VDDA sg13_lv_pmos w=2u l=0.2u ; as xsw2

* STRONGARM
* The tail switches on with CLK, 2.55 ns before CLKD releases the reset at tt.
* The kickback of the input pairs settles in that gap while the reset devices load the
* X nodes, so the latch starts from settled inputs. A common tail edge gave thresholds
* tens of mV off, because the ladder taps and the inputs recover at different rates.
xtail tail CLK VSSA VSSA sg13_lv_nmos w=4u l=0.13u ng=2 ; full overdrive on the pairs, a weak tail doubled the threshold error
xin1 xp gp tail VSSA sg13_lv_nmos w=4u l=0.5u ng=2 ; L=0.5u for lower Vth at 0.6 V common mode, 2 um2 for offset
xin2 xn gn tail VSSA sg13_lv_nmos w=4u l=0.5u ng=2 ; matched to xin1
xref1 xp rn tail VSSA sg13_lv_nmos w=4u l=0.5u ng=2 ; matched to xin1
xref2 xn rp tail VSSA sg13_lv_nmos w=4u l=0.5u ng=2 ; matched to xin1
xnl1 outn outp xp VSSA sg13_lv_nmos w=4u l=0.26u ; twice minimum length, where the 2 nm length draw is 0.8%
xnl2 outp outn xn VSSA sg13_lv_nmos w=4u l=0.26u ; as xnl1
xpl1 outn outp VDDA VDDA sg13_lv_pmos w=2u l=0.13u ; minimum length for fast regeneration
xpl2 outp outn VDDA VDDA sg13_lv_pmos w=2u l=0.13u ; as xpl1

* RESET
xrs1 outn CLKD VDDA VDDA sg13_lv_pmos w=2u l=0.5u ; as xrs3, resets within the low phase
xrs2 outp CLKD VDDA VDDA sg13_lv_pmos w=2u l=0.5u ; as xrs1
xrs3 xp CLKD VDDA VDDA sg13_lv_pmos w=2u l=0.5u ; load of the pairs in the gap, long so the length draw is 0.4%
xrs4 xn CLKD VDDA VDDA sg13_lv_pmos w=2u l=0.5u ; as xrs3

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
