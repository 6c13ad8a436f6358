* The cells of bench comparator_offset
* ladder
.subckt ladder VREFP VREFN TP3 TP2 TP1 TMID TN1 TN2 TN3 VSSA
xrtop VREFP TP3 VSSA rppd w=1u l=33.78u b=0
.ends ladder

* comparator
.subckt comparator INP INN REFP REFN CLK CLKD CHOP Q QB VDDA VSSA
xin1 xp gp tail VSSA sg13_lv_nmos w=1u l=1u
xrs3 xp CLKD VDDA VDDA sg13_lv_pmos w=1u l=1u
xsw1 INP chopb gp VSSA sg13_lv_nmos w=1u l=1u m=4
cw1 xp VSSA 1f
.ends comparator
