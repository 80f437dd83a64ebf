dt_sa: decisions held through precharge, decision time, threshold, inner-net capacitance balance and supply current

* INCLUDE
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/netlist/dt_sa.spice

* OPTIONS
.option method=gear reltol=1e-4

* PARAMETERS
.param vdd=1.8
.param cm=0.9
.param rsrc=2k
* The integrator output is far stiffer than the references, so the inputs see a low source resistance.
.param rsig=100

* FORCE
Vdd vdd 0 {vdd}
Vsa vdd_sa 0 {vdd}

* Chip 128 of frame k starts at 0.1u + k*26u. Frame 0 leaves q low with the inputs at the ends of
* their range, then each reference is decided at +5 mV and -5 mV of overdrive, so q toggles at every
* decision. New values settle in chip 129.
Vinp inp_src 0 PWL(
+ 0 {cm-0.35} 0.3500u {cm-0.35} 0.3600u {cm+0.2025} 26.3500u {cm+0.2025}
+ 26.3600u {cm+0.1975} 52.3500u {cm+0.1975} 52.3600u {cm-0.0975} 78.3500u {cm-0.0975}
+ 78.3600u {cm-0.1025} 104.3500u {cm-0.1025} 104.3600u {cm+0.1025} 130.3500u {cm+0.1025}
+ 130.3600u {cm+0.0975} 156.3500u {cm+0.0975} 156.3600u {cm+0.1525} 182.3500u {cm+0.1525}
+ 182.3600u {cm+0.1475} 208.3500u {cm+0.1475} 208.3600u {cm+0.2525} 234.3500u {cm+0.2525}
+ 234.3600u {cm+0.2475})
Vinn inn_src 0 PWL(
+ 0 {cm+0.35} 0.3500u {cm+0.35} 0.3600u {cm-0.2025} 26.3500u {cm-0.2025}
+ 26.3600u {cm-0.1975} 52.3500u {cm-0.1975} 52.3600u {cm+0.0975} 78.3500u {cm+0.0975}
+ 78.3600u {cm+0.1025} 104.3500u {cm+0.1025} 104.3600u {cm-0.1025} 130.3500u {cm-0.1025}
+ 130.3600u {cm-0.0975} 156.3500u {cm-0.0975} 156.3600u {cm-0.1525} 182.3500u {cm-0.1525}
+ 182.3600u {cm-0.1475} 208.3500u {cm-0.1475} 208.3600u {cm-0.2525} 234.3500u {cm-0.2525}
+ 234.3600u {cm-0.2475})
Vrefp refp_src 0 PWL(
+ 0 {cm+0.2} 0.3500u {cm+0.2} 0.3600u {cm+0.2} 26.3500u {cm+0.2}
+ 26.3600u {cm+0.2} 52.3500u {cm+0.2} 52.3600u {cm-0.1} 78.3500u {cm-0.1}
+ 78.3600u {cm-0.1} 104.3500u {cm-0.1} 104.3600u {cm+0.1} 130.3500u {cm+0.1}
+ 130.3600u {cm+0.1} 156.3500u {cm+0.1} 156.3600u {cm+0.15} 182.3500u {cm+0.15}
+ 182.3600u {cm+0.15} 208.3500u {cm+0.15} 208.3600u {cm+0.25} 234.3500u {cm+0.25}
+ 234.3600u {cm+0.25})
Vrefn refn_src 0 PWL(
+ 0 {cm-0.2} 0.3500u {cm-0.2} 0.3600u {cm-0.2} 26.3500u {cm-0.2}
+ 26.3600u {cm-0.2} 52.3500u {cm-0.2} 52.3600u {cm+0.1} 78.3500u {cm+0.1}
+ 78.3600u {cm+0.1} 104.3500u {cm+0.1} 104.3600u {cm-0.1} 130.3500u {cm-0.1}
+ 130.3600u {cm-0.1} 156.3500u {cm-0.1} 156.3600u {cm-0.15} 182.3500u {cm-0.15}
+ 182.3600u {cm-0.15} 208.3500u {cm-0.15} 208.3600u {cm-0.25} 234.3500u {cm-0.25}
+ 234.3600u {cm-0.25})
Vclk clk_src 0 PWL(
+ 0 0 0.1200u 0 0.1210u {vdd} 0.2200u {vdd}
+ 0.2210u 0 26.1200u 0 26.1210u {vdd} 26.2200u {vdd}
+ 26.2210u 0 52.1200u 0 52.1210u {vdd} 52.2200u {vdd}
+ 52.2210u 0 78.1200u 0 78.1210u {vdd} 78.2200u {vdd}
+ 78.2210u 0 104.1200u 0 104.1210u {vdd} 104.2200u {vdd}
+ 104.2210u 0 130.1200u 0 130.1210u {vdd} 130.2200u {vdd}
+ 130.2210u 0 156.1200u 0 156.1210u {vdd} 156.2200u {vdd}
+ 156.2210u 0 182.1200u 0 182.1210u {vdd} 182.2200u {vdd}
+ 182.2210u 0 208.1200u 0 208.1210u {vdd} 208.2200u {vdd}
+ 208.2210u 0 234.1200u 0 234.1210u {vdd} 234.2200u {vdd}
+ 234.2210u 0 260.1200u 0 260.1210u {vdd} 260.2200u {vdd}
+ 260.2210u 0 286.1200u 0 286.1210u {vdd} 286.2200u {vdd}
+ 286.2210u 0)
Rinp inp_src inp {rsig}
Rinn inn_src inn {rsig}
Rrefp refp_src refp {rsrc}
Rrefn refn_src refn {rsrc}
xclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* DUT
xdut vdd_sa 0 clk inp inn refp refn q qb dt_sa
xloadq q 0 0 vdd vdd q_load sky130_fd_sc_hd__inv_1
xloadqb qb 0 0 vdd vdd qb_load sky130_fd_sc_hd__inv_1

