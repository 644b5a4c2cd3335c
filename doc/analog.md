# OTA, bias and first integrator notes

## OTA

The OTA is a fully differential telescopic cascode with a 200 uA tail. Each side runs at 100 uA, and with the first integrator's own network as load the unity-gain frequency is 166 to 291 MHz over the three corners, well above the 60 MHz aim (results table in doc/datasheet.md). We kept the current because the noise and the gain both benefit from it, and the power still fits.

| Devices | Type | W/L (um) | Role |
|---|---|---|---|
| xm1, xm2 | nfet_01v8 | 50/1 | input pair, about 0.27 pF of gate at tt |
| xm3, xm4 | nfet_01v8 | 80/1 | cascodes on vbnc |
| xm5, xm6 | pfet_01v8 | 100/1 | load current sources on vbp |
| xm7, xm8 | pfet_01v8_lvt | 200/1 | load cascodes on vbpc |
| xm9 | nfet_01v8 | 150/1 | fixed tail, 150 uA from vbn |
| xm10 | nfet_01v8 | 50/1 | steered tail, 50 uA from the CMFB diode |
| xm11 to xm14 | nfet_01v8_lvt | 16/1 | CMFB pairs, sense devices xm11 and xm13 on senp and senn |
| xm15, xm16, xm20, xm21 | nfet_01v8 | 10/1 | one 10 uA source under each CMFB device, from vbcm |
| xr1, xr2 | res_high_po_0p69 | l = 20 | degeneration between the sources of each pair |
| xm17, xm22 | pfet_01v8, pfet_01v8_lvt | 39.8/1, 79.6/1 | cascoded current source of the cmfb node, on vbp and vbpc |
| xm18 | nfet_01v8 | 20/1 | diode of the cmfb node |
| xm19 | pfet_01v8 | 20/1 | diode on the output halves of the CMFB pairs |

The load cascodes are lvt because a pfet_01v8 cascode would need its gate near 0.1 V at slow_cold, which the bias sink cannot reach. The CMFB is folded. The reference halves of both pairs take their current from the cmfb node, which xm17 feeds with about 40 uA, and the rest flows into the diode xm18. xm10 copies 2.5 times that current. A rise of the output CM therefore raises the tail current.

Each CMFB pair is degenerated. A plain pair of 4/1 devices ran out of range when one output moved 0.2 V from VCM, and the output CM then fell 47 mV at the ends of a ±0.4 V sweep at slow_cold. Splitting the tail and joining the two sources through res_high_po stretches the range, at the cost of about a quarter of the pair's transconductance. The lower gain made the static CM error sensitive to the current of xm17, so xm17 got the same cascode as the OTA loads, and its width was set to centre the CM error over the three corners. The ota_gain bench prints the CM error at the zero and at both ends of its sweep:

| Corner | At zero | At ±0.4 V | Before the change, at ±0.4 V |
|---|---|---|---|
| tt | 0.4 mV | -1.9 mV | -1.5 mV |
| slow_cold | -10.0 mV | -7.8 mV | -47.0 mV |
| fast_hot | 8.6 mV | 13.5 mV | 18.0 mV |

These are schematic figures from `signoff sim signoff/monsd2.toml ota_gain --corner CORNER` before the OTA had a layout key. The sweep is symmetric, so both ends give the same CM.

## Bias

The reference is a threshold-voltage loop. The sensing device xmn1 (40/1) holds its own Vgs across the trim resistor, and the lvt follower xmn2 with the lvt mirror xmp1 and xmp2 (80/2) closes the loop. The trim resistor is 33 equal res_high_po_0p69 units of 3.95 um, so the ratios do not depend on the contact resistance. 18 units are fixed, and the other 15 form segments of 1, 2, 4 and 8 units that trim0 to trim3 short through 10/0.15 nfet switches at the grounded end. At tt the ITEST current is 7.45 uA at code 0, 10.0 uA at code 8 and 14.1 uA at code 15, so 1/I stays close to linear in code.

The start-up inverter senses vsn. Its output drives an nfet from vpg to vsn, which turns off once vsn rises within a threshold of the inverter output. The inverter output sits below 5 mV at 1.7 V and slow_cold once the loop runs.

