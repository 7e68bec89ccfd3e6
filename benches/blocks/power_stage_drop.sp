Lioq power_stage: source-drain drop of MP at 10 mA with V2 at 0.15 V
.param vdd=3.3
.include ../../cells/power_stage.spice

* V1, HOLD and ON sit at VIN, so MSP, both hold pull-ups and the V2 clamp are off and MP
* carries the load; the replicas return their current to VOUT, and LIFT at VIN keeps both
* lifts off
vsup vin 0 {vdd}
vgate v2 0 0.15
iload vout 0 10m
xdut vin vout vin v2 vin vin vout vout vin vin power_stage

.control
op
let drop = v(vin) - v(vout)
* a device too weak for the load lets the source pull VOUT below ground
if v(vout) gt 0
  let drop_v = drop
  print drop_v
else
  echo "power stage does not carry the load: VOUT at $&v(vout) V"
end
rusage all
.endc
.end
