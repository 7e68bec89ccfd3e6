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
* over about a second, so the run goes on to 2 s in steps of up to 100 ms.
option maxord=1

* VIN grounded: the current from VOUT into VIN, once two halves of the last second agree
tran 20n 2 0 100m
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
