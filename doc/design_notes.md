# Design notes

These notes keep each design failure that we met while building the first transistor-level modulator, with its
cause and fix, and the cost of simulating the whole circuit. Figures name the bench and corner of the run that gave
them. Every figure here comes from the schematic (no layout has been drawn yet).

## Loop

The loop coefficients come from impulse-invariant matching of the continuous-time loop, with a 0.5 Ts DAC delay,
to NTF(z) = (1 - z^-1)^2 / (1 - 0.6 z^-1 + 0.2 z^-2). `scripts/loop_coefficients.py` derives k1 k12 = 0.6,
k_inner = 1.039 and Rz C2 / Ts = 0.601 and prints every component value from them and the 25 mV-per-unit scaling.

| Element | Value per side |
|---|---|
| Rin | 20.0 kOhm |
| C1 | 4.46 pF |
| outer DAC path | 17.5 kOhm, switch included |
| R12 | 13.02 kOhm |
| C2 | 4.0 pF |
| Rz | 4.70 kOhm |
| inner DAC unit path | 150.4 kOhm |
| correction paths (1, 2, 4, 8 half units) | 520.8, 260.4, 130.2, 65.1 kOhm |

`scripts/loop_check.py` runs the loop behaviorally with the bit-true requantizer. With 4096 samples at -3 dBFS it
gave 73.9 dB SNDR at nominal RC, 69.2 dB at 0.81 of nominal and 69.6 dB at 1.21 of nominal, with integ1 peaking
at 15 to 18 u and the quantizer input at 7 to 17 u.

## Requantizer

The decision quantizes 400 v - 440 A[n-1] - 121 B[n-2] against +/-1600, where A is the running sum of 8 d - v and
B the running sum of A. This is NTF_D = (1 - z^-1)^2 / (1 - 0.45 z^-1)^2 scaled by 400, so every state is an exact
integer and A cannot drift. A decision that would take A beyond +/-8 is moved one level, which keeps the correction
c = -(A[n] + A[n-1]) within +/-15 half units. Only B saturates, at +/-127, and the self-check shows that it never
gets there (peak |B| of 23 over 34,039 cycles of DC, square-wave, sine and review sequences, `make selfcheck`).

## Parasitics in the schematics

Junction areas and perimeters are left to the IHP MOS subcircuits, which compute them from w, l and ng when as and
ad are 0. Wire loads are plain capacitors, each marked as an estimated wire load, on the summing nodes, the
integrator outputs, the flash inputs and the clock lines.

## Design failures

Each item names what failed, why, and what changed.

### OTA and integrators

- The first PMOS bias diode (1.5/3 um) needed about 1 V of gate drive, so the loads starved and the output common
  mode went to 1.0 to 1.14 V. The PMOS devices were widened after reading their gate voltages at ss, -20 C.
- 2 um mirror fingers ran at a higher threshold than 10 um fingers, so the output sinks drew 443 uA instead of
  300 uA and the output common mode sat 95 mV high. Every mirror now uses the same finger width, and the CMFB sets
  the whole tail.
- The plain two-stage OTA gave 49 to 53 dB of DC gain, because only 0.17 to 0.28 V was left across the input pair at
  ss_cold. The first stage became a folded cascode, which gives 60.8 to 69.7 dB (ota1_loop, all corners).
- The common-mode loop had 41 degrees of margin from a slow pole of the CMFB mirror into a long tail. The tail and its
  mirror were shortened to 0.5 um.
- The first compensation gave 55 degrees and 76 MHz. 2 kOhm nulling resistors, 0.7 pF Miller capacitors and faster
  cascodes (40 uA fold current, L = 0.3 um) gave 65 to 82 degrees.
- The current sources went into triode at ss, 85 C (58 dB gain). Shorter sources and a 15 kOhm bias resistor gave
  60.4 dB.
- OTA1's 144 um2 input pair used in OTA2 put a pole near crossover with Rz (48.7 degrees at ff_hot, -20 C). OTA2 takes
  a 16/1 um pair through the `wpair` and `lpair` parameters. Its offset is divided by the gain of integ1.

### Flash

- Driving the SR latch gates straight from the StrongARM outputs loaded them differently in each held state, which
  gave about 10 mV of hysteresis. Inverters that reset to the same state every cycle now sit between them.
