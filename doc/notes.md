# Design notes

Each entry is a failure met while building the first cut, with its cause and the fix. Figures are from schematic simulations with `signoff sim` unless an entry says otherwise.

## Whole modulator

- **BS disagreed with the DAC now and then.** In a 46 us transient at tt, 3 of 218 bits in BS differed from the decision that the DAC had used in the same cycle. At the end of phase 1 the StrongARM precharges, and the low output rises first. Through its latch nfet and the still-discharged pair drain it dips the high output, which now and then set the SR latch the other way. BS had already registered the decision at the falling clock edge, so the error reached the bitstream unshaped. The set and reset lines of the SR latch are now NAND gates with the comparator clock, so the latch ignores its inputs during precharge. The same 46 us run after the fix is reported in the README.
- **Loop gain of the CM loop read as -21 dB.** The first loops bench injected the common-mode signal between the OTA outputs and the integrator network. The CMFB sensed the OTA output pins, so its loop closed inside the OTA and never passed the injection point, and the bench measured only the weak CM path through Ci. The OTA now has sense inputs (senp, senn) that the top level ties to its outputs, and the bench injects between the outputs and those inputs.
- **Middlebrook results lost between plots.** ngspice keeps each AC run in its own plot, so the voltage-injection result was not visible after the current-injection run, and the loop-gain expression failed. The bench keeps the first plot's name and reads the vector from it. String comparison in `if` also failed quietly, so the loop variable is numeric.
- **Noise referred with an assumed Cp.** The first noise bench took Cp at its 0.5 pF budget, while the loops bench measured 517 fF at tt. The noise bench now measures Cp and Cs1 on a copy of the first integrator network at its own corner and refers the OTA noise with the measured value.
- **Whole-circuit run time.** A 0.5 ns maximum step took 83 s for 8 us at tt. With 2 ns the same span took 39 s and the integrator samples agreed within 2 mV. The bit pattern of a delta-sigma loop depends on such details, but the mean of 200 bits did not move.

## OTA and bias

- **Load devices at the edge of saturation.** The first vbpc diode (1.5/0.5) left xm5 with Vsd 0.135 V at slow_cold, against a Vdsat of 0.133 V, which would have cost most of the pmos side's output resistance. A 1/1.5 diode then overshot to 0.53 V at tt and cut the top of the swing. The 1.5/1 diode gives 0.24 to 0.33 V over the three corners.
- **Gain collapsing at the swing ends.** With 0.5 um cascodes the least gain at fast_hot was 50 dB (58 dB at the centre), because their gm/gds was near 20. Making them 1 um long raised the centre to 66 dB but left 49 dB at ±0.4 V differential. The nmos cascode's Vdsat (0.17 V at fast_hot) left no room at a 0.7 V output. With both cascodes twice as wide (80/1 nmos, 200/1 lvt pmos) and their bias masters at the same density, the least gain is 66 dB.
- **Output CM offset.** The first CMFB put the output CM 40 mV low. Two causes added up. The output halves had their drains on vdd and the reference halves near 0.6 V, so DIBL offset the pairs. The fold current source also did not match the current that the diode needed at balance. xm19 now holds the output halves' drains near the cmfb level, and xm17 is 38/1. The error is within 6 mV.
- **Forced start that was not dead.** With only vpg at vdd and vsn at 0 V, the loop started at tt even with the start-up device disconnected, because the core node floats up on pfet leakage and turns on xmn2. The startup bench now also holds the core node at 0 V. With the start-up device disconnected, that start stays dead at tt and slow_cold (ratio below 1e-5) and the bench fails as it should. At fast_hot, leakage still starts the loop.
- **Noise referred through the continuous-time network.** Our first noise bench referred the output noise to the Cs1 bottom plate through the network's continuous-time transfer and gave 73 uV. That transfer divides the noise gain (Ci1 + Cs1 + Cp)/Ci1 by the signal gain Cs1/Ci1, a factor near 5.4 that the switched integrator does not have, because it accumulates the signal charge every cycle. The bench now takes the OTA's own input noise in its integrating-phase network and refers it by (1 + Cp/Cs1).
- **Slow offset search.** Every point of a DC sweep through the open-loop OTA falls back to dynamic gmin stepping, and ota_op took 87 s at tt with a 401-point search on a loaded machine. The offset is now found by 32 bisection steps with op, and ota_op takes about 7 s.
- **Duplicate figures.** bias_supply printed vdd_95pct from both a meas and an echo, and signoff reported a range. Every printed name is now unique.

