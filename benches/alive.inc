* The circuit regulates when VOUT is within 5 % of its target, the reference
* is above half its nominal 82.5 mV across the degeneration resistor, the
* pull-down gate sits within 10 mV of its bias, and the discharge gate rests
* below 0.1 V, far under its threshold. Expects chk_vout, chk_target,
* chk_nres, chk_pgoff and chk_dis; sets alive, and says why not.
let alive = (abs(chk_vout/chk_target - 1) lt 0.05) and (chk_nres gt 0.04125) and (abs(chk_pgoff) lt 0.01) and (chk_dis lt 0.1)
if alive
else
  echo "not regulating: vout $&chk_vout V, nres $&chk_nres V, pull-down gate offset $&chk_pgoff V, discharge gate $&chk_dis V"
end