- Kickback moved the thresholds by more than 30 mV, because the ladder taps and the inputs recovered at different
  rates after the tail switched on. The reset now releases about 1.3 ns after the tail turns on, and every tap has
  1 pF. Clock-driven dummy devices and a weaker tail were tried first and made it worse.

### DACs

- P and N steps of the tri-level element were asymmetric (225 against 210 ps at ss_cold), because the series PMOS
  order differed between the P and N gate drivers. Both now stack Z on top, and each side has its own mirrored VCM
  driver.
- A wider VCM switch made the steps to zero slower (42 ps of spread at ss_cold), because that switch conducts only
  near the top of its gate edge and the gate drive, not the on-resistance, sets the step. A stronger series pull-up
  on the VCM driver gave a spread of 12 to 15 ps at every corner (dac_tri bench).
- The first transition charges (about 22,000 ppm) counted the 550 ps of old state at the start of each window. That
  lead is now subtracted in the bench.

### Whole modulator

- The start-up bench at first never settled, because the common mode of the integ2 output carries 90 mV spikes from
  the comparators' kickback at every rising edge. The bench now reads each node just before the rising edge, as the
  flash does.
- At power-up the operating point leaves both integrators at their rails (integ1 at 38 u, integ2 at 46 u), since
  nothing sets their DC state. The loop recovers within about 25 cycles at tt, so every bench allows at least 40
  cycles before it measures.
- The first sine run lost its figures because `meas` does not take an expression such as `abs(x1_diff)`, and a
  failed measure voids the run. The bench now measures the maximum and minimum of each differential output and takes
  the larger magnitude.
- To halve the cost of the DC benches we tried reltol 1e-3. It gave the same codes as 1e-4 in a 20-cycle run at tt,
  but the halfscale run at ff_hot stopped with "timestep too small" at 4.4 us. Every bench is back at reltol 1e-4.

## Simulation cost

The whole modulator has 408 MOS devices (212 NMOS, 196 PMOS), 52 rppd resistors and 20 cmim capacitors. A 100-cycle run at tt
(a -3 dBFS sine, reltol 1e-4) took 389 s of CPU on one core while one other run shared the machine, which is 3.9 s
per clock cycle, and it accepted about 410 timepoints per cycle. With four to six runs sharing the machine the cost
rose to 4.5 to 5.7 s per cycle. The record lengths follow the plan (704 cycles for the sine, 2 x 300 for halfscale,
104 for the offset and 80 for start-up), so a whole `signoff run` takes about an hour on 8 cores.

The table gives the wall time of each run in the `signoff run` of commit 2cd6c76, where eight runs shared the
8 cores, and the time limit that the configuration sets at about twice that. The sine run works out at 4.1 s per
clock cycle under that load.

| Bench | Cycles a run | Runs | Wall time a run | minutes |
|---|---|---|---|---|
| sine | 704 | 1 | 48.7 min | 110 |
| halfscale | 2 x 300 | 3 | 40 to 42 min | 90 |
| offset | 104 | 16 | 8.0 to 8.4 min | 20 |
| startup | 80 | 3 | 3.4 to 3.8 min | 10 |
| ota1_loop, ota2_loop | AC only | 6 each | 11 s | 1 |

The whole `signoff run` took 49 minutes, with the sine run as the long pole. That is over the 30 minutes that CI
aims at. A two-core machine would need about three times as long.

## Open points

- OTA1's unity-gain frequency in its integrator is 63 to 85 MHz at 85 C against the 100 MHz budget, because its
  weak-inversion input pair loses gm when hot (ota1_loop). The rows hold, and the model will show what it costs.
- The CMFB loop gain is low. The settled output common modes sit 13 to 36 mV below VCM at tt and ss_cold and follow
  the supply during the ramp (startup bench).
- The flash comparators have about 10 mV of offset sigma by a small hand check of two mismatch draws. Their
  thresholds are 50 mV apart and their errors are shaped by the loop.
- The outer DAC adds 105 to 220 ps and the inner DAC 200 to 300 ps to the 0.5 Ts loop delay that Rz compensates
  (dac_tri bench and scratch runs of dac_inner).
- Each transition of the tri-level element draws up to 0.56 mA spikes from the references (ff_hot, scratch run with
  1 Ohm sources), so the references need decoupling at the top level.
