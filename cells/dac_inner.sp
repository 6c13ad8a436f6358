.subckt dac_inner SUMP SUMN T6 T5 T4 T3 T2 T1 T0 CP3 CP2 CP1 CP0 CZ3 CZ2 CZ1 CZ0 CN3 CN2 CN1 CN0 VREFP VREFN VCM VDDA VSSA

* INNER DAC
xu6 SUMP SUMN T6 VREFP VREFN VDDA VSSA dac_inner_unary
xu5 SUMP SUMN T5 VREFP VREFN VDDA VSSA dac_inner_unary
xu4 SUMP SUMN T4 VREFP VREFN VDDA VSSA dac_inner_unary
xu3 SUMP SUMN T3 VREFP VREFN VDDA VSSA dac_inner_unary
xu2 SUMP SUMN T2 VREFP VREFN VDDA VSSA dac_inner_unary
xu1 SUMP SUMN T1 VREFP VREFN VDDA VSSA dac_inner_unary
xu0 SUMP SUMN T0 VREFP VREFN VDDA VSSA dac_inner_unary

* CORRECTION DAC, 8 HALF UNITS
xc3 c3p c3n CP3 CZ3 CN3 VREFP VREFN VCM VDDA VSSA dac_inner_tri wn=2u wp=4u
xrc3p c3p SUMP VSSA rppd w=0.5u l=124.84u b=0 ; 64.5k path less 1.0k of switch at tt
xrc3n c3n SUMN VSSA rppd w=0.5u l=124.84u b=0 ; as xrc3p

* CORRECTION DAC, 4 HALF UNITS
xc2 c2p c2n CP2 CZ2 CN2 VREFP VREFN VCM VDDA VSSA dac_inner_tri wn=1u wp=2u
xrc2p c2p SUMP VSSA rppd w=0.5u l=250.0u b=0 ; 129.1k path less 2.0k of switch
xrc2n c2n SUMN VSSA rppd w=0.5u l=250.0u b=0 ; as xrc2p

* CORRECTION DAC, 2 HALF UNITS
xc1 c1p c1n CP1 CZ1 CN1 VREFP VREFN VCM VDDA VSSA dac_inner_tri wn=0.5u wp=1u
xrc1p c1p SUMP VSSA rppd w=0.5u l=499.97u b=0 ; 258.1k path less 4.1k of switch
xrc1n c1n SUMN VSSA rppd w=0.5u l=499.97u b=0 ; as xrc1p

* CORRECTION DAC, 1 HALF UNIT
* Two bars in series, because 516.3k in one bar would pass the 1 mm limit of rppd.
xc0 c0p c0n CP0 CZ0 CN0 VREFP VREFN VCM VDDA VSSA dac_inner_tri wn=0.5u wp=1u
xrc0pa c0p c0pm VSSA rppd w=0.5u l=504.07u b=0 ; half of 516.3k less 4.1k of switch
xrc0pb c0pm SUMP VSSA rppd w=0.5u l=504.07u b=0 ; as xrc0pa
xrc0na c0n c0nm VSSA rppd w=0.5u l=504.07u b=0 ; as xrc0pa
xrc0nb c0nm SUMN VSSA rppd w=0.5u l=504.07u b=0 ; as xrc0pa
.ends

.subckt dac_inner_unary SUMP SUMN T VREFP VREFN VDDA VSSA

* GATE DRIVE
xmp1 tb T VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ; a few fF of switch gate
xmn1 tb T VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as xmp1
xmp2 tt tb VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ; as xmp1
xmn2 tt tb VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as xmp1

* SWITCHES AND BARS
* Each side is an inverter supplied from VREFP and VREFN. Both steps of the
* element see the same one-stage skew between the sides, so the pulse shape
* does not depend on the code.
xmsp1 VREFN tt xp VSSA sg13_lv_nmos w=1u l=0.3u ng=1 ; about 2k at tt with xmsp2, 1.3% of the path
xmsp2 VREFP tt xp VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ; as xmsp1
xrp xp SUMP VSSA rppd w=0.5u l=303.96u b=0 ; 156.5k path less 2k of switch at tt
xmsn1 VREFN tb xn VSSA sg13_lv_nmos w=1u l=0.3u ng=1 ; as xmsp1
xmsn2 VREFP tb xn VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ; as xmsp2
xrn xn SUMN VSSA rppd w=0.5u l=303.96u b=0 ; as xrp
.ends

.subckt dac_inner_tri XP XN P Z N VREFP VREFN VCM VDDA VSSA wn=1u wp=2u

* GATE DRIVE
* Two inverters a control. These elements act at the second integrator,
* where a step-dependent delay of a few ps is shaped away, so the single-stage
* NOR drive of dac_tri is not repeated here.
xmpi1 pb P VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ; small switch gates
xmni1 pb P VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as xmpi1
xmpo1 pt pb VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ; as xmpi1
xmno1 pt pb VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as xmpi1
xmpi2 zb Z VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ; as xmpi1
xmni2 zb Z VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as xmpi1
xmpo2 zt zb VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ; as xmpi1
xmno2 zt zb VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as xmpi1
xmpi3 nb N VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ; as xmpi1
xmni3 nb N VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as xmpi1
xmpo3 nt nb VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ; as xmpi1
xmno3 nt nb VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as xmpi1

* SWITCHES
* Widths scale with the weight down to 2 half units, which keeps the switch
* share of every path between 0.8% and 1.6%.
xmsp1 VREFN pt XP VSSA sg13_lv_nmos w={wn} l=0.3u ng=1 ; 0.3u has the lowest threshold
xmsp2 VREFP nb XP VDDA sg13_lv_pmos w={wp} l=0.13u ng=1 ; twice the NMOS for equal on-resistance
xmsp3 VCM zt XP VSSA sg13_lv_nmos w={wn} l=0.3u ng=1 ; VCM at 0.6 V needs the low threshold
xmsp4 VCM zb XP VDDA sg13_lv_pmos w={wp} l=0.13u ng=1 ; helps the step down from VREFP
xmsn1 VREFN nt XN VSSA sg13_lv_nmos w={wn} l=0.3u ng=1 ; as xmsp1
xmsn2 VREFP pb XN VDDA sg13_lv_pmos w={wp} l=0.13u ng=1 ; as xmsp2
xmsn3 VCM zt XN VSSA sg13_lv_nmos w={wn} l=0.3u ng=1 ; as xmsp3
xmsn4 VCM zb XN VDDA sg13_lv_pmos w={wp} l=0.13u ng=1 ; as xmsp4
.ends
