.subckt dac_tri SUMP SUMN P Z N CLK RSTN VREFP VREFN VCM VDDA VSSA

* LOCAL CLOCK
xmpc1 clkb CLK VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1 ; about 10 fF on the macro clock, fanout near 2.5
xmnc1 clkb CLK VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 ; as xmpc1
xmpc2 clki clkb VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1 ; fanout near 2.5, keeps the two phases close
xmnc2 clki clkb VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 ; as xmpc2

* RETIMING
* The zero flip-flop stores the inverse of Z, so all three reset to 0 and are
* the same circuit. Z is taken from its inverted output, which switches with
* the true output of the other two. The extra inverter sits on the data input,
* where 8 ns of setup hide it.
xmpzi zd Z VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ; drives one flip-flop input only
xmnzi zd Z VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as xmpzi
xffp P clki clkb RSTN pq pqb VDDA VSSA dac_tri_flop
xffz zd clki clkb RSTN zq zqb VDDA VSSA dac_tri_flop
xffn N clki clkb RSTN nq nqb VDDA VSSA dac_tri_flop

* Z LOAD
* Z drives 12u of PMOS gate less than P and N do. The dummy makes up for it
* and adds a little more, which centres the steps to zero between ss_cold and
* ff_hot.
xmdzp VDDA zqb VDDA VDDA sg13_lv_pmos w=16u l=0.13u ng=1 ; P load less Z load, plus 4u to centre the spread
xmdzn VSSA zqb VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 ; as xmdzp

* PMOS GATE DRIVE
xmpi1 pb pq VDDA VDDA sg13_lv_pmos w=5u l=0.13u ng=1 ; drives the 16u VREFP switch
xmni1 pb pq VSSA VSSA sg13_lv_nmos w=2.5u l=0.13u ng=1 ; fall sets the VREFP turn-on
xmpi2 zb zqb VDDA VDDA sg13_lv_pmos w=9u l=0.13u ng=1 ; drives both 18u VCM PMOS
xmni2 zb zqb VSSA VSSA sg13_lv_nmos w=4u l=0.13u ng=1 ; fall sets the VCM turn-on, balanced against ss_cold
xmpi3 nb nq VDDA VDDA sg13_lv_pmos w=5u l=0.13u ng=1 ; as xmpi1
xmni3 nb nq VSSA VSSA sg13_lv_nmos w=2.5u l=0.13u ng=1 ; as xmni1

* NMOS GATE DRIVE
* The one-hot controls make NOR(Z, N) equal to P, so every switch gate is one
* stage from the flip-flops and no polarity waits for an extra inverter. Z sits
* on top of the P and N stacks, and each side's VCM gate has its own NOR with
* the stack order mirrored, so P and N steps stay symmetric.
xmpo1a pta zqb VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=1 ; series pull-up, 2x the inverter
xmpo1b pt nq pta VDDA sg13_lv_pmos w=8u l=0.13u ng=1 ; as xmpo1a
xmno1a pt zqb VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 ; same fall as the inverters
xmno1b pt nq VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 ; as xmno1a
xmpo3a nta zqb VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=1 ; mirror of xmpo1a
xmpo3b nt pq nta VDDA sg13_lv_pmos w=8u l=0.13u ng=1 ; mirror of xmpo1b
xmno3a nt zqb VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 ; mirror of xmno1a
xmno3b nt pq VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 ; mirror of xmno1b
xmpo2a zpa pq VDDA VDDA sg13_lv_pmos w=12u l=0.13u ng=1 ; fast rise, VCM NMOS needs the full rail
xmpo2b zpt nq zpa VDDA sg13_lv_pmos w=12u l=0.13u ng=1 ; as xmpo2a
xmno2a zpt pq VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 ; as xmno1a
xmno2b zpt nq VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 ; as xmno1a
xmpo4a zna nq VDDA VDDA sg13_lv_pmos w=12u l=0.13u ng=1 ; mirror of xmpo2a
xmpo4b znt pq zna VDDA sg13_lv_pmos w=12u l=0.13u ng=1 ; mirror of xmpo2b
xmno4a znt nq VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 ; mirror of xmno2a
xmno4b znt pq VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 ; mirror of xmno2b

