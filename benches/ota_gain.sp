OTA open-loop differential DC gain over +/-0.4 V output
.include $ROOT/benches/ota_bias.sp
.include $ROOT/benches/ota_open_loop.sp

.control
set num_threads=1
save outp outn inp inn
.endc

.include $ROOT/benches/offset_null.sp
.include $ROOT/benches/gain_sweep.sp

.control
echo "gain_min_db = $gain_min_db"
echo "gain_mid_db = $gain_mid_db"
echo "linear_swing_v = $linear_swing_v"
echo "swing_v = $swing_v"
echo "cm_error_mv = $cm_error_mv"
echo "cm_error_pos_mv = $cm_error_pos_mv"
echo "cm_error_neg_mv = $cm_error_neg_mv"
quit 0
.endc
.end
