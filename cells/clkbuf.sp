.subckt clkbuf CLK CLKC VDDA VSSA
xn1 clkb CLK VSSA VSSA sg13_lv_nmos w=1u l=0.13u ; small input load on the pin
xp1 clkb CLK VDDA VDDA sg13_lv_pmos w=2u l=0.13u ; twice the NMOS for even edges
xn2 CLKC clkb VSSA VSSA sg13_lv_nmos w=4u l=0.13u ng=2 ; drives seven tails and 28 reset gates
xp2 CLKC clkb VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=4 ; twice xn2 for even edges
cw1 CLKC VSSA 30f ; estimated wire load
.ends