* SUMP SIDE
* Switches sit at the reference end, where VREFN and VREFP give 0.73 V and
* 0.85 V of drive at 1.08 V. The bar then isolates the summing node from the
* switch glitches.
xmsp1 VREFN pt xp VSSA sg13_lv_nmos w=7u l=0.3u ng=2 ; 0.3u beats 0.13u per square (halo), about 265 ohm at tt
xmsp2 VREFP nb xp VDDA sg13_lv_pmos w=16u l=0.13u ng=2 ; about 260 ohm at tt, so the path is 17.5k
xmsp3 VCM zpt xp VSSA sg13_lv_nmos w=10u l=0.3u ng=2 ; lowest-threshold length, settles the bar into VCM from VREFN at ss_cold
xmsp4 VCM zb xp VDDA sg13_lv_pmos w=18u l=0.13u ng=2 ; carries the node into VCM from VREFP, width sets the step to zero

* SUMP BAR
* A unit is 1.436k at tt with its heads, so twelve give 17.23k and the switch
* has 270 ohm of the 17.5k path.
xrp1 xp rp1 VSSA rppd w=2u l=10.84u b=0 ; unit segment of the common-centroid array
xrp2 rp1 rp2 VSSA rppd w=2u l=10.84u b=0 ; as xrp1
xrp3 rp2 rp3 VSSA rppd w=2u l=10.84u b=0 ; as xrp1
xrp4 rp3 rp4 VSSA rppd w=2u l=10.84u b=0 ; as xrp1
xrp5 rp4 rp5 VSSA rppd w=2u l=10.84u b=0 ; as xrp1
xrp6 rp5 rp6 VSSA rppd w=2u l=10.84u b=0 ; as xrp1
xrp7 rp6 rp7 VSSA rppd w=2u l=10.84u b=0 ; as xrp1
xrp8 rp7 rp8 VSSA rppd w=2u l=10.84u b=0 ; as xrp1
xrp9 rp8 rp9 VSSA rppd w=2u l=10.84u b=0 ; as xrp1
xrp10 rp9 rp10 VSSA rppd w=2u l=10.84u b=0 ; as xrp1
xrp11 rp10 rp11 VSSA rppd w=2u l=10.84u b=0 ; as xrp1
xrp12 rp11 SUMP VSSA rppd w=2u l=10.84u b=0 ; as xrp1

* SUMN SIDE
xmsn1 VREFN nt xn VSSA sg13_lv_nmos w=7u l=0.3u ng=2 ; as xmsp1
xmsn2 VREFP pb xn VDDA sg13_lv_pmos w=16u l=0.13u ng=2 ; as xmsp2
xmsn3 VCM znt xn VSSA sg13_lv_nmos w=10u l=0.3u ng=2 ; as xmsp3
xmsn4 VCM zb xn VDDA sg13_lv_pmos w=18u l=0.13u ng=2 ; as xmsp4

* SUMN BAR
xrn1 xn rn1 VSSA rppd w=2u l=10.84u b=0 ; as xrp1
xrn2 rn1 rn2 VSSA rppd w=2u l=10.84u b=0 ; as xrp1
xrn3 rn2 rn3 VSSA rppd w=2u l=10.84u b=0 ; as xrp1
xrn4 rn3 rn4 VSSA rppd w=2u l=10.84u b=0 ; as xrp1
xrn5 rn4 rn5 VSSA rppd w=2u l=10.84u b=0 ; as xrp1
xrn6 rn5 rn6 VSSA rppd w=2u l=10.84u b=0 ; as xrp1
xrn7 rn6 rn7 VSSA rppd w=2u l=10.84u b=0 ; as xrp1
xrn8 rn7 rn8 VSSA rppd w=2u l=10.84u b=0 ; as xrp1
xrn9 rn8 rn9 VSSA rppd w=2u l=10.84u b=0 ; as xrp1
xrn10 rn9 rn10 VSSA rppd w=2u l=10.84u b=0 ; as xrp1
xrn11 rn10 rn11 VSSA rppd w=2u l=10.84u b=0 ; as xrp1
xrn12 rn11 SUMN VSSA rppd w=2u l=10.84u b=0 ; as xrp1
.ends

