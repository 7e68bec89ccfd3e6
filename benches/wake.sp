Lioq wake-up: EN to 0.9 V in 1 us after 1 ms and after 2 us off, 0 and 10 mA, 0 and 100 pF
.param vref=0.5 vdd=3.3 cload=0 trim0=0 trim1=0 trim2=0 trim3=0
.include regulator.inc

* VIN ramps up with EN low, so the regulator starts in the off state. The first wake
* comes 20 us after the ramp; then EN is low for 1 ms, and later for 2 us.
vsup vsup 0 pwl(0 0 10u {vdd})
rin vsup vin 1
ven en_src 0 pwl(0 0 30u 0 31u 0.9 175u 0.9 176u 0 1176u 0 1177u 0.9 1325u 0.9 1326u 0 1328u 0 1329u 0.9 1475u 0.9)
ren en_src en 10k

* The load fades out smoothly below 0.4 V, so an output that is off is not driven below
* VSS. A load with a kink at 0 V, as the other benches use, stalled the solver at a wake
* with no capacitor.
vload load_level 0 0
bload vout 0 i = 0.5*(1 + tanh((v(vout) - 0.25)/0.04))*v(load_level)

* The deck's own transient, started by 'run', takes up an option given while it is
* paused; a 'tran' command keeps the options it started with.
.tran 20n 1475u 0 1u

.control
* One transient for each load and capacitance, with the off times stepped inside it.
* Four copies of the regulator in one transient took twice the CPU time of the four
* transients, because every copy had to take the steps of the busiest one.
foreach load 0 10m
  foreach cap 0 100p
    alter vload dc=$load
    alter cl $cap

    * Backward Euler (order 1) throughout. With second-order steps the inner nodes of the
    * bias generator's 3 mm stack ran to several volts below VSS once the steps grew in the
    * static off state, and the output's discharge after EN falls and the wake after 1 ms
    * off with 100 pF stopped with 'Timestep too small'. An order changed while the run
    * was paused stopped it the same way within 5 us.
    *
    * At ngspice's default truncation-error factor of 7 the first-order steps were a few
    * nanoseconds long through each wake, and nearly every second one was rejected, so
    * the factor is 20 with EN steady. There 20 had stopped an earlier version of the
    * bench with 'Timestep too small' in the output's discharge (20 to 30 us after EN
    * falls), and 20 with steps of up to 5 us stopped another (tt). With power_good in,
    * 20 stopped the first wake at slow, 10 mA and no capacitor as power_good's
    * comparator turned, 27 us after EN rose, with VOUT just up; 7, 10 and 15 there ran
    * through. So the factor is 12 in the 50 us after EN first falls and in the 10 us
    * after VOUT passes 0.6 V in each wake from off. VOUT passes 0.6 V 11 to 43 us after
    * EN rises, with the load and the corner, so that window follows VOUT and not the
    * clock.
    *
    * With 7 there and from each EN edge until PG had answered (to 100, 1260 and
    * 1410 us), the four cases took 209,978, 183,088 and 206,014 Newton iterations at tt,
    * slow and fast. With 7 in the stretches above they took 161,598, 144,425 and
    * 159,092, and with 12 there 145,980, 130,336 and 143,112. Against the first, every
    * settling time moved by at most 0.23 us, every peak by at most 0.7 mV, PG's rise by
    * at most 0.8 us and VOUT's fall when PG is low by at most 0.4 mV (signoff sim of the
    * bench at each corner).
    option maxord=1 trtol=20
    stop when time > 30u
    run
    * first wake. With no load and no capacitor VOUT passes 0.6 V in the supply ramp
    * (0.606 V at slow), so the trigger waits for EN.
    delete all
    stop when v(vout) > 0.6
    resume
    delete all
    option trtol=12
    let window_end = time[length(time) - 1] + 10u
    stop when time > $&window_end
    resume
    delete all
    option trtol=20
    stop when time > 175u
    resume
    * EN low: the output's discharge
    delete all
    option trtol=12
    stop when time > 225u
    resume
    delete all
    option trtol=20
    stop when time > 1176u
    resume
    * wake after 1 ms off
    delete all
    stop when v(vout) > 0.6
    resume
    delete all
    option trtol=12
    let window_end = time[length(time) - 1] + 10u
    stop when time > $&window_end
    resume
    delete all
    option trtol=20
    resume

    * EN, output, reference and PG for the datasheet
    set wr_singlescale
    set wr_vecnames
    wrdata wake_{$load}_{$cap}.txt v(en_src) v(vout) v(xdut.xbias.nres) v(pg)

    * EN edges start at 30, 1176 and 1328 us, and the last 10 us before EN falls again
    * give the final values. The settling is the last time point outside 2 % of final,
    * zero where the output never left the band: a 2 us low pulse on EN can end before
    * the enable cell has turned the regulator off. The first wake, 20 us after the
    * supply came up, is reported on its own.
    meas tran fin0 avg v(vout) from=165u to=175u
    meas tran fin1 avg v(vout) from=1315u to=1325u
    meas tran fin2 avg v(vout) from=1465u to=1475u
    let band0 = abs(v(vout) - fin0) - 0.02*fin0
    let band1 = abs(v(vout) - fin1) - 0.02*fin1
    let band2 = abs(v(vout) - fin2) - 0.02*fin2
    let outside0 = time*(band0 gt 0)
    let outside1 = time*(band1 gt 0)
    let outside2 = time*(band2 gt 0)
    meas tran exit0 max outside0 from=30u to=175u
    meas tran exit1 max outside1 from=1176u to=1325u
    meas tran exit2 max outside2 from=1328u to=1475u
    meas tran peak0 max v(vout) from=30u to=175u
    meas tran peak1 max v(vout) from=1176u to=1325u
    meas tran peak2 max v(vout) from=1328u to=1475u
    meas tran det1 find v(xdut.xbias.det) at=1176u
    meas tran det2 find v(xdut.xbias.det) at=1328u
    meas tran vout_off find v(vout) at=375u

    * PG: the last time it is under 1.08 V (90 % of 1.2 V) after each EN edge, zero where
    * it never fell (the 2 us pulse ends before the off line rises)
    let pg_short = time*(v(pg) lt 1.08)
    meas tran pg_last0 max pg_short from=30u to=175u
    meas tran pg_last1 max pg_short from=1176u to=1325u
    meas tran pg_last2 max pg_short from=1328u to=1475u

    * regulation at the end, and the worst final value of the three windows
    meas tran chk_nres avg v(xdut.xbias.nres) from=1465u to=1475u
    meas tran pg_gate avg v(xdut.xos.npg) from=1465u to=1475u
    meas tran pg_bias avg v(xdut.xos.nbd) from=1465u to=1475u
    meas tran chk_dis avg v(xdut.xos.ndis) from=1465u to=1475u
    let chk_target = 1.2
    let chk_pgoff = pg_gate - pg_bias
    let chk_vout = fin0
    if abs(fin1 - 1.2) gt abs(chk_vout - 1.2)
      let chk_vout = fin1
    end
    if abs(fin2 - 1.2) gt abs(chk_vout - 1.2)
      let chk_vout = fin2
    end
