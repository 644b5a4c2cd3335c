# monsd2

monsd2 is a hard macro for the telemetry ADC of a power-management chip on SKY130. It is a second-order, one-bit, switched-capacitor delta-sigma modulator that turns a ±0.4 V differential input at 0.9 V common mode into a bitstream at 5 MHz, for 72 dB SNDR in a 9.8 kHz band (OSR 256). Every analog block is a hand-written ngspice subcircuit on the kit's 1.8 V devices. The control logic and a sinc3 decimator are SystemVerilog, placed and routed together with the stock OpenROAD flow on sky130_fd_sc_hd.

```
 VINP/VINN --[integrator1 + chopper + OTA]--x1--[integrator2 + OTA]--x2--[StrongARM + SR latch]--D--[ctrl]-- BS --[decimator]-- DOUT, DVALID
                 ^  Cs1 shared with the DAC                ^  Cd2 DAC                            |
 VREFP/VREFN --[DAC switches, gated by p2.D and p2.D' in dac]<--------------------------------------+
 VCM, VCMI  -- bottom-plate neutral level and OTA output CM (VCM), top-plate and summing-node level (VCMI)
 CLK        --[clkgen: p1 p1e p2 p2e and complements]-- every switch, the comparator; CLK itself clocks ctrl and the decimator
 TRIM[3:0]  --[bias: Vth reference, res_high_po trim, start-up, Sooch mirrors, VBNC replica]-- both OTAs, ITEST
 RST_N      --[ctrl]-- INTRST, which holds both integrators reset and the chopper straight
 CHOP       --[chopper: flips every second cycle, just before p1 rises]-- input and output quads of the first OTA
```

## Results

Every row of the specification is judged by `signoff run` at the code that the production trim picks at each corner (8 at tt, 10 at slow_cold, 4 at fast_hot, 3 at slow_res_low and 12 at fast_res_high), with the OTA and the bias generator extracted from their layouts and the other blocks as schematics with wiring estimates. The headline figures below are from the CI run of commit 974ff62 (`.ci/run` in a fresh clone with an empty HOME, 8 cores). doc/datasheet.md holds the table of every row, which scripts/results_table.py writes from the last runs' values (`make results-table`).

| Row | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| SNDR, -6 dBFS 1 kHz tone, 9.8 kHz band, chopped | 72 dB min at slow_cold, 78 dB stretch | 81.9 dB | 82.8 dB | 80.5 dB | model with the corner's block parameters |
| The same with CHOP low | | 74.6 dB | 75.2 dB | 74.1 dB | model |
| Word SNDR after the decimator, coherent -6 dBFS tone near 1 kHz, no window | | 84.5 dB | 85.4 dB | 83.3 dB | model and bit-exact decimator model |
| DC mean error, quarter scale, 200 bits | 0.02 max | 0 | 0 | 0 | whole circuit, OTA and bias extracted |
| Model x2 against transistor x2, first 20 decisions | 20 mV max | 3.28 mV | 1.69 mV | 1.51 mV | model and whole circuit, OTA and bias extracted |
| Input-referred noise, 10 Hz to 9.8 kHz, chopped | 30 uV max | 11.3 uV | 10.1 uV | 13.2 uV | .noise estimate with sampled thermal, flip and kT/C terms, OTA and bias extracted, other blocks schematic |
| Supply power | 3 mW max | 1.256 mW | | | whole circuit with OTA and bias extracted (1.147 mW), plus the routed digital block from OpenROAD's power analysis (0.110 mW) |

All three configurations end SIGNOFF PASS in that run: signoff/monsd2.toml with 29 of 29 rows met and its five planted faults caught (doc/datasheet.md), and signoff/ota.toml, with its layout fault caught, and bias.toml. That run took 40 min 3 s on 8 cores, of which about 9 minutes were the build (the flow of the digital block, the layouts and the Python tests). A second run on commit c104a90, which changes only documents, gave the same values in 39 min 7 s and 210 CPU minutes (GNU time). One whole-circuit transient takes 14 to 16 CPU minutes, and there are eight of them, so a 2-core machine would need about 105 minutes, close to the two hours that a landing allows (doc/notes.md).

## Blocks

| Cell | File | Contents |
|---|---|---|
| ota | cir/ota.sp, layout/ota.tcl | telescopic cascode, nfet_01v8 pair and cascodes, pfet cascode loads, split tail, two degenerated nfet_01v8_lvt CMFB pairs against VCM; drawn, common-centroid pair |
| bias | cir/bias.sp, layout/bias.tcl | threshold-voltage reference on res_high_po with four trim bits, inverter start-up, Sooch mirrors, VBNC replica on VCMI (13 resistor units), ITEST copy; drawn |
| comparator | cir/comparator.sp | StrongARM latch and NAND SR latch, gated by the early phase, cleared through the first decision after reset |
| clkgen | cir/clkgen.sp | cross-coupled NOR non-overlapping clocks with early phases and line drivers |
| dac | cir/dac.sp | p2.D and p2.D' gating of the reference switches |
| chopper | cir/chopper.sp | input quad (pfet_01v8_lvt in a VCMI well) and output quad (lvt transmission gates) around the first OTA, chopper state from a divider on CLK, delayed by long-channel stages into the gap before phase 1, break-before-make latch and drivers |
| ctrl | rtl/ctrl.sv | reset synchroniser, INTRST for two cycles after release, comparator clear, BS register |
| decimator | rtl/decimator.sv | sinc3 by 256 in Hogenauer form, 25-bit registers, DVALID from the first whole word |
| digital | rtl/digital.sv | ctrl and the decimator as one routed block (flow/digital) |
| integrator1, integrator2 | cir/integrator1.sp, cir/integrator2.sp | bottom-plate sampled networks on unit cap_mim_m3_1, lvt switches, pfet_01v8_lvt top-plate switches in a VCMI well |
| monsd2 | cir/monsd2.sp | top level |

