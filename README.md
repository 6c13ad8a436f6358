# dash-quant

dash-quant is a second-order continuous-time delta-sigma modulator with dual quantization, built as hard IP on
IHP SG13G2 for the receive baseband of a low-power radio. It converts a 500 kHz channel at 32 MHz (OSR 32) from one
1.2 V supply. A 3-bit flash quantizer closes an inner loop at the second integrator, and a second-order
error-feedback requantizer reduces the same code to three levels for the outer DAC. The outer DAC, which sets
linearity, is therefore tri-level and needs no calibration. The requantization error is cancelled at the second
integrator by a correction DAC with a half-unit step, driven from the exact accumulated error of the requantizer.
A resonator from the second integrator's output back to the first integrator's input puts the NTF zeros at 289 kHz.

```
 INP/INN -Rin-+-> [ integ1: OTA1, C1 ] -R12-+-> [ integ2: OTA2, C2 + Rz ] --+--> [ flash: 7 StrongARM + ladder ] --> THERM[6:0]
              |        ^                    |                             |                                        |
              |        +---- resonator -----|-----------------------------+                                  [ dq_requant ]
       dac_tri (tri-level, 8 u,             dac_inner (7 x 1 u) + correction (tri-level, 1, 2, 4, 8 half units)        |
       retimed on the falling edge)         ^                                                                          |
              ^                             +---- INNER_T[6:0], CORR_P/Z/N[3:0], registered on the falling edge <------+--> CODE[2:0]
              +---- OUT_P/Z/N, combinational from THERM and the state, registered in dac_tri <-------------------------+
```

Every analog block is a hand-written transistor circuit with sg13_lv devices, rppd resistors and cmim capacitors
(`cells/`). The requantizer is synthesisable SystemVerilog (`rtl/dq_requant.sv`) and runs inside ngspice through
d_cosim and Verilator. The first integrator with its tri-level DAC (integ1) is drawn by a KLayout script
(`layout/integ1.py`) and signed off extracted.

## Results

`doc/datasheet.md` holds the specification table with the typical and worst figure of every row, each marked
model, extracted or schematic, and the datasheet's curves. Its figures come from a run of `.ci/run` on a clean clone
of commit fbdc0d2 with an empty HOME, on an 8-core machine (76 minutes): `signoff run signoff/integ1.toml`
ended SIGNOFF PASS, and `signoff run signoff/dqdsm.toml` ended SIGNOFF OPEN, with every failing item on the pending
list.

integ1 (OTA1 with the tri-level DAC) is drawn, and every bench that holds it simulates its extracted layout:
Magic's netlist, in `signoff/dqdsm.toml` with its identical parallel fingers merged (`scripts/merge_fingers.py`,
exact, see the design notes). Every other block is simulated from its schematic. The real-number model
(`model/`) takes every parameter from block benches that run at the same corner and mismatch sample, and judges
the SNDR and SFDR rows.

Every row is met except two, which stand on the pending list (`signoff/pending`) with their figures:

- SFDR with mismatch. The model reads 65.2 to 79.2 dB at ss_cold over 8 samples against 75 dB, because the flash's
  untrimmed threshold offsets (12 to 16 mV sigma) put the tone's third harmonic near the band edge. Three attempts
  are recorded in the design notes (SFDR with mismatch).
- The CPU budget. The run spent 462 CPU minutes against the plan's 150, so on a 2-core machine it would take
  about 230 minutes, past CI's 120 (design notes, simulation cost).

The drawn outer element's transition delays also spread over 72 to 81 ps against the 20 ps that the project's row
holds the schematic element to. That is on the pending list too.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDDA, VSSA | supply | 1.2 V analog supply (1.08 to 1.32 V) |
| INP, INN | in | input, 1.0 V peak-to-peak differential full scale, common mode 0.6 V |
| VREFP, VREFN, VCM | in | references, 0.85 V, 0.35 V and 0.60 V, each from a source of at most 20 Ohm; the macro decouples each with 20 pF on chip |
| IBIAS | in | 10 uA bias current from the bench |
| CLK | in | 32 MHz clock, the flash samples on the rising edge |
| RST_N | in | active-low reset, asserted at power-up; holds the outer DAC at zero |
| THERM[6:0] | out | flash thermometer code, held by the SR latches |
| INNER_T[6:0] | in | retimed thermometer code for the inner DAC |
| OUT_P, OUT_Z, OUT_N | in | one-hot outer decision, registered inside the macro on the falling edge of CLK |
| CORR_P/Z/N[3:0] | in | one-hot control of the correction elements, weights 1, 2, 4, 8 half units |

The requantizer `dq_requant` takes CLK, an active-low reset and THERM[6:0]. It registers its state on the rising
edge of CLK, while THERM still holds the last code, and presents the outer decision on OUT_P, OUT_Z and OUT_N
combinationally, so it settles early in the high phase and holds until the next rising edge. It registers
INNER_T, the correction controls and CODE[2:0] on the falling edge. OUT_Z is forced high while reset is asserted.
CODE counts the ones in THERM, so the flash code is v = 2 CODE - 7 and code +7 stands for +0.5 V differential. The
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
run signoff/dqdsm.toml`, then the pending list):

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
| `make flash-mismatch` | runs the flash bench over 16 mismatch samples at tt and 8 at ss_cold and ff_hot, outside CI |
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
