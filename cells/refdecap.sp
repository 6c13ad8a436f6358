.subckt refdecap VREFP VREFN VCM VSSA
* The IP takes each reference through at most 20 Ohm. 20 pF puts the time constant
* at 0.4 ns, so a switching spike of the tri-level element has died out long before the
* half period ends, and nothing of one cycle's load is left in the next.

* VREFP, 20 PF
xcp1 VREFP VSSA cap_cmim w=57.7u l=57.7u ; 5 pF unit
xcp2 VREFP VSSA cap_cmim w=57.7u l=57.7u ; 5 pF unit
xcp3 VREFP VSSA cap_cmim w=57.7u l=57.7u ; 5 pF unit
xcp4 VREFP VSSA cap_cmim w=57.7u l=57.7u ; 5 pF unit

* VREFN, 20 PF
xcn1 VREFN VSSA cap_cmim w=57.7u l=57.7u ; 5 pF unit
xcn2 VREFN VSSA cap_cmim w=57.7u l=57.7u ; 5 pF unit
xcn3 VREFN VSSA cap_cmim w=57.7u l=57.7u ; 5 pF unit
xcn4 VREFN VSSA cap_cmim w=57.7u l=57.7u ; 5 pF unit

* VCM, 20 PF
xcm1 VCM VSSA cap_cmim w=57.7u l=57.7u ; 5 pF unit
xcm2 VCM VSSA cap_cmim w=57.7u l=57.7u ; 5 pF unit
xcm3 VCM VSSA cap_cmim w=57.7u l=57.7u ; 5 pF unit
xcm4 VCM VSSA cap_cmim w=57.7u l=57.7u ; 5 pF unit
.ends
