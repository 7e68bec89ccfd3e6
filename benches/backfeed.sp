Lioq backfeed: reverse current with VOUT held at 1.2 V from outside, EN low, VIN at 0 V and floating
.param vref=0.5 vhold=1.2
.include ../cells/lioq_ldo.spice

* VOUT is held through 1 ohm by an outside source and EN is low. VIN has 1 nF and
* 1 Mohm to VSS, and is either held at 0 V through 1 ohm (grounded) or left to what the
* regulator gives it (floating, with rin raised to 1 Tohm).
vsup vsup 0 0
rin vsup vin 1
cvin vin 0 1n
rvin vin 0 1Meg
vref_src vref_src 0 {vref}
rref vref_src vref 20k
cref vref 0 1p
rtrim0 trim0 0 10k
rtrim1 trim1 0 10k
rtrim2 trim2 0 10k
rtrim3 trim3 0 10k
ren en 0 10k
xdut vin 0 vout vout vref trim0 trim1 trim2 trim3 en pg lioq_ldo
cpg pg 0 1p

* The outside source ramps up from 0 V, because a source with a DC value would start
* at that value in the operating point.
vhold hold 0 pwl(0 0 10u {vhold})
rhold hold vout 1

.control
* Backward Euler, as in the other benches of the off state. With VIN grounded, V1 and
* V2 are kicked up through the Miller capacitors as VOUT rises and then bleed off to VIN
* over about a second, so the run goes on to 2 s.
* ngspice's truncation-error factor is 20 in place of 7 in both runs: at tt the figures
* read the same to every printed digit but the reverse current (36.80488 mA against
* 36.80409 mA), and the floating run took 7,034 Newton iterations against 10,503.
option maxord=1 trtol=20

* VIN grounded: the current from VOUT into VIN, once two halves of the last second agree
* Steps of up to 1 ms here, where the floating run keeps 100 ms. Through the slow bleed
* the grounded run took steps of about 2 ms at some 27 Newton iterations each. At tt it
* took 15,722 iterations with this bound and the factor of 20 against 34,454, while at
* fast the two runs together took 8,966 against 8,914 with the same figures to every
* printed digit. With 1 ms the floating run took 32,965 iterations against 10,503 at tt.
tran 20n 2 0 1m
meas tran reverse_early avg i(vsup) from=1 to=1.5
meas tran reverse_late avg i(vsup) from=1.5 to=2
meas tran vout_grounded avg v(vout) from=1.5 to=2
if abs(vout_grounded - 1.2) lt 0.1
  if abs(reverse_late - reverse_early) lt 0.01*abs(reverse_late)
    let reverse_ma = 1e3*reverse_late
    print reverse_ma
  else
    echo "reverse current not settled: $&reverse_early, $&reverse_late A"
  end
else
  echo "VOUT not held at 1.2 V with VIN grounded: $&vout_grounded V"
end

* VIN floating: its own level and the current that the outside source supplies
alter rin 1e12
tran 20n 2 0 100m
meas tran vin_early avg v(vin) from=1 to=1.5
meas tran vin_late avg v(vin) from=1.5 to=2
meas tran source_early avg i(vhold) from=1 to=1.5
meas tran source_late avg i(vhold) from=1.5 to=2
meas tran vout_floating avg v(vout) from=1.5 to=2
if abs(vout_floating - 1.2) lt 0.1
  if (abs(vin_late - vin_early) lt 1m) and (abs(source_late - source_early) lt 0.01*abs(source_late))
    let floating_vin_v = vin_late
    let floating_source_ua = -1e6*source_late
    print floating_vin_v floating_source_ua
  else
    echo "floating VIN not settled: $&vin_early, $&vin_late V, $&source_early, $&source_late A"
  end
else
  echo "VOUT not held at 1.2 V with VIN floating: $&vout_floating V"
end
rusage all
.endc
.end
