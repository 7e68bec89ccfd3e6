Lioq shutdown: input current and output with EN low
.param vref=0.5 vdd=3.3
.include ../cells/lioq_ldo.spice

* Three copies, each with its own supply so that its input current can be read, and
* VIN ramped from 0 V in 10 us:
* free:  EN low from the start, VOUT free with 100 pF
* held:  EN low from the start, VOUT held at 1.2 V through 1 kohm from outside
* on:    EN tied to VIN, no load, 100 pF, which shows that the same netlist regulates
* EN falling at 10 mA, for the off line and PG, is read in the wake bench's case at
* 10 mA and 100 pF. As a fourth copy here it enlarged the matrix for the whole 10 ms,
* where its events end within 300 us: the bench took 30,132, 33,091 and 41,200 Newton
* iterations at tt, slow and fast with it, and 18,887, 20,730 and 21,047 without.
.subckt shutdown_copy vsup en_src vref_src vout
rin vsup vin 1
rref vref_src vref 20k
cref vref 0 1p
rtrim0 trim0 0 10k
rtrim1 trim1 0 10k
rtrim2 trim2 0 10k
rtrim3 trim3 0 10k
ren en_src en 10k
xdut vin 0 vout vout vref trim0 trim1 trim2 trim3 en pg lioq_ldo
cpg pg 0 1p
.ends shutdown_copy

vref_src vref_src 0 {vref}
vsup_free vsup_free 0 pwl(0 0 10u {vdd})
vsup_held vsup_held 0 pwl(0 0 10u {vdd})
vsup_on vsup_on 0 pwl(0 0 10u {vdd})
ven_low en_low 0 0
xfree vsup_free en_low vref_src vout_free shutdown_copy
xheld vsup_held en_low vref_src vout_held shutdown_copy
xon vsup_on vsup_on vref_src vout_on shutdown_copy
vhold hold_src 0 1.2
rhold hold_src vout_held 1k
cl_free vout_free 0 100p
cl_on vout_on 0 100p

* The deck's own transient, started by 'run', takes up an option given while it is
* paused; a 'tran' command keeps the options it started with. The off state lasts 10 ms,
* so that a node held only by leakage shows as a drift of the input current. Once all
* three copies are static the steps reach the 50 us bound, and a bound of 10 us took
* 12 % more CPU time for figures that agreed to four digits.
.tran 20n 10m 0 50u

.control
* Backward Euler (order 1). With the second-order steps the inner nodes of the bias
* generator's 3 mm stack ran to several volts below VSS once the steps grew in the
* static off state, and the run stopped with 'Timestep too small'.
*
* The output with EN low peaks during the VIN ramp (2.5 us into it at tt, 5.5 us at
* slow), which runs at ngspice's default truncation-error factor of 7. After the ramp
* the factor is 20: at 7 the first-order steps through the start of the copy that
* regulates were about 10 ns long, and nearly every second one was rejected.
option maxord=1
save v(vout_free) v(vout_on) i(vsup_free) i(vsup_held) v(xon.xdut.xbias.nres)
+ v(xon.xdut.xos.npg) v(xon.xdut.xos.nbd) v(xon.xdut.xos.ndis)
+ v(xfree.pg) v(xheld.pg) v(xheld.vin)
stop when time > 10u
run
delete all
option trtol=20
resume

* the copy with EN high regulates at the end
meas tran chk_vout avg v(vout_on) from=9.9m to=10m
meas tran chk_nres avg v(xon.xdut.xbias.nres) from=9.9m to=10m
meas tran pg_gate avg v(xon.xdut.xos.npg) from=9.9m to=10m
meas tran pg_bias avg v(xon.xdut.xos.nbd) from=9.9m to=10m
meas tran chk_dis avg v(xon.xdut.xos.ndis) from=9.9m to=10m
let chk_target = 1.2
let chk_pgoff = pg_gate - pg_bias
.include alive.inc

* input currents over the last two milliseconds, in two halves that must agree
meas tran free_early avg i(vsup_free) from=8m to=9m
meas tran free_late avg i(vsup_free) from=9m to=10m
meas tran held_early avg i(vsup_held) from=8m to=9m
meas tran held_late avg i(vsup_held) from=9m to=10m
let settled = (abs(free_late - free_early) lt 0.02*abs(free_late) + 0.2n) and (abs(held_late - held_early) lt 0.02*abs(held_late) + 0.2n)

* output through the ramp with EN low and after it
meas tran vout_ramp max v(vout_free) from=0 to=10m

* PG with EN low, with VOUT free through the ramp, and with VOUT held at 1.2 V from
* outside from the time VIN has come up to VOUT. Below that VOUT stands above VIN, which
* no source may do, and the cell's gates have no supply to hold PG with.
meas tran pg_free_max max v(xfree.pg) from=0 to=10m
meas tran t_held_vin when v(xheld.vin)=1.2 rise=1 from=0 to=10m
meas tran pg_held_max max v(xheld.pg) from=$&t_held_vin to=10m
if alive
  if settled
    let free_na = -1e9*free_late
    let held_na = -1e9*held_late
    let off_current_na = free_na
    if held_na gt free_na
      let off_current_na = held_na
    end
    print free_na held_na off_current_na
  else
    echo "input current with EN low not settled: $&free_early, $&free_late, $&held_early, $&held_late A"
  end
  let ramp_peak_v = vout_ramp
  print ramp_peak_v
  let pg_off_max_v = max(pg_free_max, pg_held_max)
  print pg_off_max_v
end
rusage all
.endc
.end
