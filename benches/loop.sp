Lioq loop: loop gain with probes at the sense pin and at V1, and a small load step
.param vref=0.5 vdd=3.3 iload=0 cload=100p
.param istep={0.2u+0.05*iload} step_at=20n step_edge=0.5n

* The leaf cells are placed here, not through the top, so that the probes can
* sit between the error amplifier and the stages it drives. Each probe is a
* break in the loop (V1 between v1a and v1b, the sense pin between vout and vsns)
* with a port on either side of it, and one S-parameter analysis measures all
* four ports at one operating point (see the control section).
vsup vsup 0 {vdd}
rin vsup vin 1
vref_src vref_src 0 {vref}
rref vref_src vref 20k
cref vref 0 1p
ren vin en 10k
xen   vin 0 en vout on off enable
xbias vin 0 vbp vbpc vbn vbnc vbps vref hold vout on off bias_gen
xea   vin 0 vref vfb v1a vout vbp vbpc vbn vbnc error_amp
xss   vin 0 v1b v2 vbps vout second_stage
xpw   vin vout v1b v2 hold on isp imp lift kick power_stage
xos   vin vout 0 vbp v1b off on overshoot
xfb   vsns 0 vfb vin vout 0 0 0 0 pgs feedback_divider
xcl   vin 0 vout isp imp lift kick on current_limit
xpg   vin 0 vout pgs vref vbn hold off pg power_good
* PG drives a CMOS gate and its net, never a resistor
cpg   pg 0 1p
xwire vin 0 vout vfb hold v1a v2 vbp vbpc vbps vbn vbnc vref en on off vsns 0 0 0 0 isp imp lift kick pgs pg top_wiring
.include ../cells/top_wiring.spice
* Each break is 1 mohm at DC and in the transients, and 1e15 ohm in the small-signal
* analysis, so the loop is closed for the operating point and open for the ports.
* Each port reaches its node through 1e15 ohm at DC (1 fA at 1 V) and 1 uohm in
* the small-signal analysis, and its reference impedance of 1 Mohm is of the order
* of the nodes' own.
rbr1 v1b v1a r=1m ac=1e15
rbr2 vsns vout r=1m ac=1e15
vport1 port1 0 dc 0 ac 1 portnum 1 z0=1e6
vport2 port2 0 dc 0 ac 1 portnum 2 z0=1e6
vport3 port3 0 dc 0 ac 1 portnum 3 z0=1e6
vport4 port4 0 dc 0 ac 1 portnum 4 z0=1e6
rport1 port1 v1a r=1e15 ac=1e-6
rport2 port2 v1b r=1e15 ac=1e-6
rport3 port3 vout r=1e15 ac=1e-6
rport4 port4 vsns r=1e15 ac=1e-6
cl vout 0 {cload}
* The load is a current sink that fades out below 0.3 V, so the transient
* operating point from rest does not drive VOUT below VSS. At 1.2 V it is an
* exact current sink with no conductance. Its small step of 5 % (0.2 uA at no
* load, under the idle MSP current) has a 0.5 ns edge, well under the period
* of the fastest loop mode.
bload vout 0 i = tanh(max(v(vout), 0)/0.1)*(iload + istep*(uramp(time - step_at) - uramp(time - step_at - step_edge))/step_edge)

