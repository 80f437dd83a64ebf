mixer: on-resistance of each switch path of dt_mixer over the signal range

* INCLUDE
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/netlist/dt_mixer.spice

* OPTIONS
* The drop across a switch is a few millivolts on a signal near 1 V, so the tolerance is tightened.
.option reltol=1e-5

* PARAMETERS
.param vdd=1.8
* The signal comes through R_L, the VGA's output resistance, and each output sees R_int. The test
* current drops 10 mV across 1 kOhm, far inside the linear region.
.param rsrc=7.5k
.param rint=200k
.param itest=10u

* FORCE
Vdd vdd 0 {vdd}
Vsig sig 0 {vdd}
Rinp sig inp {rsrc}
Rinn sig inn {rsrc}
Vpn pn_in 0 {vdd}
Vpnb pnb_in 0 0
xbpn pn_in 0 0 vdd vdd pn sky130_fd_sc_hd__buf_2
xbpnb pnb_in 0 0 vdd vdd pnb sky130_fd_sc_hd__buf_2

* DUT
xdut inp inn outp outn pn pnb vdd 0 dt_mixer

* The integrator's input common mode follows the signal, so its virtual ground is the signal level.
* The test current leaves each output behind an ammeter at the pin.
Evg vg 0 sig 0 1
Vmp outp loadp 0
Vmn outn loadn 0
Rintp loadp vg {rint}
Rintn loadn vg {rint}
Itp loadp 0 {itest}
Itn loadn 0 {itest}

* SAVE
.save v(vdd) v(inp) v(inn) v(outp) v(outn) v(pn) v(pnb) i(Vmp) i(Vmn)

.control
set num_threads=1

* LEVELS
* The source runs 0.1 V past both ends of the range, and only points whose input pin lies from
* VDD - 0.8 V to VDD count, because the test current drops about 75 mV in the source resistance.
op
let rail = v(vdd)
let itest = @Itp[dc]
set rail = "$&rail"
set itest = "$&itest"
let first = rail - 0.9
let last = rail + 0.1
set first = "$&first"
set last = "$&last"

* SWEEPS
* pn high closes inp to outp and inn to outn, pnb high inp to outn and inn to outp. Each sweep
* keeps its own plot, from which the figures are read at the end.
foreach crossed 0 1
  if $crossed = 1
    alter Vpn dc = 0
    alter Vpnb dc = $rail
  end
  dc Vsig $first $last 0.005
  if $crossed = 1
    set crossed_sweep = $curplot
    set control = pnb
  else
    set straight_sweep = $curplot
    set control = pn
  end
  let rail = $rail
  let itest = $itest
  let lo = rail - 0.8
  let bad = 0
  let on = (1 - $crossed) * v(pn) + $crossed * v(pnb)
  let off = $crossed * v(pn) + (1 - $crossed) * v(pnb)
  if vecmin(on) < 0.95 * rail | vecmax(off) > 0.05 * rail
    echo controls not at their levels with $control high
    let bad = bad + 1
  end
  if vecmin(i(Vmp)) < 0.5 * itest | vecmax(i(Vmp)) > 1.05 * itest
    echo test current off at outp with $control high
    let bad = bad + 1
  end
  if vecmin(i(Vmn)) < 0.5 * itest | vecmax(i(Vmn)) > 1.05 * itest
    echo test current off at outn with $control high
    let bad = bad + 1
  end
  let inside = (v(inp) ge lo) and (v(inp) le rail)
  let points = mean(inside) * length(inside)
  if points < 150 | vecmin(v(inp) + 10 * (1 - inside)) > lo + 0.006 | vecmax(v(inp) * inside) < rail - 0.006
    echo signal range not covered with $control high
    let bad = bad + 1
  end
  let from_p = v(inp) + $crossed * (v(inn) - v(inp))
  let from_n = v(inn) + $crossed * (v(inp) - v(inn))
  let ron_p = vecmax(inside * (from_p - v(outp)) / i(Vmp))
  let ron_n = vecmax(inside * (from_n - v(outn)) / i(Vmn))
  if ron_p <= 0 | ron_n <= 0
    let bad = bad + 1
  end
end

* FIGURES
let bad = {$straight_sweep}.bad + {$crossed_sweep}.bad
if bad > 0
  echo failed measures: $&bad
  quit 1
end
let ron_inp_outp_ohm = {$straight_sweep}.ron_p
let ron_inn_outn_ohm = {$straight_sweep}.ron_n
let ron_inn_outp_ohm = {$crossed_sweep}.ron_p
let ron_inp_outn_ohm = {$crossed_sweep}.ron_n
let paths = vector(4)
let paths[0] = ron_inp_outp_ohm
let paths[1] = ron_inn_outn_ohm
let paths[2] = ron_inp_outn_ohm
let paths[3] = ron_inn_outp_ohm
let ron_max_ohm = vecmax(paths)
print ron_inp_outp_ohm ron_inn_outn_ohm ron_inp_outn_ohm ron_inn_outp_ohm ron_max_ohm
.endc

.end
