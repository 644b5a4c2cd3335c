OTA input offset, differential input that nulls the differential output
.include $ROOT/benches/ota_bias.sp
.include $ROOT/benches/ota_open_loop.sp

.control
set num_threads=1
save outp outn inp inn vtester#branch
.endc

.include $ROOT/benches/offset_null.sp

.control
* CHECKS
let itest = i(vtester)
if itest lt 1u
  echo "ERROR: the bias reference did not start"
  quit 1
end

* FIGURES
let offset_mv = 1e3 * (v(inp) - v(inn))
let itest_ua = 1e6 * itest
echo "offset_mv = $&offset_mv"
echo "itest_ua = $&itest_ua"
quit 0
.endc
.end