## Comparator, clock generator and control logic

- **Comparator hysteresis.** With the NAND latch on the StrongARM outputs, ±1 mV and ±2 mV inputs always repeated the first decision, and ±10 mV worked. A NAND input's capacitance depends on the stored state, so the output that had lost last time carried more load. Two minimum inverters now sit between each output and the latch, and both see the same state at the start of evaluation.
- **Early lead short at fast_hot.** The first delay stages had L = 1 µm, which gave 0.96 ns of early lead and 1.82 ns of non-overlap at fast_hot. The stages are now 1.6 µm and 1.2 µm long.
- **INTRST skew.** An inverter after the intrst_n flop put 1.0 ns between intrst and intrst_n with 100 fF each. intrst now has its own set flop, which brings it to 0.39 ns at tt.
- **pfet_01v8_lvt at 0.15 µm.** The kit has no pfet_01v8_lvt bin below L = 0.35 µm, and ngspice stops with "could not find a valid modelname". The pfet loads use 0.35 µm.
- **Yosys and the Liberty path.** Yosys scripts do not expand $PDK_ROOT, so the make rule links the kit's tt Liberty to build/ctrl/cells.lib. Without `read_liberty -lib` ahead of synthesis, `check -assert` saw the mapped cells as black boxes with undriven outputs.

## Bias trim

### An operating point reads a dead reference

An `.op` of the trim deck returned zero on every node, with ITEST at about 1e-21 A. The supply, VCMI and the tester source are ramps that start at zero, so the operating point is solved with every source at its value at time zero, and the all-zero state is a valid solution of a self-biased reference. A reading taken this way would have been a silent zero.

We read ITEST from a transient instead. The supply ramps from zero in 10 us, so the reference has to start by itself, and the current is averaged over two windows late in the run. The bench fails the reading when the later average is under 1 uA or when the two windows differ by more than 0.1%.

### Code 8 simulated twice

The procedure keeps its own readings, so the bench's later request for code 8 (for untrimmed_pct) ran a second ngspice deck when code 8 had already been read. The bench's tester now keeps every reading it has made and runs each code once.

### A start-up that never turned off

Before the project's bias netlist was in, the bench was tried on a scratch stand-in reference. Its start-up inverter switched above the operating level of the sensing gate, so the start-up device kept pulling the mirror gate and ITEST settled at 64 uA instead of about 12 uA. The settle check passed, because the current was steady, and the procedure clamped to code 0 with a 541% error. The trim row catches such a part, but only as a large error, and the start-up bench is what names the cause. The stand-in was mended by sizing the inverter and start-up device against the sensing device.

### The trim bench does not prove the start-up

With its start-up device disconnected, the same stand-in still started in the 10 us supply ramp. We did not trace whether coupling or leakage started it. A reference that reaches its current in the trim bench can therefore still have a broken start-up. The start-up bench (1 ms ramp, -40 C and 85 C) and its planted fault cover that.

### Choosing the planted start-up fault

We tried three slips in the start-up of cir/bias.sp in a scratch deck, each with a 10 us and a 1 ms supply ramp at tt, 1.7 V and 1.9 V, -40 C and 85 C, reading ITEST at the end of the run:

| Slip | Result |
|---|---|
| Start-up drain on vbn instead of vpg | starts in every case, because the vbn mirror feeds current into vsn through the start-up device |
| Inverter input on core instead of vsn | starts in every case |
| Start-up drain on core instead of vpg | dead at -40 C (under 1 nA), started by leakage at 85 C |

The third is kept as tests/faults/bias_startup_dead.patch. It leaves the start-up pulling the wrong mirror node, so the start-up never pulls the mirror gate down. In the start-up bench the forced dead state also stays dead at 85 C, so every combination fails:

| Corner | iref_ratio with the patch | iref_ratio without |
|---|---|---|
| tt | 8.6e-8 to 3.5e-4 | 0.90 to 1.12 |
| slow_cold | 8.0e-8 to 5.5e-5 | 0.81 to 1.01 |
| fast_hot | 2.0e-7 to 2.2e-3 | 1.02 to 1.27 |

Each range covers 1.7 V and 1.9 V at -40 C and 85 C, from `signoff sim signoff/monsd2.toml startup --corner CORNER` in a patched and a clean copy of the project. With the patch, the trim bench at tt also stops at its first reading (0.002 uA at code 4) and reports that the reference did not start.

