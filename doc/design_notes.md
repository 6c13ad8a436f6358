# Design notes

These notes keep each design failure that we met while building the first transistor-level modulator, with its
cause and fix, and the cost of simulating the whole circuit. Figures name the bench and corner of the run that gave
them, and come from the schematic unless they name the extracted integ1.

## Loop

The loop is matched by least squares to NTF(z) = (1 - 2 cos(w0) z^-1 + z^-2) / (1 - 0.6 z^-1 + 0.2 z^-2), with its
zeros at 289 kHz (the optimum for order 2 at a 500 kHz band). A resistor pair from the integ2 output back to the
integ1 summing node, crossed for negative feedback, forms the resonator. `scripts/loop_coefficients.py` fits k12,
k_inner, Rz C2 / Ts and the resonator gain to the first 24 samples of the target loop response, with the DAC pulse
starting 0.5 Ts plus the inner path's delay after sampling. Without the resonator the fit is exact and gives the
first landing's 0.6, 1.039 and 0.601. With it the fit is close, not exact, because the resonator also sees the Rz
term of the integ2 output, which damps its poles slightly.

| Element | Value per side |
|---|---|
| Rin | 20.0 kOhm, 14 units of 1.43 kOhm |
| C1 | 4.02 pF, 0.9 of the k1 = 1 value |
| outer DAC path | 17.5 kOhm, 12 units and the switch |
| resonator | 1365 kOhm, 8 bars |
| R12 | 12.91 kOhm |
| C2 | 4.0 pF |
| Rz | 5.18 kOhm |
| inner DAC unit path | 156.5 kOhm |
| correction paths (1, 2, 4, 8 half units) | 516.3, 258.1, 129.1, 64.5 kOhm |

`scripts/loop_check.py` runs this loop behaviorally with the bit-true requantizer, exact state updates between
switching instants, and every RC product scaled together. These are the behavioral check's figures (16,384 codes,
-3 dBFS at 150 kHz, no thermal noise or jitter), not the project's model, and one record spreads by about 1 dB.

| RC product | SQNR, zeros at DC | SQNR, resonator | peak x1 | peak quantizer input |
|---|---|---|---|---|
| 0.81 of nominal | 67.9 dB | 69.5 dB | 16.8 u | 13.1 u |
| nominal | 72.9 dB | 77.9 dB | 14.6 u | 9.5 u |
| 1.21 of nominal | 66.5 dB | 70.1 dB | 13.6 u | 8.1 u |

Both ends lose most of their margin to the same mechanism: the requantization error reaches integ2 through integ1
with one more RC factor than the correction does, so the cancellation leaks (1 - 1/s) of it at an RC scale s. A
design point scaled to 0.94 or 0.97 of nominal moved the 0.81 end up and the 1.21 end down by about 1 dB each,
within one record's spread, so the drawn values first stayed at nominal. The model, with every block characterized at
its corner, then read 64.3 dB at ss_cold and 71.7 dB at ff_hot (pole 0.45, 2^15 codes), 0.3 dB above the limit at
the slow end. The knob that moves the two ends against each other is integ1's RC: scaling C1 alone by 0.9 gave 67.5
and 68.7 dB there, scaling C2 alone changed neither end by more than 1 dB. C1 is therefore drawn at 4.02 pF, so k1,
the outer DAC and the resonator weigh 1.11 of their fitted values, and integ1 swings 1.11 times as far.

The DACs switch 0.49 ns (outer, dac_tri bench at tt) and about 0.75 ns (inner and correction, logic delay and
dac_inner drivers) after the falling edge. Delay differences between the outer path and the other two of 0, 0.36
and 1.5 ns either way moved the SQNR by at most 1.5 dB at any RC end, within a record's spread.

The resonator makes the loop gain finite at DC, so the modulator has a DC gain error of -g = -0.51%. The behavioral
check reads -0.11 to -0.17 %FS at half scale over the RC range, against zero without the resonator. It also lets
more shaped noise into the offset estimate: the sinc2 mean of 64 codes reads 0.12 mV rms away from the true input
(16 DC inputs, behavioral), against 0.07 mV with the zeros at DC, which is small beside the 2 mV sigma.

### Loop check before the resonator

The first landing's loop check divided Rz C2 / Ts by the RC scale. Rz C2 grows with the RC product, and the direct
path that it gives (Rz over the DAC resistance) does not move at all, so the old check made that path 1.5 times too
strong at 0.81 of nominal and 0.68 times too weak at 1.21. It now multiplies, and the figures above come from the
corrected check.

## Requantizer

The decision quantizes 400 v - 520 A[n-1] - 169 B[n-2] against +/-1600, where A is the running sum of 8 d - v and
B the running sum of A. This is NTF_D = (1 - z^-1)^2 / (1 - 0.35 z^-1)^2 scaled by 400, so every state is an exact
integer and A cannot drift. A decision that would take A beyond +/-8 is moved one level, which keeps the correction
c = -(A[n] + A[n-1]) within +/-15 half units. Only B saturates, at +/-127, and the self-check shows that it never
gets there (peak |B| of 26 over 34,039 cycles of DC, square-wave, sine and review sequences, `make selfcheck`).

The pole was first at 0.45, the value that the plan's review took for a requantizer bounded under every overload
sequence. The model then read 72 dB of SFDR at ss_cold against the specification's 75 dB, and the ideal loop (ideal
OTAs, no transition charges) read 72.1 dB at 1.21 of nominal RC as well, so no block could buy it back. What leaks
is the requantization error: it reaches integ2 through integ1 with one more RC factor than the correction does, and
the pole sets how much of it lies in band. With the pole at 0.35 the same parameter files read 81.4 to 82.0 dB at
ss_cold and 81.8 to 88.6 dB at tt and ff_hot (three seeds each, C1 of 4.02 pF, one-off model runs with copies of the
RTL; the section on the model gives the bench figures). 0.40 gave 75.2 to 77.4 dB at ss_cold, 0.30 and 0.25 no more
than 0.35. B stays bounded with the sharper shaping, because the A bound caps what it integrates. An exhaustive search over
every state reachable from reset under any code sequence (729 states at 0.35, 695 at 0.45, in the review of the
change) gives |A| of 8, |c| of 15 and |B| of 28 at most at 0.35 (27 at 0.45). Without the A bound both poles run
away. Over square waves of every period from 2 to 80 and DC at every code (4,000 cycles each from reset, bit-true
twin), the A bound moved a decision 0, 99 and 398 times for poles of 0.45, 0.35 and 0.30, and it acted in no model
run at -3 dBFS or below at any corner or RC end. Those moves keep the correction exact, since c is computed from the
A that results.

The state (A and both B registers) is registered on the rising edge, while THERM still holds the last code. OUT_P,
OUT_Z and OUT_N are combinational from THERM and the state, so they settle early in the high phase and hold until
the next rising edge, and dac_tri registers them on the falling edge. Reset forces OUT_Z high. INNER_T, the
correction controls and CODE stay registered on the falling edge. An Icarus run of the old and new RTL side by
side, 200,000 cycles of random codes with runs of up to 40 equal codes and random resets, gave identical INNER_T,
correction controls and CODE at every falling edge, and the new OUT as captured at the falling edge equal to the
old registered OUT. The self-check now reads A[n] and B[n] before their register (a_next, b_next), because the
registers hold A[n-1] and B[n-1] until the rising edge. In the co-simulation d_cosim's output delay is 0.4 ns, a
standard-cell flip-flop's clock-to-output time at a few tens of fF (0.29 to 0.45 ns in the kit's typical and slow
Liberty) with its pin buffer, in place of the 1 ns default.

The logic also draws the comparators' chop bits. A PRBS31 LFSR (x^31 + x^28 + 1, seed 2B6D1F35 hex) advances seven
steps a cycle, and its seven new bits, one for each comparator, are registered on CHOP[6:0] at the falling edge, so
the swap switches have the low phase to settle before the rising edge that samples with them. Every new bit comes
from bits of earlier cycles, so the seven steps are seven XOR gates. At the rising edge the logic copies CHOP into
chop_applied, the bits that THERM will carry from 2.5 to 4 ns later until the next rising edge, and every use of
THERM (the state, OUT, INNER_T and CODE) takes THERM XOR chop_applied, the comparators' true decisions. Between the
rising edge and THERM settling the decisions mix the new bits with the old THERM, and only OUT, which nothing
registers until the falling edge, sees them. Reset clears CHOP and chop_applied and loads the seed. A reset pulse
that does not span a rising edge clears chop_applied while THERM still holds a sample taken with the old bits, which
is then undone wrongly for one cycle, so RST_N must stay low for at least two clock periods with the clock running
(an Icarus bench of 4,000 random pulses found no error from 31 ns up, in the review of the change).

## Requantizer checks

Three command benches judge the logic, each at one corner because no analog corner bears on it.

- logic_bench (`scripts/logic_bench.py`, `tests/rtl/requant_bench.sv`, Verilator) runs 10^7 cycles. The first
  292,400 come from `scripts/requant_vectors.py`, written afresh each run with the Python twin's outputs: the
  behavioral loop's codes at 0.81, 1.0 and 1.21 of nominal RC with a -3 dBFS tone (8,192 codes each), full-scale
  square waves of every period from 2 to 80 (from reset and back to back), DC at every code and 200,000 random
  codes. The rest is a seeded run checked against the bench's own copy of the equations. Every cycle it checks
  OUT_P/Z/N, INNER_T, the correction controls and CODE at their edges, that OUT holds until the next rising edge,
  and, from A and B tracked at the pins, that c + A[n] + A[n-1] = 0, |A| <= 8 and that B never needs clamping. It
  prints `failures` and the first ten failing cycles, in about 35 CPU seconds. The bench plays the flash: at
  each rising edge it reads CHOP and presents THERM 1.3 ns later as the true thermometer with each bit swapped by
  its chop bit, and it checks CHOP every cycle against the twin's words and its own bit-serial LFSR. With the swap
  left undone, or undone with the bits of the next or of the last sample, it read 9,999,589 to 9,999,759 failures
  (scratch copies of the RTL).
- logic_reset (`tests/rtl/requant_reset.sv`, Icarus) asserts reset at power-up with THERM unknown, with the clock
  running, in both clock phases, and releases it in both phases followed by real codes. Every output bit must be 0
  or 1, and at its reset value while reset is held (OUT_Z high, CORR_Z all high, CHOP low), and after every
  release CHOP must follow the twin's first 16 words from the seed. It counts 55 checks of 32 bits.
- logic_flow (`scripts/logic_flow.py`, `flow/dq_requant/`) takes the RTL through the kit's stock OpenROAD flow to
  routing with CORNERS = slow fast, then times the routed design in one OpenSTA session a corner with a 5% derate.
  THERM and RST_N arrive 0 to 6.5 ns after the rising edge. The earliest change of THERM follows the flash's reset
  delay, which is shortest with fast devices and cold, so hold is timed against the edge itself. OUT_P/Z/N are
  timed to the falling edge with 0.3 ns of setup and 0.2 ns of hold for dac_tri's flip-flops, and INNER_T, the
  correction controls and CODE must arrive within 2 ns of the falling edge that launches them, since they drive the
  DAC switches directly. CHOP is timed with them.

With the pole at 0.35 the flow read no routing violation, 1.062 and 1.542 ns of setup slack and 0.304 and 0.099 ns
of hold slack at the slow and fast corners (`signoff sim` at commit 1f56b7d). The chop registers bring the logic to
85 flip-flops, and with the clock tree's buffers every 100 um its root drove 16 leaf buffers against the fanout
limit of 8, so the tree now places them every 50 um. The flow then read no routing violation, 0.842 and 1.451 ns
of setup slack and 0.301 and 0.095 ns of hold slack at the slow and fast corners (`signoff sim ... logic_flow` at
commit 5043209). The worst setup path ends at a chop output, and the fast hold slack is still the smallest margin
of the logic. With THERM and RST_N timed for hold from the rising edge itself, the CI run of commit d7f60ed read
0.835 and 1.449 ns of setup slack and 0.301 and 0.094 ns of hold slack, and OpenSTA on that run's routed design
gave the THERM paths 0.275 ns of hold slack and the release of RST_N 0.296 ns of removal slack at the fast corner.

