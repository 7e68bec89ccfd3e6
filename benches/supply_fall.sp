Lioq supply fall: VIN from its high end to its low end in 10 us, at no load and at 10 mA
.param vref=0.5 vdd=3.3 vin_min=1.6 vin_max=3.3 cload=100p trim0=0 trim1=0 trim2=0 trim3=0
.include fixture.inc

* the fixture's regulator at no load, a second copy at 10 mA, both on the same supply
vsup vsup 0 pwl(0 0 10u {vin_max} 200u {vin_max} 210u {vin_min})
rin vsup vin 1

rin_ld vsup vin_ld 1
xdut_ld vin_ld 0 vout_ld vout_ld vref trim0 trim1 trim2 trim3 en_ld pg_ld lioq_ldo
cpg_ld pg_ld 0 1p
ren_ld vin_ld en_ld 10k
cl_ld vout_ld 0 {cload}
* The load fades out below 0.3 V like the loop bench's, so an output that has dropped out
* is not driven below VSS. At 1.2 V it is an exact 10 mA sink.
bload_ld vout_ld 0 i = tanh(max(v(vout_ld), 0)/0.1)*10m*min(max((time - 100u)/1u, 0), 1)

.control
* Steps of up to 100 ns: the peak and recovery at slow read within 0.4 mV and
* 0.02 us of 20 ns and 50 ns steps, in under half the CPU time. At fast the peak
* reads 2.1 mV higher. The no-load dip,
* which is printed but bounded by no row, moves by 4.7 mV; the fast_fall bench
* bounds the dip of a fast fall.
tran 20n 400u 0 100n

* both copies must regulate after the fall
meas tran v_final avg v(vout) from=380u to=400u
meas tran v_final_ld avg v(vout_ld) from=380u to=400u
meas tran nres_final avg v(xdut.xbias.nres) from=380u to=400u
meas tran nres_final_ld avg v(xdut_ld.xbias.nres) from=380u to=400u
meas tran pg_gate avg v(xdut.xos.npg) from=380u to=400u
meas tran pg_bias avg v(xdut.xos.nbd) from=380u to=400u
meas tran pg_gate_ld avg v(xdut_ld.xos.npg) from=380u to=400u
meas tran pg_bias_ld avg v(xdut_ld.xos.nbd) from=380u to=400u
meas tran chk_dis avg v(xdut.xos.ndis) from=380u to=400u
meas tran dis_ld avg v(xdut_ld.xos.ndis) from=380u to=400u
let chk_target = 1.2
let chk_vout = v_final
if abs(v_final_ld - 1.2) gt abs(v_final - 1.2)
  let chk_vout = v_final_ld
end
let chk_nres = nres_final
if nres_final_ld lt chk_nres
  let chk_nres = nres_final_ld
end
let chk_pgoff = pg_gate - pg_bias
if abs(pg_gate_ld - pg_bias_ld) gt abs(chk_pgoff)
  let chk_pgoff = pg_gate_ld - pg_bias_ld
end
if dis_ld gt chk_dis
  let chk_dis = dis_ld
end
.include alive.inc

* peaks over the whole run, and the last exit from the 2 % band after the fall
meas tran vout_peak max v(vout) from=0 to=400u
meas tran vout_peak_ld max v(vout_ld) from=0 to=400u
meas tran vout_low min v(vout) from=200u to=400u
meas tran vout_low_ld min v(vout_ld) from=200u to=400u
let band = abs(v(vout) - v_final) - 0.02*v_final
let band_ld = abs(v(vout_ld) - v_final_ld) - 0.02*v_final_ld
* An output that never leaves the band has no exit, and its recovery time is zero.
let exit_fall = 0
let exit_fall_ld = 0
meas tran exit_fall when band=0 fall=last from=200u to=400u
meas tran exit_fall_ld when band_ld=0 fall=last from=200u to=400u
if alive
  let peak_v = vout_peak
  if vout_peak_ld gt peak_v
    let peak_v = vout_peak_ld
  end
  let recovery_us = 0
  if exit_fall gt 0
    let recovery_us = (exit_fall - 200u)*1e6
  end
  if exit_fall_ld gt 0
    if (exit_fall_ld - 200u)*1e6 gt recovery_us
      let recovery_us = (exit_fall_ld - 200u)*1e6
    end
  end
  let dip_mv = 1000*(v_final - vout_low)
  let dip_ld_mv = 1000*(v_final_ld - vout_low_ld)
  print peak_v recovery_us dip_mv dip_ld_mv
end
rusage all
.endc
.end
