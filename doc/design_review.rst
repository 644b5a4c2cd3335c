Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. The findings DR1 to DR9 below are theirs, and
R2-1 comes from a second reading of the plan. R3-1 to R3-5 come from a
review of the first cut on transistors, which read its netlists and the
waveforms of the whole run at tt and slow_cold. R4-1 to R4-5 come from a
review of the first release, which read its netlists, layout scripts,
benches, model and documents and worked the loop equations by hand. SR1 to
SR5 come from the review of the plan's second release, the chopped first
integrator and the sinc3 decimator, by reading, hand calculation, the ideal
loop in Python and single-device runs on the kit's models.

Each row gives the failing case, its severity, the fix that the design
carries, and the row or run that covers it. A row is judged by ``signoff run
signoff/monsd2.toml`` at the trimmed code of each corner, and its figures are
in the results table of doc/datasheet.md. The other runs are make targets
that call ``signoff sim``, and their figures below name the target. The
history of the attempts behind a fix is in doc/notes.md.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Row or run, and result
   * - DR1
     - A ground-referenced Sooch VBNC (0.84 to 0.99 V) puts the input
       pair in triode, because the cascode must sit near 1.1 V.
     - blocking
     - VBNC tracks VCMI. A follower on VCMI reproduces the OTA tail node,
       and the replica cascode diode sits 13 resistor units (about
       0.31 V) above it.
     - ``make ota-op`` (Vds - Vdsat of xm1 to xm22 at VCMI 0.95, 1.00 and
       1.05 V, and at summing-node CM 0.95 and 1.05 V with VCMI at 1.0 V,
       five corners at their trimmed codes, schematic): least margin
       56 mV (xm2 at fast_hot, summing nodes at 1.05 V), against 50 mV.
       Row ota_gain: met.
   * - DR2
     - A pfet_01v8 mirror in the threshold reference needs 1.9 to 2.0 V
       at ss and -40 C, so the current is not threshold-referenced at
       1.7 V and the start-up never turns off.
     - blocking
     - pfet_01v8_lvt core mirror and ITEST copy.
     - Row bias_startup: met. ``make bias-supply``: the reference reaches
       95% of its 1.9 V value at 1.51 V at slow_cold, against 1.6 V.
   * - DR3
     - A transmission gate passing 0.9 V at slow_cold has both halves
       below threshold, so the switch budgets need hundreds of um.
     - blocking
     - Top-plate and summing switches are pfet_01v8_lvt in an n-well on
       VCMI. Input and reference switches are lvt transmission gates.
     - ``make switch-resistance`` at slow_cold: input gate 5.0 kOhm,
       top-plate switch 1.72 kOhm (sampling path 6.7 kOhm against
       10 kOhm), summing switch 0.96 kOhm against 1 kOhm, reference gate
       2.2 kOhm. Row dc_mean: met.
   * - DR4
     - With the summing node at 0.85 to 0.9 V the tail has 0.04 to
       0.14 V at slow_cold, and nfet CMFB pairs have no room.
     - blocking
     - VCMI = 1.0 V sets the summing-node CM. Tail Vdsat under 0.1 V,
       CMFB pairs nfet_01v8_lvt.
     - ``make ota-op``: the tail (xm9) is the least device at tt and
       slow_cold, 111 and 87 mV above Vdsat. Rows ota_gain and
       int1_cm_stability: met.
   * - DR5
     - CMFB steering the whole tail through a 10:1 mirror puts the CM
       crossover at the tail gate's pole, 15 to 50 degrees of margin.
     - serious
     - Tail split into 75% fixed and 25% steered.
     - Rows int1_cm_stability and int2_cm_stability: met.
   * - DR6
     - A trim solve that takes the current as linear in code lands at
       -7.4% at tt.
     - serious
     - Solve on 1/I, then read the code and its neighbours and keep the
       closest.
     - tests/test_trim.py (k = 0.85, 1.0, 1.215 give codes 12, 8, 3 in
       both orders, garbled and missing records fail): passes. Rows
       bias_trim and bias_trim_drawn at five corners: met.
   * - DR7
     - The unity-gain frequency was aimed at slow_cold, while fast_hot
       gives about 0.83 of it.
     - serious
     - 60 MHz aimed at every corner.
     - Rows ota_ugf and ota_ugf_drawn: met, lowest at fast_hot.
   * - DR8
     - Wide switches and a pair sized for flicker put 0.7 to 1.0 pF on
       the summing node, and the noise reaches 33 to 35 uV.
     - serious
     - Cp budget of 0.5 pF including switches, kT/C at cap low.
     - The noise bench measures Cp on the first integrator network and
       refers the OTA noise with it. Row noise: met. Cp is over the
       budget (signoff/pending, cp_budget).
   * - DR9
     - 20 + 200 cycles is exactly 44 us, with no room for reset and the
       synchroniser.
     - minor
     - 230 cycles (46 us). Count 20 cycles from INTRST falling, then
       exactly 200 bits.
     - The modulator bench prints bits and fails unless it is 200
       (tests/test_bitstream.py covers the count). Row dc_mean: met.
   * - R2-1
     - The start-up bench ramps the supply only. Coupling from the mirror
       gate line can start the loop during a ramp even with a dead
       start-up device, so the row could pass while a slow ramp or a dip
       leaves the part dead.
     - serious
     - The startup bench adds a start at full supply with the mirror gate
       held at VDD and the sensing gate and the core node at 0 V, then
       released. iref_ratio is the start farthest from 1.
     - Row bias_startup: met. The planted fault
       tests/faults/bias_startup_dead.patch fails it.
   * - R3-1
     - Comparator decisions in the whole run disagree with the sign of x2
       read 2 ns before the clock edge (6 of 200 at tt for \|x2\| up to
       10.6 mV, 5 of 200 at slow_cold), while the comparator bench resolves
       1 mV. With the fast_hot flop upset, the 2 ns trapezoidal deck is not
       trusted.
     - serious
     - The cause is numerical. The whole-circuit decks run at reltol 3e-4
       with KLU and device bypass, and the control logic clears the
       comparator's latch through the edge that releases INTRST
       (dclear_n).
     - Row wrong_decisions: met. ``make sim-accuracy`` (the tt run at
       2 ns and at 0.5 ns) still finds bits that differ, so the step
       criterion stays open (signoff/pending, sim_accuracy). Against a
       reference run at chgtol 1e-16 (``make modulator-runs`` and
       ``make compare-runs``), doc/corners.md gives how far x2 and the
       bits of the CI deck stand from it at tt and fast_hot.
   * - R3-2
     - The second OTA's output CM settles 28 mV below VCM at slow_cold when
       x2 reaches +0.34 V, because the CMFB pairs run out of range.
     - moderate
     - Degenerated CMFB pairs (a source under each device, res_high_po
       between them) and a cascoded CMFB source. After layout, the bias
       masters were redrawn with the OTA's finger width, and the fixed
       tail was resized for the remaining ratio error.
     - ota_gain prints the CM error at zero and at both ends of its
       sweep: within 20 mV at the three corners (datasheet).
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
     - Row noise: met, with the term. ``make noise-sampled`` integrates
       the first OTA's noise across Cs1, which stays below the
       first-order term that the row keeps as a bound.
   * - R3-5
     - The waveform review's x1 and x2 peaks include the recovery from
       reset.
     - minor
     - testbench/waves.py reports the settled range at the end of each
       phase over the counted window, and the peak apart.
     - tests/test_waves.py (a peak during reset recovery that the settled
       figure must not see, the larger value at the end of either phase):
       passes. ``make waves``: doc/logic.md.
   * - R4-1
     - Every OTA, loop, noise and whole-circuit bench ran the bias at code
       8, while a trimmed part runs at 10 (slow_cold), 4 (fast_hot), 3
       (slow_res_low) or 12 (fast_res_high). The VBNC replica's drop
       follows the code, so the pair's drain sat 21 to 26 mV lower at
       fast_hot than the benches showed.
     - serious
     - Every bench with the bias runs through testbench/deck.py at the
       code of its corner from testbench/corners.py and prints it. The
       trim bench fails where its own choice differs from that table.
       The replica string grew from 10 to 13 units, which the next row
       needed too. The startup bench also starts at codes 0 and 15.
     - Row bias_trim at five corners picks the table's codes. ``make
       ota-op`` at the five trimmed codes: least margin 56 mV. Every row
       is judged at the trimmed codes: met, with the results in the
       datasheet.
   * - R4-2
     - The input CM range of 0.9 V ± 50 mV was never run. At 0.85 V
       input CM the summing nodes sit at 1.05 V with VCMI at 1.0 V, and
       the pair kept 8 mV above Vdsat at fast_hot.
     - moderate
     - ota_op and ota_gain_summing set the summing-node CM apart from
       VCMI. The 13-unit replica gives the pair about 55 mV more drain
       voltage.
     - ``make ota-op``: least pair margin 56 mV at fast_hot, summing
       nodes at 1.05 V. ``make ota-gain-summing`` and the whole modulator
       at 0.85 and 0.95 V input CM at slow_cold and fast_hot: doc/corners.md.
   * - R4-3
     - The model_agreement and dc_mean rows cannot see a wrong loop,
       because with Cs1 shared by input and DAC any stable loop gives a
       mean of 0.25.
     - moderate
     - The modulator bench replays the transistor's first 20 decisions
       after reset in the noise-free model and compares the model's x2
       with the transistor's x2 read 2 ns before each decision.
     - Row x2_agreement (20 mV max, three corners): met. With the model's
       g2 doubled (tests/faults/model_g2_doubled.patch, applied to a copy
       outside CI, tt) it reads 392.6 mV.
   * - R4-4
     - For DC inputs of 0.85 of full scale and above, x2 leaves the
       ±0.4 V range of the gain row and OTA2 clips, which neither the
       model nor a transistor run showed.
     - moderate
     - The model clips x1 and x2 at the swing that ota_gain prints
       (swing_v). The whole modulator runs at 0.9 of full scale and
       through an overload outside CI.
     - ``make modulator-runs CORNER=slow_cold``: doc/corners.md, beside
       the model's figures for the same inputs.
   * - R4-5
     - Stale bench inputs: MOS-capacitor gate loads in the trim bench,
       xm20 to xm22 missing from ota_op, ota_gain stopping between 50 and
       52 dB, and a typed 0.5 pF Cp in ota_ac.
     - minor
     - The trim bench loads the bias lines with the two OTAs. ota_op
       prints every device. ota_gain sizes its sweep from the gain at zero
       and judges down to about 30 dB. ota_ac takes its load from the
       first integrator's network with a second OTA's gates on the
       summing nodes, and prints that load (load_ff).
     - The benches themselves at three corners: rows ota_gain, ota_ugf and
       bias_trim met.
   * - SR1
     - The input quad's noise was booked for one switch and outside the
       sampled term. Both switches of the path count, and their noise is
       sampled like OTA1's, so chopping alone leaves about 19 uV at
       fast_hot, not 17.3 uV.
     - moderate
     - The noise bench places its noise source between the input quad and
       OTA1, so both switches are in the white density and in the sampled
       term. Cs1 and Ci1 went to 2 pF and 8 pF, and the input quad was sized
       against its Cp (10 um, about 57 fF a side). The input pair was kept.
     - Row noise, now judged chopped: met, 11.31 / 10.14 / 13.16 uV at tt, slow_cold and fast_hot (13.2 uV at fast_hot against 29.8 uV unchopped in the first release). The quad's share of
       OTA1's white noise power is 29% at fast_hot against the plan's 20%
       (signoff/pending, chi_noise_share). Row sndr_stretch:
       met, 82.02 / 82.79 / 80.52 dB in the CI run of commit fa0a8e6 and
       81.85 / 82.81 / 80.53 dB in that of commit 974ff62, with the noise
       row unchanged.
   * - SR2
     - Each flip moves OTA1's gate charge between the isolated summing
       nodes, a fresh sample of its noise and of the switches' kT/C with
       weight 2 Cg/Cs1, absent from the estimate and the model.
     - moderate
     - The noise bench measures Cg and prints the flip term as its own
       line. The model adds a sample of OTA1's white noise and of kT/Cg,
       weighted 2 Cg/Cs1, at every flip. Chopping runs at fs/4, and 2 pF
       halves the weight.
     - noise flip_uvrms: 2.78 / 2.24 / 3.53 uV at tt, slow_cold and fast_hot. Model sndr_db and sndr_unchopped_db:
       82.02 / 82.79 / 80.52 dB chopped and 74.59 / 75.17 / 74.12 dB with CHOP low (CI run of commit fa0a8e6; 81.85 / 82.81 / 80.53 dB chopped in that of commit 974ff62). tests/test_model.py checks the flip term's in-band
       power against its analytic value.
   * - SR3
     - The planted fault of three missing Cs1 units gave 68.3 dB unchopped
       and would pass chopped.
     - moderate
     - Every planted fault was rerun on the chopped design. Three of the
       eight Cs1 units left out gave 79.5 dB at slow_cold (model bench on a
       copy), a pass, so the fault is now Ci1 left at the first release's
       sixteen units a side after Cs1 was doubled. A chopper fault drives
       the output quad from the other phase's lines.
     - signoff faults: all six caught in the CI run of commit 974ff62: the Ci1 slip by sndr (59.69 dB), the chopper fault by chopper_resettle (10.6 to 47.4 mV), the start-up fault by bias_startup, the ctrl fault by logic_selfcheck (450), the decimator fault by logic_selfcheck (5892) and the OTA layout fault by LVS.
   * - SR4
     - With the decimator outside the whole-circuit transient, the power row
       no longer covers the macro.
     - moderate
     - The modulator bench adds the routed digital block's power (ctrl and
       the decimator) to the transient's, at every corner. A transient of
       the kit cells' SPICE could not be run, because ngspice did not finish
       reading the routed block, so the figure comes from OpenROAD's power
       analysis with the activity of the routed netlist in Icarus on the
       recorded tone bitstream (doc/logic.md). The SPICE run is open in
       signoff/pending.
     - power at tt: 1.256 mW in the CI run of commit 974ff62, of which
       0.110 mW is the digital block's.
   * - SR5
     - DOUT was called offset binary, but zero input sits at 2^23, so a
       reader who subtracts 2^24 decodes zero as -0.5 of full scale.
     - moderate
     - DOUT is straight binary, 0 to 2^24, mid-scale 2^23, in the RTL, the
       model and the pin tables.
     - logic_selfcheck: decimator_tb's all -1, alternating and all +1 cases
       read 0, 2^23 and 2^24 exactly (``signoff sim signoff/monsd2.toml
       logic --corner tt``, failures = 0), and tests/test_decimator.py
       checks the same words in the Python model.
