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

## Ports

| Cell | Ports |
|---|---|
| comparator | inp inn clk en clear_n q qb vdd vss |
| clkgen | clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss |
| dac | d db p2 p2b refp_on refp_onb refn_on refn_onb vdd vss |
| ctrl | clk rst_n d bs intrst intrst_n dclear_n vdd vss |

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
| logic | failures | output comparisons in ctrl_tb that differ from the reference model, must be 0 |
| logic | cycles, checks, releases | rising CLK edges, output comparisons and INTRST falls of the model in ctrl_tb |
| logic | unknown_outputs | outputs found X or Z in ctrl_reset_tb, must be 0 |
| logic | reset_checks | output checks in ctrl_reset_tb |

We design to 1.5 ns of non-overlap and 1 ns of early lead at every corner, and a 1 mV decision within 20 ns at slow_cold.

The logic bench runs the RTL itself in Icarus Verilog 13 (`iverilog -g2012`). `python3 -m testbench.logic_bench` compiles and runs the two testbenches of benches/logic and prints their figures. Both clock CLK at 5 MHz and check every output 50 ns after each CLK edge. Inputs change only between edges and sampling times, because zero-delay RTL would otherwise race.

- ctrl_tb compares bs, intrst, intrst_n and dclear_n with ctrl_model, a behavioural model written from the register table. The model counts rising CLK edges since RST_N rose and derives `released` (2 edges), INTRST and intrst_n (4 edges) and dclear_n (5 edges) from that count, and BS takes D at the falling edge while `released` is high.
- The directed part of ctrl_tb holds reset while D toggles, releases it mid-cycle, runs fixed D patterns and D changes 1 ns either side of the falling edge, and asserts or releases RST_N 1 ns from rising and falling edges. It also asserts RST_N 1 ns before and 1 ns after each of the first six rising edges after a release.
- The random part of ctrl_tb then runs 5000 cycles. RST_N is asserted in about one half cycle in 40, released in about one in 4, and pulsed within a half cycle in about one in 100, and D takes a random value in about every other half cycle. The seed is 1, passed as `+seed`, and `--seed` and `--cycles` of the runner change it and the length.
- ctrl_reset_tb starts from X on every flop, CLK, RST_N and D. RST_N is asserted with CLK held low and the outputs are checked 5 ns later, before any clock edge. Reset is then held for four cycles, released and run for 64 cycles, and the same follows a second assertion mid-run. D is X through each reset and the synchroniser and becomes known just after the edge that raises `released`.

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

`signoff sim signoff/monsd2.toml logic --corner tt` gave failures = 0 over 5211 cycles (41688 comparisons, 224 releases) and unknown_outputs = 0 over 1124 checks. A run at seed 7 with 20000 random cycles also gave failures = 0. The planted fault tests/faults/ctrl_dclear_early.patch takes dclear_n from hold[0], so it rises with intrst_n, and gives failures = 438. Altered copies of the RTL were also run once each through the same testbenches:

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

We place and route ctrl with the stock OpenROAD flow on sky130hd. flow/ctrl/config.mk reads rtl/ctrl.sv as it is, with the constraints in flow/ctrl/constraint.sdc. The die is 60 µm square, and the core is fixed at 49.68 by 48.96 µm on the site and row grid, so that the stock power grid has straps of both supplies on met4 and met5 inside it. The design takes 13% of the core. `make flow` runs `signoff sim signoff/monsd2.toml flow --corner tt`, which calls testbench/flow_bench.py. It runs the whole flow in the bench's own folder (build/flow when run outside signoff) and then times the routed design.

| Port | Constraint | Reason |
|---|---|---|
| clk | 200 ns, driven by buf_4, uncertainty 0.2 ns for setup and 0.05 ns for hold | 5 MHz sampling clock |
| d | input delay 30 ns max and 0 min after the rising edge, driven by nand3_1 | the comparator decides within 30 ns, and dclear_n can clear its latch just after the edge |
| rst_n | false path, driven by buf_4 | asynchronous, see below |
| dclear_n | high within 2 ns of the rising edge (output delay 198 ns), 10 fF | must reach the SR latch ahead of p1e and p1 |
| intrst, intrst_n | within 10 ns of the rising edge (output delay 190 ns), 0.1 pF | integrator reset switches, released early in phase 1 |
| bs | output delay 10 ns before the rising edge, 20 fF | pad buffer and the reader's setup |

The switch drivers act as soon as an output moves, so their output delays are set as the period less the time allowed after the edge. bs is timed as it is built, launched at the falling edge and read at the next rising edge, and the path from d into it is a half-cycle path from the rising edge. Its asynchronous clear from `released` is checked for recovery and removal against the falling edge. The path from rst_n is false because every register that rst_n clears, other than sync[0], already has its reset value at D when the reset is released.

The flow repairs timing at two corners, the kit's ss_100C_1v60 and ff_n40C_1v95 Liberty, with 0.1 ns of setup and hold margin. After routing, each corner is timed alone in OpenROAD on 6_final.odb with the flow's extracted SPEF, propagated clocks and a 5% derate (0.95 early, 1.05 late) on cell and net delays. The worst of the two corners gives setup_slack_ns and hold_slack_ns. route_violations is the detailed router's count after its last iteration, from its log. The bench fails when a tool, log or figure is missing or a number cannot be read.

These figures are from `signoff sim signoff/monsd2.toml flow --corner tt`, which took 58 s with OpenROAD on two threads.

| Figure | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|
| Worst setup slack | 0.184 ns | 1.273 ns |
| Worst hold slack | 0.627 ns | 0.159 ns |

| Figure | Value |
|---|---|
| route_violations | 0 |
| setup_slack_ns | 0.184 |
| hold_slack_ns | 0.159 |
| cells (taps and fill aside) | 19 |
| registers, of which on the falling edge | 7, 1 |
| core_area_um2 | 2432.3 |

The worst setup path is from the dclear_n register to its port at the slow corner. The d to bs path has 69.4 ns of slack there, and the recovery check of bs 99.7 ns. The worst hold path is hold[0] to hold[1] at the fast corner, and the other register-to-register paths are within 10 ps of it.

Note that the routed netlist differs from build/ctrl/ctrl.sp, which the SPICE benches use. It has a two-level clock tree of three clkbuf_8, and a buffer on every port other than clk. The flow chose delay cells for some of these buffers (clkdlybuf4s15_1 on d, rst_n and bs, dlymetal6s2s_1 on dclear_n), and the one on dclear_n takes 0.36 ns of its 2 ns at the slow corner. intrst and intrst_n are driven by buf_2, with a 0.77 ns slew into 0.1 pF at the slow corner.

## Open points

- We have not simulated the comparator offset. The input pair is sized for about 4 mV sigma, so a mismatch sample will often decide a 1 mV input the wrong way and fail the correct flag.
- INTRST and INTRST_N come from _1 flops. A stronger driver is needed if the integrator reset switches load them with much more than 0.1 pF.
