OTA slew current, input pair fully steered, outputs held at VCM
.include $ROOT/cir/bias.sp
.include $ROOT/benches/ota_bias.sp

* OTA
xota inp inn outp outn outp outn vcm vbn vbcm vbnc vbp vbpc vdd 0 ota

* INPUT
* 0.4 V differential about VCMI, twice what fully steers the pair
vinp inpsrc 0 {1.0 + step/2}
vinn innsrc 0 {1.0 - step/2}
rinp inpsrc inp 1k
rinn innsrc inn 1k
.param step=0.4

* OUTPUTS HELD AT VCM
* The held outputs keep the cascodes saturated and the CMFB at its
* balance, so each source takes the current that would charge the load.
voutp outp 0 0.9
voutn outn 0 0.9

.control
set num_threads=1
op
let source_p = -i(voutp)
let source_n = -i(voutn)
let slew_ua = 1e6 * (abs(source_p) + abs(source_n)) / 2
let imbalance_ua = 1e6 * (source_p + source_n)
let shares = source_p * source_n
if shares ge 0
  echo "ERROR: both outputs source or sink, the pair is not steered"
  quit 1
end
echo "slew_ua = $&slew_ua"
echo "imbalance_ua = $&imbalance_ua"
quit 0
.endc
.end