## Simulation accuracy

- **A flip-flop of the control logic upset in one mismatch sample.** In a fast_hot run with mismatch (seeded sample 3 of `signoff sim ... modulator --corner fast_hot`), the first synchroniser flop, whose D input is tied high, fell to 0 at a clock edge at 43.3 us and INTRST pulsed for one cycle. The same deck with 0.5 ns steps, or with Gear integration, kept the flop at 1, so we take it for trapezoidal ringing inside the kit flop at the 2 ns maximum step. Gear took 10 minutes for one tt run and 0.5 ns steps about three times as long as 2 ns, both beyond the 6-minute budget of one whole-circuit run. Damping the trapezoidal rule (xmu = 0.4) removed the upset but let the synchroniser's second stage take the first stage's new value in the same edge during power-up, also a numerical effect. The bench keeps the trapezoidal rule with 2 ns steps, and the issue stays open in signoff/pending. The rows that CI runs (three corners and five mismatch samples at tt) did not show it.

## Corners, accuracy and the drawn cells

- **Output CM falling at the ends of the swing.** The OTA's CMFB pairs (lvt 4/1 at 10 uA a side) ran out of range when one output moved 0.2 V from VCM, and the output CM fell 47 mV at ±0.4 V differential at slow_cold (18 mV at fast_hot). Each pair now has a 10 uA source under each device and a res_high_po between the sources. The degeneration cost about a quarter of the pairs' transconductance, which made the static CM error follow the current of xm17, so xm17 got the same lvt cascode as the OTA loads. The CM error over ±0.4 V was then within 13.5 mV at three corners on the schematic.
- **The drawn cells put the output CM 100 mV low.** With both cells extracted, the output CM sat 102 mV low at slow_cold and ota_gain fell to 45 dB. With the schematic OTA and the extracted bias alone it was 123 mV low. The bias drew its vbn and vbp masters as 5 um fingers, while the OTA's tail and loads have 10 to 12.5 um fingers. In the kit's models a 5 um finger carries about 10% less current per width than a 10 um one (ss, -40 C), so the tail ran 10% strong against the loads, and the CMFB could not take that up. The bias now draws every vbn and vbp master and copy (xmn3, xmn5, xmn6, xmr2, xmp5) with 10 um fingers. The remaining offset (+37 mV at all three corners, a fixed ratio error) was taken out with the fixed tail, now 12 fingers of 13.15 um. The CM error over ±0.4 V is then within 14 mV at three corners, extracted.
- **Comparator decisions against the sign of x2.** In the whole run at tt, 3 of 200 decisions went against the sign of x2 read 2 ns before the clock edge, for |x2| up to 9.6 mV. The comparator bench at a 2 ns maximum step and the default reltol of 1e-3 gets even ±5 mV wrong, while at 10 ps it resolves ±0.5 mV. The error was the simulator's, not the comparator's. With reltol 1e-4 or 3e-4 the bench resolves ±0.05 mV at 2 ns steps, and the whole run shows no wrong decision.
- **The first decision after reset was a coin toss.** At the edge where INTRST falls, the second integrator is still reset and the comparator sees under 1 uV. Two runs that differed only in their step took opposite first decisions and then followed different trajectories from the third counted bit on (68 of 200 bits differed). The control logic now holds the comparator's latch at -1 through that edge (dclear_n), so every run starts the same way.
- **Bits that still move with the step.** With the first decision fixed, the tt run at 2 ns and at 0.5 ns (reltol 3e-4, KLU) still differed in 6 of 200 bits, from bit 43 on, because x2 read at the decisions moved by about 1 mV between the two steps and one decision sat at 0.47 mV. Adding chgtol 1e-16, which tightens the truncation test on the small switch and junction capacitances, brought the two runs within 0.41 mV of each other and no bit differed, but a run then took about 27 CPU minutes. CI keeps reltol 3e-4 with KLU, now with device bypass (below), and the item stays open.
- **Whole run too slow on the extracted cells.** The extracted OTA and bias have their fingers as separate devices, and with reltol 1e-4 a 4 us stretch took 145 s against 89 s on the schematic. KLU in place of Sparse and reltol 3e-4 brought it to 88 s.
- **Crossing summary without the low-supply runs.** The summary of `make crossings` kept lines of the form "bench corner:", so the figure lines of the fast_hot_1v7 runs ("bench fast_hot vdd=1.7:") were left out and only their row lines remained. The pattern now allows settings after the corner.
- **The quarter step is no reference.** With the drawn cells, the CI deck at 2 ns and at 0.5 ns differed in 32 of 200 bits at tt, and against a run at chgtol 1e-16 the 0.5 ns run was further off (x2 1.15 mV away at the tenth counted decision) than the 2 ns one (0.70 mV). The time points crowd into the 10 ns after each clock edge (about 60% of them), where the truncation test and not the maximum step sets the step. x1 read at the decisions walks away from the reference by some tens of uV a cycle, and x2 integrates that, so the bits of any two decks part after 20 to 150 decisions. The tighter truncation tests converge: chgtol 1e-15 was 0.07 mV off at the tenth decision and parted at the 65th, trtol 3 0.13 mV and the 65th, Gear 0.59 mV and the 65th, for 1.36, 1.26 and 1.25 times the run time of the CI deck (seven runs at once on 8 cores, 632 s for the CI deck and 1176 s for chgtol 1e-16).
- **Device bypass judged against the wrong run.** ngspice spends three quarters of a whole-circuit run evaluating devices, and `.options bypass=1` cut a tt run from 578 s to 424 s. Against the deck without it, x2 moved by 0.8 to 2.7 mV within the first 19 counted decisions and 84 of 200 bits differed, so we first left it out. That deck is no reference, though. Against the chgtol 1e-16 run the deck with bypass was 0.40 mV off at the tenth decision and its bits parted at the 75th (18 of 200 differ), against 0.70 mV and the 19th (84 differ) without it. The whole-circuit decks now run with bypass. Its error grows with the number of time points, so the same deck at 0.5 ns is 2.6 mV off at the tenth decision.
- **Time points written alike.** With device bypass, the model bench's own run of the whole circuit at tt took three time points within 0.1 ps of each other at 39.6 us. ngspice wrote them alike at its default nine digits (the runs that signoff starts write eleven), and the bench stopped on a time that did not increase. The whole-circuit decks now write 17 significant digits.

