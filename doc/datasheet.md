# monsd2 datasheet

monsd2 is the modulator of a power-management telemetry ADC, delivered as a hard macro on SKY130. It is a second-order, one-bit, switched-capacitor delta-sigma modulator that turns a ±0.4 V differential input at 0.9 V common mode into a bitstream at 5 MHz. In a 9.8 kHz band (OSR 256) it gives 72 dB SNDR or more at the slow cold corner. A production trim sets its bias current, and a tester reads that current on the ITEST pin.

Both integrators use the same OTA, a fully differential telescopic cascode with continuous-time common-mode feedback. The bias comes from a threshold-voltage reference on res_high_po with four trim bits. A StrongARM comparator, a non-overlapping clock generator with early phases, a one-bit DAC on the bench references and a small control block close the loop. The OTA and the bias generator are drawn, and every circuit figure below simulates them as extracted from their layouts.

## Block diagram

```
 VINP/VINN --[integrator1 + chopper + OTA]--x1--[integrator2 + OTA]--x2--[StrongARM + SR latch]--D--[ctrl]-- BS --[decimator]-- DOUT, DVALID
                 ^  Cs1 shared with the DAC                ^  Cd2 DAC                            |
 VREFP/VREFN --[DAC switches, p2.D and p2.D']<-----------------------------------------------------+
 VCM, VCMI  -- OTA output CM and bottom-plate level (VCM), top-plate and summing-node level (VCMI)
 CLK        --[clkgen: p1 p1e p2 p2e and complements]-- every switch, the comparator; CLK itself clocks ctrl and the decimator
 TRIM[3:0]  --[bias: Vth reference, res_high_po trim, start-up, Sooch mirrors]-- both OTAs, ITEST
 RST_N      --[ctrl]-- INTRST, which holds both integrators reset and the chopper straight
 CHOP       --[chopper: a flip every second cycle, just before p1 rises]-- input and output quads of the first OTA
```

The loop is two delaying integrators with g1 = Cs1/Ci1 = 0.25, g2 = Cs2/Ci2 = 0.5 and a second DAC coefficient Cd2/Ci2 = 0.25, which gives the noise transfer function (1 - z^-1)^2. Every capacitor is built from 0.25 pF cap_mim_m3_1 units, with Cs1 = 2 pF and Ci1 = 8 pF.

The first OTA is chopped. An input quad between the summing nodes and its inputs and an output quad between its outputs and x1 cross every second cycle, in the gap between the end of phase 2 and p1's rise, while the first integrator holds, so its offset and flicker noise move to fs/4 (1.25 MHz). CHOP low or INTRST asserted holds both quads straight. Every row is judged with CHOP high.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V | single supply |
| VINP, VINN | in | 0.9 V ± 0.2 V | differential input, ±0.4 V full scale |
| VREFP, VREFN | in | 1.1 V, 0.7 V | DAC references, VREFP - VREFN is full scale |
| VCM | in | 0.9 V | OTA output CM and bottom-plate level |
| VCMI | in | 1.0 V | top-plate and summing-node level, well of the top-plate switches |
| CLK | in | CMOS | 5 MHz, high is phase 1 |
| RST_N | in | CMOS | asynchronous reset, active low |
| CHOP | in | CMOS, static | 1 chops the first OTA at fs/4 (product mode), 0 holds the choppers straight |
| TRIM[3:0] | in | CMOS, static | bias trim code, mid code 8 |
| ITEST | out | 0.6 to 1.2 V | 1:1 copy of the 10 uA reference current, sourced into the tester |
| BS | out | CMOS | bitstream, 1 means +1, valid at the rising edge of CLK |
| DOUT[24:0] | out | CMOS | sinc3 word, straight binary 2^23 (1 + m) for a bitstream mean m, 0 to 2^24, mid-scale 2^23; changes at a rising CLK edge and holds for 256 cycles |
| DVALID | out | CMOS | high for one CLK cycle, from the rising edge where DOUT changes to the next, from the fourth word after INTRST falls |

## Operating conditions

