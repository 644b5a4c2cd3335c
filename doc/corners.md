# Corners and mismatch

The rows of signoff/monsd2.toml run at tt, slow_cold (ss, 1.7 V, -40 C, resistors and capacitors high) and fast_hot (ff, 1.9 V, 85 C, low), and the trim rows also at slow_res_low (ss, 1.8 V, 27 C, low) and fast_res_high (ff, 1.8 V, 27 C, high). Every bench with the bias runs it at the code that the production trim picks at its corner. This note records the runs outside CI that close the corners: the trimmed codes and operating-point margins, the input CM range, near full scale and overload, the simulation's accuracy, the crossings of the specification's ranges, and the mismatch runs. The OTA and the bias generator are extracted from their layouts unless a figure says schematic, and the integrators, comparator, clock generator, DAC and logic are schematics.

The chopped first integrator (Cs1 at 2 pF, Ci1 at 8 pF, both quads around its OTA) came after most of these runs. A run named by a commit before it was made on the unchopped circuit and has not been repeated on the chopped one, except where its section says so.

## Trimmed codes

The trim row picks these codes at 27 C (`signoff run signoff/monsd2.toml`, bench trim), and testbench/corners.py holds the same table. ota_op's margins are Vds - Vdsat of xm1 to xm22 in five cases: VCMI at 0.95, 1.00 and 1.05 V with the inputs on VCMI, and the summing nodes at 0.95 and 1.05 V with VCMI at 1.0 V (`make ota-op`, schematic, because extracted devices are renamed).

| Corner | Code | Error after trim | Error at code 8 | Least margin, device and case |
|---|---|---|---|---|
| tt | 8 | 0.43% | 0.43% | 111 mV, xm9, VCMI 0.95 V |
| slow_cold | 10 | -1.77% | -10.0% | 87 mV, xm9, VCMI 0.95 V |
| fast_hot | 4 | -1.70% | +15.1% | 56 mV, xm2, summing nodes at 1.05 V |
| slow_res_low | 3 | 1.11% | +23.0% | 83 mV, xm1, summing nodes at 1.05 V |
| fast_res_high | 12 | 1.42% | -15.6% | 107 mV, xm4, VCMI 1.05 V |

Every margin is above the 50 mV of the design rule. Before the VBNC replica grew from 10 to 13 units, the pair had 8 mV at fast_hot with the summing nodes at 1.05 V (doc/notes.md).

## Input common mode

The input CM of 0.9 V ± 50 mV moves the summing nodes to 1.05 and 0.95 V while VCMI stays at 1.0 V. doc/analog.md gives the OTA's gain and output CM there (`make ota-gain-summing`). The whole modulator at quarter scale with the input CM at 0.85 and 0.95 V (`make modulator-runs` on commit 44cf86c, benches modulator_cm085 and modulator_cm095) gave:

| Corner | Input CM | Mean of 200 bits | Wrong decisions | Power | x2 against the model |
|---|---|---|---|---|---|
| slow_cold | 0.85 V | 0.25 | 0 | 1.112 mW | 5.6 mV |
| slow_cold | 0.95 V | 0.25 | 0 | 1.116 mW | 6.2 mV |
| fast_hot | 0.85 V | 0.25 | 0 | 1.157 mW | 3.9 mV |
| fast_hot | 0.95 V | 0.25 | 0 | 1.158 mW | 3.0 mV |

## Near full scale and overload