## Layout

- **Devices placed off their positions.** magic::gencell puts a new device's corner at the box, at an offset that depends on the device (0.265 um for a pfet with a guard ring, because of its well). The OTA script deletes the new instance and places it again by its origin.
- **Diffusion off the cell centre.** With gate contacts on one side only, the generator moves the diffusion off the origin (0.155 um for nfets, about 0.18 um for pfets). The OTA uses contacts on both sides, and the bias script keeps the offset in its device table.
- **Via1 on the generator's strips.** The generator's 0.23 um metal1 strips are narrower than a via1 with its enclosure, so every via is drawn with its own metal1 and metal2 pads.
- **Drains shorted to gates in the bias.** Tcl divides whole numbers as integers, so w/2 gave 2 for w = 5, and the gate line landed on the strip ends. The script divides by 2.0.
- **Short multi-finger switches.** For an nfet under 0.26 um long with more than one finger, the generator alternates the gate contacts between top and bottom. The trim switches are single fingers.
- **Dark layout pictures.** KLayout's view added every layer of the file before ours, so the pictures came out dark. scripts/layout_png.py clears the layers first.

## Mismatch benches

- **No single mismatch sample.** `signoff sim --samples 1` is refused, so each mismatch target runs all its samples in one call, two at a time, and reads each sample's folder.
- **Trip point moved with the step.** At 100 ps steps the comparator's trip point moved by about 0.2 mV and showed a false hysteresis of 0.08 to 0.23 mV. At 20 ps it agreed with 10 ps within 0.03 mV, so the offset search was coarse at 100 ps and fine at 20 ps. At fast_hot the 100 ps coarse pass put the trip point near -7 mV and the fine pass then found no trip point in its window, so both passes now run at 20 ps (-0.02 mV at fast_hot, nominal). The 30-sample runs at tt and slow_cold in doc/corners.md were made with the 100 ps coarse pass, whose fine pass set every figure.
- **Control-language traps.** `repeat $var` is not expanded, so the searches loop with `while`. `meas` refuses noise plots, so the white density comes from one-point noise runs. A `let` vector is lost once a later analysis opens a new plot, so values are kept with `set`.
- **Extracted device names.** The extracted OTA splits xm9 and xm10 into renumbered fingers, so the tail-current bench finds the tail devices by their nets, and sums |id| because ngspice gives a BSIM4 finger's id positive whichever end is the drain.