.include alive.inc

    let first_settle = exit0 - 30u
    let settle = exit1 - 1176u
    let pulse_settle = exit2 - 1328u
    if first_settle lt 0
      let first_settle = 0
    end
    if settle lt 0
      let settle = 0
    end
    if pulse_settle gt settle
      let settle = pulse_settle
    end
    let peak = peak0
    if peak1 gt peak
      let peak = peak1
    end
    if peak2 gt peak
      let peak = peak2
    end
    if alive
      echo "wake case: $load load, $cap"
      let settle_us = settle*1e6
      let first_settle_us = first_settle*1e6
      let peak_v = peak
      let det_at_wake_mv = 1000*det1
      let det_after_pulse_mv = 1000*det2
      print settle_us first_settle_us peak_v det_at_wake_mv det_after_pulse_mv
      let pg_high_us = 1e6*max(max(pg_last0 - 30u, pg_last1 - 1176u), max(pg_last2 - 1328u, 0))
      print pg_high_us
      let cap_now = @cl[capacitance]
      let load_now = @vload[dc]
      if (cap_now gt 0) and (load_now eq 0)
        let off_output_v = vout_off
        print off_output_v
      end

      * EN's first fall at 10 mA and 100 pF: the off line crosses half of VIN, PG falls
      * under 0.2 V, and VOUT's fall from its final level is read at that point
      if (cap_now gt 0) and (load_now gt 0)
        let off_half = v(xdut.off) - 0.5*v(vin)
        meas tran t_drop_off when off_half=0 rise=1 from=175u to=1176u
        meas tran t_drop_pg when v(pg)=0.2 fall=1 from=175u to=1176u
        meas tran drop_vout_at_pg find v(vout) at=t_drop_pg
        let en_to_off_us = 1e6*(t_drop_off - 175u)
        * zero where PG was already low when the off line rose
        let pg_after_off_us = 1e6*max(t_drop_pg - t_drop_off, 0)
        let vout_fall_at_pg_mv = 1000*(fin0 - drop_vout_at_pg)
        print en_to_off_us pg_after_off_us vout_fall_at_pg_mv
      end
    end
  end
end
rusage all
.endc
.end
