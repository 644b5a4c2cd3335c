Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. The findings DR1 to DR9 below are theirs, and
R2-1 comes from a second reading of the plan. R3-1 to R3-5 come from a
review of the first cut on transistors, which read its netlists and the
waveforms of the whole run at tt and slow_cold. Each row gives the failing
case, its severity, the fix that the design carries, and the test or run
that covers it with its present result. The design-review runs without a row (make dr1, dr2, dr3) are schematic
simulations at trim code 8. The rows that signoff judges, and R3-1 to R3-5,
were run with the OTA and the bias generator extracted from their layouts,
in the CI run of the commit that last changed this table. Rows of the specification are judged by
``signoff run signoff/monsd2.toml``; the other runs are make targets that
call ``signoff sim``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - DR1
     - A ground-referenced Sooch VBNC (0.84 to 0.99 V) puts the input
       pair in triode, because the cascode must sit near 1.1 V.
     - blocking
     - VBNC tracks VCMI. A follower on VCMI reproduces the OTA tail node,
       and the replica cascode diode sits 0.24 V above it, so VBNC is 1.22
       to 1.26 V.
     - ``make dr1`` (ota_op at VCMI 0.95, 1.00 and 1.05 V, Vds - Vdsat of
       pair, cascodes, loads, tail and CMFB devices). Least margin
       101 mV at tt, 93 mV at slow_cold, 65 mV at
       fast_hot, against 50 mV. Row ota_gain met at three corners.
   * - DR2
     - A pfet_01v8 mirror in the threshold reference needs 1.9 to 2.0 V
       at ss and -40 C, so the current is not threshold-referenced at
       1.7 V and the start-up never turns off.
     - blocking
     - pfet_01v8_lvt core mirror and ITEST copy.
     - Row bias_startup at 1.7 and 1.9 V, -40 and 85 C, three corners:
       met. ``make dr2`` (VDD swept 1.4 to 1.9 V at slow_cold): the
       reference reaches 95% of its 1.9 V value at 1.51 V, against
       1.6 V.
   * - DR3
     - A transmission gate passing 0.9 V at slow_cold has both halves
       below threshold, so the switch budgets need hundreds of um.
     - blocking
     - Top-plate and summing switches are pfet_01v8_lvt in an n-well on
       VCMI. Input and reference switches are lvt transmission gates.
     - ``make dr3`` (node swept 0.6 to 1.2 V, pfet switches 0.8 to
       1.2 V). At slow_cold: input gate 5.0 kOhm, top-plate switch
       1.72 kOhm (sampling path 6.7 kOhm against 10 kOhm), summing switch
       0.96 kOhm against 1 kOhm, reference gate 2.2 kOhm. Row dc_mean at
       slow_cold: met.
   * - DR4
     - With the summing node at 0.85 to 0.9 V the tail has 0.04 to
       0.14 V at slow_cold, and nfet CMFB pairs have no room.
     - blocking
     - VCMI = 1.0 V sets the summing-node CM. Tail Vdsat under 0.1 V,
       CMFB pairs nfet_01v8_lvt.
     - ``make dr1`` at slow_cold: tail Vds 170 mV at VCMI 0.95 V,
       against 150 mV. Rows ota_gain and int1_cm_stability at slow_cold:
       met.
   * - DR5
     - CMFB steering the whole tail through a 10:1 mirror puts the CM
       crossover at the tail gate's pole, 15 to 50 degrees of margin.
     - serious
     - Tail split into 75% fixed and 25% steered.
     - Rows int1_cm_stability and int2_cm_stability (Middlebrook at the
       CMFB sense inputs) at three corners: least margin 78.5 degrees.
   * - DR6
     - A trim solve that takes the current as linear in code lands at
       -7.4% at tt.
     - serious
     - Solve on 1/I, then read the code and its neighbours and keep the
       closest.
     - tests/test_trim.py (k = 0.85, 1.0, 1.215 give codes 12, 8, 3 in
       both orders, garbled and missing records fail): passes. Row
       bias_trim at five corners: worst error -1.77%, extracted bias.
   * - DR7
     - The unity-gain frequency was aimed at slow_cold, while fast_hot
       gives about 0.83 of it.
     - serious
     - 60 MHz aimed at every corner.
     - Row ota_ugf at three corners: least 166 MHz against 40 MHz,
       extracted OTA.
   * - DR8
     - Wide switches and a pair sized for flicker put 0.7 to 1.0 pF on
       the summing node, and the noise reaches 33 to 35 uV.
     - serious
     - Cp budget of 0.5 pF including switches, kT/C at cap low.
     - loops and noise measure Cp on the first integrator network:
       537, 535 and 543 fF at tt, slow_cold and fast_hot with the OTA
       extracted, 7 to 9% over the 0.5 pF budget, which we have not
       recovered. The noise bench refers the OTA noise with the
       measured Cp, and row noise is met at three corners (worst
       29.8 uV against 30 uV with the sampled thermal term of R3-4).
   * - DR9
     - 20 + 200 cycles is exactly 44 us, with no room for reset and the
       synchroniser.
     - minor
     - 230 cycles (46 us). Count 20 cycles from INTRST falling, then
       exactly 200 bits.
     - The modulator bench prints bits and its post-processing fails
       unless it is 200 (tests/test_bitstream.py covers the count): 200
       at every corner and sample.
   * - R2-1
     - The start-up bench ramps the supply only. Coupling from the mirror
       gate line can start the loop during a ramp even with a dead
       start-up device, so the row could pass while a slow ramp or a dip
       leaves the part dead.
     - serious
     - The startup bench adds a start at full supply with the mirror gate
       held at VDD and the sensing gate and the core node at 0 V, then
       released. iref_ratio is the start farthest from 1.
     - Row bias_startup: met at three corners, 1.7 and 1.9 V, -40 and
       85 C. The planted fault tests/faults/bias_startup_dead.patch fails
       it.
   * - R3-1
     - Comparator decisions in the whole run disagree with the sign of x2
       read 2 ns before the clock edge (6 of 200 at tt for |x2| up to
       10.6 mV, 5 of 200 at slow_cold), while the comparator bench resolves
       1 mV. With the fast_hot flop upset, the 2 ns trapezoidal deck is not
       trusted.
     - serious
     - The cause is numerical. The comparator bench at a 2 ns maximum step
       and reltol 1e-3 gets ±5 mV wrong, and resolves ±0.05 mV with reltol
       3e-4. The whole-circuit decks now run at reltol 3e-4 with KLU and
       device bypass. The first decision after reset was taken on a reset
       integrator and went either way with the step, so the control logic
       now clears the comparator's latch through that edge (dclear_n).
     - The modulator bench prints wrong_decisions (decisions against the
       sign of x2 where |x2| exceeds 1 mV), a row at three corners:
       0 at tt, slow_cold and fast_hot. The deck without bypass gave 1 at
       fast_hot (|x2| = 1.06 mV), and none with chgtol 1e-15 or trtol 3
       added, so that miss was the deck's. The old 2 ns deck at reltol 1e-3
       gave 3 at tt (up to 9.6 mV). ``make sim-accuracy`` runs tt at the
       2 ns step and at 0.5 ns and counts the bits that differ. Attempts,
       all at tt: (1) reltol 1e-4, before the clear, schematic cells: 68 of
       200 differ from bit 3, the first decision after reset having gone
       both ways. (2) reltol 3e-4 with KLU: 6 of 200 differ from bit 43,
       and 32 from bit 87 once the cells were drawn. (3) chgtol 1e-16
       added: no bit differs and x2 stays within 0.41 mV, but a run takes
       about 27 CPU minutes against 12. (4) Device bypass added, the deck
       that CI runs: 12 of 200 differ from bit 12. A run at chgtol 1e-16
       showed that the 0.5 ns run is no closer to it than the 2 ns run, and
       that bypass moves x2 no more than the deck without it (doc/notes.md),
       so the step comparison tests the deck's repeatability rather than
       its accuracy. Not met, listed in signoff/pending as sim_accuracy.
       At fast_hot the comparator's own trip point is -0.02 mV with 20 ps
       steps (benches/comparator_offset.sp).
   * - R3-2
     - The second OTA's output CM settles 28 mV below VCM at slow_cold when
       x2 reaches +0.34 V, because the CMFB pairs run out of range.
     - moderate
     - Degenerated CMFB pairs (a source under each device, res_high_po
       between them) and a cascoded CMFB source. After layout, the bias
       masters were redrawn with the OTA's finger width, and the fixed
       tail was resized for the remaining ratio error.
     - ota_gain prints the CM error at zero and at both ends of its sweep,
       extracted, at zero and at the ends: 0.8 / -1.3 mV at tt, -0.7 / 13.9 mV at slow_cold, 2.6 / 3.3 mV at fast_hot (before the change -47 mV at the ends at slow_cold). The crossings in doc/corners.md stay within
       14 mV.
   * - R3-3
     - The trim procedure gives code 0 and exit status 0 to a part still 9%
       high at code 0.
     - moderate
     - The procedure fails a part whose best code leaves it outside ±6%,
       naming the end of the range, with a non-zero status.
     - tests/test_trim.py, synthetic parts beyond each end (k = 1.45,
       1.6, 0.64 and 0.5) and just inside the limit (±5.9%), with the
       readings in both orders, and untrimmable tester records: passes.
   * - R3-4
     - The noise estimate leaves out the OTA's broadband thermal noise
       sampled at the end of the integrating phase.
     - minor
     - The noise bench adds that term from the white density of .noise and
       the closed-loop noise bandwidth, referred by (1 + Cp/Cs1) and
       divided by the OSR, and prints it apart.
     - Row noise at three corners, extracted: 26.7, 23.9 and 29.7 uV at
       tt, slow_cold and fast_hot, of which the sampled thermal term is
       12.3, 10.4 and 14.8 uV. That term takes the summing-node noise as
       the white density times the first-order noise bandwidth (128, 113
       and 146 uV rms). The charge that the phase leaves behind is Cs1
       times the voltage across Cs1 when the top-plate switch opens, and
       that switch filters the summing node. ``make noise-sampled``
       integrates the first OTA's device noise across Cs1 from 1 kHz to
       20 GHz: 105.8, 80.9 and 130.3 uV (within 0.2% of the same run to
       2 GHz), below the first-order figures. On the summing node the same
       noise is 212, 193 and 223 uV, most of it above the switch's
       bandwidth, which is why the earlier integrals of that node's
       spectrum came out about 1.4 times higher. The first-order term
       bounds the sampled one, so the row keeps it.
   * - R3-5
     - The waveform review's x1 and x2 peaks include the recovery from
       reset.
     - minor
     - testbench/waves.py reports the settled range at the end of each phase
       over the counted window, and the peak apart.
     - tests/test_waves.py (a peak during reset recovery that the settled
       figure must not see, the larger value at the end of either phase):
       passes. waves at tt: settled |x1| 0.193 V and |x2| 0.123 V, peaks
       0.290 V and 0.138 V. At slow_cold: settled 0.188 V and 0.127 V,
       peaks 0.266 V at 3.8 us, in the settling cycles before the counted
       window, and 0.150 V at 10.2 us. At fast_hot: settled 0.192 V and
       0.126 V, peaks 0.307 V and 0.143 V. No peak comes from the reset
       itself.
