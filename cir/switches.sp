* Switch cells of the integrators

* LVT TRANSMISSION GATE
* Passes 0.7 to 1.1 V nodes. Plain-Vt halves both sit below threshold at
* slow_cold with body effect, so both halves are lvt.
.subckt tgate a b on onb vdd vss wn=2 wp=4
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends tgate

* TOP-PLATE SWITCH
* pfet_01v8_lvt in its own n-well tied to VCMI. With source and well both
* near 1 V there is no body effect, and a low gate gives 1 V of drive.
.subckt pswitch a b onb well w=18
xp a onb b well sky130_fd_pr__pfet_01v8_lvt w={w} l=0.35 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends pswitch
