# dash-quant datasheet

dash-quant is a second-order continuous-time delta-sigma modulator for the receive baseband of a low-power radio,
delivered as hard IP on IHP SG13G2. It converts a 500 kHz channel at a 32 MHz clock (OSR 32) into a 3-bit code,
runs from one 1.2 V supply, and needs no calibration or trim.

The modulator uses dual quantization. A 3-bit flash quantizer closes an inner loop at the second integrator through
a 7-element unary DAC. A digital requantizer reduces the same code to three levels for the outer DAC at the input,
so the DAC that sets linearity is tri-level and linear by construction. A small correction DAC at the second
integrator cancels the requantization error, and a resonator puts the NTF zeros at 289 kHz. The output is the flash
code, CODE[2:0], one sample per clock. A decimation filter is not part of the IP.

```
 INP/INN --> [ integ1 ] --> [ integ2 ] --> [ flash ] --> THERM[6:0] --> [ dq_requant ] --> CODE[2:0]
                 ^              ^              ^                              |
                 |              |              +-- CHOP[6:0] <----------------+
                 +-- OUT_P/Z/N  +-- INNER_T[6:0], CORR_P/Z/N[3:0] <-----------+
```

The analog macro holds both integrators, the flash with its clock buffer, the bias and the reference decoupling.
The requantizer `dq_requant` is synthesisable SystemVerilog, placed beside the macro in the digital area.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDDA, VSSA | supply | analog supply, 1.2 V nominal |
| INP, INN | in | differential input, 1.0 V peak-to-peak differential full scale, common mode 0.6 V; 20 kOhm per side to a virtual ground |
| VREFP, VREFN | in | references, 0.85 V and 0.35 V, each from a source of at most 20 Ohm; decoupled on chip with 20 pF each |
| VCM | in | common-mode reference, 0.60 V, from a source of at most 20 Ohm; decoupled on chip with 20 pF |
| IBIAS | in | 10 uA bias current, sunk into the macro |
| CLK | in | 32 MHz clock, 2 ps rms jitter or less; the flash samples on the rising edge |
| RST_N | in | active-low reset, held low for at least two clock periods with CLK running; holds the outer DAC at its zero level |
| THERM[6:0] | out | flash decisions, each swapped by its chop bit, held by SR latches until the StrongARMs resolve after the next rising edge, from about 2.1 ns (ff_hot) to 4.1 ns (ss_cold) and earlier with fast devices and cold |
| CHOP[6:0] | in | swap bit of each comparator for the next sample, from dq_requant |
| OUT_P, OUT_Z, OUT_N | in | one-hot outer decision from dq_requant, registered inside the macro on the falling edge |
| INNER_T[6:0] | in | inner DAC controls from dq_requant |
| CORR_P/Z/N[3:0] | in | one-hot controls of the correction elements (1, 2, 4 and 8 half units) |

| Pin of dq_requant | Direction | Function |
|---|---|---|
| clk | in | the macro's CLK |
| rst_n | in | active-low asynchronous reset |
| therm[6:0] | in | from the macro's THERM |
| chop[6:0] | out | chop bits for the next sample, from a seeded PRBS31, registered on the falling edge |
| out_p, out_z, out_n | out | outer decision, combinational from therm and the state |
| inner_t[6:0], corr_p/z/n[3:0] | out | registered on the falling edge |
| code[2:0] | out | count of ones in the true decisions (therm with the swap undone), registered on the falling edge; the flash code is v = 2 code - 7 |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -20 | 27 | 85 | C |
| Clock frequency | | 32 | | MHz |
| Clock jitter | | | 2 | ps rms |
| Reference source resistance (each of VREFP, VREFN, VCM) | | | 20 | Ohm |
| IBIAS | | 10 | | uA |
| Input source resistance per side | | 50 | | Ohm |

The process corners judged are tt (1.2 V, 27 C), ss_cold (ss MOS with slow resistors, capacitors and bipolars, 1.08 V,
-20 C) and ff_hot (ff with fast passives, 1.32 V, 85 C). Every RC product of the loop moves between 0.81 and 1.21 of
nominal over these corners, and the loop meets its rows over that range without tuning.

## Operation

