First OTA's noise sampled on Cs1 at the end of the integrating phase
.include $ROOT/cir/switches.sp
.include $ROOT/cir/integrator1.sp
.include $ROOT/benches/phase2_env.sp
.include $ROOT/benches/noise_int1.sp

.option sparse
* Sparse rather than KLU, because KLU breaks .noise

* VOLTAGE ACROSS CS1
* The integrating phase leaves Cs1 times this voltage behind when the
* top-plate switch opens. That switch filters the summing node, whose own
* noise is read only for comparison.
bcs1 vcs1 0 v=(v(xint1.tp)-v(xint1.bp))-(v(xint1.tn)-v(xint1.bn))

.control
set num_threads=1
op
noise v(vcs1) vnref dec 10 1k 20g 1
print all > cs1_totals.txt
noise v(vcs1) vnref dec 10 1k 2g 1
print all > cs1_2ghz_totals.txt
noise v(s1p,s1n) vnref dec 10 1k 20g 1
print all > summing_totals.txt
quit 0
.endc
.end
