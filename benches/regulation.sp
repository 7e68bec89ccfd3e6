Lioq regulation: output error at trim code 0 with loads of 0, 1 and 10 mA
.param vref=0.5 vdd=3.3 cload=100p trim0=0 trim1=0 trim2=0 trim3=0
.include fixture.inc

vsup vsup 0 pwl(0 0 10u {vdd})
rin vsup vin 1
iload vout 0 pwl(0 0 150u 0 151u 1m 200u 1m 201u 10m 250u 10m)

.control
* Steps of up to 100 ns. With 200 ns the drawn enable cell's switching on the supply ramp
* stopped KLU with 'Timestep too small' at slow (doc/notes/timestep.md).
tran 20n 250u 0 100n

meas tran v_0ma avg v(vout) from=130u to=150u
meas tran v_1ma avg v(vout) from=180u to=200u
meas tran v_10ma avg v(vout) from=230u to=250u
meas tran chk_nres avg v(xdut.xbias.nres) from=130u to=150u
meas tran pg_gate avg v(xdut.xos.npg) from=130u to=150u
meas tran pg_bias avg v(xdut.xos.nbd) from=130u to=150u
meas tran chk_dis avg v(xdut.xos.ndis) from=130u to=150u

* every load must regulate, so the check takes the worst of the three
let chk_target = 1.2
let chk_vout = v_0ma
if abs(v_1ma - 1.2) gt abs(chk_vout - 1.2)
  let chk_vout = v_1ma
end
if abs(v_10ma - 1.2) gt abs(chk_vout - 1.2)
  let chk_vout = v_10ma
end
let chk_pgoff = pg_gate - pg_bias
.include alive.inc
if alive
  let error_pct = 100*abs(chk_vout/1.2 - 1)
  print error_pct
end
rusage all
.endc
.end