The flash samples the second integrator's output on the rising edge of CLK, and its SR latches present THERM once
the StrongARMs resolve. The comparators' reset is released 2.55 ns after the edge at tt, 3.56 ns at ss_cold and
2.11 ns at ff_hot, and THERM has settled by 4.08 ns at ss_cold with 0.1 mV of overdrive (flash bench over
mismatch). With fast devices and cold the release comes earlier than 2.11 ns, so THERM can change earlier too, and
the requantizer's timing takes the rising edge itself as THERM's earliest change.

Each comparator's inputs and ladder taps are swapped by its chop bit, which dq_requant presents on CHOP at the
falling edge before the sample. dq_requant keeps the bits that each sample was taken with and undoes the swap on
THERM, so every comparator's untrimmed offset changes sign pseudo-randomly from cycle to cycle and reaches the loop
as shaped noise. dq_requant registers its state on the rising edge and presents the outer decision on OUT_P, OUT_Z
and OUT_N combinationally, so it settles early in the high phase. The macro registers the outer decision in its own
flip-flops on the falling edge, and dq_requant registers INNER_T, the correction controls and CODE on the falling
edge as well, so every DAC switches about half a period after sampling. CODE is valid from shortly after each
falling edge until the next one.

Reset clears the requantizer, forces OUT_Z high, holds CHOP low, restarts the chop sequence from its seed and
resets the macro's flip-flops into the zero state. A pulse shorter than one clock period can leave one sample undone
with the wrong bits. Hold RST_N low until the supply, the references and IBIAS have settled. While RST_N is low the
outer DAC sits at zero and the inner code is held fixed, so nothing holds either integrator. They drift, the first
one to its rail, and settle only after the release. With a 1 us supply ramp and RST_N released at 1.1 us, the bias
and common-mode loops and both integrators settle within 2 us of the start of the ramp (start-up bench). With RST_N
held low to 2 us they do not settle within 2 us.

The outer element draws 14.3 uA per side from VREFP and into VREFN whenever its decision is non-zero, and switching
spikes of up to 0.56 mA at ff_hot. Through a 20 Ohm source this only scales both levels alike. A higher reference
impedance turns the code-dependent load into odd harmonics.

## Performance

