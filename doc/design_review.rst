Design review
=============

The plan was reviewed twice before circuit work, by reading it against the specification and by short
behavioral runs. Each finding is kept below with what we changed and what run covers it now. Severity is
high where a specification row fails without the fix, medium where a row or its measurement is at risk,
and low where only time or convenience suffers.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Rounding the correction to whole units leaves a data-dependent half unit at integ2 every clock, because
       A changes by an odd amount each cycle. Models gave 56 to 61 dB SNDR.
     - high
     - Correction DAC with a half-unit step driven by c = -(A[n] + A[n-1]) exactly.
     - Requantizer self-check (``make selfcheck``) checks c + A[n] + A[n-1] = 0 in half units every cycle.
       The model's sndr row is not built yet.
   * - 2
     - With (1 - z^-1)^2 and 50 mV per unit the quantizer input reached 0.85 V differential at the fast RC corner,
       beyond what OTA2 can swing.
     - high
     - NTF with out-of-band gain 2.2 and 25 mV per unit at both integrator outputs.
     - ``scripts/loop_check.py`` prints the peak states over the RC range. The sine bench prints both OTA output
       swings.
   * - 3
     - A plain mean of about 120 codes at zero input carries up to 1.1 mV rms of shaped noise, so the offset row
       fails on its estimator, and the first offset budget was too loose.
     - high
     - sinc2-weighted mean of the settled codes. OTA1 input devices of at least 120 um2 each.
     - offset bench over 16 mismatch samples. Unit tests of the estimator in ``tests/test_measurements.py``.
   * - 4
     - The VCM switch of the tri-level element barely conducts at ss_cold, so a step to zero leaves 0.3% of a pulse
       behind and SFDR falls near 71 dB.
     - high
     - VCM switch that conducts at ss_cold, with every transition's time constant within 20 ps of the others.
     - dac_tri bench at every corner (charge of each of the nine transitions). The model's sfdr row is not built yet.
   * - 5
     - The model cannot agree with the transistors on the half-scale code unless it carries every resistor path's
       gain error.
     - medium
     - The model takes each path's conductance from DC benches at each corner.
     - Not yet. The model and the agree_pos and agree_neg rows come with the model.
   * - 6
     - The sine run at the first cost estimate exceeds the 30-minute run limit.
     - medium
     - Record of 640 codes, cost per cycle measured on the first whole-circuit run, ``minutes`` at twice the
       measured time.
     - Cost recorded in ``doc/design_notes.md``. CI wall time.
   * - 7
     - Faults run last and rerun their row at every corner, so a fault aimed at a long bench can double CI time.
     - low
     - Each fault aims at a short bench.
     - Not yet. The faults come with the parts they test.
   * - 8
     - Pure (1 - z^-1)^2 error feedback runs away under full-scale square waves.
     - high
     - NTF_D = (1 - z^-1)^2 / (1 - 0.45 z^-1)^2.
     - Requantizer self-check with DC at every code and square waves of every period from 2 to 80 clocks.