| Parameter | Range |
|---|---|
| Supply | 1.7 to 1.9 V |
| Junction temperature | -40 to 85 C |
| Input common mode | 0.9 V ± 50 mV |
| Clock | 5 MHz, about 50% duty |
| Reference sources | 10 Ohm or less, input sources 1 kOhm or less a side |

The figures are judged at three corners: tt (typical, 1.8 V, 27 C), slow_cold (ss, 1.7 V, -40 C, high resistors and capacitors) and fast_hot (ff, 1.9 V, 85 C, low resistors and capacitors). The trim rows also run at slow_res_low and fast_res_high (slow transistors with low resistors, and the reverse, 1.8 V, 27 C).

## Characteristics

Every row is judged by `signoff run` with the bias at the code that the production trim picks at the corner (8 at tt, 10 at slow_cold, 4 at fast_hot, 3 at slow_res_low and 12 at fast_res_high). The OTA and the bias generator are extracted from their layouts in every bench, and the integrators, comparator, clock generator, DAC and logic are schematics with wiring estimates. The model rows use the model with the block parameters that the same corner's benches measured (doc/model.md). A range in a cell covers the supply and temperature ends of a row that runs at both, or the mismatch samples.

The table is written by scripts/results_table.py (`make results-table`) from the CI run of commit 974ff62 (`.ci/run` in a fresh clone with an empty HOME). In that run signoff/monsd2.toml, ota.toml and bias.toml all end SIGNOFF PASS. The power row adds the routed digital block's power from OpenROAD's power analysis (0.110 mW at tt) to the whole-circuit transient's 1.147 mW (doc/logic.md).