Figures are from the CI run of commit d7f60ed (`.ci/run` on a clean clone, every corner, integ1 drawn), unless a row
names another run. Each says where it comes from: the model (the real-number model with every parameter measured at
that corner and sample by the model bench, integ1 extracted), extracted (the whole modulator or the block on
transistors, with integ1's extracted layout and the other blocks from their schematics) or schematic. Typical is tt
at 1.2 V and 27 C. The worst case is over tt, ss_cold and ff_hot, and over -20 C and 85 C for the stability rows.

| Parameter | Conditions | Limit | Typical | Worst | Source |
|---|---|---|---|---|---|
| SNDR | -3 dBFS, 150 kHz, 500 kHz band, each corner's nominal models | at least 64 dB | 73.3 dB | 69.4 dB (ff_hot) | model |
| SNDR with mismatch | the same, 8 mismatch samples a corner, offsets untrimmed | at least 64 dB | 71.5 to 72.9 dB | 68.2 dB (ff_hot, one sample) | model |
| SFDR with mismatch | -3 dBFS, 150 kHz, 8 mismatch samples a corner | at least 75 dB | 78.7 to 88.6 dB | 74.3 dB (ss_cold, one sample), not met | model |
| SNDR on transistors | -3 dBFS, 150 kHz, 640 codes, tt | at least 64 dB | 72.6 dB | | extracted |
| Analog supply power | tt, 1.2 V, 27 C | at most 4.5 mW | 2.36 mW | | extracted |
| Error of the mean code at +half scale | 256 codes | within +/-1 %FS | -0.28 %FS | -0.28 %FS (tt) | extracted |
| Error of the mean code at -half scale | 256 codes | within +/-1 %FS | +0.28 %FS | +0.28 %FS (tt) | extracted |
| Model less transistors, mean code at +half scale | | within +/-0.5 %FS | +0.00 %FS | -0.19 %FS (ff_hot) | model and extracted |
| Model less transistors, mean code at -half scale | | within +/-0.5 %FS | +0.01 %FS | +0.09 %FS (ff_hot) | model and extracted |
| Input-referred offset, sigma | 16 mismatch samples, tt, untrimmed | at most 2 mV | 1.82 mV | | extracted |
| Start-up | from the start of a 1 us supply ramp with RST_N released at 1.1 us, until bias, common mode and integrators settle (held low to 2 us they do not settle within 2 us) | at most 2000 ns | 1129 ns | 1254 ns (ff_hot) | extracted |
| OTA1 phase margin in integ1 | -20 C and 85 C | at least 55 deg | 75.0 deg | 70.4 deg (ff_hot, -20 C) | extracted |
| OTA1 common-mode phase margin | -20 C and 85 C | at least 45 deg | 54.6 deg | 50.0 deg (ff_hot, 85 C) | extracted |
| OTA2 phase margin in integ2, chop switches on its output | -20 C and 85 C | at least 55 deg | 83.1 deg | 79.2 deg (ff_hot, -20 C) | schematic |
| OTA2 common-mode phase margin | -20 C and 85 C | at least 45 deg | 71.7 deg | 67.7 deg (ff_hot, 85 C) | schematic |
| Flash offset sigma, each comparator's sign chopped | 16 samples at tt, 8 at ss_cold and ff_hot, pooled | 6 mV in the design plan | 6.46 mV | 6.62 mV (ff_hot), not met | schematic, `make flash-mismatch` at commit dfd0c60 |
| Flash static threshold error, sigma | the same samples, mean of both chop levels | | 0 to 1.67 mV | 1.67 mV (tt, t6) | schematic, as above |
| Flash resolve time | 0.1 mV past the threshold, over the same samples | at most 5 ns in the design plan | 2.81 ns | 4.08 ns (ss_cold) | schematic, as above |
| Peak SNDR | 150 kHz | | 75.0 dB at -1 dBFS | 70.6 dB at -2 dBFS (ff_hot) | model, `make model-records` at commit 1a31bd2 |
| Dynamic range | extrapolated to 0 dB SNDR | | 77.6 dB | 73.7 dB (ff_hot) | model, as above |
| Overload | SNDR 6 dB under its peak | | 0 dBFS | -0.5 dBFS (ff_hot) | model, as above |
| SNDR and SFDR at 10 kHz | -3 dBFS | | 72.5 dB, 83.1 dB | 69.3 dB, 81.6 dB (ff_hot) | model, as above |
| Requantizer timing slack | stock OpenROAD flow, slow and fast corners, 5% derate, THERM and RST_N from the rising edge | at least 0 ns | | setup 0.835 ns (slow corner), hold 0.094 ns (fast corner); no routing violation | routed netlist |
| integ1 area | drawn | within 250 um by 250 um | | 244.4 um by 241.25 um (58,962 um2) | layout |

The SNDR holds with the flash's untrimmed offsets in every mismatch sample: the worst of 8 reads 71.5 dB at tt,
68.4 dB at ss_cold and 68.2 dB at ff_hot, against 73.26, 69.65 and 69.41 dB with nominal thresholds.

The SFDR row is not met, by one sample: at ss_cold one of the 8 mismatch samples reads 74.3 dB, the others 76.9 to
81.8 dB, and every sample at tt and ff_hot reads 78.7 dB or more. The comparators' untrimmed offsets (about 6.5 mV
sigma) are chopped, so they reach the loop as shaped noise and no longer bend the quantizer. What is left at ss_cold
is the loop itself: in 32 model draws of the offsets a corner, ss_cold keeps 76.6 dB at 150 kHz in the worst draw
with the outer element's transition charges as measured, and 71.3 dB with them at zero. Without mismatch the model
reads 85.6, 77.2 and 81.3 dB at tt, ss_cold and ff_hot.

Thermal noise in the model is an estimate from .noise at the operating point (53 nV/rtHz at the input at tt), since
ngspice has no periodic noise analysis, and devices are silent in the transient runs on transistors.

## Curves

The output spectrum of the transistor-level modulator at tt with the flash chopped, from the sine bench's codes in
the CI run of commit d7f60ed (integ1 extracted, 640 codes, reltol 3e-4), drawn by `scripts/plot_spectrum.py` as `make
spectrum` does:

![Output spectrum at -3 dBFS](spectrum_tt.png)

SNDR against input level at each corner, from the model (`make model-records`, commit 1a31bd2):

![SNDR against input level](sndr_vs_level.png)

The drawn first integrator with its tri-level DAC (`make layout-plot`):

![Layout of integ1](integ1_layout.png)
