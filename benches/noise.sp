Lioq noise: output noise from 10 Hz to 100 kHz at 1 mA and 100 pF
.param vref=0.5 vdd=3.3 cload=100p trim0=0 trim1=0 trim2=0 trim3=0
.include fixture.inc

vsup vsup 0 {vdd}
rin vsup vin 1
iload vout 0 1m

* The enable cell starts on, as in the loop bench: the transient operating point
* takes these values as its start (UIC), and the regulator never passes through
* the off state, whose supply step made this bench stop or crawl (below).
.ic v(en)={vdd} v(xdut.on)={vdd} v(xdut.off)=0 v(xdut.xen.sense)=0 v(xdut.xen.n1)={vdd} v(xdut.xen.ncs)={vdd} v(xdut.xen.nhy)={vdd}
.ic v(xdut.xen.non1)={vdd} v(xdut.xen.non2)={vdd} v(xdut.xen.non3)={vdd} v(xdut.xen.non4)={vdd} v(xdut.xen.non5)={vdd} v(xdut.xen.non6)={vdd} v(xdut.xen.non7)={vdd} v(xdut.xen.non8)={vdd} v(xdut.xen.non9)={vdd} v(xdut.xen.non10)={vdd} v(xdut.xen.non11)={vdd} v(xdut.xen.non12)={vdd}
+ v(xdut.xen.non13)={vdd} v(xdut.xen.non14)={vdd} v(xdut.xen.non15)={vdd} v(xdut.xen.non17)={vdd} v(xdut.xen.non18)={vdd} v(xdut.xen.non19)={vdd} v(xdut.xen.non20)={vdd} v(xdut.xen.non21)={vdd} v(xdut.xen.non22)={vdd} v(xdut.xen.non23)={vdd} v(xdut.xen.non24)={vdd}
+ v(xdut.xen.npd1)={vdd} v(xdut.xen.npd2)={vdd} v(xdut.xen.npd3)={vdd}
* power_good's held nodes start where its gates hold them while the bias is held, as in
* the loop bench, so the transient from rest does not stop at its first time point.
.ic v(xdut.xpg.off_n)={vdd} v(xdut.xpg.out2)={vdd} v(xdut.xpg.nrs)={vdd} v(xdut.xpg.hold_n)={vdd}
+ v(xdut.xpg.cmd_n)={vdd} v(xdut.xpg.bp)={vdd} v(xdut.xpg.c)={vdd} v(xdut.xpg.nib)={vdd}

.control
* The noise analysis solves its own operating point, a 150 us transient from
* rest in 100 ns steps as in the loop bench. ngspice's noise analysis runs only
* with the Sparse 1.3 solver, so this bench leaves the configuration's KLU. It
* keeps the operating point as plot op1, and the regulation check reads it there,
* so no separate op is run. The supplies used to ramp up over the first 10 us of
* it, because from a supply switched on at once the enable cell's capacitors to VIN
* kicked the off line up and the transient stopped at fast. With every leaf drawn
* that ramp made the transient crawl at slow: 27 CPU-minutes in 200 ns steps
* did not end it (clean-clone run of commit c794af3), and in 50 ns steps it took
* 646 s (that of commit 56c9537). From the enable cell's on state and with no
* ramp the three corners took 37 to 40 s each and read 178.74, 173.80 and
* 201.28 uVrms at tt, slow and fast, against 178.84, 173.92 and 201.43 with the
* ramp in the run of commit 56c9537 (scratch copies of its run folders). From the
* on state 200 ns steps read the noise at every corner within 0.1 nV of 50 ns
* steps, in under half the CPU time (signoff sim of this bench against the
* clean-clone run of commit 60491ec). With power_good in, 200 ns stopped with
* 'Timestep too small' at slow in the clean-clone run of commit f973673, and
* 100 ns ran every corner.
option sparse
optran 0 0 0 100n 150u 0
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
rusage all
.endc
.end