Minor findings of the first review
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failing case
     - Fix
     - Covered by
   * - A tri-level element needs three gate signals, which one sign bit and one enable cannot give glitch-free.
     - One-hot P, Z and N controls from the logic.
     - Requantizer self-check (one-hot every cycle) and the dac_tri bench.
   * - SNDR on the tri-level code reads only 60 dB.
     - SNDR and the DC rows are measured on CODE, the flash code.
     - sine and halfscale benches.
   * - Short-channel StrongARM inputs have almost no overdrive at 0.6 V common mode and ss_cold.
     - Comparator inputs at L = 0.5 um.
     - flash bench at ss_cold (resolve time 2.5 ns on the schematic).
   * - The noise budget was stated at a corner where quantization noise is not largest.
     - Budget stated at ss_cold.
     - Not yet. The model's sndr row covers it.
   * - integ1 swings about twice as far as in a plain 3-bit loop.
     - C1 sized from the dual-quantization loop for 25 mV per unit and an 18 u peak.
     - sine bench prints the integ1 swing (372 mV peak differential at tt, schematic, in the signoff run of commit 2cd6c76).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A rounded recursive filter state makes A drift by the mean rounding error every cycle, until the correction
       DAC sits at its limit after about 20 ms.
     - high
     - Integer states only. The decision quantizes 400 v - 440 A[n-1] - 121 B[n-2], where B is the running sum of A,
       so nothing is rounded and A cannot drift.
     - Requantizer self-check (A within 8 and the identity every cycle). The 10^7-cycle logic run is not built yet
       and stands on the pending list with the logic bench.
   * - 2
     - Skew between the routed outer DAC controls shifts the DAC edges in a signal-dependent way, which costs SFDR
       while every row passes.
     - high
     - Not fixed yet. Retiming the three controls in matched flip-flops inside dac_tri is the planned fix.
     - Still open and on the pending list.
   * - 3
     - From reset, the sequence -3, 1, 1, -1, 1, 1, -1, 1, eight +7, -1, -7, eight -7, 3, 7 takes A to 9 and then
       -11, so c reaches -17 and +21, beyond the four correction elements.
     - high
     - The decision is overridden whenever it would take A beyond +/-8, which is always possible and keeps c within
       +/-15. Only the noise-shaping state B saturates.
     - Requantizer self-check runs the sequence and checks A, B and the identity every cycle.
   * - 4
     - A rectangular window on the 640-code record leaks the incoherent shaped noise into the band and reads about
       55 dB for a correct modulator.
     - medium
     - Hann window, bins 0 and 1 as DC, the tone's bin and its neighbours as signal, the rest of the band as noise.
       The 427-code option is dropped.
     - ``tests/test_measurements.py`` and the sine bench.

Third review
------------

The review of the first whole-circuit landing, and of the plan change it led to, found the cases below. Cases 1 to 5
were raised against the landed circuit. Cases 9 to 12 were raised against the changed plan and keep the numbers of
those findings.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - OUT_P, OUT_Z and OUT_N switch the outer element straight from the logic's registers and routing, so rise and
       fall delays and routed skew move each edge by tens of picoseconds in a code-dependent way, where 100 ps is
       0.026 u a transition.
     - high
     - Three identical flip-flops inside dac_tri register the controls on the falling edge of the macro's buffered
       clock, with an asynchronous reset into the zero state.
     - Rows dac_skew (controls 300 ps apart in either order, at most 20 ps of shift) and dac_tau_spread (at most
       20 ps) on the dac_tri bench at every corner.
   * - 2
     - With its NTF zeros at DC the loop has 66.5 dB of SQNR at 1.21 of nominal RC before thermal noise and jitter,
       so the model's sndr row would stand within about 1 dB of its limit at ss_cold.
     - high
     - A resonator (1365 kOhm a side from the integ2 output to the integ1 summing node) moves the zeros to 289 kHz,
       and the coefficients are fitted again with it: 69.5 to 77.9 dB over the RC range in the behavioral check.
     - ``scripts/loop_check.py`` over 0.81, 1.0 and 1.21 of nominal RC, the sine bench at tt, and the model's sndr
       row once it is built.
   * - 3
     - A whole signoff run spent 300 to 480 CPU minutes (finding 9 below), past what a 2-core machine can run in
       CI's 120 minutes.
     - high
     - Bench initial conditions (20 settling cycles in place of 64 and 44, 10 in place of 40); an exact merge of the
       extracted integ1's identical fingers (681 MOS to 532, the same figures); trapezoidal integration at xtrtol 3,
       compared with the strict setting on full-length records. Looser settings cut the iterations by up to 43% in
       short runs, but trapezoidal at xtrtol 7, reltol 1e-3 and a 0.1 pC charge floor each stopped with 'timestep
       too small' in longer runs, and reltol 3e-4 was not carried into a whole run. The budget is still missed
       (5.0 to 5.3 s a cycle with every core busy, 322 CPU minutes a whole run, 56.3 minutes its longest run, about
       165 minutes on a 2-core machine), and the miss is recorded with its figures.
     - Cost per cycle, per bench, summed CPU and longest run in ``doc/design_notes.md``; CI wall time.
   * - 4
     - settle_ns followed only the bias and the common modes, which track the supply ramp, while the integrators
       start at their rails and take 16 to 25 cycles to come back.
     - medium
     - The startup bench also follows both integrators' differential outputs until they stay within the sine
       bench's peak swing, and settle_ns is the latest of all its traces.
     - startup row at every corner.
   * - 5
     - The benches fed the references through 1 Ohm and 10 nF, which hides how the element's spikes and its
       code-dependent static current move them.
     - medium
     - 20 pF of on-chip decoupling on each reference (``refdecap``), and every bench feeds the references through
       20 Ohm, the source impedance that the IP assumes.
     - dac_tri bench (transition charges through that source) and the whole-modulator benches.
   * - 9
     - The CPU budget could not carry the record lengths that stay.
     - high
     - As case 3.
     - As case 3.
   * - 10
     - Sampling OUT in dac_tri on the falling edge while the state also moved on the falling edge left 0.1 to 0.3 ns
       of hold margin between two clock trees.
     - high
     - The requantizer's state moves to the rising edge, while THERM still holds the last code, so OUT settles early
       in the high phase and holds until the next rising edge. INNER_T, the correction controls and CODE stay on the
       falling edge, bit-true to the first RTL.
     - Requantizer self-check; a side-by-side Icarus run of the old and new RTL (200,000 random cycles with
       resets, identical outputs, recorded in ``doc/design_notes.md``).
   * - 11
     - A reference source impedance with decoupling turns the code-dependent reference current into distortion.
     - medium
     - As case 5. The element's static load depends only on abs(d), which scales both levels alike, so the dummy
       pair is not needed.
     - dac_tri bench; the model's sfdr row once it is built.
   * - 12
     - With the last register in dac_tri, OUT follows the live flash code during reset, and the flip-flops power up
       in any of eight states.
     - high
     - The logic forces OUT_Z high while reset is asserted, and the flip-flops reset into the zero state from the
       macro's RST_N pin.
     - startup bench (reset held for 1.1 us), dac_tri bench (reset into zero), and the reset test in Icarus once it
       is built.