## Model, logic and flow

- **Overshoot read as undershoot.** The model's settling residual kept the magnitude of an underdamped response and took the sign of the step, so a ringing loop never overshot. The residual now keeps its own sign, and tests/test_model.py has a 45 degree loop that must overshoot.
- **Cs1 and Cp taken from unit counts.** The noise and loop benches computed Cs1 as four unit capacitors and Cp as the summing-node capacitance less twenty units. With three of the four Cs1 units removed, Cp came out negative and the noise bench refused to run. Both benches now drive the references and then the held outputs and read the division onto the floating summing nodes, which gives Cs1 and Ci1 as built.
- **Single-ended drive of the division.** Driving only VREFP gave Cs1 2% high and Cp 94 fF low, because the input pair's tail followed half of the summing-node swing and hid part of the gate capacitance. The references and the outputs are now driven in antiphase, and the figures agree with the unit counts within 0.01%.
- **Noise plot renamed.** With three more AC runs before it, the noise analysis no longer produced a plot named noise2, and the bench stopped on `setplot noise2`. It now reads the totals from the current plot, which is the one that noise made last.
- **A first fault the bench could not take.** Summing-node wiring of 30 pF (a unit slip) dropped the closed-loop bandwidth so far that the white density was read within ten times the flicker corner, and the noise bench refused rather than reporting. The planted fault removes Cs1 units instead, which the benches measure.
- **A 2 ns budget on INTRST.** The flow first gave intrst and intrst_n 2 ns after the rising edge, like dclear_n, and missed it at the slow corner by 0.13 ns (set flop into 0.1 pF). The reset release only needs to land early in phase 1, so its budget is 10 ns.
- **Sampled noise read on the summing node.** Integrating the summing node's noise spectrum to 2 GHz gave about 1.4 times the first-order sampled term, which would have put the noise row near 32 uV at fast_hot. The summing node's noise above a few hundred MHz never reaches Cs1, because the top-plate switch and Cs1 filter it, and the charge that the integrating phase leaves behind is Cs1 times the voltage across Cs1. benches/noise_sampled.sp integrates that voltage: 130.3 uV at fast_hot against the 145.7 uV of the first-order estimate, which the noise bench keeps as a bound.

## Trimmed codes, input range and the model's dynamics

