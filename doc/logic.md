# Logic and clocking notes

## Design

We clock the comparator, a StrongARM latch, from p1. Its nfet_01v8 input pair (4/0.5 µm, two fingers) sits at the second integrator's 0.9 V output common mode. The latch evaluates while p1 is high and precharges both outputs and both pair drains to VDD while p1 is low. Each output goes through a minimum inverter and a NAND gate into a NAND SR latch, which holds q and qb through the precharge phase. The SR latch is made of two nand3_1 gates, so that clear_n can hold q low. The NAND gates pass the decision only while en (p1e) is high, and p1e falls about 2 ns before p1, so the SR latch is closed before the precharge starts. q is high when inp > inn.

The clock generator is a cross-coupled NOR pair. Each NOR waits for the other phase's driven line to fall, then a two-stage long-channel delay (L = 1.2 µm) sets the non-overlap, and a second one (L = 1.6 µm) sets how much earlier the early phase falls. Each line has its own driver (OR gate, then a 4/8 µm inverter). The main and early drivers have the same gate stack, so p1e and p1 rise within 0.1 ns of each other.

Each DAC line is made by a single gate from p2 or p2b, refp_on = NOR(p2b, db) and refp_onb = NAND(p2, d), and likewise for refn with d and db swapped. A buf_4 drives each line, so the two lines of a transmission gate switch within 0.1 ns of each other.

The control logic is rtl/ctrl.sv, mapped by Yosys to sky130_fd_sc_hd. `make -f mk/logic.mk ctrl` writes build/ctrl/ctrl.sp.

| Register | Clock | Reset | Function |
|---|---|---|---|
| sync[1:0] | CLK rising | RST_N low | two-stage synchroniser, `released` = sync[1] |
| hold[1:0] | CLK rising | RST_N low | shifts `released` along, intrst_n = hold[1] |
| intrst | CLK rising | set by RST_N low | !hold[0], its own flop to keep skew to intrst_n low |
| dclear_n | CLK rising | RST_N low | intrst_n one cycle later, clears the comparator's latch |
| bs | CLK falling | `released` low | D from the comparator |

INTRST is high while RST_N is low and for exactly two rising CLK edges after `released` rises. It falls at the second of those edges, at the start of a phase 1. BS takes D at the falling edge, about 90 ns after the comparator has decided, and is valid at the next rising edge. BS is cleared from `released` rather than from RST_N, so its reset is released half a cycle before the falling edge that clocks it.

The comparator decides at the edge where INTRST falls, but the second integrator is still reset then, so that decision is taken on a differential input of a few microvolts. Its sign is set by offset on silicon and by numerical noise in simulation, and the whole trajectory after reset follows it. dclear_n therefore holds the SR latch at q low through that edge, so the first feedback after reset is always -1. It rises at the next rising CLK edge, about 0.3 ns after it, while p1 and p1e are still low, so it never meets an evaluation.

## Decimator

The decimator (rtl/decimator.sv) turns BS into 25-bit words with a sinc3 filter that decimates by 256 in Hogenauer form. Three integrators run at the bit rate, and three combs, each with a delay of one word, run at the word rate. All arithmetic wraps modulo 2^25, which is exact because the 766 taps sum to 2^24. rtl/digital.sv holds ctrl and the decimator, and ctrl's BS and INTRST feed the decimator. BS is taken as 0 or 1 at the rising CLK edge, half a cycle after ctrl registers it.

| Register | Width | Updated at | Function |
|---|---|---|---|
| integ1, integ2, integ3 | 25 | counted edges | integrators, integ1 adds BS as 0 or 1 |
| phase | 8 | counted edges | bit count within the word |
| delay1, delay2, delay3 | 25 | word edges | integ3, comb1 and comb2 of the previous word |
| dout | 25 | word edges | comb3, the output word |
| words | 2 | word edges | words since reset, saturating at 3 |
| dvalid | 1 | counted edges | high for the cycle after each flagged word edge |

Every register is cleared while RST_N is low and at every rising CLK edge at which INTRST is high, so the release of RST_N is safe for the same reason as in ctrl. A counted edge is a rising edge with INTRST low, and a word edge is a counted edge at which phase reads 2. integ3 lags BS by three edges, so the word taken there covers whole blocks of 256 bits counted from the release. DOUT is straight binary, 2^23 (1 + m) for a mean bitstream value m. All -1 reads 0, alternating bits 2^23 and all +1 exactly 2^24.

