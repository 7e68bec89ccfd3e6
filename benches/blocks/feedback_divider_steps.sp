Lioq feedback_divider: largest deviation of a trim step from 6.000 mV at every code, -20, 27 and 85 C
.param vdd=3.3 vref=0.5 temp_min=-20 temp_trim=27 temp_max=85

* VSNS is tied to VOUT, held at 1.2 V, so the string and the level shifters'
* low side run as in the regulator. The word source steps TRIM3..TRIM0 through
* 0 to 15 in one DC sweep, each bit at 1.2 V when set.
vsup vin 0 {vdd}
vout vout 0 1.2
vword word 0 0
bt0 trim0 0 v = 1.2*(floor(v(word)/1 + 1e-3) - 2*floor(v(word)/2 + 1e-3))
bt1 trim1 0 v = 1.2*(floor(v(word)/2 + 1e-3) - 2*floor(v(word)/4 + 1e-3))
bt2 trim2 0 v = 1.2*(floor(v(word)/4 + 1e-3) - 2*floor(v(word)/8 + 1e-3))
bt3 trim3 0 v = 1.2*(floor(v(word)/8 + 1e-3) - 2*floor(v(word)/16 + 1e-3))
xdut vout 0 vfb vin vout trim0 trim1 trim2 trim3 pgs feedback_divider

* corner parameters, read into the control block
vpar_ref par_ref 0 {vref}
vpar_tmin par_tmin 0 {temp_min}
vpar_ttrim par_ttrim 0 {temp_trim}
vpar_tmax par_tmax 0 {temp_max}

.control
* .control sees no parameters, so they come in through the sources
op
let t_min = v(par_tmin)
let t_trim = v(par_ttrim)
let t_max = v(par_tmax)
set temps = ( "$&t_min" "$&t_trim" "$&t_max" )

* Newton at the kit's reltol leaves VFB up to 20 uV off just after a level
* shifter flips, 0.04 mV on a step, so the sweep runs at 1e-7.
option reltol=1e-7

* VOUT = VREF / beta at codes -8..7, which are words 8..15 and then 0..7
set worst = 0
set alive = 1
foreach t $temps
  option temp=$t
  dc vword 0 15 1
  let vref = v(par_ref)[0]
  let beta = v(vfb)/v(vout)
  let vo = vector(16)
  let word = 0
  while word < 16
    let code = word - 16*(word ge 8)
    let b = beta[word]
    if (b lt 0.39) or (b gt 0.45)
      set alive = 0
    end
    let vo[code + 8] = vref/b
    let word = word + 1
  end
  let worst = $worst
  let k = 1
  while k < 16
    let deviation = abs(vo[k] - vo[k - 1] - 6m)
    if deviation gt worst
      let worst = deviation
    end
    let k = k + 1
  end
  set worst = "$&worst"
end

if $alive
  let step_deviation_mv = 1e3*$worst
  print step_deviation_mv
else
  echo "divider not working: V(VFB)/V(VSNS) left 0.39 to 0.45 at some code"
end
rusage all
.endc
.end
