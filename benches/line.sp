Lioq line: output at 10 mA with VIN at its low end against VIN at its high end
.param vref=0.5 vdd=1.6 vin_min=1.6 vin_max=3.3 cload=100p trim0=0 trim1=0 trim2=0 trim3=0
.include fixture.inc

* the fixture's regulator runs at the low end, a second copy at the high end
vsup vsup 0 pwl(0 0 10u {vin_min})
rin vsup vin 1
iload vout 0 pwl(0 0 100u 0 101u 10m)

vsup_hi vsup_hi 0 pwl(0 0 10u {vin_max})
rin_hi vsup_hi vin_hi 1
xdut_hi vin_hi 0 vout_hi vout_hi vref trim0 trim1 trim2 trim3 en_hi pg_hi lioq_ldo
cpg_hi pg_hi 0 1p
ren_hi vin_hi en_hi 10k
cl_hi vout_hi 0 {cload}
iload_hi vout_hi 0 pwl(0 0 100u 0 101u 10m)

.control
* Steps of up to 200 ns: the figure read the same to its six printed digits as
* 20 ns steps at slow, in a quarter of the CPU time.
tran 20n 200u 0 200n
meas tran v_low avg v(vout) from=180u to=200u
meas tran v_high avg v(vout_hi) from=180u to=200u
meas tran chk_nres avg v(xdut.xbias.nres) from=180u to=200u
meas tran nres_hi avg v(xdut_hi.xbias.nres) from=180u to=200u
meas tran pg_gate avg v(xdut.xos.npg) from=180u to=200u
meas tran pg_bias avg v(xdut.xos.nbd) from=180u to=200u
meas tran chk_dis avg v(xdut.xos.ndis) from=180u to=200u
let chk_target = 1.2
let chk_vout = v_low
if abs(v_high - 1.2) gt abs(v_low - 1.2)
  let chk_vout = v_high
end
if nres_hi lt chk_nres
  let chk_nres = nres_hi
end
let chk_pgoff = pg_gate - pg_bias
.include alive.inc
if alive
  let error_pct = 100*abs(v_low/v_high - 1)
  print error_pct
end
rusage all
.endc
.end
