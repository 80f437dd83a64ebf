dt_sa x4: threshold of one comparator against the loading of its reference pair by three others

* INCLUDE
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/netlist/dt_sa.spice

* OPTIONS
.option method=gear reltol=1e-4

* PARAMETERS
.param vdd=1.8
.param cm=0.9
.param rsrc=500
.param rsig=100

* FORCE
Vdd vdd 0 {vdd}

* Lane and reference levels are set by the search below.
Vlanep lane_p_src 0 {cm}
Vlanen lane_n_src 0 {cm}
Vrefp refp_src 0 {cm}
Vrefn refn_src 0 {cm}
Vinp inp_src 0 PWL(0 {cm} 1u {cm})
Vinn inn_src 0 PWL(0 {cm} 1u {cm})
Vclk clk_src 0 PWL(
+ 0 0 20n 0 21n {vdd} 120n {vdd} 121n 0
+ 2120n 0 2121n {vdd} 2220n {vdd} 2221n 0)
Rrefp refp_src refp {rsrc}
Rrefn refn_src refn {rsrc}

* LANES
Rinp1 lane_p_src inp1 {rsig}
Rinn1 lane_n_src inn1 {rsig}
Rinp2 lane_p_src inp2 {rsig}
Rinn2 lane_n_src inn2 {rsig}
Rinp3 lane_p_src inp3 {rsig}
Rinn3 lane_n_src inn3 {rsig}
Rinp4 inp_src inp4 {rsig}
Rinn4 inn_src inn4 {rsig}
xclk1 clk_src 0 0 vdd vdd clk1 sky130_fd_sc_hd__buf_2
xclk2 clk_src 0 0 vdd vdd clk2 sky130_fd_sc_hd__buf_2
xclk3 clk_src 0 0 vdd vdd clk3 sky130_fd_sc_hd__buf_2
xclk4 clk_src 0 0 vdd vdd clk4 sky130_fd_sc_hd__buf_2
xsa1 vdd 0 clk1 inp1 inn1 refp refn q1 qb1 dt_sa
xsa2 vdd 0 clk2 inp2 inn2 refp refn q2 qb2 dt_sa
xsa3 vdd 0 clk3 inp3 inn3 refp refn q3 qb3 dt_sa
xsa4 vdd 0 clk4 inp4 inn4 refp refn q4 qb4 dt_sa
xloadq1 q1 0 0 vdd vdd q1_load sky130_fd_sc_hd__inv_1
xloadq2 q2 0 0 vdd vdd q2_load sky130_fd_sc_hd__inv_1
xloadq3 q3 0 0 vdd vdd q3_load sky130_fd_sc_hd__inv_1
xloadq4 q4 0 0 vdd vdd q4_load sky130_fd_sc_hd__inv_1
xloadqb1 qb1 0 0 vdd vdd qb1_load sky130_fd_sc_hd__inv_1
xloadqb2 qb2 0 0 vdd vdd qb2_load sky130_fd_sc_hd__inv_1
xloadqb3 qb3 0 0 vdd vdd qb3_load sky130_fd_sc_hd__inv_1
xloadqb4 qb4 0 0 vdd vdd qb4_load sky130_fd_sc_hd__inv_1

* SAVE
.save v(vdd) v(refp) v(refn) v(q1) v(q2) v(q3) v(q4)

.control
set num_threads=1

* SEARCH STATE
* Every transient is a new plot, so its results are carried back to this one.
op
set mainplot = $curplot
let rail = v(vdd)
let vh = rail / 2
let vcm = (v(refp) + v(refn)) / 2
let bad = 0