Every line is a mirror of the 10 uA reference:

- vbn and vbcm come from 10/1 nfet diodes.
- vbp comes from a high-swing master at a tenth of the OTA load and its cascode, with the gate taken below the cascode.
- vbpc comes from a narrow 1.5/1 lvt diode. Its extra Vsg over the OTA cascode sets the load devices' Vsd, which is 0.24 V at slow_cold and 0.33 V at fast_hot.
- vbnc comes from the replica described next.

### VBNC replica

A stack of a current source, the diode-connected cascode, the replica pair and a replica tail on vbn would be two current sources in series, so we did not use it. Instead, a follower (xmr1, 5/1 at the pair's current density) on vcmi, with a 20 uA sink, reproduces the OTA tail node. The cascode branch is fed by one pmos copy and drops onto that node through 13 resistor units (about 0.31 V at 10 uA) and the diode xmr3 (8/1, the cascode density). The follower takes up any mismatch between the 10 uA copy and the 20 uA sink. The OTA pair drain thus sits about 0.31 V above the tail node and follows vcmi. With VCMI at 1.0 V, vbnc comes out at 1.26 to 1.38 V over the five corners (extracted bias).

The string had 10 units (0.24 V) at first. Every device must stay 50 mV above its Vdsat, and the pair did so with the OTA inputs at VCMI. With VCMI at 1.0 V and the modulator's input CM at 0.85 V, the low end of its range, the summing nodes sit at 1.05 V, though, and there the pair had 8 mV left at fast_hot and 27 mV at slow_res_low (schematic, ota_op, before the trim table's fast_hot entry was corrected from code 5 to 4). 12 units gave 45 mV at fast_hot and 13 units 63 mV in a trial on a copy of the schematic, so we took 13. The longer drop takes the same headroom from the cascodes. At fast_res_high, where the resistors are high, the least gain over the ±0.4 V output falls from 68.4 to 59.8 dB (extracted), still above the 50 dB row.

With 13 units, `make ota-op` (schematic, both OTAs on the bias lines, the trimmed code of each corner) gives these least margins over xm1 to xm22 and five cases: VCMI at 0.95, 1.00 and 1.05 V with the inputs on VCMI, and the summing nodes at 0.95 and 1.05 V with VCMI at 1.0 V.

| Corner, code | Least margin, device and case | Pair, least | Cascode, least |
|---|---|---|---|
| tt, 8 | 111 mV, xm9 at VCMI 0.95 V | 127 mV, summing nodes at 1.05 V | 167 mV, VCMI 1.05 V |
| slow_cold, 10 | 87 mV, xm9 at VCMI 0.95 V | 193 mV, summing nodes at 1.05 V | 174 mV, VCMI 1.05 V |
| fast_hot, 4 | 56 mV, xm2, summing nodes at 1.05 V | 56 mV | 179 mV, VCMI 1.05 V |
| slow_res_low, 3 | 83 mV, xm1, summing nodes at 1.05 V | 83 mV | 223 mV, VCMI 1.05 V |
| fast_res_high, 12 | 107 mV, xm4 at VCMI 1.05 V | 175 mV, summing nodes at 1.05 V | 107 mV |

`make ota-gain-summing` runs the gain sweep of ota_gain with the summing nodes at 0.95 and 1.05 V and VCMI at 1.0 V, on the extracted cells. The linear swing is the differential output where the gain has fallen to a tenth of its value at zero.

| Corner, code | Least gain at 0.95 / 1.05 V | Linear swing at 0.95 / 1.05 V | CM error at ±0.4 V, 0.95 / 1.05 V |
|---|---|---|---|
| tt, 8 | 70.2 / 63.3 dB | 0.75 / 0.48 V | 15.7 / -14.6 mV |
| slow_cold, 10 | 71.2 / 69.7 dB | 0.61 / 0.71 V | 52.8 / -4.9 mV |
| fast_hot, 4 | 69.1 / 58.6 dB | 0.81 / 0.49 V | 16.3 / -9.6 mV |