<!-- results table: scripts/results_table.py writes the lines below -->
| Row | Limit | tt | slow_cold | fast_hot | slow_res_low | fast_res_high | Source | Configuration |
|---|---|---|---|---|---|---|---|---|
| OTA differential DC gain, least over 0.8 V p-p differential output (extracted) (ota_gain) | 50 dB min | 67.31 | 71.3 | 65.59 |  |  | OTA and bias extracted | monsd2.toml |
| OTA unity-gain frequency, loaded as in the first integrator (extracted) (ota_ugf) | 40 MHz min | 110.6 | 150.2 | 92.02 |  |  | OTA and bias extracted, other blocks schematic | monsd2.toml |
| Bias current error from its design value after trim, 27 C (schematic) (bias_trim) | -6 to 6 % | 0.427 | -1.768 | -1.702 | 1.111 | 1.416 | OTA and bias extracted | monsd2.toml |
| Bias current error from its design value at the mid code, 27 C (reported) (bias_untrimmed) | reported, stretch | 0.4267 | -9.995 | 15.06 | 23.04 | -15.64 | OTA and bias extracted | monsd2.toml |
| Reference current after a supply ramp from zero, as a share of its design value (bias_startup) | 0.5 to 1.5 | 0.8833 to 1.134 | 0.8701 to 1.116 | 0.866 to 1.111 |  |  | OTA and bias extracted | monsd2.toml |
| Input-referred noise, 10 Hz to 9.8 kHz, estimated from .noise plus sampled kT/C noise (schematic) (noise) | 30 uV max | 11.31 | 10.14 | 13.16 |  |  | OTA and bias extracted, other blocks schematic | monsd2.toml |
| First integrator differential loop phase margin, Middlebrook, integrating phase (int1_dm_stability) | 45 deg min | 91.88 | 89.26 | 86.7 |  |  | OTA and bias extracted, other blocks schematic | monsd2.toml |
| First integrator common-mode loop phase margin, Middlebrook, integrating phase (int1_cm_stability) | 45 deg min | 96.17 | 102.2 | 92.8 |  |  | OTA and bias extracted, other blocks schematic | monsd2.toml |
| Second integrator differential loop phase margin, Middlebrook, integrating phase (int2_dm_stability) | 45 deg min | 90.63 | 78.65 | 85.64 |  |  | OTA and bias extracted, other blocks schematic | monsd2.toml |
| Second integrator common-mode loop phase margin, Middlebrook, integrating phase (int2_cm_stability) | 45 deg min | 85.8 | 93.26 | 79.91 |  |  | OTA and bias extracted, other blocks schematic | monsd2.toml |
| Quarter-scale DC input, \|mean of 200 bits after reset and 20 cycles - 0.25\|, transistors, typical alone (dc_mean_typical) | 0.02 max | 0 |  |  |  |  | OTA and bias extracted, other blocks schematic | monsd2.toml |
| Quarter-scale DC input, \|mean of 200 bits after reset and 20 cycles - 0.25\|, transistors, offset untrimmed (dc_mean) | 0.02 max | 0 | 0 | 0 |  |  | OTA and bias extracted, other blocks schematic | monsd2.toml |
| The quarter-scale DC mean with device mismatch, fixed seeds, offset untrimmed (dc_mean_mismatch) | 0.02 max | 0 |  |  |  |  | OTA and bias extracted, other blocks schematic | monsd2.toml |
| Supply power of the whole circuit on transistors (power) | 3 mW max | 1.256 |  |  |  |  | OTA and bias extracted, other blocks schematic | monsd2.toml |
| SNDR, -6 dBFS 1 kHz tone, 9.8 kHz band (model with this corner's block parameters) (sndr) | 72 dB min |  | 82.81 |  |  |  | model, block parameters from the corner's benches | monsd2.toml |
| SNDR stretch goal (model) (sndr_stretch) | 78 dB min, stretch | 81.85 | 82.81 | 80.53 |  |  | model, block parameters from the corner's benches | monsd2.toml |
| \|model mean - transistor mean\| for the quarter-scale DC input (model_agreement) | 0.02 max | 0 | 0 | 0 |  |  | OTA and bias extracted, other blocks schematic | monsd2.toml |
| Mismatches of the control logic against its reference model in the self-checking testbench (logic_selfcheck) | 0 max | 0 |  |  |  |  | RTL in Icarus | monsd2.toml |
| Outputs unknown after reset in Icarus (logic_reset) | 0 max | 0 |  |  |  |  | RTL in Icarus | monsd2.toml |
| Violations after detailed routing in the stock OpenROAD flow (logic_route) | 0 max | 0 |  |  |  |  | routed netlist, timed in OpenROAD and simulated in Icarus | monsd2.toml |
| Worst setup slack at the slow and fast corners with a 5% derate (logic_setup) | 0 ns min | 0.1916 |  |  |  |  | routed netlist, timed in OpenROAD and simulated in Icarus | monsd2.toml |
| Worst hold slack at the slow and fast corners with a 5% derate (logic_hold) | 0 ns min | 0.167 |  |  |  |  | routed netlist, timed in OpenROAD and simulated in Icarus | monsd2.toml |
| Comparator decisions against the sign of x2 read 2 ns before the clock edge, \|x2\| over 1 mV, whole circuit (wrong_decisions) | 0 max | 0 | 0 | 0 |  |  | OTA and bias extracted, other blocks schematic | monsd2.toml |
| Largest \|model x2 - transistor x2\| at the first 20 decisions after reset, the model replaying the transistors' decisions (x2_agreement) | 20 mV max | 3.28 | 1.69 | 1.51 |  |  | OTA and bias extracted, other blocks schematic | monsd2.toml |
| From p2e's fall to the first chopper switch gate leaving its rail at a flip (chopper_after_p2e) | 1 ns min | 2.27 | 2.695 | 1.928 |  |  | OTA and bias extracted, other blocks schematic | monsd2.toml |
| From the first chopper switch gate leaving its rail at a flip to p1e's rise that starts the same phase 1 (chopper_before_p1) | 1 ns min | 2.474 | 2.956 | 2.198 |  |  | OTA and bias extracted, other blocks schematic | monsd2.toml |
| From the last chopper switch gate at 90% of its swing to p1e's fall in the same phase 1 (chopper_before_p1e) | 40 ns min | 94.36 | 93.9 | 95.41 |  |  | OTA and bias extracted, other blocks schematic | monsd2.toml |
| Break-before-make gap between the straight and crossed switch gates, least over flips and both edges (chopper_gap) | 1 ns min | 2.051 | 1.7 | 1.566 |  |  | OTA and bias extracted, other blocks schematic | monsd2.toml |
| Movement of differential x1 over the 40 ns before p1e falls, in flip cycles (chopper_resettle) | 100 uV max | 0.1536 | 2.222 | 0.1859 |  |  | OTA and bias extracted, other blocks schematic | monsd2.toml |
| Largest differential x1 excursion after a flip, from its value as the flip starts (reported) (chopper_kick) | reported, stretch | 50.81 | 32.18 | 52.83 |  |  | OTA and bias extracted, other blocks schematic | monsd2.toml |
| Mismatches of the routed digital block, on the kit's cell models in Icarus, against the reference models (logic_gates_selfcheck) | 0 max | 0 |  |  |  |  | routed netlist, timed in OpenROAD and simulated in Icarus | monsd2.toml |
| Outputs of the routed digital block unknown after reset in Icarus (logic_gates_reset) | 0 max | 0 |  |  |  |  | routed netlist, timed in OpenROAD and simulated in Icarus | monsd2.toml |
| Bias current error from its design value after trim, 27 C, drawn bias generator (extracted) (bias_trim_drawn) | -6 to 6 % | 0.427 | -1.768 | -1.702 | 1.111 | 1.416 | extracted | bias.toml |
| Unity-gain frequency of the drawn OTA, loaded as in the first integrator (extracted) (ota_ugf_drawn) | 40 MHz min | 110.1 | 150.8 | 91.86 |  |  | extracted | ota.toml |
<!-- end of results table -->

signoff/ota.toml and bias.toml also require zero DRC errors and an LVS match of the drawn cells, which both have in that run. The OTA takes 5641.5 um2 and the bias generator 4224.7 um2 (doc/layout.md).

## Noise and chopping

With CHOP high the first OTA's offset and flicker noise sit at 1.25 MHz, and the in-band noise is set by kT/C and by the OTA's white noise that the first integrator samples. The noise row is judged chopped. The noise bench's terms, input-referred over 10 Hz to 9.8 kHz, and the model's SNDR at the same corner are (CI run of commit 974ff62, OTA and bias extracted, other blocks schematic):

| Term (noise bench figure) | tt | slow_cold | fast_hot |
|---|---|---|---|
| kT/C of Cs1 (ktc_uvrms), uV | 5.71 | 4.72 | 6.66 |
| First OTA and input quad white noise sampled at the end of phase 2, times 1 + Cp/Cs1 (sampled_thermal_uvrms), uV | 9.20 | 8.56 | 10.60 |
| First OTA's density at 1.25 MHz over the band, times 1 + Cp/Cs1 (chopped_ota_uvrms), uV | 1.73 | 1.52 | 1.96 |
| Flip term, 2 Cg/Cs1 times the OTA's white noise and kT/Cg, every second cycle (flip_uvrms), uV | 2.78 | 2.24 | 3.53 |
| Total, chopped: the noise row (input_uvrms), uV | 11.31 | 10.14 | 13.16 |
| Total with CHOP low (input_unchopped_uvrms), uV | 21.74 | 20.30 | 23.33 |
| Cp and Cg a side (cp_ff, cg_ff), fF | 625, 318 | 627, 323 | 629, 323 |
| Model SNDR, -6 dBFS 1 kHz, chopped and with CHOP low (sndr_db, sndr_unchopped_db), dB | 81.85, 74.59 | 82.81, 75.17 | 80.53, 74.12 |
| Model word SNDR after the decimator, coherent -6 dBFS tone at 1011 Hz (word_sndr_db), dB | 84.54 | 85.44 | 83.26 |

The model takes the comparator offset (13.9 mV), the first OTA's offset (2.9 mV, chopped) and the capacitor ratios at 3 sigma of the mismatch runs. The sampled thermal term is a first-order bound (`make noise-sampled`, design review R3-4).

## Chopper

The chopper bench runs the first integrator with its OTA, both quads, the clock generator, ctrl and the second integrator as x1's load for nine cycles, with two flips. The quads flip in the gap between p2e's fall and p1's rise, where the summing nodes are quiet (doc/analog.md). Its rows are judged at three corners (CI run of commit 974ff62):

| Figure | Row | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| After p2e's fall to the first gate edge of a flip (after_p2e_ns) | 1 ns min | 2.27 ns | 2.70 ns | 1.93 ns |
| First gate edge of a flip to p1's rise (before_p1_ns) | 1 ns min | 2.47 ns | 2.96 ns | 2.20 ns |
| Last gate edge to p1e's fall (before_p1e_ns) | 40 ns min | 94.4 ns | 93.9 ns | 95.4 ns |
| Break-before-make gap (gap_ns) | 1 ns min | 2.05 ns | 1.70 ns | 1.57 ns |
| x1 movement over the 40 ns before p1e falls (resettle_uv) | 100 uV max | 0.15 uV | 2.22 uV | 0.19 uV |
| Largest x1 excursion after a flip (kick_mv) | reported | 50.8 mV | 32.2 mV | 52.8 mV |

Over 30 seeded mismatch samples at tt (`make mismatch-chopper` on commit 974ff62), the chopped first integrator's residual offset has a sigma of 127 uV, against 1275 uV with CHOP low (doc/corners.md).

The input CM range, 0.9 of full scale and an overload of 1.2 of full scale were run on the whole circuit outside CI at slow_cold and fast_hot (`make modulator-runs` on commit 44cf86c, OTA and bias extracted, before the chopper). The mean follows the input with no wrong decision in every run, and the loop recovers from the overload in 31 cycles at slow_cold (doc/corners.md). These runs were not repeated on the chopped circuit.

## Decimated output

The bitstream is decimated by a third-order sinc filter (766 taps, ratio 256) to 25-bit words at 19.53 kHz. A word is straight binary, 2^23 (1 + m), for a mean bitstream value m from -1 to +1, so the words run from 0 to 2^24 without wrapping. DVALID is asserted for one cycle per word from the fourth word after reset, once the whole filter window holds bits taken after the release. The first flagged word appears 775 rising CLK edges after RST_N rises.

The figures below come from the model at slow_cold, with the block parameters and the 3-sigma mismatch of the model bench, decimated by monsd2/decimator.py, which matches rtl/decimator.sv bit for bit (tests/test_decimator.py runs both on the same bits). They do not come from a circuit simulation. The word SNDR is measured on a -6 dBFS tone on a whole bin of 1024 words, with no window, and its noise is every bin from DC to half the word rate except the tone's. Each DC point is the mean of at least 256 valid words. The loop clips at ±1 of full scale, so those two points are shown but left out of the best-fit line.

| Parameter | Value | Condition |
|---|---|---|
| Word rate | 19.53 kHz | fs/256 |
| Word SNDR (word_sndr_db) | 85.4 dB | -6 dBFS, 1011 Hz, slow_cold (84.5 dB at tt, 83.3 dB at fast_hot) |
| DC INL, best-fit line | 3.4 ppm of full scale | -15/16 to +15/16 of full scale |
| DC gain error | -136 ppm | best-fit line |
| Deviation at ±1 of full scale | ±53 ppm | loop clipped |
| Overload recovery | 3 words (154 µs) | from 1.2 of full scale back to quarter scale |

The model holds no non-linear capacitor or gain inside its range, so the INL is the model's noise alone and no estimate for the circuit. Through the overload the bitstream is all +1 and the words sit at exactly 2^24. They are back inside the steady band 3 words after the input returns, which is the filter's own length.

![Word spectrum](datasheet_words_spectrum.png) ![DC transfer and INL](datasheet_words_dc.png) ![Words through an overload](datasheet_words_overload.png)

These are from scripts/decimator_figures.py (`make decimator-figures`) on the slow_cold parameters of the model bench in the CI run of commit 974ff62, whose sndr_db was 82.81 dB. The word SNDR at the three corners is the model bench's own figure in that run.

## Typical curves

Every plot names its run in its corner. They were drawn by `make datasheet` (scripts/datasheet_plots.py) from the `signoff run signoff/monsd2.toml` of the CI run of commit fa0a8e6, at the trimmed codes, and from ITEST at every code.

![Output spectrum from the model at slow_cold](datasheet_spectrum.png)

The model's output spectrum for a -6 dBFS 1 kHz tone over 262144 cycles, Kaiser window, with the slow_cold parameters of the CI run, chopped (82.8 dB) and with CHOP low (75.2 dB). With CHOP low the first OTA's 3-sigma offset and flicker noise rise at the low end. Chopping moves them to 1.25 MHz, where the offset shows as a tone.

![SNDR against input level](datasheet_sndr_level.png)

SNDR against input level from the same model, chopped. It grows 1 dB a dB up to -5 dBFS (83.7 dB), and the loop overloads at full scale (56.7 dB at 0 dBFS, with x1 and x2 clipped at the output limit of that run's ota_gain).

![OTA gain and phase](datasheet_ota_ac.png)

OTA differential gain to x1, through the output quad into the first integrator's load, extracted OTA, from the ota_ac bench of the CI run. The legend gives the unity-gain frequency at each corner.

![Loop gain of both integrators](datasheet_loops.png)

Differential loop gain of both integrators in their integrating phase by Middlebrook's double injection, from the loops bench of the CI run.

![ITEST against trim code](datasheet_itest.png)

ITEST against code at the five corners and 27 C, extracted bias, from `make datasheet-itest`. The grey band is ±6% around 10 uA.

![Start-up](datasheet_startup.png)

ITEST while the supply ramps from zero in 10 us at tt, at both supply and temperature ends, from the startup bench of the CI run. Below about 0.9 V of supply the tester's pin drives the ITEST drain junction forward, so the current first runs into the part.

![OTA layout](ota_layout.png) ![Bias layout](bias_layout.png)

The drawn OTA (left) and bias generator (right), from scripts/layout_png.py. doc/layout.md gives their floorplans.

## Trim

ITEST is a 1:1 copy of the reference current, read by the tester into a pin held at 0.9 V. Because 1/I is linear in the code, the procedure reads codes 4 and 12, solves the line for 10 uA, reads the rounded code and its neighbours, and keeps the closest. A part whose best code leaves it outside ±6% fails with the end of the range named. `python3 -m monsd2.trim RECORD` runs the same procedure on a tester record. doc/trim.md gives the record format and the checks.

## Planted faults

Each fault is a patch that signoff applies to a copy of the project, and each must make its row fail.

| Fault | Slip | Row that catches it | Result in the CI run of 974ff62 |
|---|---|---|---|
| tests/faults/bias_startup_dead.patch | start-up device's drain on the wrong mirror node, schematic and layout | bias_startup | caught, ITEST at 2.3e-7 of its design value and below at every corner |
| tests/faults/ota_layout_drain_short.patch | the input pair's two drains shorted in the layout script | LVS in signoff/ota.toml | caught |
| tests/faults/integrator_ci1_units.patch | Ci1 left at the first release's sixteen units a side after Cs1 went to eight, so g1 doubles | sndr | caught, 59.69 dB at slow_cold |
| tests/faults/ctrl_dclear_early.patch | dclear_n taken from the hold register one stage early | logic_selfcheck | caught, 450 failures |
| tests/faults/decimator_delay_short.patch | the second comb's delay register one bit short | logic_selfcheck | caught, 5892 failures |
| tests/faults/chopper_output_quad_phase.patch | the output quad's gates taken from the other side's lines | chopper_resettle | caught, x1 moves 10.6 to 47.4 mV over the last 40 ns |

The first release's fault, three of Cs1's units left out, is no longer caught. On the chopped design with eight units a side it gives 79.5 dB at slow_cold (model bench on a copy), so it was replaced by the Ci1 slip (design review SR3).

## Not met

signoff/pending lists what is open, and CI prints it.

- The whole-circuit deck's bits still change when its maximum step is cut by four. On the unchopped circuit, against a run at chgtol 1e-16, its bits parted after 104 decisions at tt and 16 at fast_hot, with x2 within 3.1 mV before that and the same mean (`make compare-runs` on commit 44cf86c, doc/corners.md). This was not repeated on the chopped circuit.
- The summing-node parasitic is about 625 fF at tt, against the plan's 0.5 pF budget, which assumed a 1 pF Cs1.
- The input quad's noise is 29% of the first OTA's white noise power at fast_hot, against the plan's 20%.
- The decimator's power is not from a transient of the kit cells' SPICE, which ngspice could not read for the routed block. It comes from OpenROAD's power analysis with the activity of the routed netlist in Icarus (doc/logic.md).
