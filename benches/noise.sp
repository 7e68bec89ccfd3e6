Lioq noise: output noise from 10 Hz to 100 kHz at 1 mA and 100 pF
.param vref=0.5 vdd=3.3 cload=100p trim0=0 trim1=0 trim2=0 trim3=0
.include fixture.inc

vsup vsup 0 {vdd}
rin vsup vin 1
iload vout 0 1m

.control
* The noise analysis solves its own operating point, a 150 us transient from
* rest in 50 ns steps as in the loop bench. With 200 ns steps it read 178.835
* against 178.838 uVrms at tt in half the time, but at slow its transient had
* not ended after 27 CPU-minutes (clean-clone run of commit c794af3). ngspice's
* noise analysis runs only with the Sparse 1.3 solver, so this bench leaves the
* configuration's KLU. It keeps the operating point as plot op1, and the
* regulation check reads it there, so no separate op is run. The supplies ramp
* up over the first 10 us of it: from a supply switched on at once, the enable
* cell's capacitors to VIN kicked the off line up and the transient stopped with
* 'Timestep too small' at fast.
option sparse
optran 0 0 0 50n 150u 10u
option keepopinfo
alter @vref_src[acmag]=1
noise v(vout) vref_src dec 20 10 100k
set noise_plot = $curplot

* output spectrum for the datasheet, from the plot before the totals
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.txt onoise_spectrum

setplot op1
let chk_vout = v(vout)
let chk_target = 1.2
let chk_nres = v(xdut.xbias.nres)
let chk_pgoff = v(xdut.xos.npg) - v(xdut.xos.nbd)
let chk_dis = v(xdut.xos.ndis)
.include alive.inc
set op_plot = $curplot

setplot $noise_plot
let alive_ok = {$op_plot}.alive
if alive_ok
  let vout_uvrms = 1e6*onoise_total
  print vout_uvrms
end
.endc
.end
