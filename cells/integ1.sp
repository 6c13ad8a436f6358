.subckt integ1 INP INN OUTP OUTN FBP FBN P Z N VREFP VREFN VCM IBIAS VDDA VSSA

* OTA1
xota SUMP SUMN OUTP OUTN FBP FBN VCM IBIAS VDDA VSSA ota

* INPUT RESISTORS
xrinp INP SUMP VSSA rppd w=1u l=77.6u b=0 ; 20.0k, 18 uV of noise in band, sets C1
xrinn INN SUMN VSSA rppd w=1u l=77.6u b=0 ; as xrinp

* INTEGRATING CAPACITORS
xc1p SUMP FBN cap_cmim w=54.5u l=54.5u ; 4.46 pF, Rin C1 = 2.857 Ts for k1 = 1 at 25 mV per unit
xc1n SUMN FBP cap_cmim w=54.5u l=54.5u ; as xc1p

* OUTER DAC
xdac SUMP SUMN P Z N VREFP VREFN VCM VDDA VSSA dac_tri

* WIRING
cwsp SUMP VSSA 20f ; estimated wire load
cwsn SUMN VSSA 20f ; estimated wire load
cwop OUTP VSSA 20f ; estimated wire load
cwon OUTN VSSA 20f ; estimated wire load
.ends
