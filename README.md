# dash-quant

dash-quant is a second-order continuous-time delta-sigma modulator with dual quantization, built as hard IP on
IHP SG13G2 for the receive baseband of a low-power radio. It converts a 500 kHz channel at 32 MHz (OSR 32) from one
1.2 V supply. A 3-bit flash quantizer closes an inner loop at the second integrator, and a second-order
error-feedback requantizer reduces the same code to three levels for the outer DAC. The outer DAC, which sets
linearity, is therefore tri-level and needs no calibration. The requantization error is cancelled at the second
integrator by a correction DAC with a half-unit step, driven from the exact accumulated error of the requantizer.
A resonator from the second integrator's output back to the first integrator's input puts the NTF zeros at 289 kHz.

```
 INP/INN -Rin-+-> [ integ1: OTA1, C1 ] -R12-+-> [ integ2: OTA2, C2 + Rz ] --+--> [ flash: 7 chopped StrongARM + ladder ] --> THERM[6:0]
              |        ^                    |                             |              ^                                 |
              |        +---- resonator -----|-----------------------------+              +---- CHOP[6:0] <----------+  [ dq_requant ]
       dac_tri (tri-level, 8 u,             dac_inner (7 x 1 u) + correction (tri-level, 1, 2, 4, 8 half units)     |        |
       retimed on the falling edge)         ^                                                                       |        |
              ^                             +---- INNER_T[6:0], CORR_P/Z/N[3:0], registered on the falling edge <---+--------+--> CODE[2:0]
              +---- OUT_P/Z/N, combinational from THERM and the state, registered in dac_tri <-----------------------------+
```

Every analog block is a hand-written transistor circuit with sg13_lv devices, rppd resistors and cmim capacitors
(`cells/`). The requantizer is synthesisable SystemVerilog (`rtl/dq_requant.sv`) and runs inside ngspice through
d_cosim and Verilator. The first integrator with its tri-level DAC (integ1) is drawn by a KLayout script
(`layout/integ1.py`) and signed off extracted. The flash's comparators are chopped: each one's inputs and ladder
taps are swapped every cycle by a pseudo-random bit from the requantizer, which undoes the swap, so their untrimmed
offsets reach the loop as shaped noise instead of a bent quantizer.

## Results

Every row of the specification at every corner it names, from one run of `.ci/run` on a clean clone of commit
d7f60ed with an empty HOME, on an 8-core machine (60 minutes): `signoff run signoff/integ1.toml` ended SIGNOFF
PASS, and `signoff run signoff/dqdsm.toml` met every row but sfdr, which is on the pending list, caught every
planted fault and ended SIGNOFF OPEN.

"Extracted" is the whole modulator or the block on transistors with integ1's extracted layout and the other blocks
from their schematics; "model" is the real-number model on parameters that block benches measured at the same
corner and mismatch sample, integ1 extracted. The worst figure is over tt, ss_cold and ff_hot.

