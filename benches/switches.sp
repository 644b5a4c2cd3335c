Switch on-resistance across the node range
.include $ROOT/cir/switches.sp

* SUPPLIES
vdd vdd 0 {vdd}
vcmi vcmi 0 1.0

* DEVICES UNDER TEST
* The pfet switches only see the summing-node range, 0.8 to 1.2 V.
* Each switch is closed by its control lines and forced from both ends
* with the same node voltage, plus 1 mV across it.
xin  a1 b1 vdd 0 vdd 0 tgate wn=2 wp=4
xref a2 b2 vdd 0 vdd 0 tgate wn=4 wp=8
xtop a3 b3 0 vcmi pswitch w=18
xsum a4 b4 0 vcmi pswitch w=32
va1 a1 0 {vnode}
vb1 b1 0 {vnode-1m}
va2 a2 0 {vnode}
vb2 b2 0 {vnode-1m}
va3 a3 0 {vnode}
vb3 b3 0 {vnode-1m}
va4 a4 0 {vnode}
vb4 b4 0 {vnode-1m}
.param vnode=0.9

.control
set num_threads=1
let worst_in = 0
let worst_ref = 0
let worst_top = 0
let worst_sum = 0
foreach v 0.6 0.7 0.8 0.9 1.0 1.1 1.2
  alterparam vnode = $v
  reset
  op
  let rin = 1m / abs(i(vb1))
  let rref = 1m / abs(i(vb2))
  let rtop = 1m / abs(i(vb3))
  let rsum = 1m / abs(i(vb4))
  echo "node $v V: input $&rin ohm, reference $&rref ohm, top plate $&rtop ohm, summing $&rsum ohm"
  if rin > worst_in
    let worst_in = rin
  end
  if rref > worst_ref
    let worst_ref = rref
  end
  if (rtop > worst_top) & ($v >= 0.8) & ($v <= 1.2)
    let worst_top = rtop
  end
  if (rsum > worst_sum) & ($v >= 0.8) & ($v <= 1.2)
    let worst_sum = rsum
  end
end
echo "ron_input_max_ohm = $&worst_in"
echo "ron_reference_max_ohm = $&worst_ref"
echo "ron_top_plate_max_ohm = $&worst_top"
echo "ron_summing_max_ohm = $&worst_sum"
.endc
.end
