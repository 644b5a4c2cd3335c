OTA operating point: Vds - Vdsat of every device over the VCMI and summing-node CM ranges
.include $ROOT/benches/ota_bias.sp
.include $ROOT/benches/ota_open_loop.sp

* CASES
* VCMI 0.95, 1.00 and 1.05 V with the inputs on VCMI, then the summing-node
* CM 50 mV either side of VCMI at 1.00 V. Each case nulls the offset first.

.control
set num_threads=1
set least = 1e9
set case = vcmi095
set vcmi = 0.95
set sum = 0.95
alter vcmisrc dc = $vcmi
alter vsumcm dc = $sum
.endc
.include $ROOT/benches/offset_null.sp
.include $ROOT/benches/ota_margins.sp

.control
set case = vcmi100
set vcmi = 1.0
set sum = 1.0
alter vcmisrc dc = $vcmi
alter vsumcm dc = $sum
.endc
.include $ROOT/benches/offset_null.sp
.include $ROOT/benches/ota_margins.sp

.control
set case = vcmi105
set vcmi = 1.05
set sum = 1.05
alter vcmisrc dc = $vcmi
alter vsumcm dc = $sum
.endc
.include $ROOT/benches/offset_null.sp
.include $ROOT/benches/ota_margins.sp

.control
set case = sum095
set vcmi = 1.0
set sum = 0.95
alter vcmisrc dc = $vcmi
alter vsumcm dc = $sum
.endc
.include $ROOT/benches/offset_null.sp
.include $ROOT/benches/ota_margins.sp

.control
set case = sum105
set vcmi = 1.0
set sum = 1.05
alter vcmisrc dc = $vcmi
alter vsumcm dc = $sum
.endc
.include $ROOT/benches/offset_null.sp
.include $ROOT/benches/ota_margins.sp

* LEAST MARGIN
* With its device (xm number) and case (VCMI and summing-node CM, V)
.control
echo "margin_min_mv = $least"
echo "least_device = $least_device"
echo "least_vcmi_v = $least_vcmi"
echo "least_sum_v = $least_sum"
quit 0
.endc
.end
