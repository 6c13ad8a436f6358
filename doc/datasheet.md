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
                 ^              ^                                             |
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
| RST_N | in | active-low reset; holds the outer DAC at its zero level |
| THERM[6:0] | out | flash thermometer code, held by SR latches until about 1.3 ns after the next rising edge |
| OUT_P, OUT_Z, OUT_N | in | one-hot outer decision from dq_requant, registered inside the macro on the falling edge |
| INNER_T[6:0] | in | inner DAC controls from dq_requant |
| CORR_P/Z/N[3:0] | in | one-hot controls of the correction elements (1, 2, 4 and 8 half units) |

| Pin of dq_requant | Direction | Function |
|---|---|---|
| clk | in | the macro's CLK |
| rst_n | in | active-low asynchronous reset |
| therm[6:0] | in | from the macro's THERM |
| out_p, out_z, out_n | out | outer decision, combinational from therm and the state |
| inner_t[6:0], corr_p/z/n[3:0] | out | registered on the falling edge |
| code[2:0] | out | count of ones in therm, registered on the falling edge; the flash code is v = 2 code - 7 |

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

The flash samples the second integrator's output on the rising edge of CLK and its SR latches present THERM about
1.3 ns later. dq_requant registers its state on that rising edge and presents the outer decision on OUT_P, OUT_Z and
OUT_N combinationally, so it settles early in the high phase. The macro registers the outer decision in its own
flip-flops on the falling edge, and dq_requant registers INNER_T, the correction controls and CODE on the falling
edge as well, so every DAC switches about half a period after sampling. CODE is valid from shortly after each
falling edge until the next one.

Reset clears the requantizer, forces OUT_Z high and resets the macro's flip-flops into the zero state. Hold RST_N
low until the supply, the references and IBIAS have settled. The bias and common-mode loops and both integrators
settle within 2 us of the start of a 1 us supply ramp.

The outer element draws 14.3 uA per side from VREFP and into VREFN whenever its decision is non-zero, and switching
spikes of up to 0.56 mA at ff_hot. Through a 20 Ohm source this only scales both levels alike. A higher reference
impedance turns the code-dependent load into odd harmonics.

## Performance

FIGURES

## Curves

![Output spectrum at -3 dBFS](spectrum_tt.png)

![SNDR against input level](sndr_vs_level.png)

![Layout of integ1](integ1_layout.png)