* The enable cell starts on. From rest it would first hold the regulator off, and
* in that off state the second-order steps of the transient operating point stopped
* with 'Timestep too small' at some points at 1.6 V, as they do in the wake bench.
* The transient from rest takes these values as its start (UIC).
.ic v(en)={vdd} v(on)={vdd} v(off)=0 v(xen.sense)=0 v(xen.n1)={vdd} v(xen.ncs)={vdd} v(xen.nhy)={vdd}
* The inner nodes of the drawn pull-up chains and of the EN pull-down start at VIN as
* well. Left at 0 V they made the transient stop with 'Timestep too small' at some
* points (tt, 100 uA, 0 pF, 3.3 V among them), where with them it ran and read the
* same margin as the schematic cell (86.68 deg).
.ic v(xen.non1)={vdd} v(xen.non2)={vdd} v(xen.non3)={vdd} v(xen.non4)={vdd}
+ v(xen.non5)={vdd} v(xen.non6)={vdd} v(xen.non7)={vdd} v(xen.non8)={vdd}
+ v(xen.non9)={vdd} v(xen.non10)={vdd} v(xen.non11)={vdd} v(xen.non12)={vdd}
+ v(xen.non13)={vdd} v(xen.non14)={vdd} v(xen.non15)={vdd}
+ v(xen.non17)={vdd} v(xen.non18)={vdd} v(xen.non19)={vdd} v(xen.non20)={vdd}
+ v(xen.non21)={vdd} v(xen.non22)={vdd} v(xen.non23)={vdd} v(xen.non24)={vdd}
+ v(xen.npd1)={vdd} v(xen.npd2)={vdd} v(xen.npd3)={vdd}
* power_good's off_n is held at VIN by 10 nA while the bias lives, and from 0 V it
* stopped the transient from rest at slow, 1 mA, 100 pF and 1.6 V. It starts at VIN, as
* do the nodes that its gates hold at VIN while the bias is held and the nodes of its PMOS
* diodes, without which the first time point stopped at some points (tt, 100 uA, no
* capacitor, 3.3 V among them).
.ic v(xpg.off_n)={vdd} v(xpg.out2)={vdd} v(xpg.nrs)={vdd} v(xpg.hold_n)={vdd} v(xpg.cmd_n)={vdd}
+ v(xpg.bp)={vdd} v(xpg.c)={vdd} v(xpg.nib)={vdd}

.control
* The operating point comes from a 150 us transient from rest, because the
* self-biased loop has a dead state that plain Newton steps can land on. At
* slow the pull-down gate needs more than 100 us to come within 10 mV of its
* bias. Its steps are 150 ns (below). Before the inner nodes of the drawn enable chains
* started at VIN (the second .ic above), 200 and 100 ns steps stopped with
* 'Timestep too small' at tt, no load, 0 pF and 1.6 V, and 200 ns steps ran into
* NaN at 3.3 V, so the bench took 50 ns. With those nodes set 200 ns ran every point
* of every corner with every margin within 0.011 deg of 50 ns steps, in half the
* Newton iterations, where 500 ns stopped at fast, no load, 0 pF, 3.3 V (signoff
* sim of this bench at each corner against the clean-clone run of commit 60491ec,
* every leaf extracted). With power_good in, 200 ns ran into NaN at the end of PG's
* rise, 25 to 26 us into the transient, at one point of the clean-clone run of
* commit f973673 (tt, 100 uA, 100 pF, 1.6 V); 100 ns ran it, for a tenth more time.
* ngspice sets the circuit up afresh for every analysis, so each analysis
* repeats this transient from rest. One S-parameter analysis therefore stands
* for the four AC analyses (voltage and current injection at each probe) that
* would each solve it again: it solves the operating point once, keeps it (plot
* op1) for the regulation check, and gives the admittance matrix Y of the
* circuit at the four ports, from which both injections at both probes follow.
* Both transients from rest, and the small step, solve at abstol 1e-12 in place of
* the configured 1e-13. At 1e-13 their Newton steps scarcely converge wherever a few
* picoamperes move: at tt, 1 mA, 100 pF and 3.3 V the small step's transient from
* rest took 20,465 iterations against 6,660, and ended with VOUT within 20 nV and the
* pull-down gate within 0.3 uV. With power_good's cmd spine moved off off_n, the 48
* points took 706,839 Newton iterations at 1e-12 against 926,446 at 1e-13, every
* margin within 0.01 deg and every ring within 0.02 points (signoff sim of this bench
* at each corner). Both transients from rest then take steps of up to 150 ns: all 48
* points ran with every margin within 0.004 deg and every ring within 0.03 points of
* 100 ns, in 605,811 iterations. 200 ns for the small step's transient from rest
* stopped three points with 'Transient op failed' (tt, no load, 0 pF, 1.6 V among them).
option abstol=1e-12
optran 0 0 0 150n 150u 0
option keepopinfo
sp dec 20 1 1g
set probe_sp = $curplot

