.subckt dac d db p2 p2b refp_on refp_onb refn_on refn_onb vdd vss

* Each output pair is gated in one stage from p2 or p2b, so the on and off
* lines of a transmission gate switch within a buffer delay of each other.

* VREFP GATE
xpon p2b db vss vss vdd vdd refp_on_int sky130_fd_sc_hd__nor2_1 $ light load on p2b
xpoff p2 d vss vss vdd vdd refp_onb_int sky130_fd_sc_hd__nand2_1 $ light load on p2
xpbuf refp_on_int vss vss vdd vdd refp_on sky130_fd_sc_hd__buf_4 $ 0.1 pF line switched 0.15 ns after p2
xpbufb refp_onb_int vss vss vdd vdd refp_onb sky130_fd_sc_hd__buf_4 $ matches xpbuf

* VREFN GATE
xnon p2b d vss vss vdd vdd refn_on_int sky130_fd_sc_hd__nor2_1 $ light load on p2b
xnoff p2 db vss vss vdd vdd refn_onb_int sky130_fd_sc_hd__nand2_1 $ light load on p2
xnbuf refn_on_int vss vss vdd vdd refn_on sky130_fd_sc_hd__buf_4 $ 0.1 pF line switched 0.15 ns after p2
xnbufb refn_onb_int vss vss vdd vdd refn_onb sky130_fd_sc_hd__buf_4 $ matches xnbuf

.ends dac