The first word is flagged at counted edge 770, the first whose 766-tap window holds only bits taken after the release. The three words before it still update DOUT, but they hold the cleared history, which reads as -1. Counted edges start at the fifth rising edge after RST_N rises, so DVALID first rises 775 rising edges after the release (155 µs at 5 MHz) and then once every 256 edges (19.53 kHz). DOUT changes at the rising edge that raises DVALID and holds until the next word edge.

The whole-circuit transient keeps ctrl alone (build/ctrl/ctrl.sp). The decimator produces no word within its 230 cycles and returns nothing to the loop, and as 1500 cells of the kit it would multiply the run's time. Its function is checked in RTL and on the routed netlist, and its power in the modulator bench (below).

## Ports

| Cell | Ports |
|---|---|
| comparator | inp inn clk en clear_n q qb vdd vss |
| clkgen | clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss |
| dac | d db p2 p2b refp_on refp_onb refn_on refn_onb vdd vss |
| ctrl | clk rst_n d bs intrst intrst_n dclear_n vdd vss |
| decimator | clk rst_n intrst bs dout[24:0] dvalid |
| digital | clk filter_clk rst_n d bs intrst intrst_n dclear_n dout[24:0] dvalid |

## Testbenches

Every testbench drives CLK through 50 Ohm with 1 ns edges at 5 MHz. The clock lines are loaded with lvt switch gates (nfet 100/0.15 µm, pfet 50/0.35 µm, about 0.2 pF) and the DAC lines with half of that. The comparator inputs come through 3 kOhm with 1 pF to ground, which stands for the OTA output, and q and qb drive the real dac and ctrl cells.

| Bench | Figure | Meaning |
|---|---|---|
| clkgen | nonoverlap_ns | least gap between the last line of one phase turning off and the first line of the other turning on, at mid-supply, both transitions |
| clkgen | early_lead_ns | least time between the early pair turning off and the main pair starting to turn off |
| clkgen | early_rise_skew_ns | largest difference between p1e and p1 rising, and between p2e and p2 |
| comparator | delay_ns_pos, delay_ns_neg | p1 rising to q crossing mid-supply, for +1 mV and -1 mV |
| comparator | correct | 1 when q and qb hold the right levels through six decisions (±1 mV and ±400 mV), else 0 |
| comparator | kickback_mv | peak differential input disturbance during evaluation |
| dac | levels_ok | 1 when the four lines are right in phase 1 and in phase 2 with either decision |
| dac | turn_off_lag_ns, nonoverlap_ns | DAC lines turning off after p2 falls, and the gap left before phase 1 |
| ctrl | intrst_cycles | rising CLK edges from `released` to INTRST falling, must be 2 |
| ctrl | reset_ok, bs_errors | levels during and after reset, and BS against eight known decisions |
| ctrl | dclear_cycles | rising CLK edges from INTRST falling to dclear_n rising, must be 1 |
| logic | failures | output comparisons in ctrl_tb and decimator_tb that differ from the reference models, must be 0 |
| logic | ctrl_cycles, ctrl_checks, ctrl_releases | rising CLK edges, output comparisons and INTRST falls of the model in ctrl_tb |
| logic | decimator_cycles, decimator_checks, decimator_words | rising CLK edges, output comparisons and flagged words in decimator_tb |
| logic | unknown_outputs | outputs found X or Z in digital_reset_tb, must be 0 |
| logic | reset_checks | output checks in digital_reset_tb |
| flow | gate_failures, gate_unknown_outputs | the same two counts from decimator_tb and digital_reset_tb on the routed netlist, must be 0 |

We design to 1.5 ns of non-overlap and 1 ns of early lead at every corner, and a 1 mV decision within 20 ns at slow_cold.

The logic bench runs the RTL itself in Icarus Verilog 13 (`iverilog -g2012`). `python3 -m testbench.logic_bench` compiles and runs the three testbenches of benches/logic and prints their figures. All clock CLK at 5 MHz. ctrl_tb checks every output 50 ns after each CLK edge, and decimator_tb 10 ns before each edge, so that the routed netlist has settled there too. Inputs change only between edges and sampling times, because zero-delay RTL would otherwise race.

