.subckt integ2 INP INN OUTP OUTN FBP FBN T6 T5 T4 T3 T2 T1 T0 CP3 CP2 CP1 CP0 CZ3 CZ2 CZ1 CZ0 CN3 CN2 CN1 CN0 VREFP VREFN VCM IBIAS VDDA VSSA

* OTA2
xota SUMP SUMN OUTP OUTN FBP FBN VCM IBIAS VDDA VSSA ota wpair=16u lpair=1u lnull=7.5u wmiller=21.6u

* COUPLING RESISTORS
xr12p INP SUMP VSSA rppd w=1u l=49.97u b=0 ; 12.91k, R12 C2 = Ts / 0.605
xr12n INN SUMN VSSA rppd w=1u l=49.97u b=0 ; as xr12p

* FEEDBACK, RZ IN SERIES WITH C2
xrzp SUMP ZP VSSA rppd w=1u l=19.92u b=0 ; 5.18k, Rz C2 = 0.663 Ts compensates the DAC delay with the resonator
xrzn SUMN ZN VSSA rppd w=1u l=19.92u b=0 ; as xrzp
xc2p ZP FBN cap_cmim w=51.6u l=51.6u ; 4.0 pF, keeps the DAC bars at or under 0.52 M
xc2n ZN FBP cap_cmim w=51.6u l=51.6u ; as xc2p

* INNER AND CORRECTION DACS
xdac SUMP SUMN T6 T5 T4 T3 T2 T1 T0 CP3 CP2 CP1 CP0 CZ3 CZ2 CZ1 CZ0 CN3 CN2 CN1 CN0 VREFP VREFN VCM VDDA VSSA dac_inner

* WIRING
cwsp SUMP VSSA 20f ; estimated wire load
cwsn SUMN VSSA 20f ; estimated wire load
cwop OUTP VSSA 20f ; estimated wire load
cwon OUTN VSSA 20f ; estimated wire load
.ends