* INNER NET PROBES
* Off until the capacitance measurement at the end
icgp 0 xdut.gp dc 0 ac 0
icgn 0 xdut.gn dc 0 ac 0
icdip 0 xdut.dip dc 0 ac 0
icdin 0 xdut.din dc 0 ac 0
iclp 0 xdut.lp dc 0 ac 0
icln 0 xdut.ln dc 0 ac 0

* SAVE
.save v(vdd) v(clk) v(q) v(refp) v(refn) i(Vsa)
.save v(xdut.gp) v(xdut.gn) v(xdut.dip) v(xdut.din) v(xdut.lp) v(xdut.ln)

.control
set num_threads=1

* DECISION SEQUENCE
tran 1n 286.15u 0 0.5u
set mainplot = $curplot
let vh = v(vdd)[0] / 2
let frame = 26e-6
let decision_ns = 0
let hold_errors = 0
let bad = 0
let k = 0
while k < 11
  let tk = 0.1e-6 + k * frame
  let hold_from = tk + 70e-9
  let hold_to = tk + frame + 20e-9
  let qmin = -10
  let qmax = -10
  meas tran qmin min v(q) from=$&hold_from to=$&hold_to
  meas tran qmax max v(q) from=$&hold_from to=$&hold_to
  if qmin < -5 | qmax < -5
    let bad = bad + 1
  end
  let high = (k % 2 = 1)
  if high
    if qmin < 2 * vh * 0.8
      let hold_errors = hold_errors + 1
    end
  else
    if qmax > 2 * vh * 0.2
      let hold_errors = hold_errors + 1
    end
  end
  if k > 0
    let tdec = -1
    if high
      meas tran tdec trig v(clk) val=$&vh rise=1 td=$&tk targ v(q) val=$&vh rise=1 td=$&tk
    else
      meas tran tdec trig v(clk) val=$&vh rise=1 td=$&tk targ v(q) val=$&vh fall=1 td=$&tk
    end
    if tdec < 0
      let bad = bad + 1
    end
    if tdec * 1e9 > decision_ns
      let decision_ns = tdec * 1e9
    end
  end
  let k = k + 1
end

* SUPPLY CURRENT
* Frames 1 to 10, each with one decision.
let ifrom = 0.1e-6 + frame - 25.6e-6
let ito = ifrom + 10 * frame
let iavg = 1
meas tran iavg avg i(Vsa) from=$&ifrom to=$&ito
if iavg > 0
  let bad = bad + 1
end
let sa_avg_ua = -iavg * 1e6

