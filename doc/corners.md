# Corners and mismatch

The rows of signoff/monsd2.toml run at tt, slow_cold (ss, 1.7 V, -40 C, resistors and capacitors high) and fast_hot (ff, 1.9 V, 85 C, low), and the trim rows also at slow_res_low and fast_res_high. This note records the runs outside CI that close the corners: each block's shortest bench at the crossings of the specification's ranges, the whole modulator at fast and hot with the low supply, and the mismatch runs.

## Crossings

`make crossings` runs ten block benches at four crossings, one `signoff sim` each, and writes build/crossings/summary.txt. fast_hot_1v7 is fast_hot with VDD at 1.7 V (`--at vdd=1.7`), slow_res_low is ss at 1.8 V and 27 C with low resistors and capacitors, and fast_res_high is ff with high ones. The figures below are from the run of commit 736d487, which repeated every figure of the first run on the commit that added this note except the summing-node capacitance (within 0.2 fF) and added the sampled-noise bench. The OTA and the bias generator are extracted from their layouts, and the integrators, comparator, clock generator, DAC and logic are schematic. Every run completed and no row was missed.

| Bench and figure | Limit | slow_cold | fast_hot_1v7 | slow_res_low | fast_res_high |
|---|---|---|---|---|---|
| ota_gain gain_min_db | 50 min | 71.6 | 62.1 | 68.9 | 69.4 |
| ota_gain CM error at zero, mV | | -0.7 | -3.9 | 2.5 | 1.0 |
| ota_gain CM error at ±0.4 V, mV | ±20 | 13.9 | -6.4 | 0.9 | -0.3 |
| ota_ac ugf_mhz | 40 min | 172.5 | 162.6 | 200.5 | 139.6 |
| loops pm_dm1_deg / pm_cm1_deg | 45 min | 90.8 / 98.1 | 89.6 / 91.5 | 89.0 / 98.2 | 93.4 / 93.1 |
| loops pm_dm2_deg / pm_cm2_deg | 45 min | 79.2 / 91.7 | 87.9 / 81.3 | 86.9 / 87.4 | 91.0 / 85.2 |
| loops cp_ff | | 534.4 | 544.2 | 539.5 | 532.8 |
| noise input_uvrms | 30 max | 23.9 | 29.7 | 29.0 | 24.9 |
| noise sampled_thermal_uvrms | | 10.4 | 14.8 | 14.1 | 11.0 |
| noise_sampled cs1_uvrms, first OTA's noise across Cs1 | | 80.9 | 124.2 | 105.9 | 105.3 |
| the same estimated first-order (white density times noise bandwidth) | | 112.5 | 145.9 | 139.6 | 119.7 |
| startup iref_ratio, range | 0.5 to 1.5 | 0.82 to 1.01 | 1.03 to 1.25 | 1.11 to 1.36 | 0.76 to 0.95 |
| trim error_pct (code) | ±6 | -1.77 (10) | -0.13 (5) | 1.11 (3) | 1.42 (12) |
| trim untrimmed_pct | | -10.0 | 12.9 | 23.0 | -15.6 |
| comparator delay_ns_pos / neg | | 0.97 / 0.82 | 0.60 / 0.48 | 0.81 / 0.66 | 0.55 / 0.45 |
| comparator correct | 1 | 1 | 1 | 1 | 1 |
| clkgen nonoverlap_ns | 1.5 min | 3.76 | 3.12 | 3.42 | 2.64 |
| clkgen early_lead_ns | 1 min | 2.85 | 2.63 | 2.80 | 2.17 |
| dac levels_ok, nonoverlap_ns | | 1, 3.53 | 1, 2.91 | 1, 3.21 | 1, 2.47 |
| ctrl intrst_cycles, dclear_cycles, bs_errors | 2, 1, 0 | 2, 1, 0 | 2, 1, 0 | 2, 1, 0 | 2, 1, 0 |

The startup figures cover 1.7 and 1.9 V at -40 and 85 C at each crossing (1.7 V only at fast_hot_1v7). The limits of the CM error, the clock timing and the logic flags are design targets (doc/logic.md and the OTA notes in doc/analog.md), not rows.

The noise is the row closest to its limit. At fast and hot with a low supply it reaches 29.7 uV against 30 uV, because the OTA runs near weak inversion there and its thermal noise, sampled at the end of the integrating phase, grows. The sampled term in that figure is the first-order estimate, which bounds the noise that the integrating phase actually leaves on Cs1 at every crossing (the two noise_sampled lines above, design review R3-4). The noise row itself is judged at tt, slow_cold and fast_hot, where it is met. We keep fast_hot_1v7 as a recorded case and did not make it a row.

An earlier pass of the same crossings, with the bias drawn on 5 um fingers and the OTA extracted, missed ota_gain at slow_cold (45.5 dB, output CM 102 mV low). That failure and its fix are in doc/notes.md.

## Whole modulator at fast_hot and 1.7 V

`make crossings-modulator` runs the modulator bench once at fast_hot with VDD at 1.7 V, without mismatch, on the extracted OTA and bias. It gave 200 bits with a mean of 0.25 (mean_error 0), 1.105 mW, no disagreement between BS and the DAC, and no wrong decision, first with the deck of commit eccb9fa (reltol 3e-4, KLU, 2 ns) and again with the deck of commit 736d487, which adds device bypass (1.106 mW, the rest the same).

## Mismatch

The mismatch runs use signoff's fixed seeds. `make mismatch-comparator mismatch-ota mismatch-tail mismatch-caps` run the samples seed 7 × 10000 + 1 to + 30 of each bench and write each sample to build/mismatch/BENCH.CORNER.csv. No sample failed.

| Run | Netlist | Samples | Mean | Sigma | Least | Largest |
|---|---|---|---|---|---|---|
| Comparator input offset, tt | schematic | 30 | -0.48 mV | 4.67 mV | -9.64 mV | 8.61 mV |
| Comparator input offset, slow_cold | schematic | 30 | -0.54 mV | 4.64 mV | -10.02 mV | 8.20 mV |
| OTA input offset, tt | extracted OTA and bias | 30 | 0.094 mV | 0.97 mV | -1.80 mV | 2.11 mV |
| OTA input offset, slow_cold | extracted OTA and bias | 30 | 0.094 mV | 0.97 mV | -1.79 mV | 2.09 mV |
| OTA tail current after trim, tt | extracted OTA and bias | 30 | 203.6 uA | 6.0 uA | 185.3 uA | 212.7 uA |
| Cs1/Ci1 over its design ratio, one side, tt | schematic unit capacitors | 30 | 1.0000 | 0.024% | 0.9994 | 1.0005 |
| Cs2/Ci2 over its design ratio, one side, tt | schematic unit capacitors | 30 | 1.0000 | 0.030% | 0.9993 | 1.0005 |
| Cd2/Ci2 over its design ratio, one side, tt | schematic unit capacitors | 30 | 1.0000 | 0.039% | 0.9992 | 1.0009 |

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
