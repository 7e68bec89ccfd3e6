Lioq shutdown: input current and output with EN low
.param vref=0.5 vdd=3.3
.include ../cells/lioq_ldo.spice

* Three copies, each with its own supply so that its input current can be read:
* free:  EN low from the start, VIN ramp from 0 V in 10 us, VOUT free with 100 pF
* held:  the same, with VOUT held at 1.2 V through 1 kohm from outside
* woken: EN follows VIN up, the regulator starts, then EN falls at 200 us, 100 pF
.subckt shutdown_copy vsup en_src vref_src vout
rin vsup vin 1
rref vref_src vref 20k
cref vref 0 1p
rtrim0 trim0 0 10k
rtrim1 trim1 0 10k
rtrim2 trim2 0 10k
rtrim3 trim3 0 10k
ren en_src en 10k
xdut vin 0 vout vout vref trim0 trim1 trim2 trim3 en lioq_ldo
.ends shutdown_copy

vref_src vref_src 0 {vref}
vsup_free vsup_free 0 pwl(0 0 10u {vdd})
vsup_held vsup_held 0 pwl(0 0 10u {vdd})
vsup_woken vsup_woken 0 pwl(0 0 10u {vdd})
ven_low en_low 0 0
ven_woken en_woken 0 pwl(0 0 10u {vdd} 200u {vdd} 201u 0)
xfree vsup_free en_low vref_src vout_free shutdown_copy
xheld vsup_held en_low vref_src vout_held shutdown_copy
xwoken vsup_woken en_woken vref_src vout_woken shutdown_copy
vhold hold_src 0 1.2
rhold hold_src vout_held 1k
cl_free vout_free 0 100p
cl_woken vout_woken 0 100p

.control
* Backward Euler (order 1). With the second-order steps the inner nodes of the bias
* generator's 3 mm stack ran to several volts below VSS once the steps grew in the
* static off state, and the run stopped with 'Timestep too small'.
option maxord=1
tran 20n 4m 0 10u

* the woken copy regulates before EN falls; at slow the pull-down gate needs over 100 us
meas tran chk_vout avg v(vout_woken) from=190u to=200u
meas tran chk_nres avg v(xwoken.xdut.xbias.nres) from=190u to=200u
meas tran pg_gate avg v(xwoken.xdut.xos.npg) from=190u to=200u
meas tran pg_bias avg v(xwoken.xdut.xos.nbd) from=190u to=200u
meas tran chk_dis avg v(xwoken.xdut.xos.ndis) from=190u to=200u
let chk_target = 1.2
let chk_pgoff = pg_gate - pg_bias
.include alive.inc

* input currents over the last two milliseconds, in two halves that must agree
meas tran free_early avg i(vsup_free) from=2m to=3m
meas tran free_late avg i(vsup_free) from=3m to=4m
meas tran held_early avg i(vsup_held) from=2m to=3m
meas tran held_late avg i(vsup_held) from=3m to=4m
meas tran woken_late avg i(vsup_woken) from=3m to=4m
let settled = (abs(free_late - free_early) lt 0.02*abs(free_late) + 0.2n) and (abs(held_late - held_early) lt 0.02*abs(held_late) + 0.2n)

* output after EN falls and through the ramp with EN low
meas tran vout_off find v(vout_woken) at=400u
meas tran vout_ramp max v(vout_free) from=0 to=4m
if alive
  if settled
    let free_na = -1e9*free_late
    let held_na = -1e9*held_late
    let woken_na = -1e9*woken_late
    let off_current_na = free_na
    if held_na gt free_na
      let off_current_na = held_na
    end
    print free_na held_na woken_na off_current_na
  else
    echo "input current with EN low not settled: $&free_early, $&free_late, $&held_early, $&held_late A"
  end
  let vout_off_v = vout_off
  if vout_ramp gt vout_off
    let vout_off_v = vout_ramp
  end
  print vout_off vout_ramp vout_off_v
end
.endc
.end
