# Behavioural model

monsd2/model.py runs the modulator's difference equations on differential voltages. Each effect is one function, and the parameters are the fields of `model.Parameters`, with their units.

    x1[n+1] = p1 x1[n] + a1 g1 (u[n] + e1[n] - v[n] Vref)
    x2[n+1] = p2 x2[n] + a2 (g2 (x1[n] + e2[n]) - g2g3 v[n] Vref)
    v[n]    = sign(x2[n] + Vc)
    e1[n]   = k1[n] + (1 + Cp/Cs1) c[n] (eo[n] + Vos) + (2 Cg/Cs1) f[n] ef[n]

c[n] is the chopper's sign, +1, +1, -1, -1 from reset with CHOP high, as the chopper's divider gives it, and +1 throughout with CHOP low, and f[n] is 1 on the cycles where it changes.

| Effect | Function | Form |
|---|---|---|
| Capacitor ratios | `coefficients` | g1 = Cs1/Ci1, g2 = Cs2/Ci2, g2g3 = Cd2/Ci2, each times (1 + its mismatch) |
| Finite OTA gain | `leakage` | pole p and gain factor a from charge conservation at the summing node with vx = -vo/A |
| Settling | `closed_loop`, `settling_residual` | two-pole loop with crossover beta times the UGF (scaled by the load against the bench's) and second pole at crossover times tan(PM), with PM taken as 85 deg above that, a first-order loop |
| Slew | `settling_residual` | ramp at 2 I_slew / C_load until the rest of the step is within SR/wc, then linear settling |
| kT/C noise | `ktc_noise_rms` | 4kT/Cs1 a sample, both phases and both sides |
| OTA noise | `ota_noise`, `input_errors` | eo, a seeded series: white samples of rms white density times the root of the noise bandwidth, plus 1/f noise of density white^2 fc/f shaped by FFT, times c[n] and 1 + Cp/Cs1 |
| OTA offset | `input_errors` | Vos times c[n] and 1 + Cp/Cs1, so chopping moves it to fs/4 |
| Flip charge | `flip_sample_rms`, `flip_weight` | ef, a fresh sample of the OTA's white noise and of kT/Cg at each flip, weighed 2 Cg/Cs1 |
| Comparator offset | `simulate` | Vc added to x2 before the sign |
| Output limit | `simulate`, `clip` | x1 and x2 held within ±swing_v, the OTA's differential output with its input driven 200 mV (half input) past the null |

Each integrator output step is cut short by what settling leaves at the end of the integrating phase, and then clipped at the swing. The first decision after reset is held at -1, as the comparator's latch is cleared through that edge. Given a record of decisions, `simulate` replays them instead of taking its own. The kT/C noise enters as white sequences from a seeded generator, and the OTA's noise as the series above, so its flicker part lands at fs/4 when chopped, as in the circuit. The 1/f noise and the offset are referred by 1 + Cp/Cs1 like the white noise, which overstates them unchopped, because a slow error at the summing node moves no charge through Cp.

## Parameters

The model bench (testbench/model_bench.py, the `model` bench of signoff/monsd2.toml) takes every parameter from block benches run at its own corner and trimmed code through signoff's header and netlist, with the OTA and the bias extracted from their layouts. The modulator bench runs the same block benches beside its whole-circuit transient.

| Parameter | Bench | Figure |
|---|---|---|
| OTA gain and output limit | ota_gain | gain_min_db, the least over ±0.4 V differential output, and swing_v |
| Unity-gain frequency, phase margin and their load | ota_ac | ugf_mhz and pm_deg with the first integrator's own network as load, and load_ff, that load a side at 100 kHz |
| Slew current | ota_slew | slew_ua, output current a side with the pair fully steered |
| Cs1, Ci1, Cp, Cg, OTA noise, temperature | noise | measured in the first integrator network with both quads in its integrating phase: white_nv_rthz, noise_bw_mhz, flicker_corner_khz (1/f fit of the density at 100 kHz against the white density) and cg_ff |
| Cs2, Cd2, Ci2 | noise | unit capacitance times the drawn area in cir/integrator2.sp |
| Integrating time | clkgen | half the period less nonoverlap_ns |

Three inputs come from the mismatch runs of doc/corners.md rather than from the corner: the comparator offset (3 sigma of 4.67 mV at tt and 4.64 mV at slow_cold, 30 samples each, and the tt sigma at fast_hot, which was not run), the OTA offset (3 sigma of 0.97 mV, 30 samples at tt and slow_cold) and the capacitor ratios (3 sigma of the cap_ratio run, 30 samples at tt, divided by the square root of two for the mean of two sides). The SNDR runs use all three, and the mean run uses none, because the transistor run that it is compared with has no mismatch.

## Figures

The model bench prints every parameter and then `sndr_db` with the chopper running and `sndr_unchopped_db` with CHOP low (the same noise record, without flips), for a -6 dBFS 1 kHz tone over 262144 cycles after 1024 cycles of settling, measured by monsd2/sndr.py (Kaiser window, 9.8 kHz band). 262144 cycles keep the scatter of the noise estimate near 0.4 dB rms. It runs no transient, so a fault that moves a model figure reruns in minutes.

The modulator bench (testbench/modulator_bench.py) ties the model to the whole-circuit transient at the same corner, with the noise-free model and no mismatch:

- `mean_agreement` is the difference between the model's mean and the transistors' mean over the same 20 + 200 window.
- `x2_agreement_mv` is the largest difference between the model's x2 and the transistors' x2 at the first 20 decisions after reset. The model replays the transistors' own decisions, so that a decision on an x2 near zero cannot split the two, and the transistors' x2 is read 2 ns before each rising CLK edge, where the comparator decides. Step 0 of the model is the edge that releases INTRST, at which the comparator is cleared to -1, and the bench fails if the record's first decision is not -1. A g1 or g2 twice its value moves x2 by about 60 mV at the second decision.

The same bench runs the whole-circuit decks outside CI (`make modulator-runs`): input CM at 0.85 and 0.95 V, 0.9 of full scale, the overload and a run at chgtol 1e-16. For the overload (120 decisions at quarter scale, 100 at 1.2 of full scale, then 150 at quarter scale) it prints the decisions to recover, for the transistors and for the model. Recovery is counted from the first decision back at quarter scale to the first one from which x2 stays within the range that it spans over decisions 20 to 119, widened by half that span at each end, to the end of the record.

`tests/test_model.py` checks each function against a case with a known answer: the leakage against charge conservation solved directly, first-order settling, slewing, a margin above 90 deg, the noise referral, the level and slope of the 1/f series, chopping that moves flicker and offset out of band, the flip term's in-band power and its kT/Cg part, the SNDR of a loop whose noise is known, the ideal loop's swings and SNDR, the mean of a long DC run, clipping, replay and the recovery count. tests/test_modulator_bench.py checks the x2 agreement on records made by the model itself, one of them a decision late.