- **Rows judged where no trimmed part runs.** Every OTA, loop, noise and whole-circuit bench ran its bias at code 8, while the production trim picks 10 at slow_cold, 4 at fast_hot, 3 at slow_res_low and 12 at fast_res_high. The VBNC replica's drop follows the reference current, so at fast_hot the input pair's drain sat 21 to 26 mV lower in a trimmed part than in the benches. Every bench with the bias now runs through testbench/deck.py, which sets the code from the table in testbench/corners.py, and the trim bench fails where its own choice differs from that table.
- **A wrong entry in the trim table.** The table first held code 5 for fast_hot, taken from the crossing at fast_hot and 1.7 V. At 1.9 V the trim bench reads 9.83 uA at code 4 and 10.19 uA at code 5 and keeps 4, and its table check stopped the run until the entry was corrected.
- **Input pair at the edge of saturation at the low end of the input CM.** With the input CM at 0.85 V the summing nodes settle at 1.05 V while VCMI, and with it VBNC, stays at 1.0 V. The pair then had 8.3 mV of Vds - Vdsat at fast_hot and code 5, less at the code 4 that the trim picks there, and 27 mV at slow_res_low (schematic, ota_op). The replica string grew from 10 to 13 units (about 0.31 V at 10 uA), which raises the pair's drain by about 55 mV at fast_hot. The least margin over the five corners and five CM cases is now 56 mV. The cascodes pay for it at the low end of the output swing, and ota_gain's least gain at fast_res_high fell from 68.4 to 59.8 dB (extracted), against the 50 dB row.
- **A gate copy that swung.** ota_ac now loads the OTA with the first integrator's own network and a second OTA whose inputs sit on the summing nodes, so that its gate capacitance is part of Cp. With that copy's outputs left open they swung with its full gain, and the load read 1428 fF instead of 1152 fF at tt. The copy's outputs are tied to VCM.
- **ota_gain stopped short of the row.** Its fine sweep of ±0.5 mV reached ±0.4 V only for gains above 58 dB, and between 50 and 52 dB it stopped with an error instead of judging the row. The sweep now starts from the gain at the output zero and widens each side until the output is past 0.4 V and past the swing, so it judges gains down to about 30 dB. It also prints linear_swing_v, where the gain has fallen to a tenth of its value at zero.
- **Start-up at codes 0 and 15 against the wrong current.** A part trimmed to 10 uA at code c carries 10 uA times (33 - c)/(33 - code) at another code, so a ratio against 10 uA read about 1.6 at code 15 and fast_hot and failed a healthy start. The startup bench takes each code's ratio against that current, with c the corner's trimmed code.
- **A slow start-up bench.** With the starts at codes 0 and 15 the startup bench held nine copies of the bias and both OTAs over 1.2 ms, and the planted dead start-up made its twelve runs take 15 minutes of CI on 8 cores. The slow supply ramp now runs at the trimmed code alone, and the maximum step is 2 us, which gives the same ratios as 0.5 us (a run with the dead start-up took 36 CPU seconds against 93).
- **A recovery that never came.** The first definition of overload recovery counted the decisions until x2 stayed within the range it had spanned over 100 decisions at quarter scale before the overload. At a DC input x2 drifts slowly through a limit cycle, and 100 decisions see only part of its span, so the noise-free model never qualified. The range is now widened by half its span at each end.
- **A model that recovered too soon.** The model first clipped x1 and x2 at the linear swing (0.67 V at slow_cold), and after the overload it recovered in 12 decisions against the transistors' 31. During the overload the transistors' x2 reached 1.64 V, because an integrator keeps running up at a gain far below a tenth of its value at zero. ota_gain now also prints swing_v, the output with the input driven 200 mV past the null (1.55 V at slow_cold), and the model clips there. A hard clip at that level gives 44 decisions on the same parameters, so the two clip levels bracket the transistors.
- **Block benches timed out beside the transient.** The modulator bench runs the model's block benches while its transient runs, and gave each a limit of 600 s. With eleven whole-circuit runs at once on 8 cores, ota_gain ran past it and the bench failed. The block benches now have the same guard as the transient (3600 s), and signoff's own limit for the bench stays the real one.
- **An integrator that left reset at 16 mV.** At slow_cold the model's x2 ran 7.5 mV a decision above the transistors' from the first decision on, and the x2 agreement read 144 mV. The DAC still dumps Cs1's charge on the summing nodes in every phase 2 of the reset, and the 4 um reset switches left 4.8 mV of it at the end of the phase, which the open-loop OTA turned into 15.7 mV of x1 at release. Cs2 then took that offset into x2 every cycle. With 12 um reset switches x1 leaves reset at 0.9 mV, and the agreement is 4.2 mV at slow_cold. Cp grows by about 4 fF a side.
- **Kit cells missing in the OTA's own configuration.** ota_ac now loads the OTA with the first integrator's network, whose DAC and reset drive are kit standard cells. signoff/ota.toml lists the OTA alone, so its netlist holds no standard cells and the deck did not elaborate. The deck includes the kit's cell library by $PDK_ROOT, and the deck runner keeps such kit files as includes instead of inlining them.

## Chopped first integrator

