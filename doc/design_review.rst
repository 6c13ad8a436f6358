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