| Row | Limit | Figure | From |
|---|---|---|---|
| sndr: SNDR, -3 dBFS, 150 kHz, 500 kHz band | at least 64 dB | 73.26 dB at tt, 69.41 dB worst (ff_hot) | model |
| sndr_mismatch (the project's row): the same with mismatch, 8 samples a corner | at least 64 dB | 71.46 to 72.95 dB at tt, 68.19 dB worst (ff_hot) | model |
| sfdr: SFDR with mismatch, 8 samples a corner | at least 75 dB | 78.7 to 88.6 dB at tt, 74.26 dB worst (ss_cold), not met | model |
| sndr_transistor: SNDR, 640 codes at tt | at least 64 dB | 72.60 dB | extracted |
| power: analog supply at tt | at most 4.5 mW | 2.36 mW | extracted |
| dc_pos, dc_neg: mean code at half scale, 256 codes | within +/-1 %FS | -0.28 and +0.28 %FS worst (tt) | extracted |
| agree_pos, agree_neg: model less transistors | within +/-0.5 %FS | -0.19 and +0.09 %FS worst (ff_hot) | model and extracted |
| offset: input-referred sigma, 16 samples at tt | at most 2 mV | 1.82 mV | extracted |
| startup: from a 1 us supply ramp, RST_N released at 1.1 us | at most 2000 ns | 1129 ns at tt, 1254 ns worst (ff_hot) | extracted |
| ota1_pm, ota1_cm_pm: OTA1 in integ1, -20 and 85 C | at least 55 and 45 deg | 70.4 and 50.0 deg worst (ff_hot) | extracted |
| ota2_pm, ota2_cm_pm: OTA2 in integ2, -20 and 85 C | at least 55 and 45 deg | 79.2 and 67.7 deg worst (ff_hot) | schematic |
| logic_bench, logic_reset, logic_route | 0 | 0 failures in 10^7 cycles, 0 unknown bits, 0 routing violations | RTL, routed netlist |
| logic setup and hold slack, slow and fast corners | at least 0 ns | setup 0.835 ns, hold 0.094 ns worst | routed netlist |
| dac_tau_spread, dac_skew (the project's rows) | at most 20 ps | 10.96 and 0.49 ps worst | schematic |

`doc/datasheet.md` holds every row with its typical and worst figure and conditions, the flash's own figures, the
curves, the pins and the operating conditions.

Four items stand on the pending list (`signoff/pending`) with their figures:

- sfdr. One mismatch sample at ss_cold reads 74.26 dB. The comparators' offsets are chopped, and the model's Monte
  Carlo puts what is left at ss_cold in the loop itself, not in the offsets (design notes, SFDR with mismatch).
- dac_tau_spread_extracted. The drawn outer element's transition delays spread over 72 to 81 ps against the 20 ps
  that the project's row holds the schematic element to.
- cpu_budget. The run above spent 371 CPU minutes against the plan's 200, and 60 minutes of wall time on 8 cores.
  Its long poles are the sine record, one ngspice run of 46 minutes that starts only after the model's 27 runs, and
  the half-scale runs. A 2-core machine would not land within CI's 120 minutes, and a machine half as fast as this
  one would need about 2 hours on 8 cores (design notes, simulation cost).
- flash_offset_sigma. The flash's pooled offset sigma, 6.46, 6.03 and 6.62 mV at tt, ss_cold and ff_hot (`make
  flash-mismatch` at commit dfd0c60, schematic), misses the plan's 6 mV.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDDA, VSSA | supply | 1.2 V analog supply (1.08 to 1.32 V) |
| INP, INN | in | input, 1.0 V peak-to-peak differential full scale, common mode 0.6 V |
| VREFP, VREFN, VCM | in | references, 0.85 V, 0.35 V and 0.60 V, each from a source of at most 20 Ohm; the macro decouples each with 20 pF on chip |
| IBIAS | in | 10 uA bias current from the bench |
| CLK | in | 32 MHz clock, the flash samples on the rising edge |
| RST_N | in | active-low reset, asserted at power-up and held low for at least two clock periods with CLK running; holds the outer DAC at zero |
| THERM[6:0] | out | flash thermometer code, each bit swapped by its chop bit, held by the SR latches |
| CHOP[6:0] | in | swap bit of each comparator for the next sample, from dq_requant, registered on the falling edge |
| INNER_T[6:0] | in | retimed thermometer code for the inner DAC |
| OUT_P, OUT_Z, OUT_N | in | one-hot outer decision, registered inside the macro on the falling edge of CLK |
| CORR_P/Z/N[3:0] | in | one-hot control of the correction elements, weights 1, 2, 4, 8 half units |

The requantizer `dq_requant` takes CLK, an active-low reset and THERM[6:0]. It registers its state on the rising
edge of CLK, while THERM still holds the last code, and presents the outer decision on OUT_P, OUT_Z and OUT_N
combinationally, so it settles early in the high phase and holds until the next rising edge. It registers
INNER_T, the correction controls and CODE[2:0] on the falling edge. OUT_Z is forced high while reset is asserted.
It draws seven chop bits a cycle from a seeded PRBS31 and presents them on CHOP at the falling edge, keeps the bits
that each sample was taken with, and undoes the swap on THERM before any other use. CODE counts the ones in the
true decisions, so the flash code is v = 2 CODE - 7 and code +7 stands for +0.5 V differential. The
static current of the outer element depends only on abs(d) (14.3 uA per side at d = +/-1 and none at zero), so a
20 Ohm source scales both levels alike.

## Use

The project needs the `signoff` command (the sign-off tool of this workplace), ngspice 45 with the IHP SG13G2 PDK
under `$PDK_ROOT`, KLayout, Verilator, Icarus Verilog, the OpenROAD flow scripts under `$FLOW_HOME` with Yosys and
OpenROAD, and Python 3 with NumPy, pytest and matplotlib. `signoff
run` judges every row of the specification at every corner and ends with one verdict line. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item is on the pending list, `signoff/pending`, which `make test`
prints.

Run the tests (the measurement tests, the requantizer self-check, `signoff run signoff/integ1.toml` and `signoff
run signoff/dqdsm.toml` side by side, then the pending list):

    make test

Other targets:

| Target | What it does |
|---|---|
| `make model` | compiles the real-number model with the requantizer RTL in Verilator (`build/model/`) |
| `make layout` | draws integ1 into `build/layout/integ1.gds` |
| `make extract` | extracts integ1 with Magic (`signoff extract`) and writes the netlist with its identical fingers merged, which `signoff/dqdsm.toml` simulates |
| `make layout-plot` | writes `doc/integ1_layout.png` from that GDS |
| `make logic`, `make logic-flow` | the requantizer's bench against the model and its reset test, and its OpenROAD flow |
| `make spectrum` | runs the sine bench at tt and writes `doc/spectrum_tt.png` |
| `make model-records` | runs the model bench at each corner, then the records too long for CI on its parameters (SNDR against level, overload, a 10 kHz tone, spectra), and writes `doc/sndr_vs_level.png` and `doc/model_spectra.png` |
| `make flash-mismatch` | runs the flash bench over 16 mismatch samples at tt and 8 at ss_cold and ff_hot, outside CI, and prints each comparator's offset sigma, the static threshold errors, the resolve time and the chop kickback (`FLASH_JOBS` cores) |
| `make flash-offset-breakdown` | breaks one comparator's threshold sigma down by device and mismatch parameter at t3 and t6, outside CI |
| `make model-monte-carlo` | runs 32 seeded draws of the comparator offsets a corner on the model bench's parameter files, chopped or static (`MC_KIND`, `MC_SIGMA`), at 150 and 165 kHz with the transition charges as measured and at zero, outside CI |
| `make crossed` | runs each block's shortest bench at the crossed corners of `corners/crossed.toml`, outside CI |
| `make settings` | compares simulator settings on full-length records (`corners/settings.toml`), outside CI |

`scripts/loop_coefficients.py` prints every resistor and capacitor value of the loop from its coefficients, and
`scripts/loop_check.py` runs a behavioral check of the loop with the bit-true requantizer over the RC range.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block |
| `benches/` | ngspice testbenches |
| `layout/` | layout script of integ1 and its plot |
| `rtl/` | requantizer and its d_cosim wrapper |
| `flow/` | settings and constraints of the requantizer's OpenROAD flow |
| `scripts/` | loop derivation, measurement code, plots |
| `model/` | real-number model, its runner and the characterization that feeds it, Python twin of the requantizer |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `corners/` | configurations for the runs outside CI (crossed corners, simulator settings) |
| `tests/` | measurement tests, requantizer benches and self-check, planted faults, `cases/` and `fixtures/` |
| `doc/` | datasheet, design review, design notes, plots |
