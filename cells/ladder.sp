.subckt ladder VREFP VREFN TP3 TP2 TP1 TMID TN1 TN2 TN3 VSSA
* END SEGMENTS
xrtop VREFP TP3 VSSA rppd w=1u l=33.78u b=0 ; 8.75 kOhm, seven units with one pair of heads, 175 mV
xrbot TN3 VREFN VSSA rppd w=1u l=33.78u b=0 ; 8.75 kOhm

* TAP SEGMENTS
xr1 TP3 TP2 VSSA rppd w=1u l=4.59u b=0 ; 1.25 kOhm unit, 25 mV at 20 uA
xr2 TP2 TP1 VSSA rppd w=1u l=4.59u b=0 ; as xr1
xr3 TP1 TMID VSSA rppd w=1u l=4.59u b=0 ; as xr1
xr4 TMID TN1 VSSA rppd w=1u l=4.59u b=0 ; as xr1
xr5 TN1 TN2 VSSA rppd w=1u l=4.59u b=0 ; as xr1
xr6 TN2 TN3 VSSA rppd w=1u l=4.59u b=0 ; as xr1

* TAP DECOUPLING
* Each tap takes about 10 fC of kickback from two comparator gates every edge.
* 1 pF holds it to a few mV, which is common to both taps of a comparator.
xct3 TP3 VSSA cap_cmim w=25.8u l=25.8u ; 1 pF
xct2 TP2 VSSA cap_cmim w=25.8u l=25.8u ; as xct3
xct1 TP1 VSSA cap_cmim w=25.8u l=25.8u ; as xct3
xcm TMID VSSA cap_cmim w=25.8u l=25.8u ; as xct3
xcn1 TN1 VSSA cap_cmim w=25.8u l=25.8u ; as xct3
xcn2 TN2 VSSA cap_cmim w=25.8u l=25.8u ; as xct3
xcn3 TN3 VSSA cap_cmim w=25.8u l=25.8u ; as xct3
.ends
