# monsd2

monsd2 is a hard macro for the telemetry ADC of a power-management chip on SKY130. It is a second-order, one-bit, switched-capacitor delta-sigma modulator that turns a ±0.4 V differential input at 0.9 V common mode into a bitstream at 5 MHz, for 72 dB SNDR in a 9.8 kHz band (OSR 256). Every analog block is a hand-written ngspice subcircuit on the kit's 1.8 V devices. The control logic is SystemVerilog, mapped by Yosys to sky130_fd_sc_hd.

```
 VINP/VINN --[integrator1 + OTA]--x1--[integrator2 + OTA]--x2--[StrongARM + SR latch]--D--[ctrl]-- BS
                 ^  Cs1 shared with the DAC      ^  Cd2 DAC                            |
 VREFP/VREFN --[DAC switches, gated by p2.D and p2.D' in dac]<----------------------------+
 VCM, VCMI  -- bottom-plate neutral level and OTA output CM (VCM), top-plate and summing-node level (VCMI)
 CLK        --[clkgen: p1 p1e p2 p2e and complements]-- every switch, the comparator, ctrl
 TRIM[3:0]  --[bias: Vth reference, res_high_po trim, start-up, Sooch mirrors, VBNC replica]-- both OTAs, ITEST
 RST_N      --[ctrl]-- INTRST, which holds both integrators reset
```

## Results

The OTA and the bias generator are drawn, and every row below simulates them as extracted from their layouts, with the integrators, comparator, clock generator, DAC and logic as schematics with wiring estimates. The figures are from `signoff run` on each configuration as CI runs it, in the CI run of commit 38e7e6d (2026-12-26), at trim code 8 unless the row trims. The CI runs of commits eaf7f75, 134ad60 and a216491, before the whole-circuit deck got device bypass, gave the same figure for every row but two: one wrong decision at fast_hot, and 1.1491 mW against 1.1489 mW. doc/datasheet.md gives every row with its plots.

| Row | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| SNDR, -6 dBFS 1 kHz tone, 9.8 kHz band | 72 dB min at slow_cold | 74.1 dB | 75.1 dB | 73.2 dB | model with the corner's block parameters |
| Model mean against transistor mean | 0.02 max | 0 | 0 | 0 | model and whole circuit |
| DC mean error, quarter scale, 200 bits, whole circuit | 0.02 max | 0 | 0 | 0 | extracted OTA and bias, other blocks schematic |
| DC mean error with mismatch, five seeded samples | 0.02 max | 0 to 0.01 | | | extracted OTA and bias, other blocks schematic |
| Supply power, whole circuit | 3 mW max | 1.15 mW | | | extracted OTA and bias, other blocks schematic |
| Decisions against the sign of x2 over 1 mV, whole circuit | 0 max | 0 | 0 | 0 | extracted OTA and bias, other blocks schematic |
| OTA DC gain, least over ±0.4 V differential output | 50 dB min | 69.1 dB | 71.6 dB | 64.2 dB | extracted OTA and bias |
| OTA unity-gain frequency, first-integrator load | 40 MHz min | 166 MHz | 172 MHz | 168 MHz | extracted OTA and bias |
| Input-referred noise, 10 Hz to 9.8 kHz | 30 uV max | 26.7 uV | 23.9 uV | 29.7 uV | extracted OTA and bias, schematic integrator, .noise estimate plus sampled thermal and kT/C |
| Phase margin, integrator 1 differential / common mode | 45 deg min | 93 / 95 | 91 / 98 | 88 / 92 | extracted OTA and bias, schematic integrator |
| Phase margin, integrator 2 differential / common mode | 45 deg min | 90 / 86 | 79 / 92 | 86 / 81 | extracted OTA and bias, schematic integrator |
| Reference current after start-up, share of 10 uA, 1.7 and 1.9 V, -40 and 85 C | 0.5 to 1.5 | 0.90 to 1.12 | 0.82 to 1.01 | 1.03 to 1.27 | extracted bias, OTA loads |
| Bias current error after trim, 27 C | ±6% | 0.43% | -1.77% | -1.70% | extracted bias |
| Control logic against its reference model, unknown outputs after reset | 0, 0 | 0, 0 | | | RTL in Icarus |
| Routing violations, worst setup and hold slack with a 5% derate | 0, 0 ns, 0 ns | 0, 0.184 ns, 0.159 ns | | | ctrl through the stock OpenROAD flow, slow and fast Liberty |
| SNDR stretch goal | 78 dB | 74.1 dB | 75.1 dB | 73.2 dB | model, not met |