## Outer DAC element and references

dac_tri registers OUT_P, OUT_Z and OUT_N in three identical flip-flops on the falling edge of the macro's buffered
clock, so the element's edges no longer depend on the logic's registers and routing. The Z flip-flop stores the
inverse of Z through a small inverter on its data input, so all three reset to zero under RST_N and stay one
circuit. Each is a static master of two equal NAND2 gates (one takes RST_N, the other is tied high), a slave written
on both nodes at once through matched transmission gates, and a cross-coupled stage that releases a captured 1 and
a captured 0 together. A dummy gate load on the Z line evens the three outputs. The one-stage NOR and inverter gate
drive follows as before.

The references reach the macro through at most 20 Ohm each, and `refdecap` puts 20 pF of cmim on each of VREFP,
VREFN and VCM (Rs C = 0.4 ns). The benches feed them through 20 Ohm. The element draws 14.3 uA from VREFP and into
VREFN at d = +/-1 and under 2 nA at zero, so the static load depends only on |d|. Through 20 Ohm that is 0.29 mV,
which scales the +1 and -1 levels alike, a gain error and no distortion, and it settles within the period. The dummy
pair was therefore not added: with it the static reference current would double for a change of about 37 ppm in
the nonlinear transition charge.

| dac_tri bench, schematic | tt | ss_cold | ff_hot |
|---|---|---|---|
| transition delays zp, pz, zn, nz, pn, np (ps) | 495.7, 487.3, 495.6, 487.3, 495.3, 495.3 | 716.4, 722.3, 714.7, 722.4, 711.5, 711.5 | 378.4, 371.6, 378.4, 371.6, 382.6, 382.6 |
| spread of the delays (row dac_tau_spread, at most 20 ps) | 8.5 ps | 10.9 ps | 11.0 ps |
| shift with controls 300 ps apart, either order (row dac_skew, at most 20 ps) | 0.49 ps | 0.47 ps | 0.21 ps |
| nonlinear transition charge | 217 ppm | 269 ppm | 270 ppm |
| path resistance per side | 17.49 kOhm | 19.15 kOhm | 15.92 kOhm |
| switch on-resistance | 262 Ohm | 354 Ohm | 228 Ohm |

The delay is taken from the CLK pin's falling edge to the equivalent ideal current step. Each figure comes from
`signoff sim signoff/dqdsm.toml dac_tri --corner CORNER` on the schematic. With 1 Ohm references and no decoupling
the nonlinear charge read 180, 305 and 232 ppm, so the 20 Ohm source moves it by tens of ppm either way.

## Parasitics in the schematics

Junction areas and perimeters are left to the IHP MOS subcircuits, which compute them from w, l and ng when as and
ad are 0. Wire loads outside integ1 are plain capacitors, each marked as an estimated wire load, on the integ2
summing nodes and outputs, the flash inputs and the clock lines. integ1 carries none, because every bench that
holds it simulates its extracted netlist.

## Layout of integ1

`layout/integ1.py` draws integ1 from the kit's PCells in `klayout -zz`, and `make layout` writes
`build/layout/integ1.gds`. The cell is 244.4 um by 244.1 um, and everything is mirrored about one vertical axis.
From the bottom up it holds the resistor array, the tri-level element's switches and drivers, its three flip-flops,
OTA1, and at the top C1 with the CMFB and Miller capacitors between its plates. The resonator bars run down both
edges.

- The input resistors and the element's bars form one array of 52 identical rppd units (2 um by 10.84 um) in two
  rows of 26, with a dummy at each end of each row. The upper row is the point mirror of the lower one, so the
  centroids of INP (A), INN (B), the SUMP bar (C) and the SUMN bar (D) all fall on the array centre.

  ```
  row 1: d B A D C B A D C ... B A D C B A d
  row 0: d A B C D A B C D ... A B C D A B d
  ```

- OTA1's input pair is four units a device (two fingers of 6 um by 3 um each) in two cross-coupled rows with
  dummies at both ends.

  ```
  row 1: d B A B A d
  row 0: d A B A B d      A = xm1 (gate SUMP), B = xm2 (gate SUMN)
  ```

- C1 is a symmetric pair, and the flip-flops of P and N are mirror images with the Z flip-flop on the axis.
- The resonator bars are drawn bent (b = 2, legs of 110.78 um), whose model length equals the straight 333.8 um
  bar, and the CMFB sense resistors likewise.

Layout failures met on the way, each with its fix:

- LU.b: the upper pair row sat more than 20 um from a substrate tap. A ptap strip was added above the pair.
- pSD.b, EXTB.b and EXTB.c: the Miller resistor's implant sat 0.21 um from the bias resistor's, and was moved.
- Sal.b: resonator bars at a 2.66 um pitch left 0.40 um of SalBlock space. The pitch is now 2.75 um.
- M1.d and M4.d: single-finger gate bars and one via stack were under the area rule. Bars are 0.42 um wide and
  tracks span every via.
- The kit's PCell draws narrow devices (0.15 to 0.5 um) with poly ends only 0.105 um past the active and stripes
  too short for the Metal1 area rule. The script keeps gate bars 0.22 um off the active and enlarges the pads.
- LVS found SUMP shorted to the CMFB sense node, from a reversed mirror sign that put a CMFB capacitor plate on the
  SUMP riser, and shorts between flip-flop nets from track extensions added after packing. Both were fixed in the
  placement code.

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
- The crossed corners gave OTA1 5.5 degrees at ff_slow_rc, -20 C (ff, 1.32 V, slow passives), with the crossing at
  369 MHz. Past the zero of the nulling resistor, the loop gain of a Miller OTA levels off at gm1 (Rc - 1/gm2) times
  the feedback factor. With 2 kOhm that level sat within about 1 dB of unity from 100 to 400 MHz at every cold corner,
  so the locked corners had only 2.5 to 2.8 dB of gain margin at -20 C, and the slow passives lifted it over unity.
  OTA1 now has a 1.1 kOhm nulling resistor and a 0.88 pF Miller capacitor (`lnull` and `wmiller` of the ota cell),
  which put the zero above the crossover. Read from the loop-gain curves of ota1_loop, the gain margin is at least
  6.1 dB and the phase margin at least 70 degrees at the locked and crossed corners. The larger capacitor keeps the
  common-mode margin at ff_hot, 85 C at 48.8 degrees, where a smaller nulling resistor alone gave 44. The unity-gain
  frequency falls to 45 to 61 MHz at 85 C and 67 to 92 MHz at -20 C. OTA2 keeps 2 kOhm and 0.7 pF, with more than
  15 dB of gain margin.

- Drawn, OTA1's common-mode margin fell from 48.7 to 44.7 degrees at ff_hot, 85 C (ota1_loop on the extracted
  integ1), against the 45 degree limit. The wiring on CMCTL, CD1, CD2, TAIL, CTAIL and CMS cost about 4 degrees, and no
  placement got it back. The CMFB feed-forward capacitors grew from 96 to 216 fF, which moves the sense zero to about
  7 MHz, and the extracted margin is now 50.1 degrees there (53.3 on the schematic).
- With the new compensation drawn, KLU lost the operating point of the extracted integ1 at ss_cold, -20 C (singular
  matrix, then "timestep too small"), while Sparse and four shuffled device orders converged. KLU's pivot threshold
  went from 0.1% to 1% of the column (`pivrel=1e-2`), which converges and left the ff_hot figures equal to four
  digits.

### Flash

- Driving the SR latch gates straight from the StrongARM outputs loaded them differently in each held state, which
  gave about 10 mV of hysteresis. Inverters that reset to the same state every cycle now sit between them.
- Kickback moved the thresholds by more than 30 mV, because the ladder taps and the inputs recovered at different
  rates after the tail switched on. The reset was delayed to release about 1.3 ns after the tail turns on (2.55 ns
  at tt since the chop switches, Chopped flash), and every tap has 1 pF. Clock-driven dummy devices and a weaker tail were tried first and made it worse.
- Four times the input area left the threshold sigma at about 12 mV, because half of its variance sat in the reset
  PMOS at the pair drains, whose 2 nm length draw at 0.13 um does not shrink with width. The reset PMOS and latch
  NMOS are now longer (Chopped flash, offset breakdown).
- The first chop switches, minimum-length transmission gates, slowed the gates' recovery from the tail's kick, and
  with the reset released 1.3 ns after the tail the ss_cold thresholds spread by up to 25 mV, which took the model's
  SNDR at ss_cold to 62.4 dB. Long-channel switches and a 2.55 ns reset delay at tt put them back within 1.25 mV.
- Single-device switches (PMOS on the upper node, NMOS on the lower) put a 16 mV offset on t3 at ss_cold, because
  each side's kick recovered through another device type. Every switch is a transmission gate.
- The flash bench first drove the chop pins at 1 V for level 1 instead of the supply, and read offsets of up to
  2.25 mV at tt that the circuit does not have. It also took an output 10 mV under ground for a failed read and
  stopped at ss_cold. Both are fixed, and the characterization's deck reads the same way.
- Its first kickback figures subtracted two runs at unrelated timepoints. Both runs are now resampled on one grid.

### DACs

- P and N steps of the tri-level element were asymmetric (225 against 210 ps at ss_cold), because the series PMOS
  order differed between the P and N gate drivers. Both now stack Z on top, and each side has its own mirrored VCM
  driver.
- A wider VCM switch made the steps to zero slower (42 ps of spread at ss_cold), because that switch conducts only
  near the top of its gate edge and the gate drive, not the on-resistance, sets the step. A stronger series pull-up
  on the VCM driver gave a spread of 12 to 15 ps at every corner (dac_tri bench).
- The first transition charges (about 22,000 ppm) counted the 550 ps of old state at the start of each window. That
  lead is now subtracted in the bench.
- With the flip-flops added, rising outputs led falling ones by 33 to 51 ps, because the slave's falling node is
  written through NMOS on the inverted clock, one inverter before the rising node gets its PMOS. A cross-coupled
  stage between the slave and the output now releases both together, for about 120 ps of delay at ss_cold.
- An internal node `qb` merged with the flip-flop's port `QB`, because SPICE names are case-insensitive. The nodes
  were renamed.
- The bar in twelve units read 17.23 kOhm at tt rather than 17.16 kOhm, from about 35 Ohm of head per unit. The
  VREFN and VREFP switches were widened to 7 and 16 um for a 17.49 kOhm path.
- The twelve-unit bar carries about 33 fF against 9 fF for the old single bar, so steps to zero trailed the others by
  about 30 ps at ss_cold, where the VCM switch is weak. The VCM switches went to 10 and 18 um with a stronger zb
  inverter, and the spread now trades ss_cold against ff_hot at about 11 ps each.
- The dac_tri bench's operating point failed at tt on the latches and then on the bar nodes, which carry no current
  in the zero state. The bench seeds the reset state and the bar nodes with `.nodeset`.
- ngspice keeps six digits of a time passed to meas, which shifted windows after 1 us by 5 ps, and `meas integ`
  lost about 5 ps of delay at coarse time steps. The bench integrates the current into a 1 pF capacitor through
  current-controlled sources and measures the clock edge once, early in the run.

### Whole modulator

- The start-up bench at first never settled, because the common mode of the integ2 output carries 90 mV spikes from
  the comparators' kickback at every rising edge. The bench now reads each node just before the rising edge, as the
  flash does.
- At power-up the operating point leaves both integrators at their rails (integ1 at 38 u, integ2 at 46 u), since
  nothing sets their DC state, and the loop takes about 25 cycles at tt to recover. Every bench that is not about
  start-up now starts both integrator outputs at VCM with `.ic` (`benches/initial.inc`) and allows 20 cycles (10 in
  the offset bench) before it measures. The startup bench follows the recovery itself: settle_ns is the latest time
  at which the bias, either common mode, or either integrator's differential output (read just before each rising
  edge) is outside its band. The bands of the differential outputs are 0.40 V and 0.25 V, the sine bench's peak
  swings of 357 to 370 mV and 229 to 236 mV at tt (schematic, the six full sine runs of `make settings`) rounded up.