- **A cell that borrowed its switches.** The first cut of cir/chopper.sp used pswitch and tgate from cir/switches.sp. signoff takes a listed cell's schematic alone, so every bench with the chopper stopped with "no .subckt pswitch". The quad devices are now written out in the cell.
- **Delay cells faster than their name.** The break-before-make latch first had two dlygate4sd3_1 cells a side. Each is only about 0.3 ns at fast_hot and at slow_cold alike, which left well under the 1 ns gap, so there are five a side (gap 1.57 ns at fast_hot).
- **A re-settling figure that every cycle failed.** The chopper bench first compared x1 at p1e's fall with x1 at the end of phase 1. It read 575 and 695 uV in the flip cycles at tt and 130 uV in a cycle without a flip, because the p1e and p1 edges themselves move x1 by about 0.5% of its value. The bench now reads how far x1 moves over the 40 ns before p1e falls.
- **An OTA that crossed 0 dB on its own output.** With the output quad in ota_ac, the gain read at the OTA's own output crossed 0 dB at 632 MHz at slow_cold with 65 deg of margin, against 111 MHz at tt. Above about 100 MHz the quad's resistance parts the output from the network, and the output node alone carries little capacitance. The model scaled that figure to 559 MHz of crossover. ota_ac now reads the gain at x1, behind the quad (111 MHz at tt, 152 MHz at slow_cold).
- **A second pole below zero.** The quad's resistance also adds a zero, and ota_ac's phase margin came out at 96 to 109 deg. The model placed its second pole at crossover times tan(PM), which is negative above 90 deg, so its settling grew instead of decaying. At tt the model's noise-free x2 ran to its clip, its quarter-scale mean read 0 and the x2 agreement 1659 mV against the transistors' correct 0.25. The model now takes a margin above 85 deg as 85 deg, a first-order loop.
- **A planted fault that no longer failed.** Three of Cs1's units left out gave 68.2 dB unchopped at slow_cold. With 2 pF and the chopper, three of the eight units left out give 79.5 dB (model bench at slow_cold on a copy), a pass. The planted fault is now the Ci1 array left at the first release's sixteen units a side after Cs1 was doubled, which doubles g1 and gives 59.0 dB at slow_cold.
- **A mismatch deck too slow to run.** The residual-offset deck first ran at reltol 1e-5 with chgtol 1e-16, and one of its two transients had not finished after 13 minutes. At reltol 1e-4 one transient took 12 minutes. It now runs at the whole-circuit decks' reltol of 3e-4, in 4.6 minutes for both transients.
- **An integrator that left reset off zero again.** With Cs1 at 2 pF the DAC dumps twice the charge on the summing nodes in each phase 2 of the reset, and the 12 um reset switches left the model's x2 parting from the transistors' by 2.6 mV a decision at slow_cold (x2 agreement 53.6 mV against the 20 mV row). The reset switches went to 24 um and the output short to 8/16 um, and the agreement came back to 10.6 mV (modulator bench at slow_cold on a copy).
- **Flips at the wrong edges.** The first chopper state was two kit flops clocked by p1's rising edge. In runs at the whole-circuit decks' 2 ns step the quads then flipped at irregular edges, with 1 to 6 cycles between flips in a seeded mismatch sample, and the chopped first integrator kept about a third of the OTA's offset (sigma 443 uV against 1187 uV straight over 30 samples). At a 0.1 ns step the same deck flipped at every second edge. ngspice shortens its step at a source's edge, and p1 has none, so the flops' small internal nodes were stepped over. Moving the toggling flop to p1's falling edge still left the other flop wrong at 17 and 27 of 39 edges in two samples. The divider now counts CLK, whose source edges the simulator resolves as it does for ctrl, and a latch that opens with p1 passes the state to the quads.
- **An operating point that a latch stalled.** The first latch after the divider was a dlrtp_1 with its own clear. In the first CI run of the change the noise bench at slow_cold found no operating point in its fourth analysis: gmin and source stepping failed, the transient operating point stopped on a time step too small, and the deck ended after 25 minutes. The same deck with the earlier flops converged in two minutes. The latch is now a dlxtp_1 whose output an and2_1 gates with the clear, and the deck converges in two minutes again.
- **x1 steps at flips.** In the whole circuit with flips just after p1's rise, the transistors' x1 lost 1.2 to 2.9 mV at tt (1.7 to 3.8 mV at fast_hot) across every flip, and the x2 agreement read 22.0 mV at tt and 32.7 mV at fast_hot against the 20 mV row (CI run of commit fa0a8e6), where with the chopper held straight it was 1.5 mV. Three attempts did not find the cause: flops clocked by p1 (10.6 mV, but the flips came at irregular edges), the divider on CLK with a latch open in phase 1 (the figures above), and the output quad 0.6 ns behind the input quad (26.2 mV at fast_hot, on a copy). A 20-cycle chopper deck run with CHOP high and low, input 50 mV, then gave the mechanism. As p1 rises, Cs2 draws its charge from x1 and through Ci1 the summing nodes swing apart by 30 to 60 mV for some 10 ns. The input quad opened 0.5 to 0.6 ns after p1's rise, at the peak of that swing, and OTA1's gates carried 14 to 38 mV of difference to the other side. The step was about twice Cg/Ci1 times that difference, and its sign followed x1, not the chopper state. Moving the output quad could not help, because the charge is fixed when the input quad opens.
- **A flip in mid phase 1 upset the comparator in the simulator.** The fourth attempt opened the latch through an RC, 19 to 27 ns after p1's rise, when the summing nodes had settled to tens of uV. The steps fell to 0.02 to 0.19 mV and the x2 agreement to 2.24 mV at tt and 1.78 mV at fast_hot, but the tt run made 5 wrong decisions, the largest on x2 = 246 mV. With the comparator's nodes saved, ngspice took one 0.86 ns step after 2 ns steps, and in it the chopper, the StrongARM outputs and the SR latch flipped together while x2 stood still. The flip now comes in the gap between p2e's fall and p1's rise, 2.2 to 3.0 ns before p1 rises, delayed from the CLK divider by four inverters like the clkgen's long-channel stages, where CLK's own edge shortens ngspice's step. The steps are -0.02 to +0.18 mV, and the x2 agreement is 3.28 mV at tt, 1.69 mV at slow_cold and 1.51 mV at fast_hot with no wrong decision (whole-circuit runs `signoff sim signoff/monsd2.toml modulator --samples 0` at each corner on this circuit, and the same figures in the CI run of commit 974ff62). The chopper bench now also prints before_p1_ns, judged by its own row.
- **CI time doubled.** The CI run of commit fa0a8e6 took 40 min 29 s on 8 cores and 256 CPU minutes, against 133 before the chopper. One whole-circuit transient alone took 14 to 16 CPU minutes at fast_hot against 8 to 10, and the static decks with the chopper's kit cells spend minutes in their operating points (ota_ac about 3 minutes a corner). On a 2-core machine that is over the 120 minutes that a landing allows.
- **A pending row under the wrong key.** The x2_agreement row was first listed in signoff/pending under its bare name, and the CI run of commit 6e976b5 still ended SIGNOFF FAIL on it (56 min 51 s on 8 cores with a mismatch run beside it, 291 CPU minutes). signoff reads a row's key as NAME:CHECK:ITEM, so it is now monsd2:spec:x2_agreement. No CI run has been made since that change.
- **The offset null spent five minutes in gmin stepping.** ota_ac nulls the open-loop OTA's offset by bisection with an operating point at each step. With the chopper's kit cells in the deck, every one of its 26 operating points failed dynamic gmin stepping and fell back to true gmin stepping, and the bench took 5 min 39 s at tt. ota_ac runs twelve times in CI (three corners in ota_ac, the model bench, the modulator bench and signoff/ota.toml). The null now stops bisecting at 1.2 uV, where the output is linear, and takes one secant step between the last outputs on either side, and ota_ac uses KLU, which converges there with dynamic gmin stepping. The bench took 41 s at tt, with ota_ugf 110.66 MHz against 110.59 MHz and phase margin 96.0 deg against 95.9 deg. ota_gain, which shares the null, gave the same gain to 0.01 dB.