The drawn cells are also judged alone: signoff/ota.toml gives ota_ugf_drawn 165.6, 171.7 and 167.2 MHz at tt, slow_cold and fast_hot, and signoff/bias.toml gives bias_trim_drawn within 1.8% at all five corners. Both end SIGNOFF PASS, with zero DRC errors and an LVS match (doc/layout.md). The OTA's output CM stays within 14 mV of VCM over ±0.4 V differential at the three corners (0.8 / -1.3 mV at tt, -0.7 / 13.9 mV at slow_cold and 2.6 / 3.3 mV at fast_hot, at zero and at the ends of the ota_gain sweep).

The trim row also runs at the resistor crossings: after trim the error is 1.11% at slow_res_low and 1.42% at fast_res_high, from an untrimmed +23.0% and -15.6% (code 8). The untrimmed error is 0.43% at tt, -10.0% at slow_cold and +15.1% at fast_hot. In the mismatch samples of dc_mean_mismatch, decisions against the sign of x2 are expected up to the comparator's offset (sigma 4.7 mV), and doc/corners.md lists them.

The four planted faults are caught in that run: the dead start-up by bias_startup, the shorted input-pair drains of the OTA layout by LVS, three missing Cs1 units by sndr (68.3 dB at slow_cold) and an early comparator clear by logic_selfcheck (438 failures).

The whole-circuit deck runs at reltol 3e-4 with KLU, device bypass and a 2 ns maximum step (doc/design_review.rst, R3-1). In the CI run of 38e7e6d one run took 486 to 625 s with eight at once on 8 cores, and the model bench runs the same transient again at each corner. The whole CI run took 28 min 19 s, and 26 min 57 s on commit 040290d with the same figures, against 34 to 35 minutes before bypass and the 30 minutes aimed at. The CI run of d1b817e, whose model bench stopped at tt on two time points written alike (mended in 38e7e6d), took 26 min 27 s up to its end and did not reach signoff/ota.toml. The bits still change when the step is cut by four (12 of 200 at tt), which stays open in signoff/pending.

`make waves` runs the same testbench with more nodes saved and reads its waveforms (testbench/waves.py). x1 and x2 are differential. The settled figures are read 2 ns before the end of each phase over the 200 counted cycles, the peaks over the whole run, and the CM errors 2 ns before each rising clock edge. These runs are from `signoff sim signoff/monsd2.toml waves --corner CORNER` with the whole-circuit deck of commit d1b817e (extracted OTA and bias, device bypass):

| What | tt | slow_cold | fast_hot |
|---|---|---|---|
| Least non-overlap of p1 and p2 | 3.12 ns | 3.96 ns | 2.64 ns |
| Least lead of the early phases' fall | 2.55 ns | 2.97 ns | 2.19 ns |
| Largest settled |x1| and |x2| | 0.193 V, 0.123 V | 0.188 V, 0.127 V | 0.192 V, 0.126 V |
| Peak |x1| and |x2|, and when | 0.290 V at 19.2 us, 0.138 V at 10.2 us | 0.266 V at 3.8 us, 0.150 V at 10.2 us | 0.307 V at 45.8 us, 0.143 V at 17.8 us |
| OTA output CM, largest error from VCM | 2.3 mV | 0.6 mV | 5.0 mV |
| Summing-node CM, largest error from VCMI | 9.2 mV | 4.4 mV | 16.0 mV |
| Bits of BS that differ from the decision the DAC used | 0 of 200 | 0 of 200 | 0 of 200 |

The x1 peak at slow_cold falls in the 20 settling cycles before the counted window, which starts at 5.7 us.

## Blocks