The datasheet is doc/datasheet.md. The design notes are doc/analog.md (OTA, bias, first integrator and chopper), doc/model.md (the behavioural model and its bench), doc/layout.md (the drawn cells), doc/logic.md (comparator, clocks and control), doc/trim.md (production trim and the tester record), doc/corners.md (trimmed codes, input range, overload, crossings, simulation accuracy and mismatch), doc/design_review.rst and doc/notes.md (failures met and their fixes).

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
| CHOP | in | CMOS, static | 1 chops the first OTA (product mode, every row is judged so), 0 holds the choppers straight |
| TRIM[3:0] | in | CMOS, static | bias trim code, mid code 8 |
| ITEST | out | 0.6 to 1.2 V | 1:1 copy of the 10 uA reference current |
| BS | out | CMOS | bitstream, 1 means +1, valid at the rising edge of CLK |
| DOUT[24:0] | out | CMOS | sinc3 word, straight binary 2^23 (1 + m) for a bitstream mean m, from 0 to 2^24, mid-scale 2^23; changes at a rising CLK edge and holds for 256 cycles |
| DVALID | out | CMOS | high for one CLK cycle, from a rising edge to the next, after each new word, from the fourth word after INTRST falls |

## Use

Two commands do everything on a fresh machine:

- `make sim` runs the whole modulator at tt, without mismatch samples, and prints the mean, the bit count, the power and the model's agreement.
- `make check` is what CI runs: it builds the control logic netlist, the routed digital block and the two layouts, runs the Python tests, then `signoff run` on every configuration in signoff/ (monsd2, ota and bias) and prints signoff/pending.

The code is in two packages. monsd2/ is what a user runs or reads: the behavioural model (model.py), the SNDR measurement (sndr.py), the trim procedure (trim.py, `python3 -m monsd2.trim RECORD`) and the design constants (design.py). testbench/ holds the commands that signoff runs and their post-processing. Every bench with the bias runs through testbench/deck.py, which sets the corner's trimmed code from testbench/corners.py, and the trim bench fails where its own choice differs from that table.

Other targets run outside CI:

| Target | Runs |
|---|---|
| `make layout`, `make layout-png` | the Magic scripts, writing build/layout/ota.gds and bias.gds, and the layout pictures in doc/ |
| `make design-review` | ota-op (margins at five corners and five CM cases), ota-gain-summing, bias-supply and switch-resistance |
| `make noise-sampled` | the first OTA's noise integrated across Cs1 and on the summing nodes, at three corners |
| `make modulator-runs CORNER=...` | the whole modulator at 0.85 and 0.95 V input CM, at 0.9 of full scale, through an overload, and at chgtol 1e-16, each beside the model |
| `make compare-runs REFERENCE=... OTHER=...` | where the decisions of two whole-modulator runs part, and how far x2 stands apart before that |
| `make sim-accuracy` | the tt run at its step and at a quarter of it, compared |
| `make comparator clkgen dac ctrl-bench CORNER=...` | the block benches of the logic |
| `make crossings`, `make crossings-modulator` | the corner crossings of doc/corners.md |
| `make mismatch-comparator mismatch-ota mismatch-tail mismatch-caps mismatch-chopper mismatch-modulator` | the seeded mismatch runs of doc/corners.md |
| `make routed`, `make flow` | the OpenROAD flow of the digital block into build/flow (also part of `make build`), and its timing and gate-level testbenches |
| `make decimator-figures` | the word spectrum, DC transfer and overload of the datasheet, from the model at slow_cold |
| `make datasheet`, `make results-table` | the datasheet's plots and its results table from the last `signoff run` |

The project needs these tools, which the machine provides: ngspice, Yosys with read_slang, Magic, Netgen and KLayout, the SKY130 kit under $PDK_ROOT, and `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending. Python 3.11 with numpy and pytest (requirements.txt) runs the model, the SNDR measurement, the trim procedure, the benches and the tests, and `make sim` and `make check` install them when one is missing. Icarus Verilog runs the logic testbenches, and OpenROAD with the stock OpenROAD-flow-scripts under $FLOW_HOME runs the flow of the digital block and its power analysis. `make datasheet` also needs matplotlib (scripts/requirements-plots.txt), which it installs when missing.

## Open items

signoff/pending lists every row and part not met. In short: the whole-circuit deck whose bits still move with the time step, the first integrator's summing-node parasitic over the plan's 0.5 pF budget, the input quad's share of the first OTA's noise over the plan's 20%, and the decimator's power, which comes from OpenROAD's power analysis of the routed block because ngspice could not read that block from the kit cells' SPICE.