- With the resonator the loop gain of each OTA bench turns by a full turn near 289 kHz, so the continuous phase at
  the crossing read 433 degrees of margin. The margin is now taken along the curve from 2 MHz, where the loop is
  an integrator and its phase unambiguous. The planted Miller fault reads -32 degrees on ota2_pm with this reading.
- The OTA benches' gain_db read 23 to 46 dB after the resonator replaced the DC servo, because the voltage injected
  at FB drove current through the CMFB sense resistors into the output. The gain is now read in a last AC run with
  both loops closed and a signal at INP (61.8 to 70.9 dB at tt).
- The first whole-modulator run with integ1 extracted went through gmin stepping for its operating point and then
  ran at 32 s a cycle, half of it in factoring the matrix, and the startup bench timed out at 30 minutes. KLU cut
  the factoring to a tenth.
- The first sine run lost its figures because `meas` does not take an expression such as `abs(x1_diff)`, and a
  failed measure voids the run. The bench now measures the maximum and minimum of each differential output and takes
  the larger magnitude.
- To halve the cost of the DC benches we tried reltol 1e-3. It gave the same codes as 1e-4 in a 20-cycle run at tt,
  but the halfscale run at ff_hot stopped with "timestep too small" at 4.4 us. Every bench is back at reltol 1e-4.
- The first CI run with integ1 drawn did not finish within CI's 120 minutes: with Magic's netlist and the strict
  setting the sine run alone would take about 140 CPU minutes at 12.7 s a cycle. The finger merge and the integration
  setting of the simulation cost section below are the fix.
- The dac_tri bench aborted at every corner once KLU was taken for every bench, because KLU cannot add the matrix
  entries that a `.nodeset` needs ("KLU mode cannot create a new element"). The bench had not been run between that
  change and CI. It takes the Sparse solver with `.options sparse` (it holds no extracted cell), and reads a
  transition-delay spread of 8.46 ps and a skew shift of 0.49 ps at tt again.
- The planted Miller fault gave an error in CI instead of a failed row: signoff checks the project's merged netlist
  of integ1 against the schematic wherever it is used, and the fault changes the schematic of the OTA that integ1
  holds. The fault's patch now also takes the merged netlist out of its copy, so the copy simulates Magic's netlist
  of the drawn integ1, as for a cell with no project netlist; ota2_pm then reads -39 and -32 degrees at tt
  (`signoff sim` in a patched copy).

### Benches after the chopping

- The planted fault that crosses OTA2's Miller capacitor was not caught in the CI run of commit e4943f5: at tt and
  -20 C the ota2_loop bench lost the faulted circuit's operating point ("Transient op failed") instead of reading a
  negative phase margin, which it read at the other five points (-48.7 to -33.1 deg). Behind the chop switches the
  comparators' gates have no DC path of their own while source stepping starts with the supply low, and the matrix
  went singular at them. The bench now sets rshunt (1 TOhm from every node to ground), and so does ota1_loop, which
  carries the same flash as load. Rerun after the change (`signoff sim ... ota2_loop` and `ota1_loop` at each
  corner, and ota1_loop of the integ1 configuration at tt), the clean design reads the same margins to 0.001 deg
  and OTA1's offset to 1e-7 mV, and the faulted copy reads -45.7 deg at tt and -20 C.

### Model and logic

- The sndr row was judged on each corner's nominal models alone, while the chip always carries its comparators'
  untrimmed offsets, and model_mismatch held only its SFDR to a limit. With the first flash (static offsets of
  11.8, 12.3 and 15.7 mV pooled sigma at tt, ss_cold and ff_hot) the model_mismatch run in the CI of commit fbdc0d2
  read 63.7 dB of SNDR in one of its 8 samples at ss_cold, under the 64 dB of that row (SFDR with mismatch, below).
  A static threshold error bends the quantizer's characteristic, and the error it leaves near the band edge, where
  the NTF suppresses least, falls in band. The project's row sndr_mismatch now holds the SNDR of every
  model_mismatch sample to 64 dB at each corner. The cause is mended in the flash: the reset PMOS and latch NMOS,
  which carried 61% of the threshold variance, are longer (about 6.5 mV of sigma instead of 12 to 16), and each
  comparator's inputs and taps are swapped by its chop bit every cycle, so what is left reaches the loop as shaped
  noise (Chopped flash). The CI run of commit d7f60ed read 71.46 to 72.95 dB at tt, 68.41 to 69.73 dB at ss_cold and
  68.19 to 70.11 dB at ff_hot over the same 8 samples a corner.
- With the requantizer's pole at 0.45 the model read 72 dB of SFDR at ss_cold against 75 dB, and the ideal loop no
  more at 1.21 of nominal RC. The pole moved to 0.35 (Requantizer, above).
- With C1 at 4.46 pF the model's SNDR at ss_cold stood 0.3 dB above its limit while ff_hot had 7.7 dB. C1 is now
  drawn at 4.02 pF (Loop, above).
- The model's OTA states wound up to hundreds of volts under overload. They are now held within three output limits.
- The outer element's P-side transitions switch about 60 ps after its N side once integ1 is drawn, which no row saw
  because dac_tau_spread judges the schematic element (Real-number model, above). It is open.
- The characterization's first flash search of +/-32 mV missed a threshold 33 to 40 mV off in one mismatch sample,
  at 12 to 16 mV of offset sigma. It searched +/-64 mV until the comparators were resized and chopped; at about
  6.5 mV of sigma it searches +/-32 mV again (4.9 sigma; the 24 samples of the CI run of commit e4943f5 put every
  threshold within 18.25 mV of its nominal value at both chop levels), and a threshold outside it still fails the
  characterization.
- The requantizer's first flow settings spent 524 CPU seconds, 433 of them in detailed routing. Area-oriented
  synthesis (777 cells instead of 1,095) and 50% core utilization brought the flow to 154 s with no violation.
- With the chop sequence's registers the flow's clock tree left its root driving 16 leaf buffers against the fanout limit
  of 8. The tree now places a buffer every 50 um instead of every 100 um.
- Putting the characterization's flash runs into one ngspice session saved little: loading the kit and finding the
  operating point take about 1.7 s of a 27 s run. With both chop levels and the switches, the flash part rose to
  about three times its old cost, and trapezoidal integration took back a quarter of it (Simulation cost).
- A flash deck that gave each comparator its own input, so that all seven are tested in the same cycles, ran in
  100 s instead of 385 s at tt, but read the outer thresholds 1.75 mV wider and offsets of up to 1.25 mV on a circuit
  without mismatch. With a shared input, the comparators that are not under test sit at least 50 mV from their
  thresholds and decide fast, as in the loop, and their kicks on the common ladder taps and the previous cycle's
  pattern are the loop's; with seven inputs near their thresholds at once they are not. It was not kept. Looser
  settings of the same deck moved the thresholds too: reltol 1e-3 by up to 28 mV, chgtol 4e-14 by up to 2.25 mV, one
  lead cycle instead of two by 1 mV at t0, and trtol 14 by one bracket at t3 for no saving, so the deck keeps the
  header's settings (runs of the CI's tt deck, listed under Simulation cost).

## Simulation cost

The design plan ("Dual-quantization CT delta-sigma modulator on SG13G2", section CPU time) budgets 1.8 s of CPU a
clock cycle, 150 CPU minutes for a whole signoff run of every configuration and 25 minutes for its longest run, so
that CI lands within 120 minutes on a 2-core machine. This section gives what was measured against it.

Commits dfd0c60, 5043209, e4943f5, 7db0b76 and f796567, which name runs here and in the sections on the flash and
on SFDR, held the chopped flash before it was merged and are not in the repository's history. Their code reached it
as commit 9816b73.

### Where the time goes

The whole modulator has 518 MOS devices on the schematic (the retiming flip-flops, their clock buffer and the Z
dummy added 110), 114 rppd resistors and 32 cmim capacitors. Magic extracts every finger of integ1 as a device of
its own, and every shorted dummy too, so with integ1 drawn the modulator simulated 681 MOS and about 1,560 wiring
capacitors. `perf record` over 20 cycles of the sine bench at tt put 63% of the time in the PSP model
(psp103.osdi), 15% in the maths library that it calls (pow, log, exp), 17% in ngspice itself (solver, integration,
XSPICE) and 2% in the rppd model. The cost of a run is therefore the number of MOS devices times the number of
Newton iterations, and the two levers are the device count and the iterations that the integration setting needs.

### Exact finger merge

`scripts/merge_fingers.py` writes Magic's netlist of integ1 with every set of identical parallel fingers (same
model, same four nets, same w, l, as, ad, ps and pd) as one device with m equal to their count, and drops the MOS
whose four terminals are one net. The kit's subcircuit passes m to the PSP model as its multiplier, so the merged
device carries exactly the current and charge of its fingers; end fingers with their own diffusion stay devices
of their own. integ1 goes from 330 MOS to 181 (8 dummies dropped), the modulator from 681 to 532. signoff takes
this netlist as the project's extraction of integ1 in `signoff/dqdsm.toml` and checks on every use that it matches
the schematic; `signoff/integ1.toml` keeps Magic's own netlist. In the CI runs below, the ota1_loop bench of
the two configurations gave the same phase margins, common-mode margins, gains and offsets at every corner and both
temperatures to six digits (for example 69.2836 and 50.8793 deg at ff_hot, -20 C), and a 20-cycle copy of the sine
bench gave the same codes with 25,361 Newton iterations against 25,115, in 93 s against 126 s run side by side.
The mismatch of a merged device keeps its threshold and current-factor spread, which the kit scales with
1/sqrt(m w l); its fingers share one draw of the 4 nm width and 2 nm length offsets, where Magic's netlist draws
those for each finger.

An earlier merge summed the fingers into one wide device with ng fingers. It moved OTA1's phase margin by
1.7 degrees against Magic's netlist, and its cause was not found, so it was dropped. The exact merge changes no
parameter of any finger and only counts them.

### Integration setting

ngspice lowers trtol from 7 to 1 for the whole circuit when XSPICE devices are present, and the timestep is bound
by the truncation error. Short copies of the whole-modulator benches, all on the merged integ1 unless they say
otherwise, gave these Newton iterations (the first table: 20 cycles of the sine bench at tt from the bench initial
condition; the second: the full 74 cycles of two offset samples of the first CI run below, samples 10 and 4, which
had stopped there):

