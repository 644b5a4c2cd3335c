OTA operating point: Vds - Vdsat of every stage over the input CM range

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
vcmisrc vcmisrc 0 1.0
rcmi vcmisrc vcmi 10
vvcmsrc vcmsrc 0 0.9
rvcm vcmsrc vcm 10

* TRIM AND TESTER
.include $ROOT/benches/trim_pins.sp
vtester testsrc 0 0.9
rtester testsrc itest 10

* BIAS AND BOTH OTAS
xbias trim0 trim1 trim2 trim3 vcmi itest vbn vbcm vbnc vbp vbpc vdd 0 bias
xota inp inn outp outn outp outn vcm vbn vbcm vbnc vbp vbpc vdd 0 ota
* second integrator's OTA, there as the other load on the bias lines
xota2 vcmi vcmi out2p out2n out2p out2n vcm vbn vbcm vbnc vbp vbpc vdd 0 ota

* INPUT
* vhalf is half the differential input, and binn mirrors it so that the input CM stays at VCMI
vhalf inpsrc vcmisrc dc 0
binn innsrc vcmisrc v=-v(inpsrc,vcmisrc)
rinp inpsrc inp 1k
rinn innsrc inn 1k

.control
set num_threads=1
foreach tag 095 100 105
  let vc = $tag/100
  alter vcmisrc dc = $&vc

  * OFFSET NULL
  * bisection on vhalf for zero differential output, which rises with vhalf
  set lo = -10m
  set hi = 10m
  repeat 32
    let mid = ($lo + $hi)/2
    alter vhalf dc = $&mid
    op
    if v(outp) gt v(outn)
      set hi = $&mid
    else
      set lo = $&mid
    end
    destroy all
  end
  let offset = ($lo + $hi)/2
  alter vhalf dc = $&offset
  op
  let vod = v(outp)-v(outn)
  if abs(vod) gt 0.1 | abs(offset) gt 9.9m
    echo "ERROR: no output zero crossing within +/-20 mV input"
    quit 1
  end

  * VDS - VDSAT IN MV
  let pair = 1e9
  let pair = min(pair, 1000*(abs(@m.xota.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm1.msky130_fd_pr__nfet_01v8[vdsat])))
  let pair = min(pair, 1000*(abs(@m.xota.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm2.msky130_fd_pr__nfet_01v8[vdsat])))
  let cascode = 1e9
  let cascode = min(cascode, 1000*(abs(@m.xota.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm3.msky130_fd_pr__nfet_01v8[vdsat])))
  let cascode = min(cascode, 1000*(abs(@m.xota.xm4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm4.msky130_fd_pr__nfet_01v8[vdsat])))
  let load = 1e9
  let load = min(load, 1000*(abs(@m.xota.xm5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm5.msky130_fd_pr__pfet_01v8[vdsat])))
  let load = min(load, 1000*(abs(@m.xota.xm6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm6.msky130_fd_pr__pfet_01v8[vdsat])))
  let pcascode = 1e9
  let pcascode = min(pcascode, 1000*(abs(@m.xota.xm7.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat])))
  let pcascode = min(pcascode, 1000*(abs(@m.xota.xm8.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xm8.msky130_fd_pr__pfet_01v8_lvt[vdsat])))
  let tail = 1e9
  let tail = min(tail, 1000*(abs(@m.xota.xm9.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm9.msky130_fd_pr__nfet_01v8[vdsat])))
  let tail = min(tail, 1000*(abs(@m.xota.xm10.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm10.msky130_fd_pr__nfet_01v8[vdsat])))
  let cmfb = 1e9
  let cmfb = min(cmfb, 1000*(abs(@m.xota.xm11.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota.xm11.msky130_fd_pr__nfet_01v8_lvt[vdsat])))
  let cmfb = min(cmfb, 1000*(abs(@m.xota.xm12.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota.xm12.msky130_fd_pr__nfet_01v8_lvt[vdsat])))
  let cmfb = min(cmfb, 1000*(abs(@m.xota.xm13.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota.xm13.msky130_fd_pr__nfet_01v8_lvt[vdsat])))
  let cmfb = min(cmfb, 1000*(abs(@m.xota.xm14.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota.xm14.msky130_fd_pr__nfet_01v8_lvt[vdsat])))
  let cmfb = min(cmfb, 1000*(abs(@m.xota.xm15.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm15.msky130_fd_pr__nfet_01v8[vdsat])))
  let cmfb = min(cmfb, 1000*(abs(@m.xota.xm16.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm16.msky130_fd_pr__nfet_01v8[vdsat])))
  let cmfb = min(cmfb, 1000*(abs(@m.xota.xm17.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm17.msky130_fd_pr__pfet_01v8[vdsat])))
  echo "margin_pair_vcmi$tag = $&pair"
  echo "margin_cascode_vcmi$tag = $&cascode"
  echo "margin_load_vcmi$tag = $&load"
  echo "margin_pcascode_vcmi$tag = $&pcascode"
  echo "margin_tail_vcmi$tag = $&tail"
  echo "margin_cmfb_vcmi$tag = $&cmfb"
  let tailvds = 1000*@m.xota.xm9.msky130_fd_pr__nfet_01v8[vds]
  echo "tail_vds_mv_vcmi$tag = $&tailvds"
  let worst = min(min(min(pair, cascode), min(load, pcascode)), min(tail, cmfb))
  set worst$tag = $&worst
end

let margin_min_mv = min(min($worst095, $worst100), $worst105)
echo "margin_min_mv = $&margin_min_mv"
quit 0
.endc
.end
