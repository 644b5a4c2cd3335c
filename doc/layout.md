# Layout

Two cells are drawn: the OTA with its CMFB, and the bias generator. Each is a short Magic Tcl script (layout/ota.tcl, layout/bias.tcl) that places the kit's generated devices with `magic::gencell` and draws the wires by coordinates. `make layout` writes build/layout/ota.gds and build/layout/bias.gds, and `make layout-png` draws the pictures below from them (scripts/layout_png.py). Nothing drawn or extracted is committed.

signoff/ota.toml and signoff/bias.toml judge each cell alone: DRC in the kit's KLayout deck and in Magic, LVS by Magic and Netgen, and the row of the cell on its extracted netlist. signoff/monsd2.toml gives both cells their layout keys, so every bench of the modulator simulates the extracted OTA in both integrators and the extracted bias generator once. The integrators, the comparator, the clock generator, the DAC and the logic stay schematic, with their wiring estimates.

## OTA

![OTA layout](ota_layout.png)

The cell is 50 by 112.8 um, with every device at L = 1 um. Rows run from top to bottom, with a tap rail in each channel:

| Row | Devices |
|---|---|
| PMOS loads, 10 um fingers | xm5, xm17 (first half), xm19, xm17 (second half), xm6 |
| PMOS lvt cascodes, 20 um fingers | xm7, xm22, xm8 |
| NMOS cascodes | xm3, xm18, xm4 |
| Input pair | dummy, eight two-finger units A B B A B A A B, dummy |
| Tail, 12.5 um fingers (xm9 13.15 um) | xm10 (first half), xm9, xm10 (second half) |
| CMFB pairs, lvt | xm13, xm14, xm12, xm11 |
| CMFB sources | xm16, xm21, xm20, xm15 |
| Degeneration | xr2, xr1 along x, centred |

The matching is as follows:

- The input pair is a one-dimensional common centroid. A is xm1 and B is xm2, each unit has its source in the middle, and both devices have their centroid on the cell's axis. The dummies at the ends have gate, source and drain tied to the substrate rail.
- Every other row is mirror-symmetric about the axis. The sense devices of the CMFB sit on the outside, each on the side of the output it senses, and each CMFB source sits under the device it feeds.
- The left half (outn, drainn, loadn, senn) is routed as the mirror image of the right half. The extracted outp and outn carry 41.7 fF each and inp and inn 15.7 fF each. The pair's drains differ a little (drainn 30.6 fF, drainp 31.8 fF).

Metal1 carries the source and drain strips and the gate bars, metal2 the straps across the devices and the gate lines, and metal3 the vertical trunks between rows. The supplies join every tap rail through metal1 spines on both edges.

## Bias generator

![Bias generator layout](bias_layout.png)

The cell is about 79 um wide, in three rows with two routing channels between them:

- The pfet row holds xmp8, xmp9, xmp1, xmp2, xmp3 and xmp4 side by side in one orientation, each four fingers of 20/2, with one vpg gate line across them. Their guard rings join into the vdd rails. xmp7, xmp6 and xmp5 follow on the right, and the long start-up pull-up xmu1 stands on end. One n-well covers the row.
- The nfet row sits on one vss rail. Each diode sits under the copy that feeds it (xmr3 under xmp8, xmn3 under xmp3, xmn4 under xmp4, xmn1 under xmp2), so those nets drop straight down. Every master and copy of vbn and vbp (xmn3, xmn5, xmn6, xmr2 and xmp5) has 10 um fingers, as the OTA's tail and loads do, and the vbcm diode has the 5 um fingers of the OTA's CMFB sources. In the kit's models a 5 um finger carries about 10% less current per width than a 10 um one, so mixed finger widths would upset the mirror ratios (doc/notes.md).
- The resistor array is one row of 48 equal res_high_po_0p69 units of 3.95 um at a 1.17 um pitch in one guard ring: a dummy, the 13 replica units, the 33 reference units and a dummy. The dummies have both ends on vss, and LVS drops them. The replica string has an odd number of units, so reptail leaves from the bottom of unit 13 and climbs to channel 2 on metal2 over that unit. The four trim switches stand beside the array as single fingers, because the generator alternates the gate contacts of a short multi-finger nfet.

vpg, core and vsn are labelled too, because the start-up bench forces those nodes by name.

## Figures

These come from `signoff run signoff/ota.toml` and `signoff run signoff/bias.toml` in the CI run of commit eccb9fa (extracted). The CI run of commit 134ad60 gave the same areas and wiring. The bias generator's area, wiring and LVS figures are from `signoff run signoff/bias.toml` after the replica grew from 10 to 13 units. The three extra units fit in the width that the pfet row already sets, so the area did not change. With 10 units the wiring was 474.9 fF and LVS matched 68 devices, and bias_trim_drawn gives the same figures with either string.

| Figure | OTA | Bias generator |
|---|---|---|
| Area (signoff's CELL.area_um2) | 5641.5 um² | 4224.7 um² |
| Wiring capacitance (CELL.wiring_fF) | 684.2 fF | 477.8 fF |
| LVS | 24 devices, 14 ports | 71 devices, 13 ports |

Most of the OTA's wiring capacitance is on vdd and vss. Extraction raises the Cp of the first integrator, measured by the loops bench at tt, from 516.9 fF with the schematic OTA to 536.6 fF with the extracted one (534.5 and 543.1 fF at slow_cold and fast_hot).

The rows of the drawn cells alone (ota_ugf_drawn and bias_trim_drawn) are in the results table of doc/datasheet.md.

## Planted layout fault

tests/faults/ota_layout_drain_short.patch drops the sign of one via offset in layout/ota.tcl, so the drain vias of xm2's units land on xm1's drain strap and the two drains of the input pair become one net. signoff/ota.toml lists it, and LVS catches it (25 nets in the layout against 26 in the schematic).
