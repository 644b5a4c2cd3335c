* Vds - Vdsat of every device of the OTA under test, printed under the name of the case, and the least so far

.control
* VDS - VDSAT, MV
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22
  set model = nfet_01v8
  if ($n ge 11) & ($n le 14)
    set model = nfet_01v8_lvt
  end
  if ($n eq 5) | ($n eq 6) | ($n eq 17) | ($n eq 19)
    set model = pfet_01v8
  end
  if ($n eq 7) | ($n eq 8) | ($n eq 22)
    set model = pfet_01v8_lvt
  end
  let vds = abs(@m.xota.xm{$n}.msky130_fd_pr__{$model}[vds])
  let vdsat = abs(@m.xota.xm{$n}.msky130_fd_pr__{$model}[vdsat])
  let margin = 1000 * (vds - vdsat)
  echo "margin_{$case}_xm{$n} = $&margin"
  if margin lt $least
    set least = $&margin
    set least_device = $n
    set least_vcmi = $vcmi
    set least_sum = $sum
  end
end
let tail_vds = 1000 * @m.xota.xm9.msky130_fd_pr__nfet_01v8[vds]
echo "tail_vds_mv_{$case} = $&tail_vds"
.endc