setplot op1
let chk_vout = v(vout)
let chk_target = 1.2
let chk_nres = v(xbias.nres)
let chk_pgoff = v(xos.npg) - v(xos.nbd)
let chk_dis = v(xos.ndis)
.include alive.inc
set op_plot = $curplot
setplot $probe_sp

* Loop gain at a break from the two-port admittance y of the circuit at its
* driving side (1: v1a or vout) and its driven side (2: v1b or vsns), the other
* break closed. A series voltage injection gives Tv = -v1/v2 = (y12 + y22)/(y11 + y21)
* and a shunt current injection into side 1 gives Ti = (y11 + y12)/(y21 + y22);
* then T = (Tv Ti - 1)/(Tv + Ti + 2). The other break is closed by joining its two
* ports (same voltage, no current from outside), which reduces the four-port Y:
* y_ij = Y_ij - (Y_ik + Y_il)(Y_kj + Y_lj)/(Y_kk + Y_kl + Y_lk + Y_ll).
let sq = Y_1_1 + Y_1_2 + Y_2_1 + Y_2_2
let a33 = Y_3_3 - (Y_3_1 + Y_3_2)*(Y_1_3 + Y_2_3)/sq
let a34 = Y_3_4 - (Y_3_1 + Y_3_2)*(Y_1_4 + Y_2_4)/sq
let a43 = Y_4_3 - (Y_4_1 + Y_4_2)*(Y_1_3 + Y_2_3)/sq
let a44 = Y_4_4 - (Y_4_1 + Y_4_2)*(Y_1_4 + Y_2_4)/sq
let tv_sns = (a34 + a44)/(a33 + a43)
let ti_sns = (a33 + a34)/(a43 + a44)
let t_sns = (tv_sns*ti_sns - 1)/(tv_sns + ti_sns + 2)
let sq2 = Y_3_3 + Y_3_4 + Y_4_3 + Y_4_4
let b11 = Y_1_1 - (Y_1_3 + Y_1_4)*(Y_3_1 + Y_4_1)/sq2
let b12 = Y_1_2 - (Y_1_3 + Y_1_4)*(Y_3_2 + Y_4_2)/sq2
let b21 = Y_2_1 - (Y_2_3 + Y_2_4)*(Y_3_1 + Y_4_1)/sq2
let b22 = Y_2_2 - (Y_2_3 + Y_2_4)*(Y_3_2 + Y_4_2)/sq2
let tv_v1 = (b12 + b22)/(b11 + b21)
let ti_v1 = (b11 + b12)/(b21 + b22)
let t_v1 = (tv_v1*ti_v1 - 1)/(tv_v1 + ti_v1 + 2)
let sns_db = db(t_sns)
let sns_deg = 180/pi*cph(t_sns)
let v1_db = db(t_v1)
let v1_deg = 180/pi*cph(t_v1)

* sense-pin loop gain for the datasheet
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt sns_db sns_deg

meas ac unity_gain_hz when sns_db=0 fall=1
meas ac sns_deg_ugf find sns_deg at=unity_gain_hz
meas ac v1_ugf when v1_db=0 fall=last
meas ac v1_deg_ugf find v1_deg at=v1_ugf
meas ac f180 when sns_deg=-180 fall=1
meas ac gain_at_f180 find sns_db at=f180
set ac_plot = $curplot

* small load step, in second-order Gear steps of a 160th of the faster unity-gain
* period, over eight such periods
let f_fast = {$ac_plot}.unity_gain_hz
let f_v1 = {$ac_plot}.v1_ugf
if f_v1 gt f_fast
  let f_fast = f_v1
