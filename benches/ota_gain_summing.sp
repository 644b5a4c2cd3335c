OTA open-loop gain and output CM with the summing-node CM 50 mV either side of VCMI
.include $ROOT/benches/ota_bias.sp
.include $ROOT/benches/ota_open_loop.sp

.control
set num_threads=1
save outp outn inp inn
alter vsumcm dc = 0.95
.endc

.include $ROOT/benches/offset_null.sp
.include $ROOT/benches/gain_sweep.sp

.control
echo "gain_min_db_sum095 = $gain_min_db"
echo "gain_mid_db_sum095 = $gain_mid_db"
echo "linear_swing_v_sum095 = $linear_swing_v"
echo "swing_v_sum095 = $swing_v"
echo "cm_error_mv_sum095 = $cm_error_mv"
echo "cm_error_pos_mv_sum095 = $cm_error_pos_mv"
echo "cm_error_neg_mv_sum095 = $cm_error_neg_mv"
alter vsumcm dc = 1.05
.endc

.include $ROOT/benches/offset_null.sp
.include $ROOT/benches/gain_sweep.sp

.control
echo "gain_min_db_sum105 = $gain_min_db"
echo "gain_mid_db_sum105 = $gain_mid_db"
echo "linear_swing_v_sum105 = $linear_swing_v"
echo "swing_v_sum105 = $swing_v"
echo "cm_error_mv_sum105 = $cm_error_mv"
echo "cm_error_pos_mv_sum105 = $cm_error_pos_mv"
echo "cm_error_neg_mv_sum105 = $cm_error_neg_mv"
quit 0
.endc
.end