Both runs are at slow_cold, beside the noise-free model on the block parameters that the same bench measured (`make modulator-runs`, commit 44cf86c for the circuit, and the output-limit clip of the next commit for the overload's model).

- At 0.9 of full scale (modulator_near_full_scale) the mean of the 200 counted bits is 0.90, as the model's, with no wrong decision and x2 within 4.7 mV of the model at the first 20 decisions.
- The overload run (modulator_overload) holds quarter scale for 120 decisions, 1.2 of full scale for 100 and quarter scale again for 150. x2 runs up to 1.64 V differential during the overload, and the transistors recover in 31 decisions against the model's 44, with no wrong decision. Recovery is counted as doc/model.md defines it. The model clips x1 and x2 at the OTA's output limit, 1.55 V at slow_cold. Clipped at the linear swing of 0.67 V instead, the same model recovers in 12 decisions, so the two clip levels bracket the transistors.

## Simulation accuracy

The CI deck (reltol 3e-4, KLU, device bypass, 2 ns maximum step) in the `signoff run signoff/monsd2.toml` of commit 44cf86c was compared with the same circuit at chgtol 1e-16 (bench modulator_reference, `make compare-runs`), at tt and fast_hot:

| Corner | First decision where the bits part | Largest x2 difference before it | Bits of 200 that differ | Mean, CI deck / reference | Wrong decisions, CI deck / reference |
|---|---|---|---|---|---|
| tt | 104 | 3.09 mV | 20 | 0.25 / 0.25 | 0 / 0 |
| fast_hot | 16 | 0.70 mV | 66 | 0.25 / 0.25 | 0 / 0 |

The decision index counts from the edge that releases INTRST. x1 walks away from the reference by some tens of uV a cycle and x2 integrates it, so the two bitstreams part once a decision meets an x2 within that distance of zero, and then follow different but equally valid trajectories. The means and the wrong decisions agree. The step criterion of the design review stays open (signoff/pending, sim_accuracy).

## Crossings

`make crossings` runs twelve block benches at four crossings, one `signoff sim` each, and writes build/crossings/summary.txt. The chopper bench joined the list with the chopped first integrator. With the flip in the gap before phase 1 it ran at the four crossings on the tree of commit 8bf46bf (`make build/crossings/chopper.CROSSING.log`), and every row is met. signoff read resettle_uv at slow_res_low as not measured, because 0.024 uV looked like a figure in other units, and the bench now declares it as printed.

| Crossing | after_p2e_ns | before_p1_ns | before_p1e_ns | gap_ns | resettle_uv | kick_mv |
|---|---|---|---|---|---|---|
| slow_cold | 2.70 | 2.96 | 93.9 | 1.70 | 2.22 | 32.2 |
| fast_hot_1v7 | 2.42 | 2.67 | 94.2 | 1.93 | 0.20 | 43.3 |
| slow_res_low | 2.70 | 2.77 | 94.2 | 1.62 | 0.02 | 38.7 |
| fast_res_high | 1.97 | 2.24 | 95.1 | 1.68 | 0.25 | 52.8 |

ota_ac, loops, noise and noise_sampled, which the chopper changed, ran at the four crossings on the working tree of commit 5133713 (`make build/crossings/BENCH.CROSSING.log`, chopped first integrator, ota_ac with the secant offset null), and every row is met. These decks hold the quads straight, so the chopper's flip timing, which was changed after, does not enter them:

| Bench and figure | Limit | slow_cold | fast_hot_1v7 | slow_res_low | fast_res_high |
|---|---|---|---|---|---|
| trimmed code | | 10 | 4 | 3 | 12 |
| ota_ac ugf_mhz, at x1 behind the output quad | 40 min | 150.2 | 91.7 | 123.6 | 100.6 |
| ota_ac pm_deg | | 95.8 | 90.6 | 94.0 | 97.1 |
| loops pm_dm1_deg / pm_cm1_deg | 45 min | 89.3 / 102.2 | 88.3 / 93.0 | 88.5 / 96.8 | 93.7 / 96.0 |
| loops pm_dm2_deg / pm_cm2_deg | 45 min | 78.6 / 93.3 | 87.3 / 79.7 | 87.7 / 83.9 | 92.4 / 87.7 |
| noise cp_ff, cg_ff | | 627.0, 323.2 | 629.9, 324.2 | 633.5, 322.9 | 617.8, 316.0 |
| noise input_uvrms, chopped | 30 max | 10.14 | 13.08 | 12.76 | 10.30 |
| noise input_unchopped_uvrms | | 20.30 | 23.26 | 22.91 | 20.89 |
| noise_sampled cs1_uvrms / chopper_cs1_uvrms | | 68.9 / 40.3 | 100.8 / 46.2 | 89.1 / 48.8 | 83.7 / 41.0 |

The rest of the table below is the first release's, and its ota_ac, loops, noise and noise_sampled lines are kept for comparison. fast_hot_1v7 is fast_hot with VDD at 1.7 V (`--at vdd=1.7`), and it keeps fast_hot's trimmed code 4. The figures below are from the run on commit 44cf86c, before the chopper.

| Bench and figure | Limit | slow_cold | fast_hot_1v7 | slow_res_low | fast_res_high |
|---|---|---|---|---|---|
| trimmed code | | 10 | 4 | 3 | 12 |
| ota_gain gain_min_db | 50 min | 71.3 | 62.7 | 69.6 | 59.9 |
| ota_gain CM error at zero / at ±0.4 V, mV | | -0.4 / 18.6 | -4.8 / -10.2 | 0.1 / -3.7 | 1.8 / 0.8 |
| ota_ac ugf_mhz | 40 min | 290.7 | 169.1 | 230.7 | 195.3 |
| loops pm_dm1_deg / pm_cm1_deg | 45 min | 89.7 / 99.5 | 88.9 / 89.8 | 89.7 / 94.2 | 94.9 / 95.1 |
| loops pm_dm2_deg / pm_cm2_deg | 45 min | 78.6 / 93.2 | 87.3 / 79.5 | 87.7 / 83.7 | 92.4 / 87.6 |
| noise cp_ff | | 532.9 | 536.5 | 537.1 | 525.8 |
| noise input_uvrms | 30 max | 24.5 | 29.7 | 28.8 | 25.5 |
| noise_sampled cs1_uvrms, first OTA's noise across Cs1 | | 80.6 | 125.9 | 107.4 | 104.5 |
| startup iref_ratio, range over its supply and temperature ends | 0.5 to 1.5 | 0.80 to 1.11 | 0.87 to 1.26 | 1.14 to 1.38 | 0.74 to 1.14 |
| trim error_pct (code) | ±6 | -1.77 (10) | failed, code 5 | 1.11 (3) | 1.42 (12) |
| comparator delay_ns_pos / neg | | 0.97 / 0.82 | 0.60 / 0.48 | 0.81 / 0.66 | 0.55 / 0.45 |
| comparator correct | 1 | 1 | 1 | 1 | 1 |
| clkgen nonoverlap_ns | 1.5 min | 3.76 | 3.12 | 3.42 | 2.64 |
| clkgen early_lead_ns | 1 min | 2.85 | 2.63 | 2.80 | 2.17 |
| dac levels_ok, nonoverlap_ns | | 1, 3.53 | 1, 2.91 | 1, 3.21 | 1, 2.47 |
| ctrl intrst_cycles, dclear_cycles, bs_errors | 2, 1, 0 | 2, 1, 0 | 2, 1, 0 | 2, 1, 0 | 2, 1, 0 |

The startup ratios cover the trimmed code and codes 0 and 15, each against its own design current. At fast_hot_1v7 they cover 1.7 V only. The limits of the CM error, the clock timing and the logic flags are design targets (doc/logic.md and doc/analog.md), not rows.

The trim bench at fast_hot_1v7 fails by design: a tester at 1.7 V picks code 5 for the fast_hot part, while testbench/corners.py holds the code 4 that it picks at the corner's own 1.9 V. The part that runs at 1.7 V keeps the code of its trim, so every other bench of that crossing runs at 4.

The noise is the row closest to its limit. At fast and hot it reaches 29.7 uV against 30 uV, both at 1.9 V (the row) and at 1.7 V, because the OTA runs near weak inversion there and its thermal noise, sampled at the end of the integrating phase, grows. The sampled term in that figure is the first-order estimate, which bounds the noise that the integrating phase actually leaves on Cs1 (the noise_sampled line above, design review R3-4).

`make crossings-modulator` runs the modulator bench once at fast_hot with VDD at 1.7 V: at the trimmed code 4 it gave 200 bits with a mean of 0.25, 0.948 mW, no disagreement between BS and the DAC, no wrong decision, and x2 within 4.0 mV of the model at the first 20 decisions (run on commit 44cf86c).


## Mismatch

The mismatch runs use signoff's fixed seeds. `make mismatch-comparator mismatch-ota mismatch-tail mismatch-caps` run the samples seed 7 × 10000 + 1 to + 30 of each bench and write each sample to build/mismatch/BENCH.CORNER.csv. No sample failed. These runs, and the 20 whole-modulator samples below, were made on the first release, with the bias at code 8, the 10-unit replica and the 4 um reset switches of the first integrator, and have not been repeated since, except for the capacitor run below. The five seeded samples of the dc_mean_mismatch row run in CI on the present circuit.

| Run | Netlist | Samples | Mean | Sigma | Least | Largest |
|---|---|---|---|---|---|---|
| Comparator input offset, tt | schematic | 30 | -0.48 mV | 4.67 mV | -9.64 mV | 8.61 mV |
| Comparator input offset, slow_cold | schematic | 30 | -0.54 mV | 4.64 mV | -10.02 mV | 8.20 mV |
| OTA input offset, tt | extracted OTA and bias | 30 | 0.094 mV | 0.97 mV | -1.80 mV | 2.11 mV |
| OTA input offset, slow_cold | extracted OTA and bias | 30 | 0.094 mV | 0.97 mV | -1.79 mV | 2.09 mV |
| OTA tail current after trim, tt | extracted OTA and bias | 30 | 203.6 uA | 6.0 uA | 185.3 uA | 212.7 uA |
| Cs1/Ci1 over its design ratio, one side, tt, 4 and 16 units (first release) | schematic unit capacitors | 30 | 1.0000 | 0.024% | 0.9994 | 1.0005 |
| Cs1/Ci1 over its design ratio, one side, tt, 8 and 32 units | schematic unit capacitors | 30 | 1.0000 | 0.015% | 0.9997 | 1.0003 |
| Cs2/Ci2 over its design ratio, one side, tt | schematic unit capacitors | 30 | 1.0000 | 0.030% | 0.9993 | 1.0005 |
| Cd2/Ci2 over its design ratio, one side, tt | schematic unit capacitors | 30 | 1.0000 | 0.039% | 0.9992 | 1.0009 |

`make mismatch-caps` was run again with the first integrator's 8 and 32 units on the tree of the chopper change, and the model now takes its g1 sigma from that run. `make mismatch-chopper` runs benches/chopper_offset.sp, the first integrator with both quads, its OTA, the clock generator, the DAC and the second integrator as x1's load, with the input and both references at 0.9 V. Its offset is x1's drift over 32 cycles (eight chopper periods) divided by 32 g1, once with CHOP high and once with CHOP low in the same sample:

| Run | Netlist | Samples | Mean | Sigma | Least | Largest |
|---|---|---|---|---|---|---|
| First integrator's offset, chopped, tt | extracted OTA and bias | 30 | -44.1 uV | 126.8 uV | -366.2 uV | 172.3 uV |
| First integrator's offset, CHOP low, tt | extracted OTA and bias | 30 | -24.1 uV | 1275 uV | -1819 uV | 3096 uV |

We did not trace the chopped residual to its sources. The deck runs at the whole-circuit decks' reltol of 3e-4, at which x1 can wander by some tens of uV over a run, so figures of a few tens of uV are at the deck's floor. The table is from `make mismatch-chopper MISMATCH_JOBS=7` on the tree of commit 974ff62, with the flip in the gap before phase 1, seeds 70001 to 70030, none failed (1277 s on 8 cores). Chopping cuts the offset's sigma by about ten. The first 12 samples on the chopper of commit 6e976b5, whose flips came just after p1's rise, gave 108 uV against 782 uV, and a full 30-sample run on the earlier chopper, whose flops were clocked by p1 and flipped at irregular edges in simulation, gave 443 uV against 1187 uV (doc/notes.md).

The comparator offset search (benches/comparator_offset.sp) bisects the trip point to 0.03 mV with the comparator's own clock generator, DAC and control logic around it. The OTA offset (benches/ota_offset.sp) is the input that nulls the differential output. The capacitor run (benches/cap_ratio.sp) measures the unit groups of one side of both integrators, so the differential ratio, the mean of two independent sides, has sigmas smaller by the square root of two. The model takes its capacitor ratios at 3 sigma of these. The tail run (testbench/tail_trim_bench.py) trims each sample with the production procedure, which chose codes 7 to 9, and then reads the OTA's tail current. The same tail run on the schematic gave 195.3 uA mean and 8.3 uA sigma.

`make mismatch-modulator` runs the whole modulator at tt over 20 seeded samples. That run was stopped after its first seven samples to free the machine for the final CI run, so its samples 8 to 20 were not run. Eight more samples were then started with `signoff sim signoff/monsd2.toml modulator --corner tt --samples 8 --seed 2 -j 8` (seeds 20001 to 20008), and seven of them finished before the session closed. Six more came later from `signoff sim signoff/monsd2.toml modulator --corner tt --samples 6 --seed 3 -j 6` (seeds 30001 to 30006), on the deck and cells of the commit that adds the model, which leaves the modulator unchanged. That makes 20 samples, drawn from three seed sets rather than the target's one:

| Sample | mean_error | wrong_decisions | Largest |x2| of a wrong decision | Power |
|---|---|---|---|---|
| nominal | 0 | 0 | | 1.149 mW |
| 1 | 0 | 2 | 1.25 mV | 1.174 mW |
| 2 | 0 | 3 | 4.10 mV | 1.171 mW |
| 3 | 0.01 | 0 | | 1.204 mW |
| 4 | 0 | 6 | 3.76 mV | 1.159 mW |
| 5 | 0 | 10 | 8.28 mV | 1.109 mW |
| 6 | 0 | 8 | 5.74 mV | 1.205 mW |
| 7 | 0 | 1 | 1.13 mV | 1.128 mW |
| 20001 | 0 | 6 | 5.25 mV | 1.138 mW |
| 20002 | 0 | 0 | | 1.120 mW |
| 20003 | 0 | 7 | 6.26 mV | 1.126 mW |
| 20004 | 0.01 | 0 | | 1.129 mW |
| 20005 | 0.01 | 4 | 4.20 mV | 1.137 mW |
| 20006 | 0 | 1 | 1.38 mV | 1.196 mW |
| 20007 | 0 | 13 | 11.43 mV | 1.185 mW |
| 30001 | 0 | 4 | 3.94 mV | 1.172 mW |
| 30002 | 0 | 2 | 2.44 mV | 1.095 mW |
| 30003 | 0 | 0 | | 1.121 mW |
| 30004 | 0.01 | 5 | 3.67 mV | 1.131 mW |
| 30005 | 0 | 0 | | 1.156 mW |
| 30006 | 0 | 8 | 7.12 mV | 1.143 mW |

With mismatch the comparator has a real offset, so decisions against the sign of x2 for |x2| up to a few mV are expected, and the largest (11.4 mV) lies near the edge of the spread of the comparator offset above (-10.0 to 8.6 mV over 60 samples). The loop shapes that offset, and over the 20 samples the mean stays within 0.01 of 0.25 (mean_error 0.01 in four of them). The wrong_decisions row therefore runs without mismatch. All these figures come from that same deck (reltol 3e-4, KLU, 2 ns, without device bypass), first on commit eccb9fa and, for seeds 30001 to 30006, on the tree of commit eaf7f75.
