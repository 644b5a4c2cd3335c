* GATES
.subckt clkgen_inv a y vdd vss wn=0.42 wp=0.84 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_inv

* Input b sits next to the output in the pfet stack, so it is the fast input for a rising output.
.subckt clkgen_nor2 a b y vdd vss wn=0.42 wp=1.68
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_nor2

* Minimum-width stage with a long channel, used only for delay
.subckt clkgen_delay a y vdd vss l=1
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={l} nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l={l} nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends clkgen_delay

* LINE DRIVER
* out follows a OR b and outb is its complement. outb is one stage sooner,
* so the true line, which is fed back, is always the later of the pair.
.subckt clkgen_driver a b out outb vdd vss
xor a b y vdd vss clkgen_nor2 wn=0.84 wp=3.36 $ drives three inverter inputs
xz y z vdd vss clkgen_inv wn=1 wp=2 $ fanout of about 4 into the output stages
xm z m vdd vss clkgen_inv wn=1 wp=2 $ matches xz, so out and outb see the same taper
xo m out vdd vss clkgen_inv wn=4 wp=8 $ 0.15 ns edges into 0.2 pF of switch gates
xob z outb vdd vss clkgen_inv wn=4 wp=8 $ matches xo
.ends clkgen_driver

.subckt clkgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss

* INPUT BUFFER
xinb clk ckb vdd vss clkgen_inv wn=1 wp=2 $ sharp edges from the 50 Ohm pin
xin ckb ck vdd vss clkgen_inv wn=1 wp=2 $ matches xinb

* NON-OVERLAP LATCH
* Each NOR waits for the other phase's driven line, not an internal node,
* so the gap includes the line's own RC.
xa1 ckb p2 a1 vdd vss clkgen_nor2 $ minimum size, light load on the p2 line
xa2 ck p1 a2 vdd vss clkgen_nor2 $ minimum size, light load on the p1 line

* NON-OVERLAP DELAY
xd1a a1 d1 vdd vss clkgen_delay l=1.2 $ with xd1b, 2.5 ns of gap at fast_hot
xd1b d1 e1 vdd vss clkgen_delay l=1.2
xd2a a2 d2 vdd vss clkgen_delay l=1.2 $ matches xd1a
xd2b d2 e2 vdd vss clkgen_delay l=1.2

* EARLY-PHASE DELAY
xl1a e1 f1 vdd vss clkgen_delay l=1.6 $ with xl1b, 2 ns of early lead at fast_hot
xl1b f1 l1 vdd vss clkgen_delay l=1.6
xl2a e2 f2 vdd vss clkgen_delay l=1.6 $ matches xl1a
xl2b f2 l2 vdd vss clkgen_delay l=1.6

* LINE DRIVERS
* The early drivers have the same gate stack as the main ones, so p1e and p1 rise together.
xp1 e1 l1 p1 p1b vdd vss clkgen_driver
xp1e vss e1 p1e p1eb vdd vss clkgen_driver
xp2 e2 l2 p2 p2b vdd vss clkgen_driver
xp2e vss e2 p2e p2eb vdd vss clkgen_driver

.ends clkgen