| Cell | File | Contents |
|---|---|---|
| ota | cir/ota.sp, layout/ota.tcl | telescopic cascode, nfet_01v8 pair and cascodes, pfet cascode loads, split tail, two degenerated nfet_01v8_lvt CMFB pairs against VCM; drawn, common-centroid pair |
| bias | cir/bias.sp, layout/bias.tcl | threshold-voltage reference on res_high_po with four trim bits, inverter start-up, Sooch mirrors, VBNC replica on VCMI, ITEST copy; drawn |
| comparator | cir/comparator.sp | StrongARM latch and NAND SR latch, gated by the early phase, cleared through the first decision after reset |
| clkgen | cir/clkgen.sp | cross-coupled NOR non-overlapping clocks with early phases and line drivers |
| dac | cir/dac.sp | p2.D and p2.D' gating of the reference switches |
| ctrl | rtl/ctrl.sv | reset synchroniser, INTRST for two cycles after release, comparator clear, BS register |
| integrator1, integrator2 | cir/integrator1.sp, cir/integrator2.sp | bottom-plate sampled networks on unit cap_mim_m3_1, lvt switches, pfet_01v8_lvt top-plate switches in a VCMI well |
| monsd2 | cir/monsd2.sp | top level |

The datasheet is doc/datasheet.md. The design notes are doc/analog.md (OTA and bias), doc/model.md (the behavioural model and its bench), doc/layout.md (the drawn cells), doc/logic.md (comparator, clocks and control), doc/trim.md (production trim and the tester record), doc/corners.md (crossings and mismatch), doc/design_review.rst and doc/notes.md (failures met and their fixes).

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V | single supply |
| VINP, VINN | in | 0.9 V ± 0.2 V | differential input, ±0.4 V full scale |
| VREFP, VREFN | in | 1.1 V, 0.7 V | DAC references |
| VCM | in | 0.9 V | OTA output CM and bottom-plate neutral level |
| VCMI | in | 1.0 V | top-plate reset level and well of the top-plate switches |
| CLK | in | CMOS | 5 MHz clock, high is phase 1 |
| RST_N | in | CMOS | asynchronous reset, active low |
| TRIM[3:0] | in | CMOS, static | bias trim code, mid code 8 |
| ITEST | out | 0.6 to 1.2 V | 1:1 copy of the 10 uA reference current |
| BS | out | CMOS | bitstream, 1 means +1, valid at the rising edge of CLK |

## Use

Two commands do everything on a fresh machine:

- `make sim` runs the whole modulator at tt, without mismatch samples, and prints the mean, the bit count and the power.
- `make check` is what CI runs: it builds the control logic netlist and the two layouts, runs the Python tests, then `signoff run` on every configuration in signoff/ (monsd2, ota and bias) and prints signoff/pending.

Other targets run outside CI:

| Target | Runs |
|---|---|
| `make layout` | the Magic scripts, writing build/layout/ota.gds and bias.gds |
| `make layout-png` | the layout pictures in doc/ from the GDS |
| `make design-review` | the benches of the design review that have no row |
| `make noise-sampled` | the first OTA's noise integrated across Cs1 and on the summing nodes, at three corners |
| `make comparator clkgen dac ctrl-bench CORNER=...` | the block benches of the logic |
| `make crossings`, `make crossings-modulator` | the corner crossings of doc/corners.md |
| `make sim-accuracy` | the tt run at its step and at a quarter of it, with the count of bits that differ |
| `make mismatch-comparator mismatch-ota mismatch-tail mismatch-caps mismatch-modulator` | the seeded mismatch runs of doc/corners.md |
| `make flow` | the OpenROAD flow of ctrl and its timing at the slow and fast corners |
| `make datasheet` | ITEST at every code at five corners, then the datasheet's plots from the last `signoff run` |

The project needs these tools, which the machine provides: ngspice, Yosys with read_slang, Magic, Netgen and KLayout, the SKY130 kit under $PDK_ROOT, and `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending. Python 3.11 with numpy, scipy and pytest (requirements.txt) runs the model, the SNDR measurement, the trim procedure, the bench post-processing and the tests, and `make sim` and `make check` install them when one is missing. Icarus Verilog runs the logic testbenches, and OpenROAD with the stock OpenROAD-flow-scripts under $FLOW_HOME runs the flow of ctrl. `make datasheet` also needs matplotlib (scripts/requirements-plots.txt), which it installs when missing.

## Open items

signoff/pending lists every row and part not met. In short: the whole-circuit deck whose bits still move with the time step, the SNDR stretch goal, and the first integrator's summing-node parasitic, 7% over the plan's budget. Every configuration ends SIGNOFF PASS.
