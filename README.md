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

All figures below are from the schematic (no block is drawn yet), at trim code 8, from `signoff run signoff/monsd2.toml` as CI runs it (@RUN@). The model rows are not built yet.

@RESULTS@

The whole-circuit run at tt (230 cycles, 46 us) takes @WALL@ s on one thread. In that run, read from its waveforms (`make waves`, same deck with more nodes saved):

@WAVES@

## Blocks

| Cell | File | Contents |
|---|---|---|
| ota | cir/ota.sp | telescopic cascode, nfet_01v8 pair and cascodes, pfet cascode loads, split tail, two nfet_01v8_lvt CMFB pairs against VCM |
| bias | cir/bias.sp | threshold-voltage reference on res_high_po with four trim bits, inverter start-up, Sooch mirrors, VBNC replica on VCMI, ITEST copy |
| comparator | cir/comparator.sp | StrongARM latch and NAND SR latch, gated by the early phase |
| clkgen | cir/clkgen.sp | cross-coupled NOR non-overlapping clocks with early phases and line drivers |
| dac | cir/dac.sp | p2.D and p2.D' gating of the reference switches |
| ctrl | rtl/ctrl.sv | reset synchroniser, INTRST for two cycles after release, BS register |
| integrator1, integrator2 | cir/integrator1.sp, cir/integrator2.sp | bottom-plate sampled networks on unit cap_mim_m3_1, lvt switches, pfet_01v8_lvt top-plate switches in a VCMI well |
| monsd2 | cir/monsd2.sp | top level |

The design notes are doc/analog.md (OTA and bias), doc/logic.md (comparator, clocks and control), doc/trim.md (production trim and the tester record), doc/design_review.rst and doc/notes.md (failures met and their fixes).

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

- `make sim` runs the whole modulator at tt and prints the mean, the bit count and the power.
- `make check` is what CI runs: it builds the control logic netlist, runs the Python tests, then `signoff run` on every configuration in signoff/ and prints signoff/pending.

`make design-review` runs the benches of the design review that have no row, and `make comparator clkgen dac ctrl-bench CORNER=...` run the block benches of the logic.

The project needs these tools, which the machine provides: ngspice, Yosys with read_slang, the SKY130 kit under $PDK_ROOT, and `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending. Python 3.11 with numpy, scipy and pytest (requirements.txt) runs the trim procedure, the bench post-processing and the tests.

## Open items

signoff/pending lists every row and part not met or not built. In short: the Python model and the rows that use it (sndr, model_agreement), the logic testbench and OpenROAD flow, the OTA and bias layouts, three of the four planted faults and the datasheet.