- ctrl_tb compares bs, intrst, intrst_n and dclear_n with ctrl_model, a behavioural model written from the register table. The model counts rising CLK edges since RST_N rose and derives `released` (2 edges), INTRST and intrst_n (4 edges) and dclear_n (5 edges) from that count, and BS takes D at the falling edge while `released` is high.
- The directed part of ctrl_tb holds reset while D toggles, releases it mid-cycle, runs fixed D patterns and D changes 1 ns either side of the falling edge, and asserts or releases RST_N 1 ns from rising and falling edges. It also asserts RST_N 1 ns before and 1 ns after each of the first six rising edges after a release.
- The random part of ctrl_tb then runs 5000 cycles. RST_N is asserted in about one half cycle in 40, released in about one in 4, and pulsed within a half cycle in about one in 100, and D takes a random value in about every other half cycle. The seed is 1, passed as `+seed`, and `--seed` and `--cycles` of the runner change it and the length.
- decimator_tb runs the whole digital block against ctrl_model and decimator_model, a direct sum over the 766 taps with the alignment and DVALID rule above. It compares all eight outputs every half cycle and also checks DVALID against its own count of counted edges. Each case starts from a reset: all +1, all -1 and alternating bits for five flagged words each (2^24, 0 and 2^23 exactly), random bits with RST_N asserted in mid-word after the word count has saturated and a second restart, and the model bitstream of a -6 dBFS 1 kHz tone in tests/cases/decimator_tone.bits, written by scripts/tone_bitstream.py.
- digital_reset_tb starts from X on every flop, CLK, RST_N and D of the whole digital block. RST_N is asserted with CLK held low and every output, each DOUT bit on its own, is checked 5 ns later, before any clock edge. Reset is then held for four cycles, released and run for 800 cycles, past the first flagged word, and the same follows a second assertion mid-run. D is X through each reset and the synchroniser.
- The flow bench runs decimator_tb and digital_reset_tb again on the routed netlist (6_final.v) with the kit's cell models (`-DFUNCTIONAL -DUNIT_DELAY=#1`). In those models only the flops and latches carry the unit delay, so this run checks the routed logic, and timing is left to the static analysis.

## Results

These are schematic runs of `make comparator clkgen dac ctrl-bench CORNER=...` (each a `signoff sim` of one bench) at tt, slow_cold and fast_hot, with the comparator gated by p1e. No mismatch samples were run, and the other two corners were not run.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| clkgen nonoverlap_ns | 2.98 | 3.76 | 2.49 |
| clkgen early_lead_ns | 2.45 | 2.85 | 2.1 |
| clkgen early_rise_skew_ns | 0.093 | 0.132 | 0.0885 |
| clkgen supply_ua | 8.78 | 7.22 | 13.2 |
| comparator delay_ns_pos | 0.625 | 0.93 | 0.516 |
| comparator delay_ns_neg | 0.537 | 0.812 | 0.442 |
| comparator correct | 1 | 1 | 1 |
| comparator kickback_mv | 1.27 | 0.915 | 1.46 |
| dac levels_ok | 1 | 1 | 1 |
| dac turn_off_lag_ns | 0.184 | 0.232 | 0.171 |
| dac nonoverlap_ns | 2.8 | 3.53 | 2.32 |
| ctrl intrst_cycles | 2 | 2 | 2 |
| ctrl reset_ok | 1 | 1 | 1 |
| ctrl bs_errors | 0 | 0 | 0 |
| ctrl complement_skew_ns | 0.388 | 0.729 | 0.361 |

These figures predate the latch clear. With the nand3 latch and dclear_n, the comparator bench at tt gave 0.659 ns and 0.539 ns with correct = 1, and the ctrl bench gave dclear_cycles = 1 with every other flag as above. The four crossings of doc/corners.md were run on the present logic.

At fast_hot with VDD at 1.7 V (`--at vdd=1.7`), clkgen gave nonoverlap_ns = 3.12 and early_lead_ns = 2.63. The comparator was run there only before the en gating was added (0.55 ns and 0.47 ns, correct = 1).

The ctrl bench was also run on two netlists built from altered copies of the RTL. Three hold cycles gave intrst_cycles = 3, and BS clocked on the rising edge gave bs_errors = 6.