## Decimator and digital block

- **dclear_n late behind the decimator's clock tree.** With ctrl and the decimator on one clock port, CTS built a two-level tree of clkbuf_16 over 193 flops with 0.89 ns of insertion delay at ss_100C_1v60, and dclear_n reached its port 0.2 ns after its 2 ns budget. Removing the port buffers left -0.017 ns, and neither larger sink clusters nor clkbuf_4 and clkbuf_8 in the tree helped (-0.020 ns and -0.100 ns). The decimator now has its own clock port, filter_clk, tied to CLK at the macro's top, so ctrl's seven flops get a tree of their own. With the stock port buffers the worst setup slack is 0.192 ns, still on dclear_n.
- **The routed block is too large for ngspice.** The power of the decimator was to come from a transient of the routed block on the kit cells' SPICE. Reading the subcircuit took 4.7 s for the first 150 of its cells, 27 s for 300 and 182 s with 2.8 GB for 600, and the whole block of 1488 cells had not been read after 6 minutes and 4 GB, when we stopped it. Splitting the block into subcircuits of 100 cells did not help. Each kit transistor is a subcircuit with its own mismatch model, so the memory and the reading time grow with the block. The power now comes from OpenROAD's power analysis of the routed design with the activity of its netlist in Icarus, and the SPICE run stays open in signoff/pending.
- **CI time after the decimator.** The CI run of commit 974ff62 took 40 min 3 s on 8 cores, with all three configurations SIGNOFF PASS. The build before signoff took about 9 minutes, most of it the flow of the digital block (3 minutes on two threads) and the layouts. The offset null's fix took about 4.9 CPU minutes off each of ota_ac's twelve runs, and the flow moved from the flow bench into the build. A second run on commit c104a90, whose changes are documents only, gave the same values in 39 min 7 s and 210 CPU minutes (GNU time), against 256 before. The eight whole-circuit transients stay at 14 to 16 CPU minutes each, so a 2-core machine would need about 105 minutes, close to the two hours that a landing allows.