The gain stays above 50 dB over the input CM range at every corner. At slow_cold with the summing nodes at 0.95 V (input CM 0.95 V) the output CM moves 53 mV at the ends of a ±0.4 V swing, against 19 mV at the nominal CM. The second integrator reaches that swing only near full scale, and the whole modulator at 0.95 V input CM and slow_cold shows no wrong decision (doc/corners.md).

## First integrator

The first integrator's OTA is chopped, and its capacitors were doubled in the same change. Cs1 is eight 0.25 pF units a side (2 pF) and Ci1 thirty-two (8 pF), so g1 stays 1/4. The reasons are in the noise:

- kT/C of Cs1 halves in power.
- The OTA's noise is referred by 1 + Cp/Cs1, which falls from 1.53 to about 1.31 although Cp grew to about 620 fF with the input quad.
- The charge that a flip moves is weighed by 2 Cg/Cs1, so that term halves too.

The OTA's load in the integrating phase grows from about 1.15 to 2.2 pF a side, and its unity-gain frequency at x1 falls to 92 to 150 MHz (CI run of commit fa0a8e6), still more than twice the 40 MHz row. The switches that carry Cs1's charge were doubled with it: the input transmission gates to 4/8 um, the DAC gates to 8/16 um and the top-plate switches to 36 um. The summing switch stays at 32 um, because every micron there is Cp. The reset switches went from 12 to 24 um and the output short to 8/16 um, because the DAC dumps twice the charge on the summing nodes in each phase 2 of the reset (doc/notes.md). The wiring estimates of the integrator grew with its arrays.

We kept the input pair. With 2 pF and chopping at fs/4 the chopped noise is 10.1 to 13.2 uV against the 17.8 uV that 78 dB needs, so a smaller pair is not needed for the rows. It would need a new common-centroid layout of the OTA and would raise the offset that the chopper has to move.

## Chopper

Two switch quads sit around OTA1 in the cell chopper (cir/chopper.sp). CHI connects the summing nodes to the OTA's inputs and CHO its outputs to x1p and x1n, straight in one state and crossed in the other. The CMFB senses the OTA's own outputs ahead of CHO.

| Devices | Type | W/L (um) | Role |
|---|---|---|---|
| xchisp, xchisn, xchicp, xchicn | pfet_01v8_lvt in a VCMI well | 10/0.35 | input quad, about 57 fF a side |
| xchos*, xchoc* | nfet_01v8_lvt and pfet_01v8_lvt | 10/0.15 and 20/0.35 | output quad, transmission gates |
| xq0, xstate | sky130_fd_sc_hd__dfrtp_1 | | divide-by-four state, clocked by CLK |
| xsd1n/p to xsd4n/p | nfet_01v8 and pfet_01v8 | 0.42/1.6 | four inverters like the clkgen's delay stages, which put the flip into the gap before phase 1 |
| xch | sky130_fd_sc_hd__and2_1 | | gate that holds the quads straight in reset or with CHOP low |
| xsa, xca with xsd1 to xsd5, xcd1 to xcd5 | nor2_1, dlygate4sd3_1 | | break-before-make latch, five delay cells a side |
| xsb, xst, xcb, xct | inv_4 | | gate drivers |

The state flips in the gap between p2e's fall and p1's rise, where the first integrator holds: the summing switch is open and Cs2 has not yet connected to x1. Two flops on CLK's rising edge divide by four, and four long-channel inverters, built like the clkgen's delay stages so that they follow its non-overlap over the corners, delay their state into that gap. The input quad opens 1.9 to 2.7 ns after p2e falls and 2.2 to 3.0 ns before p1 rises, every second cycle. The flops clear, and the delayed state is gated off, while INTRST is asserted or CHOP is low, which holds the quads straight. The clear is asynchronous, so a deck without a clock also sees the quads straight, and a change of CHOP while running costs one sample. The first flip comes two cycles after INTRST is released.