`signoff sim signoff/monsd2.toml logic --corner tt` gave failures = 0: ctrl_tb over 5211 cycles (41688 comparisons, 224 releases) and decimator_tb over 12743 cycles (178417 comparisons, 34 flagged words), and unknown_outputs = 0 over 96750 checks. A run at seed 7 with 20000 random cycles of ctrl_tb, before the decimator, also gave failures = 0. The planted fault tests/faults/ctrl_dclear_early.patch takes dclear_n from hold[0], so it rises with intrst_n, and gives failures = 450 (438 in ctrl_tb, 12 in decimator_tb). tests/faults/decimator_delay_short.patch declares delay2 one bit short and gives failures = 5892, all in decimator_tb. Altered copies of the ctrl RTL were also run once each through ctrl_tb and the reset test that ctrl then had:

| Change | failures | unknown_outputs |
|---|---|---|
| three hold cycles | 1291 | 0 |
| three synchroniser stages | 1528 | 0 |
| BS clocked on the rising edge | 2131 | 0 |
| BS cleared from RST_N instead of `released` | 440 | 4 |
| intrst from hold[1] | 438 | 0 |
| intrst without its set | 924 | 11 |
| hold without its reset | 2884 | 19 |
| BS without its asynchronous clear | 134 | 2 |

Altered copies of the decimator were run once each through decimator_tb and digital_reset_tb:

| Change | failures | unknown_outputs |
|---|---|---|
| word edge at phase 3 | 15397 | |
| DVALID one word early | 24 | |
| delay3 loaded from comb1 | 13599 | |
| 24-bit datapath | 2565 | |
| word counter without the INTRST clear | 0 | |
| DOUT without reset | | 575 |

The word counter's INTRST clear is not seen at the level of the digital block, because INTRST is high only after RST_N has cleared every register already.

## Waveform review

`make waves` runs the whole-circuit testbench with more nodes saved and reads its waveforms (testbench/waves.py). x1 and x2 are differential. The settled figures are read 2 ns before the end of each phase over the 200 counted cycles, the peaks over the whole run, and the CM errors 2 ns before each rising clock edge. These runs are from `signoff sim signoff/monsd2.toml waves --corner CORNER` on commit 44cf86c, at the trimmed codes, with the OTA and bias extracted:

| What | tt | slow_cold | fast_hot |
|---|---|---|---|
| Least non-overlap of p1 and p2 | 3.12 ns | 3.96 ns | 2.64 ns |
| Least lead of the early phases' fall | 2.55 ns | 2.97 ns | 2.19 ns |
| Largest settled \|x1\| and \|x2\| | 0.197 V, 0.123 V | 0.198 V, 0.136 V | 0.201 V, 0.132 V |
| Peak \|x1\| and \|x2\|, and when | 0.293 V at 9.6 us, 0.144 V at 9.8 us | 0.271 V at 12.8 us, 0.161 V at 13.0 us | 0.314 V at 41.0 us, 0.148 V at 19.4 us |
| OTA output CM, largest error from VCM | 2.2 mV | 1.2 mV | 3.1 mV |
| Summing-node CM, largest error from VCMI | 9.2 mV | 4.4 mV | 16.1 mV |
| Bits of BS that differ from the decision the DAC used | 0 of 200 | 0 of 200 | 0 of 200 |

## Layout flow

We place and route ctrl and the decimator together (rtl/digital.sv) with the stock OpenROAD flow on sky130hd. flow/digital/config.mk reads the three RTL files as they are, with the constraints in flow/digital/constraint.sdc. The die is 160 µm square, and the core is fixed at 149.5 by 146.88 µm on the site and row grid, so that the stock power grid has straps of both supplies on met4 and met5 inside it. `make build` runs the flow once into build/flow (`make routed`, `python3 -m testbench.flow_bench --route`). The flow bench (`make flow`, or `signoff sim signoff/monsd2.toml flow --corner tt`) then times that routed design, runs the gate-level testbenches on it, and fails where an RTL file or the flow's configuration differs from the one that the routed design was made from (build/flow/sources.sha256).

| Port | Constraint | Reason |
|---|---|---|
| clk, filter_clk | one 200 ns clock on both, driven by buf_4, uncertainty 0.2 ns for setup and 0.05 ns for hold | 5 MHz sampling clock |
| d | input delay 30 ns max and 0 min after the rising edge, driven by nand3_1 | the comparator decides within 30 ns, and dclear_n can clear its latch just after the edge |
| rst_n | false path, driven by buf_4 | asynchronous, see below |
| dclear_n | high within 2 ns of the rising edge (output delay 198 ns), 10 fF | must reach the SR latch ahead of p1e and p1 |
| intrst, intrst_n | within 10 ns of the rising edge (output delay 190 ns), 0.1 pF | integrator reset switches, released early in phase 1 |
| bs | output delay 10 ns before the rising edge, 20 fF | pad buffer and the reader's setup |
| dout, dvalid | output delay 10 ns before the rising edge, 20 fF | read at the next rising edge |

