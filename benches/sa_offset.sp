sa_offset: thresholds of both comparators at one mismatch draw, by bisection at each reference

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
.param rsig=100

* FORCE
vdd vdd 0 {vdd}
vinpa inpa_src 0 {cm}
vinna inna_src 0 {cm}
vrefpa refpa_src 0 {cm}
vrefna refna_src 0 {cm}
vinpb inpb_src 0 {cm}
vinnb innb_src 0 {cm}
vrefpb refpb_src 0 {cm}
vrefnb refnb_src 0 {cm}
rinpa inpa_src inpa {rsig}
rinna inna_src inna {rsig}
rrefpa refpa_src refpa {rsrc}
rrefna refna_src refna {rsrc}
rinpb inpb_src inpb {rsig}
rinnb innb_src innb {rsig}
rrefpb refpb_src refpb {rsrc}
rrefnb refnb_src refnb {rsrc}

* One clock edge a run, as in chip 128: high from 20 to 120 ns.
vclk clk_src 0 pwl(0 0 20n 0 21n {vdd} 120n {vdd} 121n 0)
xclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* DUT
xcmpa vdd 0 clk inpa inna refpa refna cmp_a cmp_a_b dt_sa
xcmpb vdd 0 clk inpb innb refpb refnb cmp_b cmp_b_b dt_sa
xloada cmp_a 0 0 vdd vdd cmp_a_l sky130_fd_sc_hd__inv_1
xloadab cmp_a_b 0 0 vdd vdd cmp_a_b_l sky130_fd_sc_hd__inv_1
xloadb cmp_b 0 0 vdd vdd cmp_b_l sky130_fd_sc_hd__inv_1
xloadbb cmp_b_b 0 0 vdd vdd cmp_b_b_l sky130_fd_sc_hd__inv_1

* SAVE
.save v(cmp_a) v(cmp_a_b) v(cmp_b) v(cmp_b_b) v(vdd) v(inpa_src)

.control
set num_threads=1
op
set mainplot = $curplot
let rail = v(vdd)
let vcm = v(inpa_src)
let span = 0.025
let steps = 10
let refs = vector(5)
let refs[0] = 0.3
let refs[1] = 0.4
let refs[2] = 0.5
let refs[3] = 0.2
let refs[4] = -0.2
let offset_a = vector(5)
let offset_b = vector(5)
let bad = 0

* THRESHOLD SEARCH
* Both comparators are bisected at once, each on its own sources. Every run starts from the operating
* point with the inputs already settled, so the 0.5 pF subtraction nodes need no settling time.
* A decision counts only when q and qb sit at opposite rails at the end of the run, after the clock
* has fallen.
let r = 0
while r < 5
  let vr = refs[r]
  let ra = vcm + vr / 2
  let rb = vcm - vr / 2
  alter vrefpa dc = $&ra
  alter vrefna dc = $&rb
  alter vrefpb dc = $&ra
  alter vrefnb dc = $&rb
  let lo_a = -span
  let hi_a = span
  let lo_b = -span
  let hi_b = span
  let step = 0
  while step < steps
    let mid_a = (lo_a + hi_a) / 2
    let mid_b = (lo_b + hi_b) / 2
    let pa = vcm + (vr + mid_a) / 2
    let na = vcm - (vr + mid_a) / 2
    let pb = vcm + (vr + mid_b) / 2
    let nb = vcm - (vr + mid_b) / 2
    alter vinpa dc = $&pa
    alter vinna dc = $&na
    alter vinpb dc = $&pb
    alter vinnb dc = $&nb
    tran 0.5n 130n
    set searchplot = $curplot
    let last = length(time) - 1
    let end_a = v(cmp_a)[last]
    let end_a_b = v(cmp_a_b)[last]
    let end_b = v(cmp_b)[last]
    let end_b_b = v(cmp_b_b)[last]
    set level_a = $&end_a
    set level_a_b = $&end_a_b
    set level_b = $&end_b
    set level_b_b = $&end_b_b
    setplot $mainplot
    destroy $searchplot
    let end_a = $level_a
    let end_a_b = $level_a_b
    let end_b = $level_b
    let end_b_b = $level_b_b
    let decided_a = abs(end_a - end_a_b) gt 0.8 * rail
    let decided_b = abs(end_b - end_b_b) gt 0.8 * rail
    if decided_a = 0 | decided_b = 0
      echo no clean decision at reference $&vr: cmp_a $&end_a cmp_a_b $&end_a_b cmp_b $&end_b cmp_b_b $&end_b_b
      let bad = bad + 1
    end
    if end_a > rail / 2
      let hi_a = mid_a
    else
      let lo_a = mid_a
    end
    if end_b > rail / 2
      let hi_b = mid_b
    else
      let lo_b = mid_b
    end
    let step = step + 1
  end

* A bound still at its start means that the threshold lies outside the search.
  if lo_a = -span | hi_a = span | lo_b = -span | hi_b = span
    echo threshold outside +-$&span V at reference $&vr
    let bad = bad + 1
  end
  let offset_a[r] = (lo_a + hi_a) / 2 * 1e3
  let offset_b[r] = (lo_b + hi_b) / 2 * 1e3
  let r = r + 1
end

* FIGURES
if bad > 0
  echo failed decisions or searches: $&bad
  quit 1
end
let offset_a_0p3_mv = offset_a[0]
let offset_a_0p4_mv = offset_a[1]
let offset_a_0p5_mv = offset_a[2]
let offset_a_plus_0p2_mv = offset_a[3]
let offset_a_minus_0p2_mv = offset_a[4]
let offset_b_0p3_mv = offset_b[0]
let offset_b_0p4_mv = offset_b[1]
let offset_b_0p5_mv = offset_b[2]
let offset_b_plus_0p2_mv = offset_b[3]
let offset_b_minus_0p2_mv = offset_b[4]
print offset_a_0p3_mv offset_a_0p4_mv offset_a_0p5_mv offset_a_plus_0p2_mv offset_a_minus_0p2_mv
print offset_b_0p3_mv offset_b_0p4_mv offset_b_0p5_mv offset_b_plus_0p2_mv offset_b_minus_0p2_mv
rusage totalcputime
.endc

.end