| Setting | Iterations, 20 sine cycles | Accepted timepoints | Codes against trapezoidal, xtrtol 3 |
|---|---|---|---|
| trapezoidal, xtrtol 3 ("fast", taken) | 25,361 | 5,367 | reference |
| trapezoidal, xtrtol 7 | 21,089 | 4,154 | same 19 codes |
| gear, xtrtol 7 | 26,039 | 5,479 | same 19 codes |
| trapezoidal, xtrtol 3, reltol 3e-4 (Magic's netlist) | 19,027 | 3,756 | same 19 codes |
| trapezoidal, xtrtol 3, reltol 1e-3 (Magic's netlist) | 14,349 | 2,506 | part at the 6th code |
| trapezoidal, xtrtol 7, reltol 3e-4 (Magic's netlist) | stopped, 'timestep too small' at 194 ns | | |
| trapezoidal, xtrtol 3, chgtol 1e-13 | 14,760 | 2,716 | part at the 17th code |
| trapezoidal, xtrtol 3, chgtol 1e-12 | stopped, 'timestep too small' at 210 ns | | |
| trapezoidal, xtrtol 7, chgtol 1e-13 | 15,023 | 2,236 | part at the 7th code |
| trapezoidal, xtrtol 3, chgtol 1e-13, abstol 1e-10 | 14,508 | 2,717 | |

| Setting | Iterations, offset sample 10 | Iterations, offset sample 4 |
|---|---|---|
| trapezoidal, xtrtol 3 ("fast", taken) | 88,513 | 81,096 |
| gear, xtrtol 7 | 93,497 | 82,969 |
| trapezoidal, xtrtol 7 | stopped at 0.82 us | 67,387 |
| gear, xtrtol 7, chgtol 1e-13 | 53,443 | stopped at 0.44 us |
| gear, xtrtol 3, chgtol 1e-13 | 66,334 | 60,392 |
| trapezoidal, xtrtol 3, chgtol 1e-13 | stopped at 0.29 us (in CI) | stopped at 0.69 us (in CI) |

chgtol is the charge floor of ngspice's truncation test: a state's tolerance is reltol times the larger of its
charge and chgtol. At the default 1e-14 C every femtofarad node of the logic, the comparators and the DAC drivers
is held to 1e-18 C, which sets the step at every edge. At 1e-13 C those nodes get 1e-17 C, while the integrating
capacitors (4.46 pF in integ1, carrying about 0.8 pC at full swing) stay on their relative tolerance except within
about 20 mV of zero, where the floor allows 1e-17 C, a few microvolts on 4.46 pF.

The first CI run after the merge took trapezoidal integration with that floor. It stopped with 'timestep too
small' in 5 of 16 offset samples, at all three half-scale corners, in the start-up bench at ff_hot, and in 2 of 3
full sine records of `make settings`; where it ran, its sine record read 67.1 dB with an OTA2 swing of 268 mV,
against 214 to 224 mV in the three "fast" records. Trapezoidal at xtrtol 7 without the floor, and gear at
xtrtol 7 with it, each stopped on one of the two offset samples above. Gear at xtrtol 3 with the floor ran both
samples with 75% of the iterations of "fast", and was taken for the second CI run, which stopped with 'timestep
too small' at the tt and ss_cold half-scale corners (2.0 and 1.7 us). The stops that were read each came right after the rppd model warned of a
voltage past its vmax on a resistor segment, a sign that Newton left the circuit's range at a step that the looser
test allowed. So the floor is rejected, and the benches run "fast": trapezoidal at xtrtol 3 with ngspice's default
floor, which has not stopped in any run of the comparison below or of the last two CI runs. The whole-modulator
benches have since taken looser tolerances with a little damping (Cost at reltol 3e-4, Damped trapezoidal
integration).

The comparison of settings on full-length records, at every corner each bench runs at:

| Record | gear, xtrtol 1 (strict), schematic | trapezoidal, xtrtol 1, schematic | "fast", schematic | "fast", integ1 extracted |
|---|---|---|---|---|
| sine at tt, 0 uV of input offset | stopped at its 150-minute limit | 68.52 dB | not finished | 71.58 dB |
| sine at tt, 10 uV | 75.54 dB | 75.52 dB | not finished | 73.65 dB |
| sine at tt, 20 uV | 77.16 dB | 77.27 dB | not finished | 71.52 dB |
| halfscale at tt, +/- error | -0.279, +0.279 %FS | | -0.279, +0.279 %FS | -0.279, +0.279 %FS |
| halfscale at ss_cold | -0.1674, +0.1116 %FS | | -0.1116, +0.1116 %FS | -0.1116, +0.2232 %FS |
| halfscale at ff_hot | -0.3348, +0.279 %FS | | not finished | -0.1116, +0.3348 %FS |
| startup at tt, ss_cold, ff_hot | 1129, 910.2, 1222.7 ns | | the same | the same |
| offset, samples 1 to 4 | -2.4351 to +2.1645 mV | | the same four values | -1.2175, -0.5411, -0.6764, +0.8117 mV |

The schematic columns are from `make settings` runs on the schematic earlier in this work, each pair of settings
side by side on the same circuit; the extracted column is from `make settings` on the drawn view with the merged
integ1, and its sine at 0 uV and ff_hot half-scale figures are the CI runs'. The strict and "fast" sine
records did not run on the same view, so they compare only as sets within the spread of one record (about 6 dB
with the trajectory). On
the same schematic the half-scale means of the two settings agree within 0.06 %FS (two of 256 codes moving by one
level), and start-up and the offset samples to every digit. The extracted view with "fast" moves the half-scale
means by up to 0.22 %FS from the strict schematic figures (ff_hot, +half scale), which leaves 0.66 %FS of the
1 %FS limit. The "fast" sine records on the schematic were lost when the machine restarted.

### Cost of a whole signoff run

Four runs of `.ci/run` on a clean clone, on this machine's 8 cores, carried the merge and the settings above:

| Run | Commit | Setting | Ended |
|---|---|---|---|
| first | d18c72d | trapezoidal, xtrtol 3, chgtol 1e-13 | exit 2 after 52 minutes: 'timestep too small' in half-scale, offset and start-up runs, the dac_tri bench aborted, the Miller fault gave an error |
| second | c747eb9 | gear, xtrtol 3, chgtol 1e-13 | stopped before its end, after 'timestep too small' at two half-scale corners |
| third | 4c4be0d | trapezoidal, xtrtol 3 ("fast") | exit 0 in 73 minutes, 386 CPU minutes, with two runs of the second beside it for about its first 20 minutes |
| last | f8aeb6a | the same | exit 0 in 59 minutes, SIGNOFF PASS on integ1 and SIGNOFF OPEN on dqdsm, 322 CPU minutes (user time of the whole run), the same figures and sine codes as the third |

Cost of each bench in the last run, as the time from writing a run's deck to its last file, with every core busy:

| Bench | Runs | Cycles a run | Minutes a run | Minutes in all | CPU a cycle |
|---|---|---|---|---|---|
| sine | 1 | 660 | 56.3 | 56.3 | 5.1 s |
| halfscale | 3 corners x 2 polarities | 276 | 23.1 to 24.6 | 142.5 | 5.0 to 5.3 s |
| offset | 16 samples | 74 | 5.2 to 6.7 | 93.2 | 4.2 to 5.4 s |
| startup | 3 | 80 | 4.5 to 5.6 | 14.9 | 3.4 to 4.2 s |
| ota1_loop, ota2_loop, dac_tri | 15 | | 0.3 to 0.8 | 6.3 | |
| integ1 configuration (drc, lvs, pex, ota1_loop at 6 points, the layout fault) | | | | about 6 | |

A cycle costs 5.0 to 5.3 s of CPU with all 8 cores busy, and 4.5 to 5.1 s in the 20-cycle copies with fewer runs
beside them, against the budget of 1.8 s; before the merge it was 8.2 s with Magic's netlist and "fast", and
12.7 s with the strict setting, in short copies (table below). The summed CPU of the whole run was 322 minutes
against the budget of 150, and the longest run (the sine) 56.3 minutes against 25. The run took 59 minutes of wall
time on 8 cores, within CI's 120-minute limit, where the first CI run of the drawn integ1 (Magic's netlist, strict
setting) had not finished in 120. On a 2-core machine the same work would take about 165 minutes, so CI does not
land there: that miss stands, with the figures above, and is on the pending list as cpu_budget.

| Circuit and setting, short copies of the sine bench |  CPU a cycle | Accepted timepoints a cycle |
|---|---|---|
| first landing (408 MOS), gear, reltol 1e-4, Sparse | 3.9 to 4.1 s | 410 |
| schematic before the flip-flops, same setting | 6.6 to 7.1 s | 480 |
| schematic with the flip-flops, same setting | about 10 s (full sine runs) | |
| Magic's integ1, Sparse | 32 s | 490 |
| Magic's integ1, KLU | 12.7 s | 480 |
| Magic's integ1, KLU, gear with xtrtol 3 | 10.0 s | 340 |
| Magic's integ1, KLU, trapezoidal with xtrtol 3 | 8.2 s | 255 |
| merged integ1, KLU, trapezoidal with xtrtol 3 | 4.5 to 5.1 s, 2 to 7 runs beside it | 258 |

The rows were measured at different loads of the machine; run side by side, the merge alone took a quarter off.

What else would close the budget:

- reltol 3e-4 at xtrtol 3, which cut the iterations of the 20-cycle copy by 24% with the same codes, once it has run
  whole records at every corner without stopping (reltol 1e-3 stopped in the half-scale run at ff_hot),
- a lighter flip-flop in dac_tri (34 MOS each now, about 20 would do with the same edge alignment), about 8% of the
  devices,
- fewer timepoints at the clock edges, where the seven comparators, the requantizer's bridges and the DAC drivers
  take nearly 90% of the timepoints of a cycle (the 2 ns after the rising edge and the 4.4 ns after the falling
  edge, in the 20-cycle copies),
- a faster machine, since the long poles are single runs on one core.

### Cost with the model and the logic

The CI run of commit fbdc0d2 carried the model, its 24 mismatch samples, the logic benches and the flow, on this
machine's 8 cores with nothing else running. It took 76 minutes of wall time and 462 CPU minutes (user time of the
whole run), so on a 2-core machine it would take about 230 minutes. Cost of each bench, as the time from writing a
run's deck to its last file, with every core busy:

| Bench | Runs | Minutes a run | Minutes in all | Plan |
|---|---|---|---|---|
| sine | 1 | 61.9 | 61.9 | 22 |
| halfscale, with the characterization and the model | 3 | 55.2 to 56.6 | 167.3 | 55 |
| offset | 16 | 5.6 to 8.0 | 108.6 | 40 |
| startup | 3 | 5.3 to 6.0 | 16.9 | 8 |
| model | 3 | 2.7 to 3.0 | 8.5 | 9 |
| model_mismatch | 24 | 2.1 to 3.1 | 63.9 | 12 |
| ota1_loop, ota2_loop, dac_tri | 15 | 0.3 to 0.6 | 6.7 | 3 |
| logic_bench, logic_reset, logic_flow | 3 | 0 to 11.0 | 12.0 | 6 |

The characterization costs 120 to 183 CPU seconds a run with every core busy, 62 s of it in the eight flash decks,
against the plan's 30 s a mismatch sample. The transistor benches carry the new C1 and pole at the old cost per
cycle (5.6 s in the sine run). The planted faults added about 4 minutes at the end.

### Cost with the chopped flash

The chop switches add 18 devices to each comparator, 126 MOS to a modulator of about 530 with integ1 merged. Side
by side on this machine (ngspice run directly on a 46-cycle copy of the sine bench at tt, one thread each):

| Circuit | CPU | Newton iterations | Accepted timepoints |
|---|---|---|---|
| before the chopping (commit 7eaafef) | 473 s | 60,260 | 12,783 |
| chop switches, first cut | 615 s | 63,634 | 13,451 |
| the same with the chop bits held | 573 s | | |

The switches cost 30%: 23% a Newton iteration from their evaluation, and 5.6% more iterations from their edges at
the falling clock edge. The start-up bench at tt (`signoff sim`) took 545 s before and 713 s after. The
characterization's flash deck went from 62 s (eight decks, one chop level, the first comparator) to 340 to 380 s in
a mismatch sample: twice the bisections, larger comparators, and slower recovery behind the switches.

Savings tried on the flash deck, each on the tt deck of the CI run of commit dfd0c60 without mismatch, alone on
this machine, against its 385 s:

| Change | CPU | Thresholds |
|---|---|---|
| each comparator on its own input, all seven tested in the same cycles | 100 s | outer ones 1.75 mV wider, offsets up to 1.25 mV without mismatch |
| reltol 1e-3 | 224 s | moved by up to 28 mV |
| chgtol 4e-14 | 335 s | moved by up to 2.25 mV |
| trtol 14 | 379 s | t3 one bracket lower |
| a 5 ns largest step | 377 s | the same |
| one lead cycle instead of two | 380 s | t0 1 mV higher |
| chop 0 alone (the comparators are symmetric without mismatch) | about half | the same, with both levels equal to the last bracket at every corner in the CI run of dfd0c60 |

Only the last is taken, for the runs on the corner's nominal models (the model bench, the half-scale bench's model
and the planted fault's model runs): at tt the model bench read the same thresholds, 73.261 dB of SNDR and 85.581 dB
of SFDR, with 217 s in the flash deck instead of 344 s, and in the CI run of commit e4943f5 the nominal flash decks
took 120 to 210 s against 220 to 410 s in the mismatch samples. The mismatch samples bisect both levels.

The CI run of commit e4943f5 (`.ci/run` on a clean clone with an empty HOME, 8 cores; three runs of `make
flash-mismatch` at ff_hot shared the machine for its first 35 minutes) took 143 minutes of wall time and 794 CPU
minutes (user and system time of the whole run): 5 minutes to build and sign off integ1, 130 minutes for the
modulator's rows and 8 for the planted faults. Cost of each bench, as the time from writing a run's deck to its
last file, with every core busy, beside the run of fbdc0d2 on another machine of the same kind:

| Bench | Runs | Minutes a run | Minutes in all | fbdc0d2 |
|---|---|---|---|---|
| sine | 1 | 104.4 | 104.4 | 61.9 |
| halfscale, with the characterization and the model | 3 | 90.3 to 92.2 | 273.9 | 167.3 |
| offset | 16 | 9.9 to 12.9 | 184.7 | 108.6 |
| startup | 3 | 7.7 to 8.4 | 24.5 | 16.9 |
| model | 3 | 7.3 to 7.4 | 22.1 | 8.5 |
| model_mismatch | 24 | 5.2 to 12.2 | 189.7 | 63.9 |
| ota1_loop, ota2_loop, dac_tri | 15 | 0.4 to 0.7 | 7.1 | 6.7 |
| logic_bench, logic_reset, logic_flow | 3 | 0 to 3.2 | 4.1 | 12.0 |

The transistor benches cost 9.5 s a cycle in the sine run against 5.6 s in fbdc0d2's. The switches account for
30% of that on one machine (table above); the rest is the machine, so the two columns do not compare bench for
bench. The CPU time of a run here also depends on the load: the flash deck of a mismatch sample took 400 s while
the three extra runs shared the machine and 225 to 280 s after them.

The budget is missed: 794 CPU minutes against the 200 of the plan and the 462 of the last full run, which would be
about 400 minutes on a 2-core machine. The long pole decides the wall time on 8 cores: signoff starts runs in the
order of the specification's rows, so the sine run, the 31st, starts only when the model and its 24 mismatch
samples have run (25 minutes here), and then takes 104 minutes, after which the faults take 8. The CI run of
commit dfd0c60 did not finish within CI's 120 minutes, and this commit saves about 5 minutes of that path (chop 0
alone in the nominal characterizations, at the fault's model runs and before the sine starts), which may not be
enough. What would close the gap, in the order of its size:

- a cheaper cycle of the whole modulator: the chop switches are 126 of about 660 MOS, evaluated at every Newton
  iteration while they only conduct; the integration setting (trapezoidal at xtrtol 3) is the other lever, and any
  looser one must first read the same figures on full records at every corner (Integration setting, above),
- a cheaper flash deck in the mismatch samples, which sets the 25 minutes before the sine run starts; the deck's
  thresholds move with every looser setting tried (table above),
- integ1's configuration signed off beside the modulator's instead of before it (about 4 minutes).

### Cost at reltol 3e-4

The CI run of commit dfd0c60 did not finish within CI's 120 minutes. The whole-modulator benches were then tried at
looser tolerances, first on 46-cycle copies of the CI's sine deck at tt (commit e4943f5, the same circuit), run
straight in ngspice side by side, five at a time with up to three other runs on the machine:

| Setting (trapezoidal, xtrtol 3 unless named) | CPU | Newton iterations | Accepted timepoints | First 44 codes |
|---|---|---|---|---|
| reltol 1e-4, the setting before | 538 s | 70,113 | 14,662 | reference |
| reltol 1e-4, bypass=1 | 540 s | 70,113 | 14,662 | the same |
| reltol 1e-4, xtrtol 4 | 493 s | 64,741 | 13,387 | the same |
| reltol 2e-4 | 442 s | 56,909 | 11,668 | the same |
| reltol 3e-4 | 396 s | 50,092 | 10,184 | the same |
| reltol 4e-4 | 316 s | 46,884 | 9,182 | the same |
| reltol 5e-4 | stopped, 'timestep too small' at 0.79 us | | | |
| reltol 3e-4, xtrtol 4 | stopped, 'timestep too small' at 0.91 us | | | |

bypass changes nothing, since ngspice does not bypass the OSDI devices. reltol 3e-4 (the plan's lever, section CPU
time) was then run on full records: start-up at ss_cold and ff_hot and offset samples 1 to 4 by `signoff sim` of
the settings configuration, and every whole-modulator record in a CI run of commit 7db0b76, which was stopped in its
fault phase. Against the CI run of commit e4943f5 at reltol 1e-4 (same circuit):

| Record | reltol 1e-4 (CI run of e4943f5) | reltol 3e-4 (CI run of 7db0b76) |
|---|---|---|
| sine at tt, SNDR | 74.46 dB, 104.5 minutes | 72.60 dB, 101.8 minutes, 30% fewer accepted timepoints |
| halfscale at tt, +/- error | -0.2790, +0.3348 %FS | -0.2232, +0.3348 %FS |
| halfscale at ss_cold | -0.1116, +0.1674 %FS | -0.1674, +0.1674 %FS |
| halfscale at ff_hot | -0.1116, +0.2232 %FS | -0.1116 %FS; the run at -half scale stopped with 'timestep too small' at 7.43 us |
| offset, 16 samples | 1.80 mV sigma | 1.82 mV sigma; samples 6 and 16 moved by one and two steps of 0.135 mV, the other 14 the same |
| startup at tt, ss_cold, ff_hot | 1129, 910.2, 1254 ns | stopped with 'timestep too small' at 1.49 us at tt; 910.2 and 1254 ns |

Each stop came right after the rppd model warned of a voltage past its vmax in integ1's resistors, as the earlier
stops did (Integration setting). So the start-up and half-scale benches keep reltol 1e-4, and the sine and offset
benches take 3e-4, the only ones whose every record ran. The figures that moved stay within one record's spread:
one or two codes of 256 at half scale, and 1.9 dB of SNDR on a record that spreads over about 6 dB with the
trajectory.

The sine record took 101.8 minutes in that run against 104.5 at 1e-4, although its accepted timepoints fell by 30%
as in the copy; that run shared the machine with other runs at its start and end. In the CI run of commit f796567
below, the same sine deck read the same 72.60 dB in 87.4 minutes, on a machine that ran the unchanged start-up deck
20% slower than in the run of e4943f5.

The characterization's flash deck does not take reltol 3e-4: at 3e-4 the nominal tt deck read t0, t1, t2 and t5
0.5 to 1 mV off. Its search span comes down instead, from +/-64 mV in 8 runs a chop level to +/-32 mV in 7, on the
same 0.5 mV grid: the nominal tt deck and the deck of tt sample 1 at both chop levels read the same thresholds to the
last bracket, and in the CI run of 7db0b76 the nominal flash decks took 143 to 148 s of CPU against 200 to 208 s.

The CI run of commit f796567 (the settings above: sine and offset at 3e-4, half-scale and start-up at 1e-4, the
7-run flash search) gave these bench times, as the time from writing a run's deck to its last file with every core
busy, beside the run of e4943f5:

| Bench | Runs | f796567, minutes a run | f796567, in all | e4943f5, in all |
|---|---|---|---|---|
| model | 3 | 4.6 to 5.0 | 14.4 | 22.1 |
| model_mismatch | 24 | 6.1 to 8.1 | 170.2 | 189.7 |
| sine, reltol 3e-4 | 1 | 87.4 | 87.4 | 104.5 |
| offset, reltol 3e-4 | 16 | 9.0 to 11.3 | 158.6 | 184.7 |
| startup, reltol 1e-4 in both | 3 | 8.9 to 10.6 | 29.4 | 24.5 |
| ota1_loop, ota2_loop, dac_tri | 15 | 0.4 to 0.8 | 9.5 | 7.1 |
| logic_bench, logic_reset, logic_flow | 3 | 0 to 5.0 | 6.1 | 4.1 |

The start-up deck is the same in both runs and took 20% longer, which marks how much slower the machine ran this
time. Against that yardstick the sine and offset benches at 3e-4 cost about 30% and 28% less than at 1e-4, near the
26% of the copies.

### Damped trapezoidal integration

The CI runs of commits dfd0c60 and f796567 did not finish within CI's 120 minutes, and the second one ran 141
minutes on 8 cores. Its long poles were the half-scale runs at reltol 1e-4 (about 108 minutes a corner) and the
sine record (87.4 minutes), which starts only after the model's 27 runs. Every stop at a looser tolerance so far was
'timestep too small' in plain trapezoidal integration, so we tried ngspice's xmu, which mixes a little backward Euler
into the trapezoidal step (0.5 is pure trapezoidal) and damps its ringing.

46-cycle copies of the CI's sine deck at tt (the chopped flash, integ1 extracted), run straight in ngspice, seven at
a time on this machine's 8 cores; every run that ended read the same 46 codes as the first row:

| Setting (trapezoidal, xtrtol 3) | CPU | Newton iterations | Accepted timepoints |
|---|---|---|---|
| reltol 3e-4, the sine and offset benches' setting | 202 s | 50,092 | 10,184 |
| reltol 3e-4, xmu 0.45 | 203 s | 50,879 | 10,236 |
| reltol 4e-4 | 189 s | 46,884 | 9,182 |
| reltol 5e-4 | stopped, 'timestep too small' at 0.79 us | | |
| reltol 5e-4, xmu 0.45 | 184 s | 44,648 | 8,523 |
| reltol 1e-3, xmu 0.45 | 143 s | 34,066 | 6,582 |
| gear, reltol 3e-4 | 251 s | 65,890 | 13,765 |

Full records, with the figures of reltol 1e-4 from the CI runs of commits e4943f5 and f796567 on the same circuit:

| Record | reltol 1e-4 | reltol 1e-3, xmu 0.45 | reltol 3e-4, xmu 0.45 |
|---|---|---|---|
| startup at tt, ss_cold, ff_hot | 1129, 910.2, 1254 ns | 1129 ns; stopped at 2.48 us at ss_cold; 1254 ns | 1129, 910.2, 1254 ns |
| halfscale at tt, +/- error | -0.2790, +0.3348 %FS | -half scale stopped at 1.49 us | -0.2790, +0.2790 %FS |
| halfscale at ss_cold | -0.1116, +0.1674 %FS | | -0.1674, +0.2232 %FS |
| halfscale at ff_hot | -0.1116, +0.2232 %FS | | -0.1116, +0.2232 %FS |
| offset, 16 samples at tt | 1.80 mV (reltol 3e-4 without xmu: 1.82 mV) | | sample 3 stopped at 2.12 us |
| sine at tt | 74.46 dB (3e-4 without xmu: 72.60 dB) | | at 5e-4: stopped at 11.65 us |

The stops came 1.6 to 3.2 ns after a rising edge or 4.7 to 5.2 ns after a falling one, while the comparators
regenerate or reset. A 1 TOhm shunt on every node (rshunt) at 1e-3 let the start-up record at ss_cold end, but then
the half-scale records stopped at 1.07 us (+half scale, ss_cold), 5.28 us and 8.38 us (both polarities at tt), and
1e-3 with xmu 0.40 stopped the start-up record at 2.38 us. The start-up record at ss_cold also ran at 5e-4 with xmu
0.45 and read 910.2 ns. So a looser setting does not remove the stops. It makes them rarer or moves them: at
reltol 3e-4 they came about once in 2,000 to 3,000 cycles, with or without xmu, and none has been seen at 1e-4. The
last two rows were read from a CI run of the tree before the final settings, which was stopped once they had
failed.

A run is deterministic, so each whole-modulator bench keeps a setting under which every one of its records has run
on this circuit: the start-up and half-scale benches take reltol 3e-4 with xmu 0.45 (`make settings` calls it
fast3x), and the sine and offset benches keep plain 3e-4 (fast3). A change to the circuit can bring a stop back,
and that bench then goes back to reltol 1e-4, which has not stopped. The half-scale means moved by at most two
codes of 256 (0.11 %FS) from reltol 1e-4, within the spread between settings listed above (Integration setting).

The characterization's flash deck keeps the header's reltol 1e-4: at 3e-4 plain trapezoidal stopped, and with xmu
0.45 the deck of ss_cold sample 1 ran in 96 s instead of 120 s but moved t0 by 2 mV and t4 at chop 1 by 4 mV.

Running the half-scale bench's two polarities side by side (the runs in the table above) was not kept. It shortens
that bench, but a model of signoff's scheduling on the bench times of the CI run of f796567 showed the sine run,
which then shares its core with the extra processes, losing more than the half-scale bench gains. integ1's
configuration now runs beside the modulator's (`make signoff`), which takes its 5 minutes off the wall time.

The CI run of commit d7f60ed (`.ci/run` on a clean clone with an empty HOME, on this machine's 8 cores with nothing
else running) ended SIGNOFF PASS on integ1 and SIGNOFF OPEN on the modulator, with sfdr its only open row, in 59.9
minutes of wall time and 371 CPU minutes (user time of the whole run). Its sine record read the same 72.60 dB and
2.3559 mW as in the CI run of f796567, in 45.9 minutes against 87.4, so this machine runs these records about 1.9
to 2.1 times as fast as the one of the earlier runs, and the same run would take about 2 hours there. Cost of each
bench, as the time from writing a run's deck to its last file:

| Bench | Runs | Minutes a run | Minutes in all |
|---|---|---|---|
| model | 3 | 2.6 to 2.7 | 7.9 |
| model_mismatch | 24 | 2.9 to 3.8 | 76.8 |
| halfscale, reltol 3e-4 with xmu 0.45, with the characterization and the model | 3 | 41.3 to 42.9 | 125.8 |
| sine, reltol 3e-4 | 1 | 45.9 | 45.9 |
| offset, reltol 3e-4 | 16 | 4.9 to 5.8 | 84.8 |
| startup, reltol 3e-4 with xmu 0.45 | 3 | 3.5 to 4.6 | 12.4 |
| ota1_loop, ota2_loop, dac_tri | 15 | 0.3 to 0.5 | 5.4 |
| logic_bench, logic_reset, logic_flow | 3 | 0 to 2.4 | 3.0 |

The build and the tests before signoff took about a minute, and the planted faults 212 s at the end. The sine record
starts 10.4 minutes into the modulator's run, after the model's 27 runs, and sets the wall time with the half-scale
runs. The budget of the plan is still missed: 371 CPU minutes against 200, about 185 minutes on a 2-core machine.

## Crossed corners

`make crossed` runs the shortest bench of each block once at each corner of `corners/crossed.toml`, and the logs go
to `build/crossed/`. The OTA benches run at -20 C and 85 C whatever the corner says, so ss_hot_low and ff_cold_high
repeat ss_cold and ff_hot for them. The table gives the worst value of each figure over both temperatures. The OTA
columns come from the run with the final OTA circuit (OTA1's compensation and the CMFB capacitors above) and integ1
drawn, on Magic's netlist (commit bb4d303); the DAC, flash and start-up columns from the earlier run on the schematic,
whose blocks have not changed since, except that start-up then ran with the strict setting. Before the compensation
change, OTA1 read 5.5 degrees at ff_slow_rc, and every other figure was within its limit. The start-up figures at
the crossed corners did not move with the change, and at ff_hot start-up settled one clock earlier (1254 to
1223 ns).

| Corner | OTA1 PM | OTA1 CM PM | OTA2 PM | OTA2 CM PM | DAC spread, skew | Flash resolve, threshold error | Start-up |
|---|---|---|---|---|---|---|---|
| sf | 74.3 deg | 55.4 deg | 84.8 deg | 72.9 deg | 7.8 ps, 0.3 ps | 1.85 ns, 3.5 mV | 1129 ns |
| fs | 73.8 deg | 54.1 deg | 84.7 deg | 72.3 deg | 10.2 ps, 0.6 ps | 1.74 ns, 2.5 mV | 1129 ns |
| ss_hot_low | 77.4 deg | 59.0 deg | 87.5 deg | 75.5 deg | 12.4 ps, 0.7 ps | 2.95 ns, 2.5 mV | 1004 ns |
| ff_cold_high | 69.3 deg | 50.1 deg | 81.2 deg | 68.8 deg | 9.2 ps, 0.2 ps | 1.18 ns, 5.5 mV | 1254 ns |
| ss_fast_rc | 70.7 deg | 52.9 deg | 81.8 deg | 69.0 deg | 10.6 ps, 0.5 ps | 2.34 ns, 1.5 mV | 1129 ns |
| ff_slow_rc | 76.6 deg | 56.9 deg | 87.5 deg | 76.9 deg | 11.0 ps, 0.2 ps | 1.67 ns, 2.5 mV | 1129 ns |

Every flash run had no unstable and no wrong decision. The limits are 55 and 45 degrees, 20 ps, 5 ns and 2000 ns.

## Real-number model

`model/dqdsm_model.sv` is the whole modulator as a real-number SystemVerilog model, and `model/model_tb.sv` drives
it with a tone or a DC input and writes the flash codes. Verilator compiles both with `rtl/dq_requant.sv` itself
(`make model`), so the model's requantizer is the RTL and not a copy. A record of 2^15 codes takes about 3 s.

The model steps 128 substeps a clock. Each integrator is its OTA, with DC gain a0, a first pole at fu / a0 and a
second pole fp2, closed around its summing node at finite gain, and a tanh-shaped output limit with 1% compression
at the measured swing. The capacitor states take explicit Euler steps. The OTA poles and the reference nodes take
backward Euler steps, because the OTA's closed loop and the 0.4 ns of r_ref c_ref lie near the substep. Every
DAC element is a conductance per side from its reference node to the summing node, so the references carry the
code-dependent currents of the outer, inner and correction elements through 20 Ohm and their decoupling. A switching
instant, jittered by 2 ps rms, splits its substep, and the outer element adds the transition charge that the
characterization measured for that transition. The flash compares the integ2 output with its seven thresholds at
the rising edge, comparator k against thr + off with its chop bit low and thr - off with it high, the bits being the
RTL's CHOP as registered at the last falling edge, and latches each decision swapped by its bit, so the RTL undoes
the swap as on the macro. THERM moves one substep later, OUT is taken at the falling edge as dac_tri does, and INNER_T and
the correction controls one substep after it. Thermal noise enters as one seeded white source at the input. Its
density is an estimate from .noise at the operating point, since ngspice has no periodic noise analysis.

`model/characterize.py` measures every parameter at the corner and sample of the run, with integ1 extracted and
the other blocks from their schematics, in seven kinds of deck run one after another on one core:

| Deck | What it gives |
|---|---|
| loop, both loops closed with static codes, input servoed until integ2 sits at zero | vg1, vg2; each OTA's a0, fu and fp2 from a two-pole fit of x1/vs1 and y/vs2 up to where the gain falls to 2; the swing at 1% compression from DC sweeps; c1, c2 and rz from the AC transfer and the measured conductances |
| paths, summing nodes held at vg1 and vg2 | the conductance of every path with its switch, per side and per reference: input (with the 50 Ohm source), resonator, R12, the seven inner elements, the four correction elements |
| transitions, summing nodes held, charge meters as in the dac_tri bench | t_outer, t_inner, the outer element's per-side conductances and its nine transition charges |
| noise, Sparse, from the loop's operating point | noise_in, the input-referred density over 200 to 500 kHz, and the share of each block |
| flash, fourteen short runs in one session, trapezoidal | each threshold at both chop levels, by bisection to 0.5 mV over +/-32 mV in seven runs a level, as thr (their mean) and off (half their difference); on the corner's nominal models, seven runs at chop 0 alone with every off at zero |
| decap | c_ref, from an AC run of refdecap |

The rppd resistors do make noise: at tt, integ1's resistors give 49.5% of noise_in (53 nV/rtHz), OTA1 47.2% and
integ2 3.2%. In the CI run of commit e4943f5 the characterization cost 290 to 310 CPU seconds a run on nominal
models, 120 to 210 s of it in the flash deck, and 290 to 510 s in a mismatch sample, 220 to 410 s of it in the flash
deck, with every core busy (Simulation cost).

`scripts/model_bench.py` is the model and model_mismatch benches. It runs the characterization, prints every
parameter, and runs the model for 2^15 codes with a coherent -3 dBFS tone at 150 kHz (bin 153), printing sndr_db,
sfdr_db and the peaks. The halfscale bench runs the same characterization and then the model at +/-0.25 V for
2^14 codes, beside the transistors' 256, and prints model_diff_pos_pct and model_diff_neg_pct. No result passes
between benches.

With near-ideal parameters (a0 of 10^6, fu of 10 GHz, no noise, jitter or charges) the model read 69.5, 77.4 and
69.1 dB at 0.81, 1.0 and 1.21 of nominal RC where `scripts/loop_check.py` read 70.4, 77.5 and 69.6 dB (pole 0.45),
and at +0.25 V its mean code agreed with the behavioral check's within 0.00007 of full scale at all three.

Each characterization deck is its own ngspice run, so under mismatch each deck draws its own sample of the blocks
that it holds. The figures of one model_mismatch sample are therefore valid draws of each block, but the OTA in the
loop deck and the OTA in the transition deck are not the same draw.

The extracted outer element switches later on its P side: its six transition delays spread over 72 ps at tt, 81 ps
at ss_cold and 74 ps at ff_hot, with zp and pz about 60 ps behind zn and nz, where the same transition deck on the
schematic gives 10 ps and the dac_tri bench 8.5 ps. The dac_tau_spread row (at most 20 ps) judges only the
schematic element, so the drawn element misses it unseen by any row. It is on the pending list. Its transition
charges reach 1 fC. With all nine set to zero, the model bench's parameter files read 73.6, 68.1 and 70.0 dB of SNDR
and 88.5, 71.7 and 82.9 dB of SFDR at tt, ss_cold and ff_hot, against 72.9, 69.9 and 69.9 dB and 86.6, 78.9 and
84.9 dB with them, so at ss_cold the charges partly offset the leak of the requantization error and the figure
depends on them.

### Records outside CI

`make model-records` ran the model bench at each corner and then, on the parameter files that it wrote, the records
too long for CI (commit 1a31bd2, integ1 extracted, nominal devices, 2^15 codes at 150 kHz and 2^16 at 10 kHz, noise
seed 1). `doc/sndr_vs_level.png` and `doc/model_spectra.png` come from the same run.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| SNDR at -3 dBFS, 150 kHz | 72.94 dB | 69.90 dB | 69.90 dB |
| SFDR at -3 dBFS, 150 kHz | 86.59 dB | 78.90 dB | 84.93 dB |
| peak SNDR | 75.02 dB at -1 dBFS | 72.19 dB at -1.5 dBFS | 70.62 dB at -2 dBFS |
| SNDR at -20 dBFS, -60 dBFS | 56.04 dB, 15.76 dB | 51.40 dB, 14.19 dB | 52.09 dB, 10.70 dB |
| dynamic range, extrapolated from -80 and -70 dBFS | 77.6 dB | 74.0 dB | 73.7 dB |
| overload, first level past the peak 6 dB under it | 0 dBFS (58.2 dB) | 0 dBFS (58.1 dB) | -0.5 dBFS (64.4 dB) |
| SNDR and SFDR at -3 dBFS, 10 kHz | 72.47 dB, 83.05 dB | 70.25 dB, 86.33 dB | 69.25 dB, 81.59 dB |

No run failed. The loop overloads between -1 and 0 dBFS at every corner, as a second-order loop with a 3-bit
quantizer and an out-of-band gain of 2.2 does.

## Flash thresholds over mismatch

The flash bench (`benches/flash.sp`) finds each threshold by bisection, from its nominal value +/-64 mV down to a
0.5 mV bracket, in eight runs that each test one value of every threshold after an input 50 mV below it. It then
brackets t3 to 0.05 mV twice, after an input 50 mV below and after one 50 mV above, and reads the resolve time with
the input 0.1 mV past each bracket: `resolve_ns` is the later of the rising output's 90% crossing and the falling
output's 10% crossing, from the sampling edge. The two brackets of t3 lie 0.01 mV apart at tt, so the comparators
keep no memory of their last input that matters here. The search takes 112 cycles where the ramps of before took
157, and 120 s of CPU at tt. At tt the nominal run reads thresholds of -148.25 to +149.25 mV, 1.75 mV at most from their nominal values,
and 1.83 ns of resolve time.

`make flash-mismatch` runs the bench at signoff's fixed seeds, 16 samples at tt and 8 at ss_cold and ff_hot, two at
a time, and `scripts/flash_mismatch.py` writes the summary to `build/flash_mismatch/summary.txt`. The view is the
schematic of the flash (comparators, ladder and clock buffer), with ideal references and the input through 1 kOhm
a side.

| Corner | Samples | Sigma of the threshold error, t0 to t6 | Pooled sigma | Mean error, t0 to t6 | Largest error | Worst resolve time |
|---|---|---|---|---|---|---|
| tt | 16 | 7.9 to 16.2 mV | 11.8 mV | -2.5 to +6.9 mV | 35.3 mV (t6) | 1.86 ns |
| ss_cold | 8 | 7.0 to 16.4 mV | 12.3 mV | -4.4 to +7.4 mV | 32.8 mV (t6) | 2.83 ns |
| ff_hot | 8 | 11.1 to 24.2 mV | 15.7 mV | -8.1 to +7.1 mV | 39.8 mV (t6) | 1.57 ns |

- The pooled sigma is 12 mV at tt and ss_cold and 16 mV at ff_hot, more than the 10 mV of the earlier check of two
  draws. The mean errors stay within about two of their standard errors (3 mV at tt), so the offsets are random,
  and the systematic part is the 1.75 mV of the nominal run.
- A seed gives the same draw at every corner, and sample 5 holds the largest error at all three, t6 at 33 to 40 mV
  off. A search of +/-32 mV would not have held it. The closest pair of adjacent thresholds was 12 mV apart (ff_hot,
  sample 8, t1 and t2), and no pair crossed.
- No run had an unstable decision.

The tt samples ran with the bench of commit 735e1a8, which stepped at up to 1 ns and counted a reading of another
comparator as wrong against the nominal order of the thresholds. Its three wrong readings came from neighbours whose
own threshold lay between the test value and their nominal one (samples 8, 9 and 13), which the overlapping windows
allow. With 1 ns, sample 8 at ss_cold stopped with "timestep too small" on the clock. The bench now steps at 0.5 ns
at most and counts a decision wrong only against its comparator's own final bracket (commit 7d95cd1), and ss_cold
and ff_hot ran with it. Its first seven ss_cold samples gave the same thresholds as the 1 ns runs, within one
bracket in two cases.

## Chopped flash

Each comparator has cross switches at its signal inputs and at its two ladder taps, driven by its own chop bit
from the requantizer. With the bit high the signal pair and the threshold pair are swapped together, so the
comparator decides on -(INP - INN) against -(REFP - REFN): its output is inverted and its offset enters with the
opposite sign. The logic undoes the inversion with the same bit, and the offset reaches the loop as a pseudo-random
error at the quantizer, shaped by the NTF like the quantization error, where a static offset bends the quantizer's
characteristic and puts the tone's third harmonic near the band edge. The static part of each threshold, the mean
of its two chop levels, is not chopped. It holds the ladder's own errors and any asymmetry between the two switch
paths.

### Offset breakdown

`make flash-offset-breakdown` runs `benches/comparator_offset.sp`: the comparators of t3 and t6 behind their own
inputs, with each device's threshold (delvto), current factor, width and length stepped in turn in the kit's
mismatch parameters, each threshold shift bisected, and `scripts/offset_breakdown.py` weighting each shift by that
parameter's sigma in the kit's mismatch model (3.9 and 2.2 mV um over the root of W L for the threshold of NMOS and
PMOS, 0.5 and 0.33 % um for the current factor, 4 nm and 2 nm absolute for width and length). The bench runs at
reltol 1e-5, because at 1e-4 a 5 mV step read 3.45 mV up and 3.07 mV down where 1e-5 reads 3.055 mV both ways.

| Group, at tt | Share at t3, first sizes | Share at t6, first sizes | Share at t3, as drawn | Share at t6, as drawn |
|---|---|---|---|---|
| reset PMOS at the pair drains (xrs3, xrs4) | 51.8% | 51.4% | 6.6% | 7.0% |
| four input devices | 28.6% | 26.6% | 87.1% | 85.5% |
| latch NMOS (xnl1, xnl2) | 10.0% | 11.3% | 3.0% | 4.0% |
| reset PMOS at the outputs (xrs1, xrs2) | 8.6% | 10.3% | 3.0% | 3.4% |
| chop switches | 0.9% | 0.3% | 0.0% | 0.0% |
| latch PMOS, tail, inverters, SR latch | 0.1% | 0.1% | 0.2% | 0.1% |
| threshold sigma | 10.5 mV | 11.3 mV | 6.0 mV | 6.3 mV |

The first sizes had 1 um by 0.13 um reset devices and 2 um by 0.13 um latch NMOS, and the first cut of the chop
switches. At 0.13 um the 2 nm length draw of a reset PMOS moves t3 by 3.8 mV at one sigma, more than its threshold
draw (3.5 mV), and it does not shrink with width, which is why four times the input area had helped so little
(SFDR with mismatch, attempt 3). The reset devices are now 2 um by 0.5 um and the latch NMOS 4 um by 0.26 um, where
the length draw is 0.4% and 0.8% of L. The input devices now carry 86% of the variance, at 2.8 mV a device.

### Chop switches and the reset delay

Every switch is a transmission gate, NMOS 2 um by 0.5 um (long for its lower threshold, so it conducts at 0.6 V at
ss_cold) and PMOS 2 um by 0.2 um (1.5 times the conductance of 0.13 um below 0.6 V at ss_cold). The CHOP pin drives
half of the gates and one inverter the other half, so a comparator carries 18 devices more than before. A single
device on each position, PMOS on the upper node and NMOS on the lower, put a 16 mV offset on t3 at ss_cold, because
each side's kick then recovered through another device type.

The switches slow the recovery of the gates from the tail's kick at the rising edge, and the first cut (1 um and
2 um devices at 0.13 um, the reset released 1.3 ns after the tail) spread the thresholds at ss_cold out of line, to
-172.75, -124.75, -69.75, 0.25, 69.75, 126.25 and 174.75 mV, where the model read 62.4 dB of SNDR against the 64 dB
row. With the switches above and the reset released 1.75 ns after the tail at tt they still lay 4% wide of the
ladder, so the reset delay stage now has 90 fF and releases 2.55 ns after the tail at tt, 3.56 ns at ss_cold and
2.11 ns at ff_hot. The flash bench without mismatch then reads:

| Corner | Thresholds, t0 to t6 | Largest error | Offsets | Resolve at 0.1 mV | Power |
|---|---|---|---|---|---|
| tt | -149.25, -99.75, -50.25, 0.25, 50.25, 99.75, 150.25 mV | 0.75 mV | 0 | 2.77 ns | 207 uW |
| ss_cold | -148.75, -99.25, -50.25, 0.25, 50.25, 99.75, 150.25 mV | 1.25 mV | 0 | 4.02 ns | 164 uW |

Resolve stays within the 5 ns of the plan at ss_cold, and THERM settles within the 6.5 ns that the logic's timing
allows after the rising edge.

### Flash bench

`benches/flash.sp` bisects every threshold to 0.5 mV over +/-64 mV in eight runs with the seven chop pins at 0 and
eight with them at the supply, so both levels see the same mismatch draw, and prints the static threshold
`thr_mv_tK` (the mean of the two) and the offset `offset_mv_tK` (half of the threshold at chop 0 less the threshold
at chop 1). Resolve time and hysteresis are read at chop 0 as before. For the chop kickback, the input is held at
+150 mV and the chop bits rise 0.4 ns after a falling edge with 100 ps edges, as the logic drives them; a second run
with the bits held gives the undisturbed waveforms, both are resampled on one 10 ps grid, and the difference is the
kickback on the differential input behind 1 kOhm a side and on each tap pair, its peak and its rest 50 ps before the
next rising edge.

| Corner | Input, peak | Input, at the next edge | Tap pair, peak | Tap pair, at the next edge |
|---|---|---|---|---|
| tt | 150 mV | 0.0002 mV | 21.4 mV | 1.01 mV |
| ss_cold | 105 mV | 0.0004 mV | 17.2 mV | 1.47 mV |

The input recovers within the low phase. The tap pairs keep about 1 to 1.5 mV at the next edge when all seven bits
toggle together, because the taps recover through the ladder and their 1 pF. In the loop about half the bits toggle
each cycle, and a whole-macro deck in the review of the change read the outer tap pair 1.3 mV low at the next edge
at ss_cold with every bit toggling, always toward mid-scale, a compression of the outer thresholds that the
characterization, with its chop pins held, does not see (open points). The bench takes about 10 CPU minutes at tt,
against 2 before, from the doubled search and the kickback runs, and it runs outside CI. Trapezoidal integration gave
the same thresholds and offsets at tt in 515 s against 685 s with gear (both runs side by side), which the
characterization's flash deck takes.

### Flash bench over mismatch

`make flash-mismatch` with the chopped flash as drawn (commit dfd0c60; the same 16 seeds at tt and 8 at ss_cold and
ff_hot as before, `build/flash_mismatch/summary.txt`):

| Corner | Samples | Offset sigma, t0 to t6 | Pooled offset sigma | Static error sigma, t0 to t6 | Worst resolve time | Kickback at the next edge, input / tap pair |
|---|---|---|---|---|---|---|
| tt | 16 | 4.70 to 7.64 mV | 6.46 mV | 0 to 1.67 mV | 2.81 ns | 0.0003 / 1.07 mV |
| ss_cold | 8 | 3.94 to 7.40 mV | 6.03 mV | 0.09 to 1.63 mV | 4.08 ns | 0.0004 / 1.55 mV |
| ff_hot | 8 | 4.34 to 8.03 mV | 6.62 mV | 0.16 to 1.18 mV | 2.35 ns | 0.0002 / 0.63 mV |

No run had an unstable or a wrong decision. The resolve time holds the 5 ns of the plan at ss_cold. The pooled
offset sigma misses the plan's 6 mV (Budgets) by 0.5% at ss_cold, 8% at tt and 10% at ff_hot; the breakdown gave
6.0 and 6.3 mV at t3 and t6 at tt, and 112 comparator draws at tt estimate a sigma within about 7%, so the two
agree. The spread between comparators (4.3 to 8.0 mV) is that of 8 or 16 draws: a seed gives the same draw at every
corner, and t3's draws are the largest at all three. The input devices carry 86% of the variance, so about 1.75
times their area would bring ff_hot to 6 mV, with that much more gate load on OTA2 and on the chop switches, whose
recovery already sets the reset delay. That resize is not made here, and the miss stands on the pending list as
flash_offset_sigma. The static error sigma, which nothing chops, is 1.7 mV at most and grows toward the outer taps.

## SFDR with mismatch

The specification asks for 75 dB of SFDR at -3 dBFS and 150 kHz at every corner, with the mismatch of the extracted
DAC. The model_mismatch bench draws every block's mismatch, the flash's included, and the untrimmed flash offsets
decide the figure. A threshold error is a static nonlinearity of the quantizer, whose input carries the whole
signal in this feedback loop. Its third harmonic of a 150 kHz tone falls at 450 kHz, inside the band and close to
its edge, where the NTF suppresses least. In the model, one threshold 18.75 mV off (0.75 u, t4 of a mismatch sample
at ss_cold) took the SFDR from 81.7 to 66.2 dB, and `scripts/loop_check.py`, the independent behavioral loop, reads
the same: 87.3 dB with ideal thresholds and 73.3 dB with that one error (nominal RC, 16,384 codes). The review of
the change found 2 of 8 draws under 75 dB at ss_cold even at 2.5 mV sigma, against the 12 to 16 mV pooled sigma of
the flash bench.

Three attempts were made on this row, each recorded with its runs:

| Attempt | Change | Result | Kept |
|---|---|---|---|
| 1 | C1 at 0.9 of its fitted value (4.02 pF) | nominal thresholds, pole 0.45: SFDR at ss_cold 68.3 to 72.0 dB, and SNDR margin from 0.3 to 3.5 dB (one-off model runs on the ss_cold parameter file of the model bench) | yes, for the SNDR margin |
| 2 | NTF_D pole from 0.45 to 0.35 | nominal thresholds: 78.9 dB at ss_cold (model bench); with mismatch, 67.0 and 72.3 dB in two samples at ss_cold (`signoff sim ... model_mismatch --corner ss_cold --samples 2`) | yes |
| 3 | comparator input pairs at four times the area (8 um by 1 um) | flash bench at tt over 8 samples: the outer thresholds moved out by about 20% (t6 at 156 to 209 mV), the spread stayed as wide, and one sample's t3 did not resolve at 0.1 mV of overdrive | no |

Reaching 75 dB in every draw needs threshold errors of about 2 mV sigma or less without trim. A StrongARM's offset
falls with the square root of its input area, so from 12 mV that is about 36 times the area of the input and latch
devices, whose gate capacitance on the integ2 output OTA2 could not drive. The row stays on the pending list with
its best figure.

The CI run of commit fbdc0d2 (model_mismatch, 8 samples a corner, every block's mismatch drawn) read:

| Corner | SFDR over the 8 samples | Samples under 75 dB | SNDR over the same samples |
|---|---|---|---|
| tt | 70.8 to 87.5 dB | 2 | 68.9 to 73.0 dB |
| ss_cold | 65.2 to 79.2 dB | 7 | 63.7 to 69.7 dB |
| ff_hot | 77.8 to 83.6 dB | 0 | 68.2 to 69.6 dB |

The sndr row was judged without mismatch, where it read 72.9, 69.9 and 69.9 dB. With mismatch one sample at ss_cold
read 63.7 dB, under the 64 dB of that row, from the same flash offsets. The project's row sndr_mismatch now holds
every sample to 64 dB, and with the chopped flash the worst sample reads 68.19 dB (Design failures, model and
logic).

### With the chopped flash

The model Monte Carlo (`make model-monte-carlo`, `scripts/model_monte_carlo.py`) draws the seven offsets 32 times
a corner with seed 1, on each corner's parameter file from the model bench, and runs the model for 2^15 codes at
-3 dBFS at 150 and 165 kHz with the outer element's transition charges as measured and set to zero. Static draws
add the offset to the threshold (off at 0), as the flash was before; chopped draws give it to the chop-dependent
offset. It prints the worst, the 12.5th percentile and the median of SFDR and SNDR and the number of draws under
75 dB. Before the chopping, static draws at the measured sigma of the first flash (11.8, 12.3 and 15.7 mV), on
parameter files characterized with the first cut of the switches:

| Corner | Tone | Charges | SFDR worst / 12.5% / median | Under 75 dB | SNDR worst / 12.5% / median |
|---|---|---|---|---|---|
| tt | 150 kHz | measured | 67.64 / 70.15 / 76.52 dB | 15 | 66.72 / 68.18 / 71.17 dB |
| tt | 150 kHz | zero | 68.54 / 69.86 / 78.13 dB | 14 | 67.18 / 67.85 / 71.78 dB |
| tt | 165 kHz | measured | 65.23 / 67.44 / 73.42 dB | 17 | 64.67 / 65.96 / 70.21 dB |
| tt | 165 kHz | zero | 65.58 / 67.54 / 74.19 dB | 17 | 64.90 / 66.11 / 70.60 dB |
| ss_cold | 150 kHz | measured | 56.82 / 58.81 / 63.12 dB | 31 | 56.61 / 57.97 / 62.19 dB |
| ss_cold | 150 kHz | zero | 56.30 / 58.11 / 61.81 dB | 30 | 56.11 / 57.75 / 61.16 dB |
| ss_cold | 165 kHz | measured | 54.44 / 56.52 / 60.88 dB | 31 | 54.33 / 56.24 / 60.18 dB |
| ss_cold | 165 kHz | zero | 53.96 / 55.82 / 59.77 dB | 32 | 53.84 / 55.57 / 59.32 dB |
| ff_hot | 150 kHz | measured | 75.52 / 79.64 / 81.38 dB | 0 | 65.49 / 67.93 / 68.80 dB |
| ff_hot | 150 kHz | zero | 77.74 / 78.95 / 81.60 dB | 0 | 66.78 / 68.41 / 69.09 dB |
| ff_hot | 165 kHz | measured | 74.35 / 76.83 / 80.76 dB | 2 | 66.74 / 67.62 / 68.72 dB |
| ff_hot | 165 kHz | zero | 73.82 / 75.58 / 81.49 dB | 3 | 67.12 / 67.75 / 69.25 dB |

The ss_cold rows of this table also carry the first switches' bent thresholds (Chopped flash, above), which alone
took that corner's SNDR to 62.4 dB, so they are worse than the 65.2 dB worst of the CI run of fbdc0d2.

After the chopping, chopped draws at 6.5 mV at tt and ss_cold, at or above what the flash bench measured there
(6.46 and 6.03 mV, Chopped flash, flash bench over mismatch), and 7.4 mV at ff_hot, the pooled sigma of the offsets
that the CI run's eight characterizations measured (7.36 mV, above the flash bench's 6.62), on the model bench's
parameter files of the CI run of commit dfd0c60, which carry the flash as drawn (`make model-monte-carlo MC_KIND=chopped
MC_SIGMA="tt=6.5 ss_cold=6.5 ff_hot=7.4"`):

| Corner | Tone | Charges | SFDR worst / 12.5% / median | Under 75 dB | SNDR worst / 12.5% / median |
|---|---|---|---|---|---|
| tt | 150 kHz | measured | 81.33 / 82.81 / 86.46 dB | 0 | 72.03 / 72.40 / 73.10 dB |
| tt | 150 kHz | zero | 83.53 / 84.59 / 86.58 dB | 0 | 71.74 / 72.58 / 73.16 dB |
| tt | 165 kHz | measured | 79.68 / 82.06 / 85.60 dB | 0 | 71.96 / 72.43 / 72.85 dB |
| tt | 165 kHz | zero | 81.33 / 84.91 / 86.12 dB | 0 | 72.05 / 72.59 / 73.14 dB |
| ss_cold | 150 kHz | measured | 76.58 / 77.48 / 80.02 dB | 0 | 68.21 / 68.77 / 69.69 dB |
| ss_cold | 150 kHz | zero | 71.29 / 72.27 / 74.63 dB | 18 | 67.62 / 68.04 / 68.99 dB |
| ss_cold | 165 kHz | measured | 73.98 / 75.15 / 77.99 dB | 2 | 67.46 / 68.65 / 69.40 dB |
| ss_cold | 165 kHz | zero | 68.06 / 70.82 / 72.97 dB | 22 | 65.76 / 67.60 / 68.64 dB |
| ff_hot | 150 kHz | measured | 79.40 / 81.32 / 82.70 dB | 0 | 68.71 / 69.20 / 69.48 dB |
| ff_hot | 150 kHz | zero | 80.67 / 81.75 / 82.91 dB | 0 | 69.48 / 69.66 / 69.95 dB |
| ff_hot | 165 kHz | measured | 79.16 / 80.00 / 82.60 dB | 0 | 68.92 / 69.14 / 69.59 dB |
| ff_hot | 165 kHz | zero | 78.39 / 80.56 / 82.84 dB | 0 | 69.06 / 69.48 / 69.90 dB |

With the offsets chopped, no draw at tt or ff_hot falls under 75 dB, and the worst SFDR at ss_cold rises from 56.8
to 76.6 dB at 150 kHz with the transition charges as measured. The SNDR at ss_cold is back at 68.2 dB or more at
150 kHz. What is left is the loop at ss_cold, not the offsets: with the outer element's transition charges set to
zero, 18 of 32 draws at 150 kHz and 22 at 165 kHz read under 75 dB, down to 71.3 and 68.1 dB, so the measured
charges now help that corner by about 5 dB. That help is a parasitic of the drawn element, which the redrawn element
will change, and it is not margin. The loop's re-centring over the RC range is to remove the dependence.

model_mismatch at ss_cold with the flash as drawn (`signoff sim signoff/dqdsm.toml model_mismatch --corner ss_cold
--samples 8`, commit dfd0c60, every block's mismatch drawn) read 74.26 to 81.75 dB of SFDR over the 8 samples, one
under 75 dB, and 68.41 to 69.73 dB of SNDR. Over those samples the characterized offsets have a pooled sigma of
6.4 mV, and the static thresholds a sigma of 1.4 mV about their nominal values: 0.16 mV at t3, 0.8 to 1.3 mV at t1,
t2, t4 and t5, and 2.0 to 2.2 mV at t0 and t6. An error that grows toward the outer taps and vanishes at t3, whose
two taps are one node, points to the ladder's rppd segments (1 um wide), which nothing chops. The worst sample
(sample 1) has a 18.3 mV offset on t3 and 4.75 mV of static error on t6. The loop's own tonality at the slow RC end,
is the other part of what is left, and the loop's re-centring over the RC range is to take it.

## Open points

- OTA1's unity-gain frequency in its integrator is 45 to 61 MHz at 85 C and 67 to 92 MHz at -20 C against the
  100 MHz budget (ota1_loop), since the compensation now keeps 6 dB of gain margin. The rows hold, and the model will
  show what it costs.
- OTA1's own offset, printed by ota1_loop as `ota1_vos_mv` (the differential summing-node voltage at the operating
  point, positive with SUMP above SUMN), has a sigma of 0.88 mV over 16 samples at tt, against 0.6 mV in the budget.
  Through the noise gain of 2.16 (1 + 20/17.5 + 20/1365) that is 1.89 mV at the input. The offset bench reads
  1.92 mV sigma over its 16 samples at tt with integ1 extracted (from -2.84 to +4.19 mV, CI run below), 4% under
  the 2 mV limit, so OTA1 is nearly all of it. A larger OTA1 pair and longer NMOS sinks (xm9, xm10) would give
  margin, at the cost of input capacitance and a redrawn integ1.
- The CMFB loop gain is low. The settled output common modes sit 13 to 36 mV below VCM at tt and ss_cold and follow
  the supply during the ramp (startup bench).
- The flash's offsets are chopped, but its static thresholds still move by 1.4 mV sigma over mismatch at ss_cold,
  up to 2.2 mV at t0 and t6, with a pattern that points to the ladder (SFDR with mismatch, above). It has not been
  broken down by device yet.
- A comparator's threshold depends on the other comparators' inputs through the shared ladder taps: with every
  comparator on its own input near its own threshold, the outer thresholds read 1.75 mV wider than with one shared
  input (Simulation cost, cost with the chopped flash). The characterization takes the shared input, where the
  comparators not under test sit 50 mV or more from their thresholds as in the loop. Numerical settings move the
  same deck's thresholds by up to 2.25 mV (chgtol 4e-14), so a figure at that level is as much the simulator's as the
  circuit's.
- The characterization measures the thresholds with the chop pins held. In the loop about half of them toggle each
  cycle and recharge the ladder taps, which compresses the outer thresholds by about 0.65 mV at ss_cold (kickback
  of the flash bench, Chopped flash above). The model does not carry it.
- The inner DACs switch 0.53 ns after the macro clock's falling edge at tt (t_inner of the characterization, one
  element), where the loop coefficients took 0.75 ns, and the drawn outer element 0.95 ns after it. The correction
  elements' own delays are not measured.
- The model's output limit is fitted to one point, OTA1's 1% compression at 0.19 to 0.25 V differential, while
  integ1 peaks at 0.35 to 0.49 V with C1 at 4.02 pF. The tanh then gives only about 4% compression at twice that
  swing. Halving the swing moved the model's SFDR at ss_cold from 81.4 to 75.5 dB in the review of the change, so
  the limit should be fitted to OTA1's compression curve out to about 0.55 V.
- The model's integ2 output peaks at 0.37 V at ff_hot, past OTA2's 1% point and the flash's +/-175 mV, though that
  peak includes the Rz step between samples. The model should also record y at the sampling instant.