filter_clk is the decimator's own clock port, tied to CLK at the macro's top. With one clock port for all 193 flops, CTS built a two-level tree of clkbuf_16 with 0.89 ns of insertion delay at the slow corner, and dclear_n missed its 2 ns by 0.2 ns. With two ports ctrl's seven flops get a tree of their own. The paths from ctrl into the decimator (bs and intrst) cross between the two trees and are timed as such.

The switch drivers act as soon as an output moves, so their output delays are set as the period less the time allowed after the edge. bs is timed as it is built, launched at the falling edge and read at the next rising edge, and the path from d into it is a half-cycle path from the rising edge. Its asynchronous clear from `released` is checked for recovery and removal against the falling edge. The path from rst_n is false because every register that rst_n clears, other than sync[0], already has its reset value at D when the reset is released.

The flow repairs timing at two corners, the kit's ss_100C_1v60 and ff_n40C_1v95 Liberty, with 0.1 ns of setup and hold margin. After routing, each corner is timed alone in OpenROAD on 6_final.odb with the flow's extracted SPEF, propagated clocks and a 5% derate (0.95 early, 1.05 late) on cell and net delays. The worst of the two corners gives setup_slack_ns and hold_slack_ns. route_violations is the detailed router's count after its last iteration, from its log. The bench fails when a tool, log or figure is missing or a number cannot be read.

These figures are from `make routed` (2 min 57 s, OpenROAD on two threads) and `signoff sim signoff/monsd2.toml flow --corner tt` (10 s):

| Figure | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|
| Worst setup slack | 0.192 ns | 1.269 ns |
| Worst hold slack | 0.658 ns | 0.167 ns |

| Figure | Value |
|---|---|
| route_violations | 0 |
| setup_slack_ns | 0.192 |
| hold_slack_ns | 0.167 |
| cells (taps and fill aside) | 1518 |
| registers, of which on the falling edge | 193, 1 |
| core_area_um2 | 21958.6 |
| cell area | 14541 µm², 66% of the core |
| gate_failures, gate_unknown_outputs | 0, 0 |

The worst setup path is from the dclear_n register to its port at the slow corner.

Note that the routed netlist differs from build/ctrl/ctrl.sp, which the SPICE benches use. It has clock trees and a buffer on every port other than the clocks.

## Power of the digital block

The modulator bench adds the routed digital block's power to the transient's. testbench/digital_power.py runs benches/logic/digital_power_tb.sv on the routed netlist with the kit's cell models, on the recorded tone bitstream, and dumps the activity of every net over its last two words (512 cycles, two word edges). OpenROAD's power analysis then reads that activity with the routed design, its SPEF and the kit's Liberty nearest the corner at or above its supply (tt_025C_1v80, ss_n40C_1v76 for slow_cold, ff_100C_1v95 for fast_hot), and fails unless every pin has its activity from the dump. ctrl's own share is counted twice, once in the transient and once here.

| Corner | Internal | Switching | Leakage | Total |
|---|---|---|---|---|
| tt | 73.6 µW | 36.1 µW | 0.01 µW | 109.7 µW |

These are from `python3 -m testbench.digital_power` on the routed design above. slow_cold and fast_hot gave 103.6 µW and 151.4 µW in total. The zero-delay cell models pass no glitch, so glitch power is left out. The integrators have run for about 3600 cycles when the window starts. integ1 then holds about 1800, so integ2 adds an 11-bit number each cycle, where after a second of running it would add a 22-bit one, and its switching is lower than in a long run.

We first ran this power as a transient of the kit cells' SPICE, but ngspice did not finish reading the routed block (doc/notes.md), so that figure is open in signoff/pending.

## Open points

- We have not simulated the comparator offset. The input pair is sized for about 4 mV sigma, so a mismatch sample will often decide a 1 mV input the wrong way and fail the correct flag.
- INTRST and INTRST_N come from _1 flops. A stronger driver is needed if the integrator reset switches load them with much more than 0.1 pF.
- The decimator's power is not yet from a transient of the kit cells' SPICE, which the plan asked for (signoff/pending).