* THRESHOLD SEARCH
* Two decisions a run, the first leaving q at a known level, the second at the reference plus an
* overdrive bisected over +-20 mV. The second comes 2.9 us after the input step, because the
* subtraction network settles in about 0.4 us. Every run is a new plot, so its results are carried back
* to the plot of the decision sequence, which holds the search state.
* The clock must swing to the supply. The kit buffer reads half the supply as low at fs (trip point
* 0.91 V at -20 C), and a clock that never arrives leaves q at its operating point, so a first decision
* that did not leave q at its known level is a failed measure.
let rail = v(vdd)[0]
alter @Vclk[pwl] = [ 0 0 20e-9 0 21e-9 $&rail 120e-9 $&rail 121e-9 0 3020e-9 0 3021e-9 $&rail 3120e-9 $&rail 3121e-9 0 ]
let vcm = (v(refp)[0] + v(refn)[0]) / 2
let refs = vector(5)
let refs[0] = 0.4
let refs[1] = -0.2
let refs[2] = 0.2
let refs[3] = 0.3
let refs[4] = 0.5
let thr_err_mv = 0
let r = 0
while r < 5
  let vr = refs[r]
  let prior = 0
  while prior < 2
    let preset = vr + 0.05 * (2 * prior - 1)
    let lo = -0.02
    let hi = 0.02
    let step = 0
    while step < 10
      let mid = (lo + hi) / 2
      let vd = vr + mid
      let pa = vcm + preset / 2
      let pb = vcm - preset / 2
      let da = vcm + vd / 2
      let db = vcm - vd / 2
      let ra = vcm + vr / 2
      let rb = vcm - vr / 2
      alter @Vinp[pwl] = [ 0 $&pa 150e-9 $&pa 160e-9 $&da ]
      alter @Vinn[pwl] = [ 0 $&pb 150e-9 $&pb 160e-9 $&db ]
      alter @Vrefp[pwl] = [ 0 $&ra 1e-6 $&ra ]
      alter @Vrefn[pwl] = [ 0 $&rb 1e-6 $&rb ]
      tran 1n 3130n
      set searchplot = $curplot
      let qfirst = -10
      let qend = -10
      meas tran qfirst find v(q) at=115e-9
      meas tran qend find v(q) at=3115e-9
      set firstlevel = $&qfirst
      set qlevel = $&qend
      setplot $mainplot
      destroy $searchplot
      let qfirst = $firstlevel
      let qend = $qlevel
      if qfirst < -5 | qend < -5
        let bad = bad + 1
      end
      let held = qfirst gt vh
      if held ne prior
        echo first decision at reference $&vr left q at $&qfirst
        let bad = bad + 1
      end
      if qend > vh
        let hi = mid
      else
        let lo = mid
      end
      let step = step + 1
    end
    let err = abs((lo + hi) / 2) * 1e3
    if err > thr_err_mv
      let thr_err_mv = err
    end
    let prior = prior + 1
  end
  let r = r + 1
end

* INNER NET CAPACITANCE
* Every input at the common mode and the clock low, each net of a matched pair takes a unit AC current
* in turn, and its capacitance is read from its admittance, C = Im(1/v) / (2 pi f). A net that the
* netlist does not hold leaves its probe on a node of its own, which voids the run or reads near zero.
alter @Vinp[pwl] = [ 0 $&vcm 1e-6 $&vcm ]
alter @Vinn[pwl] = [ 0 $&vcm 1e-6 $&vcm ]
alter @Vrefp[pwl] = [ 0 $&vcm 1e-6 $&vcm ]
alter @Vrefn[pwl] = [ 0 $&vcm 1e-6 $&vcm ]
alter @Vclk[pwl] = [ 0 0 1e-6 0 ]
let cnet = vector(6)
let n = 0
foreach net gp gn dip din lp ln
  set probe = ic$net
  alter $probe acmag = 1
  ac lin 1 100meg 100meg
  set acplot = $curplot
  let admittance = 1 / v(xdut.$net)
  let cprobe = imag(admittance) / (2 * pi * 100e6)
  set cvalue = $&cprobe
  setplot $mainplot
  destroy $acplot
  alter $probe acmag = 0
  let cnet[n] = $cvalue
  if cnet[n] < 1e-16 | cnet[n] > 5e-12
    echo capacitance of $net out of range: $cvalue
    let bad = bad + 1
  end
  let n = n + 1
end
let cdiff_gp_gn_ff = (cnet[0] - cnet[1]) * 1e15
let cdiff_dip_din_ff = (cnet[2] - cnet[3]) * 1e15
let cdiff_lp_ln_ff = (cnet[4] - cnet[5]) * 1e15

* FIGURES
if bad > 0
  echo failed measures: $&bad
  quit 1
end
print decision_ns hold_errors thr_err_mv cdiff_gp_gn_ff cdiff_dip_din_ff cdiff_lp_ln_ff sa_avg_ua
.endc

.end