.subckt dac_tri_flop D CLKI CLKB RSTN Q QB VDDA VSSA

* MASTER
* Open while CLK is high. Both gates are NAND2, one with its second input
* tied high, so the two slave inputs are driven with the same strength.
xmpm1 D CLKB a VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ; data has 8 ns to settle
xmnm1 D CLKI a VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as xmpm1
xmpm2 b a VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ; writes the slave through xmps2
xmpm3 b RSTN VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ; as xmpm2
xmnm2 b a bm VSSA sg13_lv_nmos w=2u l=0.13u ng=1 ; series pair, fall close to the rise
xmnm3 bm RSTN VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 ; as xmnm2
xmpm4 c b VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ; copy of xmpm2
xmpm5 c VDDA VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ; copy of xmpm3, held off
xmnm4 c b cm VSSA sg13_lv_nmos w=2u l=0.13u ng=1 ; copy of xmnm2
xmnm5 cm VDDA VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 ; copy of xmnm3, held on
xmpm6 c CLKI a VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ; holds the master while CLK is low
xmnm6 c CLKB a VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as xmpm6

* SLAVE
* Open while CLK is low. Both nodes are written at once through matched
* gates, and the keeper only holds the state.
xmps1 c CLKI s VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ; PMOS passes the rise, 2x NMOS
xmns1 c CLKB s VSSA sg13_lv_nmos w=1u l=0.13u ng=1 ; passes the fall
xmps2 b CLKI sb VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ; as xmps1
xmns2 b CLKB sb VSSA sg13_lv_nmos w=1u l=0.13u ng=1 ; as xmns1
xmpk1 sb s VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 ; weak keeper, loses to the write
xmpk2 sb RSTN VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 ; resets the slave while it is shut
xmnk1 sb s km VSSA sg13_lv_nmos w=0.15u l=0.5u ng=1 ; as xmpk1
xmnk2 km RSTN VSSA VSSA sg13_lv_nmos w=0.15u l=0.5u ng=1 ; as xmpk1
xmpk3 s sb VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 ; as xmpk1
xmnk3 s sb VSSA VSSA sg13_lv_nmos w=0.15u l=0.5u ng=1 ; as xmpk1

* EDGE ALIGNMENT
* The falling slave node is written as soon as CLKB rises, the rising one only
* once CLKI has fallen. The cross-coupled pair, as strong as the inverters
* that drive it, holds align and alignb until both slave nodes have moved, so
* a captured 1 and a captured 0 leave at the same time.
xmpa1 align sb VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ; light load on the slave
xmna1 align sb VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 ; as xmpa1
xmpa2 alignb s VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ; copy of xmpa1
xmna2 alignb s VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 ; copy of xmna1
xmpx1 alignb align VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ; equal to xmpa1, stronger would never let go
xmnx1 alignb align VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 ; as xmpx1
xmpx2 align alignb VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ; copy of xmpx1
xmnx2 align alignb VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 ; copy of xmnx1

* OUTPUTS
xmpq Q alignb VDDA VDDA sg13_lv_pmos w=9u l=0.13u ng=1 ; about 45u of drive gates, ratio centres the step spread over corners
xmnq Q alignb VSSA VSSA sg13_lv_nmos w=4u l=0.13u ng=1 ; as xmpq
xmpqb QB align VDDA VDDA sg13_lv_pmos w=9u l=0.13u ng=1 ; copy of xmpq
xmnqb QB align VSSA VSSA sg13_lv_nmos w=4u l=0.13u ng=1 ; copy of xmnq
.ends