The plan put the flip just after p1's rise. There Cs2 draws its charge from x1, and through Ci1 the summing nodes swing apart by 30 to 60 mV for some 10 ns. OTA1's gates hold the summing nodes' difference as the input quad opens and hand it to the other side, so each flip stepped x1 by 1.2 to 2.9 mV at tt, about twice Cg/Ci1 times that difference. Before p1 rises the difference is 0.03 to 0.2 mV, and the steps fall to 0.2 mV or less. A flip after an RC delay in mid phase 1 was as clean, but there it fell within a 2 ns step of the whole-circuit decks, and ngspice flipped the comparator's latch in the same step (doc/notes.md).

We chop at fs/4. The OTA's flicker corner is 0.5 to 0.9 MHz (noise bench), so at tt its density at 1.25 MHz is still about 25% above white, against about 12% at 2.5 MHz. The flip term, however, grows with the number of flips, and at tt with the noise bench's figures the two together are about 3.2 uV at fs/4 against 4.2 uV at fs/2. fs/4 also halves the kicks that x1 takes.

The input quad was sized by trading its noise against Cp. At 10 um a switch is 0.93 kOhm at tt, 1.1 kOhm at slow_cold and 0.86 kOhm at fast_hot (DC sweep of one switch on the kit's corner models), and the quad adds 57 fF a side, the most that the plan's 60 fF budget allows. The two switches in the path then make 5.3 to 5.8 nV/rtHz, 29% of OTA1's white noise power at fast_hot and more at slow_cold, against the plan's 20%. Holding 20% at fast_hot would take about 15 um and 85 fF a side. The noise bench puts the quad's noise in OTA1's white density, and the total stays far under the row, so we kept 10 um and list the share in signoff/pending. The output quad is at most 0.83 kOhm from 0.55 to 1.3 V at slow_cold.

A flip kicks x1 by up to about 50 mV, because x1 is undriven during the break-before-make gap. OTA1 settles it again long before p1e falls. The chopper bench measures the timing and the re-settling at every corner (CI run of commit 974ff62, schematic chopper with the OTA and bias extracted):

| Figure | Row | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| After p2e's fall to the first gate edge of a flip (after_p2e_ns) | 1 ns min | 2.27 ns | 2.70 ns | 1.93 ns |
| First gate edge of a flip to p1's rise (before_p1_ns) | 1 ns min | 2.47 ns | 2.96 ns | 2.20 ns |
| Last gate edge to p1e's fall (before_p1e_ns) | 40 ns min | 94.4 ns | 93.9 ns | 95.4 ns |
| Break-before-make gap (gap_ns) | 1 ns min | 2.05 ns | 1.70 ns | 1.57 ns |
| x1 movement over the 40 ns before p1e falls (resettle_uv) | 100 uV max | 0.15 uV | 2.22 uV | 0.19 uV |
| Largest x1 excursion after a flip (kick_mv) | reported | 50.8 mV | 32.2 mV | 52.8 mV |

resettle_uv is how far x1 moves over the 40 ns that end 1 ns before p1e falls, in the flip cycles. We do not compare x1 at p1e's fall with x1 at the end of phase 1, because the p1e and p1 edges themselves move x1 by about 0.5% of its value in every cycle, with or without a flip. For a settling tail with a time constant under 58 ns the movement over the window is at least what is left at p1e's fall.

## Results

The rows of these blocks (ota_gain, ota_ac, noise, startup, trim and the loop rows) are judged in `signoff run`, and the datasheet's results table holds their figures. The design-review runs without a row (ota_op for the operating-point margins, bias_supply for the supply sweep) are in doc/design_review.rst.

One OTA draws about 252 uA and the bias about 90 uA at tt, including the 10 uA sent to the tester (operating point of the schematic at tt).

The noise bench measures Cs1, Ci1, Cp and OTA1's gate capacitance Cg on a copy of the first integrator network, with both quads, in its integrating phase. It refers the OTA's input noise by (1 + Cp/Cs1). The chopped estimate, which the noise row judges, replaces the OTA's band noise by its density at 1.25 MHz over the band and adds the flip term, 2 Cg/Cs1 times a sample of the OTA's white noise and the switches' kT/Cg at every second cycle. The unchopped estimate is printed beside it (input_unchopped_uvrms).
