.subckt bias IBIAS IB1 IB2 VDDA VSSA

* INPUT MIRROR
xmn0 IBIAS IBIAS VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1 ; 10 uA from the bench
xmn1 PB IBIAS VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1 ; same finger as xmn0, 1:1

* OUTPUT MIRRORS
xmp0 PB PB VDDA VDDA sg13_lv_pmos w=6u l=3u ng=1 ; long for matching of the 10 uA outputs
xmp1 IB1 PB VDDA VDDA sg13_lv_pmos w=6u l=3u ng=1 ; 10 uA to OTA1
xmp2 IB2 PB VDDA VDDA sg13_lv_pmos w=6u l=3u ng=1 ; 10 uA to OTA2
.ends
