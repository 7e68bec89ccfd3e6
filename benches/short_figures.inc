* Figures of two 1 ohm shorts that start at short1 and short2, each held for 100 us and
* removed in 1 us, with 60 us after the second: the held current over the last 20 us of
* each, its largest departure from that from 20 us after the start, and after each
* removal the peak and the last time outside 2 % of the final value, zero where the
* output never left the band. Expects short1 and short2; sets spread_pct, peak_v and
* settle_us, pg_short_v and pg_back_us, and held, the first short's current.
let w_held1 = short1 + 80u
let w_on1 = short1 + 20u
let w_off1 = short1 + 100u
let w_held2 = short2 + 80u
let w_on2 = short2 + 20u
let w_off2 = short2 + 100u
let w_final1 = short2 - 10u
let w_final2a = short2 + 150u
let w_final2b = short2 + 160u
meas tran held1 avg i(vmeas) from=$&w_held1 to=$&w_off1
meas tran high1 max i(vmeas) from=$&w_on1 to=$&w_off1
meas tran low1 min i(vmeas) from=$&w_on1 to=$&w_off1
meas tran held2 avg i(vmeas) from=$&w_held2 to=$&w_off2
meas tran high2 max i(vmeas) from=$&w_on2 to=$&w_off2
meas tran low2 min i(vmeas) from=$&w_on2 to=$&w_off2
meas tran final1 avg v(vout) from=$&w_final1 to=$&short2
meas tran final2 avg v(vout) from=$&w_final2a to=$&w_final2b
meas tran peak1 max v(vout) from=$&w_off1 to=$&short2
meas tran peak2 max v(vout) from=$&w_off2 to=$&w_final2b
let outside1 = time*(abs(v(vout) - final1) gt 0.02*final1)
let outside2 = time*(abs(v(vout) - final2) gt 0.02*final2)
meas tran exit1 max outside1 from=$&w_off1 to=$&short2
meas tran exit2 max outside2 from=$&w_off2 to=$&w_final2b
let held = held1
let spread_pct = 100*max(max(high1 - held1, held1 - low1)/held1, max(high2 - held2, held2 - low2)/held2)
let peak_v = max(peak1, peak2)
let settle_us = 1e6*max(max(exit1 - w_off1, 0), max(exit2 - w_off2, 0))

* PG: its highest level over the last 20 us of each short, and the time from each
* removal until it is back at 1.08 V (90 % of 1.2 V), before the next event
meas tran pg_short1 max v(pg) from=$&w_held1 to=$&w_off1
meas tran pg_short2 max v(pg) from=$&w_held2 to=$&w_off2
meas tran t_pg_back1 when v(pg)=1.08 rise=1 from=$&w_off1 to=$&short2
meas tran t_pg_back2 when v(pg)=1.08 rise=1 from=$&w_off2 to=$&w_final2b
let pg_short_v = max(pg_short1, pg_short2)
let pg_back_us = 1e6*max(t_pg_back1 - w_off1, t_pg_back2 - w_off2)
