.subckt dac_tri SUMP SUMN P Z N VREFP VREFN VCM VDDA VSSA

* PMOS GATE DRIVE
xmpi1 pb P VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1 ; drives the 12u VREFP switch
xmni1 pb P VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 ; fall sets the VREFP turn-on
xmpi2 zb Z VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1 ; drives both VCM PMOS
xmni2 zb Z VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 ; as xmni1
xmpi3 nb N VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1 ; as xmpi1
xmni3 nb N VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 ; as xmni1

* NMOS GATE DRIVE
* The one-hot controls make NOR(Z, N) equal to P, so every switch gate is one
* stage from the inputs and no polarity waits for an extra inverter. Z sits on
* top of the P and N stacks, and each side's VCM gate has its own NOR with
* the stack order mirrored, so P and N steps stay symmetric.
xmpo1a pta Z VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=1 ; series pull-up, 2x the inverter
xmpo1b pt N pta VDDA sg13_lv_pmos w=8u l=0.13u ng=1 ; as xmpo1a
xmno1a pt Z VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 ; same fall as the inverters
xmno1b pt N VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 ; as xmno1a
xmpo3a nta Z VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=1 ; mirror of xmpo1a
xmpo3b nt P nta VDDA sg13_lv_pmos w=8u l=0.13u ng=1 ; mirror of xmpo1b
xmno3a nt Z VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 ; mirror of xmno1a
xmno3b nt P VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 ; mirror of xmno1b
xmpo2a zpa P VDDA VDDA sg13_lv_pmos w=12u l=0.13u ng=1 ; fast rise, VCM NMOS needs the full rail
xmpo2b zpt N zpa VDDA sg13_lv_pmos w=12u l=0.13u ng=1 ; as xmpo2a
xmno2a zpt P VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 ; as xmno1a
xmno2b zpt N VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 ; as xmno1a
xmpo4a zna N VDDA VDDA sg13_lv_pmos w=12u l=0.13u ng=1 ; mirror of xmpo2a
xmpo4b znt P zna VDDA sg13_lv_pmos w=12u l=0.13u ng=1 ; mirror of xmpo2b
xmno4a znt N VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 ; mirror of xmno2a
xmno4b znt P VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 ; mirror of xmno2b

* SUMP SIDE
* Switches sit at the reference end, where VREFN and VREFP give 0.73 V and
* 0.85 V of drive at 1.08 V. The bar then isolates the summing node from the
* switch glitches.
xmsp1 VREFN pt xp VSSA sg13_lv_nmos w=6u l=0.3u ng=2 ; 0.3u beats 0.13u per square (halo), about 190 ohm
xmsp2 VREFP nb xp VDDA sg13_lv_pmos w=12u l=0.13u ng=2 ; about 300 ohm, flat over corners
xmsp3 VCM zpt xp VSSA sg13_lv_nmos w=6u l=0.3u ng=2 ; lowest-threshold length, carries the node into VCM from VREFN
xmsp4 VCM zb xp VDDA sg13_lv_pmos w=8u l=0.13u ng=2 ; carries the node into VCM from VREFP, width sets the step to zero
xrp xp SUMP VSSA rppd w=1u l=66.55u b=0 ; 17.5k path less about 320 ohm of switch at tt

* SUMN SIDE
xmsn1 VREFN nt xn VSSA sg13_lv_nmos w=6u l=0.3u ng=2 ; as xmsp1
xmsn2 VREFP pb xn VDDA sg13_lv_pmos w=12u l=0.13u ng=2 ; as xmsp2
xmsn3 VCM znt xn VSSA sg13_lv_nmos w=6u l=0.3u ng=2 ; as xmsp3
xmsn4 VCM zb xn VDDA sg13_lv_pmos w=8u l=0.13u ng=2 ; as xmsp4
xrn xn SUMN VSSA rppd w=1u l=66.55u b=0 ; as xrp
.ends
