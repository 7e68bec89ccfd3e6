Lioq overload: the knee, a 1 ohm short held and removed, and a step from the limit to no load, 100 pF and 0 pF
.param vref=0.5 vdd=3.3 cload=100p trim0=0 trim1=0 trim2=0 trim3=0
.include fixture.inc

vsup vsup 0 pwl(0 0 10u {vdd})
rin vsup vin 1

* The load is a 10 mA sink from 20 us, which fades out below 0.4 V, and a
* conductance, both behind vmeas. The 100 pF case runs first: the conductance rises
* from 150 us to 400 us until the output is well past the knee and falls back by
* 450 us; a short comes at 500 us and goes at 600 us with the 10 mA left on, and
* another comes at 650 us and goes at 750 us together with the 10 mA, so that the load
* steps from the limit to none. The 0 pF case takes the two shorts alone, at 150 us and
* 300 us. Each short rises and falls in decades over 1 us, because a linear 1 S/us edge
* stopped the solver at its first point with 'Timestep too small'.
vmeas vout nload 0
* The 10 mA comes on at 20 us in a tanh edge of about 1 us, because the corners of a PWL
* edge there stopped the 0 pF case with 'Timestep too small', and falls linearly over the
* same microsecond as the last short (from the time held by vtoff).
vtoff toff 0 750u
blevel level 0 v = 5m*(1 + tanh((time - 20.5u)/0.45u))*max(0, min(1, (v(toff) + 1u - time)/1u))
vg g 0 pwl(0 0 150u 0 400u 41.7m 450u 0
+ 500u 0 500.1u 1m 500.4u 10m 500.7u 0.1 501u 1 600u 1 600.3u 0.1 600.6u 10m 600.9u 1m 601u 0
+ 650u 0 650.1u 1m 650.4u 10m 650.7u 0.1 651u 1 750u 1 750.3u 0.1 750.6u 10m 750.9u 1m 751u 0)
bload nload 0 i = 0.5*(1 + tanh((v(nload) - 0.25)/0.04))*v(level) + v(nload)*v(g)

* Steps of up to 200 ns: with 500 ns the slow corner stopped with 'Timestep too small'
* at VREF at 445 us, where VOUT comes back from the knee and PG rises.
.tran 20n 810u 0 0.2u

.control
* 100 pF
run

set wr_singlescale
set wr_vecnames
wrdata overload_100p.txt v(vout) i(vmeas) i(vsup) v(pg)

meas tran chk_vout avg v(vout) from=140u to=150u
meas tran chk_nres avg v(xdut.xbias.nres) from=140u to=150u
meas tran pg_gate avg v(xdut.xos.npg) from=140u to=150u
meas tran pg_bias avg v(xdut.xos.nbd) from=140u to=150u
meas tran chk_dis avg v(xdut.xos.ndis) from=140u to=150u
let chk_target = 1.2
let chk_pgoff = pg_gate - pg_bias
.include alive.inc

* knee: the output current where VOUT has fallen 1 % on the rising conductance
let v_knee = 0.99*chk_vout
meas tran t_knee when v(vout)=v_knee fall=1 from=150u to=400u
meas tran i_knee find i(vmeas) at=t_knee

* the two shorts
let short1 = 500u
let short2 = 650u
.include short_figures.inc

if alive
  let knee_ma = 1000*i_knee
  let held_ma = 1000*held
  let short_spread_pct = spread_pct
  let recovery_peak_v = peak_v
  let recovery_settle_us = settle_us
  print knee_ma held_ma short_spread_pct recovery_peak_v recovery_settle_us
  let pg_short_100p_v = pg_short_v
  let pg_back_100p_us = pg_back_us
  print pg_short_100p_v pg_back_100p_us
end

* 0 pF: the shorts at 150 us, to the 10 mA, and at 300 us, to no load
* Sources that only a second case used stopped the first one with 'Timestep too small'
* at their own edges, so the 0 pF schedule is written into the same sources here.
alter cl 0
alter vtoff dc=400u
alter @vg[pwl] = [ 0 0 150u 0 150.1u 1m 150.4u 10m 150.7u 0.1 151u 1 250u 1 250.3u 0.1 250.6u 10m 250.9u 1m 251u 0 300u 0 300.1u 1m 300.4u 10m 300.7u 0.1 301u 1 400u 1 400.3u 0.1 400.6u 10m 400.9u 1m 401u 0 ]
tran 20n 460u 0 0.2u

wrdata overload_0p.txt v(vout) i(vmeas) i(vsup) v(pg)

meas tran chk_vout avg v(vout) from=140u to=150u
meas tran chk_nres avg v(xdut.xbias.nres) from=140u to=150u
meas tran pg_gate avg v(xdut.xos.npg) from=140u to=150u
meas tran pg_bias avg v(xdut.xos.nbd) from=140u to=150u
meas tran chk_dis avg v(xdut.xos.ndis) from=140u to=150u
let chk_target = 1.2
let chk_pgoff = pg_gate - pg_bias
.include alive.inc

let short1 = 150u
let short2 = 300u
.include short_figures.inc

if alive
  let held_0p_ma = 1000*held
  let short_spread_0p_pct = spread_pct
  let recovery_peak_0p_v = peak_v
  let recovery_settle_0p_us = settle_us
  print held_0p_ma short_spread_0p_pct recovery_peak_0p_v recovery_settle_0p_us
  let pg_short_0p_v = pg_short_v
  let pg_back_0p_us = pg_back_us
  print pg_short_0p_v pg_back_0p_us
end
rusage all
.endc
.end
