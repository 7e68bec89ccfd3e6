Lioq bias_gen: unit current of the reference after a supply ramp
.param vdd=3.3 vref=0.5

* VIN ramps up in 10 us with ON high and OFF low, VOUT is held at 1.2 V. A copy
* of a unit source and its cascode on VBP and VBPC sinks into a 0 V source at
* 1.0 V, so its current is the unit current that every block is biased from.
vsup vin 0 pwl(0 0 10u {vdd})
vout_src vout 0 1.2
vref_src vref 0 {vref}
von on vin 0
voff off 0 0
xdut vin 0 vbp vbpc vbn vbnc vbps vref hold vout on off bias_gen
xsource pcopy vbp vin vin sg13_hv_pmos w=1u l=4u ng=1
xcascode dcopy vbpc pcopy vin sg13_hv_pmos w=2u l=1u ng=1
vcopy dcopy 0 1.0

.control
tran 20n 150u 0 100n
meas tran iunit avg i(vcopy) from=130u to=150u
meas tran hold_end find v(hold) at=150u
meas tran vin_end find v(vin) at=150u

* The reference must be alive: the hold has let go, which takes a live detector
* and the replica chain's current, and the copy carries more than 20 nA.
let released = hold_end gt 0.8*vin_end
let live = iunit gt 20n
if released and live
  let iunit_na = iunit*1e9
  print iunit_na
else
  echo "reference not alive: hold $&hold_end V, unit current $&iunit A"
end
rusage all
.endc
.end