Fourth review
-------------

The real-number model, with every block characterized at its corner, led to two changes of the plan: the
requantizer's NTF_D pole moved from 0.45 to 0.35, and C1 is drawn at 4.02 pF in place of 4.46 pF. Cases A and B are
the model's readings that led to them. One reviewer who had no part in the change then read the specification, the
plan, the earlier findings, the RTL, its Python twin and the model, and worked cases 1 to 5 with the twin and about
330 model runs.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A
     - With the pole at 0.45 the model read 72 dB of SFDR at ss_cold at -3 dBFS and 150 kHz, against 75 dB, and the
       ideal loop (ideal OTAs, no transition charges) read 72.1 dB at 1.21 of nominal RC as well.
     - high
     - NTF_D = (1 - z^-1)^2 / (1 - 0.35 z^-1)^2, which reads 81.4 to 82.0 dB there with nominal thresholds. The A
       bound and the exact correction are unchanged.
     - model and model_mismatch benches; logic_bench against the twin; the self-check's bounds.
   * - B
     - With C1 at 4.46 pF the model's SNDR read 64.3 dB at ss_cold and 71.7 dB at ff_hot, 0.3 dB above the limit at
       the slow end.
     - high
     - C1 at 4.02 pF, 0.9 of its fitted value, which reads 69.9 dB at both ends with the new pole.
     - model bench at every corner; integ1's DRC, LVS and ota1_pm in its own configuration.
   * - 1
     - Untrimmed flash offsets break the SFDR row. With 10 mV sigma on the thresholds, 5 of 8 draws read under 75 dB
       at ss_cold (64.9 to 80.6 dB) and 3 of 8 at tt, and one draw read 63.7 dB of SNDR at ss_cold. 2.5 mV sigma
       still left 2 of 8 under 75 dB at ss_cold. One comparator 10 mV off costs up to 12 dB, for either pole: the
       threshold error puts the tone's third harmonic near the band edge, where the NTF suppresses least. The
       project's behavioral loop check agrees (an 18.75 mV error on one threshold takes its SFDR from 87 to 73 dB).
     - high
     - Not fixed. The flash thresholds would need well under 2.5 mV sigma, untrimmed, against the 8 to 16 mV that
       the flash bench reads. A comparator with four times the input area moved the outer thresholds by about 20%
       and left the spread as wide. The sfdr row stays on the pending list with its best figure.
     - model_mismatch at every corner (8 samples, every block's mismatch drawn, the flash's included); ``make
       flash-mismatch``.
   * - 2
     - The model's OTA1 swing is fitted to one point, the 1% compression at 0.19 to 0.25 V, while integ1 peaks at
       0.35 to 0.49 V with the smaller C1. Halving that swing moved the SFDR at ss_cold from 81.4 to 75.5 dB.
     - medium
     - Open. The limit should be fitted to OTA1's compression curve out to about 0.55 V.
     - sine bench (OTA1 swing at tt on transistors); open points in ``doc/design_notes.md``.
   * - 3
     - The integ2 output peaks at 0.37 V at ff_hot (0.39 to 0.43 V at RC 0.81), past OTA2's 1% point and the flash's
       +/-175 mV range, though that peak includes the Rz step between samples.
     - low
     - Open. The model should record y at the sampling instant.
     - model peak_y; sine bench ota2 swing.
   * - 4
     - The model's OTA states wound up to hundreds of volts under overload, so its recovery meant little.
     - low
     - Each OTA's states are held within three output limits.
     - ``tests/test_model.py``; model runs at DC beyond full scale.
   * - 5
     - The figures given for the change did not all reproduce: peak abs(B) is 28 over all reachable states, not 26,
       and the A bound can act at 0.45 as well, in a 15-code sequence.
     - low
     - The notes give the exhaustive search's figures and say which sequences the counts come from.
     - Requantizer section of ``doc/design_notes.md``.

