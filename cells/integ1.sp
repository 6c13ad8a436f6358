.subckt integ1 INP INN OUTP OUTN FBP FBN RESP RESN P Z N CLK RSTN VREFP VREFN VCM IBIAS VDDA VSSA

* OTA1
xota SUMP SUMN OUTP OUTN FBP FBN VCM IBIAS VDDA VSSA ota

* INPUT RESISTORS
* Fourteen units a side, drawn in one common-centroid array with the twelve-unit bars
* of the outer element, so Rin and the DAC path track.
xrinp1 INP rinp1 VSSA rppd w=2u l=10.84u b=0 ; 1.43k unit, 14 make 20.0k, 18 uV of noise in band
xrinp2 rinp1 rinp2 VSSA rppd w=2u l=10.84u b=0 ; as xrinp1
xrinp3 rinp2 rinp3 VSSA rppd w=2u l=10.84u b=0 ; as xrinp1
xrinp4 rinp3 rinp4 VSSA rppd w=2u l=10.84u b=0 ; as xrinp1
xrinp5 rinp4 rinp5 VSSA rppd w=2u l=10.84u b=0 ; as xrinp1
xrinp6 rinp5 rinp6 VSSA rppd w=2u l=10.84u b=0 ; as xrinp1
xrinp7 rinp6 rinp7 VSSA rppd w=2u l=10.84u b=0 ; as xrinp1
xrinp8 rinp7 rinp8 VSSA rppd w=2u l=10.84u b=0 ; as xrinp1
xrinp9 rinp8 rinp9 VSSA rppd w=2u l=10.84u b=0 ; as xrinp1
xrinp10 rinp9 rinp10 VSSA rppd w=2u l=10.84u b=0 ; as xrinp1
xrinp11 rinp10 rinp11 VSSA rppd w=2u l=10.84u b=0 ; as xrinp1
xrinp12 rinp11 rinp12 VSSA rppd w=2u l=10.84u b=0 ; as xrinp1
xrinp13 rinp12 rinp13 VSSA rppd w=2u l=10.84u b=0 ; as xrinp1
xrinp14 rinp13 SUMP VSSA rppd w=2u l=10.84u b=0 ; as xrinp1
xrinn1 INN rinn1 VSSA rppd w=2u l=10.84u b=0 ; as xrinp1
xrinn2 rinn1 rinn2 VSSA rppd w=2u l=10.84u b=0 ; as xrinp1
xrinn3 rinn2 rinn3 VSSA rppd w=2u l=10.84u b=0 ; as xrinp1
xrinn4 rinn3 rinn4 VSSA rppd w=2u l=10.84u b=0 ; as xrinp1
xrinn5 rinn4 rinn5 VSSA rppd w=2u l=10.84u b=0 ; as xrinp1
xrinn6 rinn5 rinn6 VSSA rppd w=2u l=10.84u b=0 ; as xrinp1
xrinn7 rinn6 rinn7 VSSA rppd w=2u l=10.84u b=0 ; as xrinp1
xrinn8 rinn7 rinn8 VSSA rppd w=2u l=10.84u b=0 ; as xrinp1
xrinn9 rinn8 rinn9 VSSA rppd w=2u l=10.84u b=0 ; as xrinp1
xrinn10 rinn9 rinn10 VSSA rppd w=2u l=10.84u b=0 ; as xrinp1
xrinn11 rinn10 rinn11 VSSA rppd w=2u l=10.84u b=0 ; as xrinp1
xrinn12 rinn11 rinn12 VSSA rppd w=2u l=10.84u b=0 ; as xrinp1
xrinn13 rinn12 rinn13 VSSA rppd w=2u l=10.84u b=0 ; as xrinp1
xrinn14 rinn13 SUMN VSSA rppd w=2u l=10.84u b=0 ; as xrinp1

* INTEGRATING CAPACITORS
xc1p SUMP FBN cap_cmim w=51.7u l=51.7u ; 4.02 pF, 0.9 of k1 = 1 at 25 mV per unit, centres the model's SNDR between ss_cold and ff_hot
xc1n SUMN FBP cap_cmim w=51.7u l=51.7u ; as xc1p

* RESONATOR
* From the integ2 output, crossed for negative feedback. 1365k a side puts the NTF zeros
* at 289 kHz. Eight bars a side, because rppd stops at 1 mm.
xresp1 RESP resp1 VSSA rppd w=0.5u l=333.8u b=0 ; 170.6k, eight make 1365k
xresp2 resp1 resp2 VSSA rppd w=0.5u l=333.8u b=0 ; as xresp1
xresp3 resp2 resp3 VSSA rppd w=0.5u l=333.8u b=0 ; as xresp1
xresp4 resp3 resp4 VSSA rppd w=0.5u l=333.8u b=0 ; as xresp1
xresp5 resp4 resp5 VSSA rppd w=0.5u l=333.8u b=0 ; as xresp1
xresp6 resp5 resp6 VSSA rppd w=0.5u l=333.8u b=0 ; as xresp1
xresp7 resp6 resp7 VSSA rppd w=0.5u l=333.8u b=0 ; as xresp1
xresp8 resp7 SUMN VSSA rppd w=0.5u l=333.8u b=0 ; as xresp1
xresn1 RESN resn1 VSSA rppd w=0.5u l=333.8u b=0 ; as xresp1
xresn2 resn1 resn2 VSSA rppd w=0.5u l=333.8u b=0 ; as xresp1
xresn3 resn2 resn3 VSSA rppd w=0.5u l=333.8u b=0 ; as xresp1
xresn4 resn3 resn4 VSSA rppd w=0.5u l=333.8u b=0 ; as xresp1
xresn5 resn4 resn5 VSSA rppd w=0.5u l=333.8u b=0 ; as xresp1
xresn6 resn5 resn6 VSSA rppd w=0.5u l=333.8u b=0 ; as xresp1
xresn7 resn6 resn7 VSSA rppd w=0.5u l=333.8u b=0 ; as xresp1
xresn8 resn7 SUMP VSSA rppd w=0.5u l=333.8u b=0 ; as xresp1

* OUTER DAC
xdac SUMP SUMN P Z N CLK RSTN VREFP VREFN VCM VDDA VSSA dac_tri
.ends
