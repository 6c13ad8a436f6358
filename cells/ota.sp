.subckt ota INP INN OUTP OUTN SENSEP SENSEN VCM IBIAS VDDA VSSA params: wpair=48u lpair=3u lnull=4u wmiller=24.15u
* OTA1 keeps the 144 um2 pair for offset. OTA2 takes a small pair, because its
* input capacitance with Rz would put a pole near the crossover.
* OTA2 keeps the first compensation (lnull=7.5u, wmiller=21.6u), which leaves it
* more than 15 dB of gain margin.

* BIAS
xmb0 IBIAS IBIAS VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1 ; unit finger, 10 uA
xmb1 VBP IBIAS VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1 ; 10 uA into the cascode bias chain
xrbp PBIAS VBP VSSA rppd w=1u l=58u b=0 ; 15k, sets the headroom of the top sources
xmb2 PBIAS PBIAS VDDA VDDA sg13_lv_pmos w=6u l=2u ng=1 ; one top finger
xmb3 VBN PBIAS VDDA VDDA sg13_lv_pmos w=6u l=2u ng=1 ; one top finger, 10 uA
xrbn VBN NBIAS VSSA rppd w=1u l=58u b=0 ; 15k, sets the headroom of the bottom sinks
xmb4 NBIAS NBIAS VSSA VSSA sg13_lv_nmos w=4u l=3u ng=1 ; one bottom finger

* INPUT PAIR
xmt TAIL CMCTL VSSA VSSA sg13_lv_nmos w=8u l=0.5u ng=8 ; 80 uA, whole tail set by CMFB, short for a fast mirror
xm1 FA INP TAIL VSSA sg13_lv_nmos w={wpair} l={lpair} ng=8 ; OTA1 48u/3u, 144 um2 for offset
xm2 FB INN TAIL VSSA sg13_lv_nmos w={wpair} l={lpair} ng=8 ; as xm1

* FOLDED CASCODE
xm3 FA PBIAS VDDA VDDA sg13_lv_pmos w=48u l=2u ng=8 ; 80 uA, long for offset
xm4 FB PBIAS VDDA VDDA sg13_lv_pmos w=48u l=2u ng=8 ; 80 uA, long for offset
xm5 X1N VBP FA VDDA sg13_lv_pmos w=16u l=0.3u ng=4 ; short cascode, pole above crossover
xm6 X1P VBP FB VDDA sg13_lv_pmos w=16u l=0.3u ng=4 ; as xm5
xm7 X1N VBN BA VSSA sg13_lv_nmos w=16u l=0.3u ng=4 ; short cascode, pole above crossover
xm8 X1P VBN BB VSSA sg13_lv_nmos w=16u l=0.3u ng=4 ; as xm7
xm9 BA NBIAS VSSA VSSA sg13_lv_nmos w=16u l=3u ng=4 ; 40 uA, long for offset
xm10 BB NBIAS VSSA VSSA sg13_lv_nmos w=16u l=3u ng=4 ; 40 uA, long for offset

* OUTPUT STAGE
xm11 OUTP X1N VDDA VDDA sg13_lv_pmos w=60u l=0.4u ng=10 ; 300 uA
xm12 OUTN X1P VDDA VDDA sg13_lv_pmos w=60u l=0.4u ng=10 ; 300 uA
xm13 OUTP IBIAS VSSA VSSA sg13_lv_nmos w=60u l=1u ng=30 ; 300 uA
xm14 OUTN IBIAS VSSA VSSA sg13_lv_nmos w=60u l=1u ng=30 ; 300 uA

* COMPENSATION
* Past the zero the loop gain of OTA1 flattens at gm1 (Rc - 1/gm2) times the feedback
* factor. With 2k that level reached 0 dB when cold, so the loop gain hung near unity up
* to 400 MHz (5 deg at ff, 1.32 V, -20 C, slow passives). The zero now sits above the
* crossover, and the larger Miller capacitor restores the margins.
xrcp OUTP MCP VSSA rppd w=1u l={lnull} b=0 ; 1.1k for OTA1, flat loop gain 6 dB under unity at the worst corner
xrcn OUTN MCN VSSA rppd w=1u l={lnull} b=0 ; as xrcp
xccp MCP X1N cap_cmim w={wmiller} l={wmiller} ; 0.88 pF for OTA1, holds the common-mode margin at ff_hot
xccn MCN X1P cap_cmim w={wmiller} l={wmiller} ; as xccp

* CMFB
xrsp SENSEP CMS VSSA rppd w=0.5u l=190u b=0 ; 100k sense
xrsn SENSEN CMS VSSA rppd w=0.5u l=190u b=0 ; 100k sense
xcsp SENSEP CMS cap_cmim w=12u l=12u ; 216 fF, feeds the sense node forward past 100k, zero near 7 MHz
xcsn SENSEN CMS cap_cmim w=12u l=12u ; as xcsp
xmc0 CTAIL IBIAS VSSA VSSA sg13_lv_nmos w=4u l=1u ng=2 ; 20 uA
xmc1 CD1 CMS CTAIL VSSA sg13_lv_nmos w=8u l=1u ng=2 ; CMFB pair, 10 uA each
xmc2 CD2 VCM CTAIL VSSA sg13_lv_nmos w=8u l=1u ng=2 ; as xmc1
xmc3 CD1 CD1 VDDA VDDA sg13_lv_pmos w=8u l=0.5u ng=2 ; wide for headroom at 1.08 V
xmc4 CD2 CD2 VDDA VDDA sg13_lv_pmos w=8u l=0.5u ng=2 ; wide for headroom at 1.08 V
xmc5 CMCTL CD2 VDDA VDDA sg13_lv_pmos w=8u l=0.5u ng=2 ; mirrors xmc4 into the tail control
xmc6 CMCTL CMCTL VSSA VSSA sg13_lv_nmos w=1u l=0.5u ng=1 ; short, with xmt for a fast CM pole
.ends