The reviewer found the requantizer bounded at both poles, the A bound silent at -3 dBFS and below, the loop back
within 1.3 dB 256 cycles after overload, no idle tones at small DC inputs, and the same low-level SNDR at both poles.
At ss_cold and -6 dBFS the SFDR read 73.2 dB with 0.35 against 77.3 dB with 0.45, under no row.

Fifth review
------------

The complete build met every row but SFDR with mismatch. Three reviews then measured where that row stands: one
broke the flash's offset down by device, one swept threshold sigma and tone on the model, and one read the layout
of integ1. Findings 13, 14 and 21 of that review concern the flash, and the change that followed them makes each
comparator's offset non-static: its inputs and its ladder taps are swapped every cycle by a pseudo-random chop bit
that the requantizer undoes. One reviewer who had no part in the change then read the specification, the plan, the
RTL, the cells, the benches and the model as they stood during the work, and worked cases R1 to R5 with the flash
decks, an Icarus bench of the chop timing and about 60 model runs.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The flash's offset sat in the reset PMOS at the pair drains, not in the input pairs. Sensitivity runs of one
       comparator at tt gave 10.5 mV of threshold sigma at t3 and 11.3 mV at t6: xrs3 and xrs4 (1 um by 0.13 um)
       52% of the variance, the four input devices 29%, the latch NMOS 10% and xrs1 and xrs2 9%. At 0.13 um the
       kit's 2 nm length draw is the largest term of a reset device, so four times the input area could not help.
     - high
     - Reset PMOS at 2 um by 0.5 um and latch NMOS at 4 um by 0.26 um. The same runs then gave 6.0 mV at t3 and
       6.3 mV at t6, 86% of it from the input devices.
     - ``make flash-offset-breakdown`` (outside CI, recorded in ``doc/design_notes.md``); ``make flash-mismatch``.
   * - 14
     - A static threshold error bends the quantizer, and its third harmonic lands near the band edge. With 32 model
       draws of static offsets at the measured sigma (11.8, 12.3 and 15.7 mV), the worst SFDR read 67.6, 56.8 and
       75.5 dB at tt, ss_cold and ff_hot at 150 kHz.
     - high
     - Each comparator's signal and threshold inputs are swapped together by its own chop bit every cycle, and the
       requantizer undoes the swap on THERM, so the offsets enter the loop as noise shaped by the NTF.
     - model_mismatch (8 samples a corner); the model Monte Carlo (``make model-monte-carlo``, 32 draws a corner at
       150 and 165 kHz).
   * - 21
     - A resistively loaded preamplifier of useful gain does not fit at the flash's common mode and thresholds.
     - low
     - No preamplifier. The chop switches' kickback on the integ2 output and the ladder taps is measured instead.
     - flash bench (kick_in_peak_mv, kick_in_edge_mv, kick_tap_peak_mv, kick_tap_edge_mv).
   * - R1
     - The first switches (1 um NMOS and 2 um PMOS at minimum length) and a 1.3 ns reset delay spread the ss_cold
       thresholds out of line, to -172.75, -124.75, -69.75, 0.25, 69.75, 126.25 and 174.75 mV, because the gates
       behind the switches had not recovered from the tail's kick when the latch was released. The model on those
       thresholds read 62.4 to 63.2 dB of SNDR at ss_cold, under the 64 dB row, where the same file with nominal
       thresholds read 70.5 dB.
     - high
     - Long-channel switches (NMOS 2 um by 0.5 um, PMOS 2 um by 0.2 um) and a reset delay of 2.55 ns at tt and
       3.56 ns at ss_cold (90 fF in the delay stage). The nominal thresholds now lie within 1.25 mV of the ladder at
       tt and ss_cold, with the resolve time at 4.0 ns at ss_cold.
     - model bench at ss_cold (sndr row); flash bench at each corner (threshold_error_mv).
   * - R2
     - The flash bench drove the chop pins at 1 V for level 1 instead of the supply. At tt without mismatch it read
       offsets of up to 2.25 mV that the circuit does not have, and at ss_cold it stopped with an output "not read",
       because an output 10 mV under ground failed the read check.
     - medium
     - The pins go to the supply, and a reading counts as missing only below -0.5 V, which only the -1 left by a
       failed meas reaches. The characterization's flash deck reads the same way. Offsets without mismatch now read
       0 at tt and ss_cold.
     - flash bench at tt and ss_cold without mismatch.
   * - R3
     - The flash bench's first kickback figures subtracted waveforms of two runs at unrelated timepoints.
     - medium
     - Both runs are resampled onto one 10 ps grid before the subtraction.
     - flash bench kickback figures.
   * - R4
     - A reset pulse shorter than one clock period clears the applied chop bits while THERM still holds a sample
       taken with the old bits, so that sample is undone wrongly. In an Icarus bench of 4,000 random pulses, pulses
       of 0.2 to 80 ns gave 198 wrong INNER_T words; pulses of 31 ns or longer gave none.
     - low
     - RST_N must stay low for at least two clock periods with the clock running, which the README and the
       datasheet state. A reset that short disturbs the loop anyway, and the correction stays exact because every
       output of the logic uses the same decisions.
     - logic_reset (resets held for several cycles).
   * - R5
     - The characterization measures the thresholds with the chop pins held, while in the loop about half of them
       toggle every cycle and recharge the ladder taps. In a whole-macro deck with every bit toggling, the outer tap
       pair sat 1.3 mV low at the next rising edge at ss_cold and 0.55 mV at ff_hot, always toward mid-scale.
     - low
     - Open. It is a compression of about 0.65 mV at t0 and t6 with half the bits toggling, under the 0.5 mV brackets'
       effect on a single record. It is measured again if the static budget tightens.
     - flash bench kick_tap_edge_mv.
   * - 23
     - Nothing held SNDR with mismatch. With static flash offsets one ss_cold model_mismatch sample read 63.7 dB
       against 64.
     - high
     - Resized, chopped flash (13, 14).
     - The row sndr_mismatch, every model_mismatch sample.

The reviewer found the chop bits of each sample applied to that sample for resets of 31 ns or longer released at any
phase and THERM delays of 1.3 to 14 ns, the gates behind the switches within 18 uV of their inputs 1 ns before the
edge at ss_cold, THERM settled 2.3 to 2.6 ns after the edge there, the chop kickback on the integ2 output at most
0.14 mV at the next edge (72 to 97 mV at its peak, whole-macro deck at ss_cold), and no cross-correlation between
the seven chop bits above 0.011 over lags up to 64. A model that samples 2.44 ns late, as the comparators do at
ss_cold, read within the spread of one that samples at the edge, and overload up to +/-0.6 V and +2 dBFS recovered
as without chopping. The whole-modulator benches and the offsets over mismatch were left to CI and to ``make
flash-mismatch``.