end
let step_max = 1/(160*f_fast)
let step_stop = 20n + 8/f_fast
set step_max = "$&step_max"
set step_stop = "$&step_stop"
* The step and its own operating point take the same Gear steps as the S-parameter
* analysis. With trapezoidal steps, as the bench had until commit f973673, the
* transient from rest ran into NaN at four of the 48 points in that commit's
* clean-clone run, and in 100 ns steps at tt, 10 mA, 100 pF and 3.3 V within its first
* 10 us. The ring settles as the Gear steps shrink: at slow, no load, 0 pF and 1.6 V
* it read 23.34, 22.84 and 22.81 % in steps of a 40th, a 160th and a 320th of the
* period, against 22.95 % in trapezoidal steps of a 40th (scratch copies of that
* point's run folder, before XRv).
* The ring at tt, no load, 100 pF and 3.3 V sits at the 2 % resolution: VOUT wanders
* about 20 uV after the dip, and its third extremum lies within 1 uV of the rule's
* threshold. Any change moves it between 1.92 % (two extrema, the bound) and 6.20 %
* (three): a shift of 3e-6 in the unity-gain frequency that sets the step's bound, or
* power_good's wiring with VOUT's response the same within 0.6 uV. A truncation-error
* factor of 20 or 50 stopped the transient from rest with 'Timestep too small' at tt
* and 3.3 V.
optran 0 0 0 150n 150u 0
tran $step_max $step_stop 0 $step_max
meas tran v_before avg v(vout) from=0 to=20n
meas tran v_dip min v(vout) from=20n to=$step_stop

* ring of the fastest mode: successive extrema that differ by more than 2 %
* of the dip, so the ratio of two swings is the decay per half period
let swing_min = 0.02*(v_before - v_dip)
let vw = v(vout)
let tw = time
let npts = length(tw)
let idx = 0
while tw[idx] lt 20.5n
  let idx = idx + 1
end
let found = 0
let extreme = vector(3)
let dir = -1
let cand = vw[idx]
while (idx lt npts) and (found lt 3)
  let x = vw[idx]
  if dir lt 0
    if x lt cand
      let cand = x
    else
      if x gt cand + swing_min
        let extreme[found] = cand
        let found = found + 1
        let dir = 1
        let cand = x
      end
    end
  else
    if x gt cand
      let cand = x
    else
      if x lt cand - swing_min
        let extreme[found] = cand
        let found = found + 1
        let dir = -1
        let cand = x
      end
    end
  end
  let idx = idx + 1
end
let e0 = extreme[0]
let e1 = extreme[1]
let e2 = extreme[2]
* fewer than three extrema: the ring is below the 2 % resolution, so the bound is printed
let ring = swing_min/(v_before - v_dip)
if found gt 2
  let ring = abs(e2 - e1)/abs(e1 - e0)
end
if found eq 2
  let ring = swing_min/abs(e1 - e0)
end
let alive_ok = {$op_plot}.alive
if alive_ok
  * phases wrapped into (-360, 0] before the margin is taken
  let sns_phase = {$ac_plot}.sns_deg_ugf
  let sns_phase = sns_phase - 360*ceil(sns_phase/360)
  let v1_phase = {$ac_plot}.v1_deg_ugf
  let v1_phase = v1_phase - 360*ceil(v1_phase/360)
  let phase_margin_deg = 180 + sns_phase
  let unity_gain_hz = {$ac_plot}.unity_gain_hz
  let all_loop_margin_deg = 180 + v1_phase
  let all_loop_ugf_hz = {$ac_plot}.v1_ugf
  let gain_margin_db = -{$ac_plot}.gain_at_f180
  let step_ring_pct = 100*ring
  let ring_extrema = found
  print phase_margin_deg unity_gain_hz all_loop_margin_deg all_loop_ugf_hz gain_margin_db step_ring_pct ring_extrema
end
rusage all
.endc
.end