* THRESHOLD SEARCH
* Two decisions a run. The first, 50 mV below the reference, leaves q4 low and shows that the clock
* arrived. The second, 2 us after the input step, is at the reference plus an overdrive bisected over
* +-20 mV, because the subtraction network settles in about 0.4 us. The other three lanes sit at
* +0.4 V and then at -0.4 V and decide on the same clock edges.
* Only comparator a's +0.2 V is searched, because each lane moves the reference difference by
* rsrc (V_ref + V_lane) / 1 MOhm, so the shift between the two cases does not depend on the reference.
let vr = 0.2
let ra = vcm + vr / 2
let rb = vcm - vr / 2
let pa = vcm + (vr - 0.05) / 2
let pb = vcm - (vr - 0.05) / 2
alter @Vrefp[dc] = $&ra
alter @Vrefn[dc] = $&rb
let lanes = vector(2)
let lanes[0] = 0.4
let lanes[1] = -0.4
let thr = vector(2)
let sag = vector(2)
let lane_errors = 0
let c = 0
while c < 2
  let vl = lanes[c]
  let la = vcm + vl / 2
  let lb = vcm - vl / 2
  alter @Vlanep[dc] = $&la
  alter @Vlanen[dc] = $&lb
  let lo = -0.02
  let hi = 0.02
  let lo_moved = 0
  let hi_moved = 0
  let step = 0
  while step < 10
    let mid = (lo + hi) / 2
    let da = vcm + (vr + mid) / 2
    let db = vcm - (vr + mid) / 2
    alter @Vinp[pwl] = [ 0 $&pa 150e-9 $&pa 160e-9 $&da ]
    alter @Vinn[pwl] = [ 0 $&pb 150e-9 $&pb 160e-9 $&db ]
    tran 10n 2230n
    set searchplot = $curplot
    let qfirst = -10
    let qend = -10
    let qlane1 = -10
    let qlane2 = -10
    let qlane3 = -10
    let vrp = -10
    let vrn = -10
    meas tran qfirst find v(q4) at=115e-9
    meas tran qend find v(q4) at=2215e-9
    meas tran qlane1 find v(q1) at=2215e-9
    meas tran qlane2 find v(q2) at=2215e-9
    meas tran qlane3 find v(q3) at=2215e-9
    meas tran vrp find v(refp) at=2115e-9
    meas tran vrn find v(refn) at=2115e-9
    set qfirst_text = $&qfirst
    set qend_text = $&qend
    set lanes_text = ( $&qlane1 $&qlane2 $&qlane3 )
    set vrp_text = $&vrp
    set vrn_text = $&vrn
    setplot $mainplot
    destroy $searchplot
    let qfirst = $qfirst_text
    let qend = $qend_text
    let qlanes = vector(3)
    let n = 0
    foreach level $lanes_text
      let qlanes[n] = $level
      let n = n + 1
    end
    let vrp = $vrp_text
    let vrn = $vrn_text
    if qfirst < -5 | qend < -5 | vecmin(qlanes) < -5 | vrp < -5 | vrn < -5
      let bad = bad + 1
    end
    if qfirst > vh
      echo first decision with lanes at $&vl left q4 high
      let bad = bad + 1
    end
    let lane_expected = vl gt vr
    let n = 0
    while n < 3
      let lane_high = qlanes[n] gt vh
      if lane_high ne lane_expected
        let lane_errors = lane_errors + 1
      end
      let n = n + 1
    end
    if qend > vh
      let hi = mid
      let hi_moved = 1
    else
      let lo = mid
      let lo_moved = 1
    end
    let step = step + 1
  end

  * A threshold outside the window leaves one bound where it started.
  if lo_moved = 0 | hi_moved = 0
    echo threshold with lanes at $&vl outside the search window
    let bad = bad + 1
  end
  let thr[c] = (vr + (lo + hi) / 2) * 1e3
  let sag[c] = (vrp - vrn - vr) * 1e3
  let c = c + 1
end

* FIGURES
if lane_errors > 0
  echo wrong decisions of lanes 1 to 3: $&lane_errors
  let bad = bad + 1
end
if bad > 0
  echo failed measures: $&bad
  quit 1
end
let thr_plus_mv = thr[0]
let thr_minus_mv = thr[1]
let shift_mv = abs(thr_plus_mv - thr_minus_mv)
let ref_sag_plus_mv = sag[0]
let ref_sag_minus_mv = sag[1]
print thr_plus_mv thr_minus_mv shift_mv ref_sag_plus_mv ref_sag_minus_mv
.endc

.end
