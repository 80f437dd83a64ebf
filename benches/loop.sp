dt_integ loop gains, differential and common mode

* INCLUDE
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/netlist/dt_core.spice
.include ../build/netlist/dt_mixer.spice
.include ../build/netlist/dt_integ.spice

* PARAMETERS
.param vdd=1.8

* FORCE
* Each case holds the integrator out of reset with its channel loads. The input comes from a
* VGA-like 6 kOhm source per side through dt_mixer with pn high. dt_integ takes its bias from the
* lane-0 output of its own dt_core, whose VGA idles at code 0 with its inputs on vcmi. The source
* resistors are plain resistors, because a kit device in the bench has no layout to be judged on.
.subckt loop_case vdd cm
vsupply vdd dutvdd 0
rsourcep cm vgap 6k
rsourcen cm vgan 6k
xmixer vgap vgan inp inn pn pnb vdd 0 dt_mixer
xdrivepn vdd 0 0 vdd vdd pn sky130_fd_sc_hd__buf_1
xdrivepnb 0 0 0 vdd vdd pnb sky130_fd_sc_hd__buf_1
xdriverst 0 0 0 vdd vdd rst sky130_fd_sc_hd__buf_1
xcore vdd 0 vcmi vcmi vgaidlep vgaidlen rst rst rst rst rst vcmi ibias_ota spare1 spare2 spare3 vcmo
+ dt_core
cloadp outp 0 70f
cloadn outn 0 70f
xdut dutvdd 0 inp inn outp outn rst vcmo ibias_ota dt_integ
.ends

vdd vdd 0 {vdd}
vcmhigh cmhigh 0 {vdd-0.05}
vcmlow cmlow 0 {vdd-0.8}

* DUT
* The loops lie wholly inside dt_integ, so the series voltage injection of the general feedback
* theorem is made as its Norton equivalent, a floating current across a series element of the loop:
* C_int for the differential loop, and the outer half of each CMFB sense resistor (outp to cmsp,
* outn to cmsn) for the common-mode loop. Each loop needs two cases, one for each injection. Only
* nets that the layout labels are used: xp, xn, cmsp, cmsn and cms inside dt_integ, and its ports.
xdvh vdd cmhigh loop_case
xdch vdd cmhigh loop_case
xcvh vdd cmhigh loop_case
xcch vdd cmhigh loop_case
xdvl vdd cmlow loop_case
xdcl vdd cmlow loop_case
xcvl vdd cmlow loop_case
xccl vdd cmlow loop_case

* differential, floating current across each C_int
idvh1 xdvh.outn xdvh.xdut.xp dc 0 ac 1
idvh2 xdvh.outp xdvh.xdut.xn dc 0 ac -1
idvl1 xdvl.outn xdvl.xdut.xp dc 0 ac 1
idvl2 xdvl.outp xdvl.xdut.xn dc 0 ac -1
* differential, current into the OTA inputs
idch1 0 xdch.xdut.xp dc 0 ac 1
idch2 0 xdch.xdut.xn dc 0 ac -1
idcl1 0 xdcl.xdut.xp dc 0 ac 1
idcl2 0 xdcl.xdut.xn dc 0 ac -1
* common mode, floating current across each outer sense half
icvh1 xcvh.xdut.cmsp xcvh.outp dc 0 ac 1
icvh2 xcvh.xdut.cmsn xcvh.outn dc 0 ac 1
icvl1 xcvl.xdut.cmsp xcvl.outp dc 0 ac 1
icvl2 xcvl.xdut.cmsn xcvl.outn dc 0 ac 1
* common mode, current into the sense midpoints
icch1 0 xcch.xdut.cmsp dc 0 ac 1
icch2 0 xcch.xdut.cmsn dc 0 ac 1
iccl1 0 xccl.xdut.cmsp dc 0 ac 1
iccl2 0 xccl.xdut.cmsn dc 0 ac 1

* SAVE
.save i(v.xdvh.vsupply) i(v.xdvl.vsupply)
.save v(xdvh.xdut.xp) v(xdvh.xdut.xn) v(xdvh.outp) v(xdvh.outn)
.save v(xdvl.xdut.xp) v(xdvl.xdut.xn) v(xdvl.outp) v(xdvl.outn)
.save v(xdch.xdut.xp) v(xdch.xdut.xn) v(xdch.outp) v(xdch.outn)
.save v(xdcl.xdut.xp) v(xdcl.xdut.xn) v(xdcl.outp) v(xdcl.outn)
.save v(xcvh.xdut.cmsp) v(xcvh.xdut.cms) v(xcvh.outp)
.save v(xcch.xdut.cmsp) v(xcch.xdut.cms) v(xcch.outp)
.save v(xcvl.xdut.cmsp) v(xcvl.xdut.cms) v(xcvl.outp)
.save v(xccl.xdut.cmsp) v(xccl.xdut.cms) v(xccl.outp)

.control
set num_threads=1

* A failed measure keeps its old value, so every figure starts at a value that fails the check below.
let unset = 1e9
let pm_h = unset
let pm_l = unset
let pmc_h = unset
let pmc_l = unset
let ugf_h = unset
let ugf_l = unset

op
let supply = vector(2)*0+unset
let supply[0] = i(v.xdvh.vsupply)*1e6
let supply[1] = i(v.xdvl.vsupply)*1e6
let integ_ua = vecmax(supply)
if integ_ua >= unset
  echo "loop: no operating point"
  quit 1
end
print integ_ua

ac dec 20 1m 1g
let w = 2*pi*real(frequency)

* DIFFERENTIAL LOOP
* Half-circuit quantities: b is the OTA input side of C_int, a its output side. The two cases give
* the impedance matrix of the pair; with no path from a to b but the capacitor (its wiring
* included), the admittance between them is z_ba/det.
let vb_vh = (v(xdvh.xdut.xp)-v(xdvh.xdut.xn))/2
let va_vh = (v(xdvh.outn)-v(xdvh.outp))/2
let vb_ih = (v(xdch.xdut.xp)-v(xdch.xdut.xn))/2
let va_ih = (v(xdch.outn)-v(xdch.outp))/2
let zba_h = vb_ih-vb_vh
let det_h = (va_ih-va_vh)*vb_ih-va_ih*zba_h
let y_h = zba_h/det_h
let vb_vl = (v(xdvl.xdut.xp)-v(xdvl.xdut.xn))/2
let va_vl = (v(xdvl.outn)-v(xdvl.outp))/2
let vb_il = (v(xdcl.xdut.xp)-v(xdcl.xdut.xn))/2
let va_il = (v(xdcl.outn)-v(xdcl.outp))/2
let zba_l = vb_il-vb_vl
let det_l = (va_il-va_vl)*vb_il-va_il*zba_l
let y_l = zba_l/det_l

let tv_h = -(vb_vh-1/y_h)/vb_vh
let iy_h = y_h*(vb_ih-va_ih)
let ti_h = iy_h/(1-iy_h)
let tdm_h = (tv_h*ti_h-1)/(tv_h+ti_h+2)
let tv_l = -(vb_vl-1/y_l)/vb_vl
let iy_l = y_l*(vb_il-va_il)
let ti_l = iy_l/(1-iy_l)
let tdm_l = (tv_l*ti_l-1)/(tv_l+ti_l+2)
let mdm_h = mag(tdm_h)
let mdm_l = mag(tdm_l)
let pdm_h = 180+180/pi*cph(tdm_h)
let pdm_l = 180+180/pi*cph(tdm_l)
* The integrator's feedback factor is zero at DC, so the DC figure is the forward gain of the
* loop: the OTA from its inputs to its outputs with every load on it.
let adm_h = mag((v(xdch.outp)-v(xdch.outn))/(v(xdch.xdut.xp)-v(xdch.xdut.xn)))
let adm_l = mag((v(xdcl.outp)-v(xdcl.outn))/(v(xdcl.xdut.xp)-v(xdcl.xdut.xn)))

* COMMON-MODE LOOP
* Both cases solve the conductance of the outer sense half from the currents at cmsp, since the kit
* resistor's value moves with the corner and the temperature. o is the voltage across the outer half
* (to outp, the output side, where the current is injected), i across the inner one (to cms). Nearly
* all of the floating current stays in the outer half, so the inner half's current in the second case
* is taken as the injection less the outer half's, not from its own solved conductance.
let o1_h = v(xcvh.xdut.cmsp)-v(xcvh.outp)
let i1_h = v(xcvh.xdut.cmsp)-v(xcvh.xdut.cms)
let o2_h = v(xcch.xdut.cmsp)-v(xcch.outp)
let i2_h = v(xcch.xdut.cmsp)-v(xcch.xdut.cms)
let det_h = o1_h*i2_h-o2_h*i1_h
let go_h = -(i1_h+i2_h)/det_h
let tvc_h = -(v(xcvh.xdut.cmsp)+1/go_h)/v(xcvh.xdut.cmsp)
let tic_h = go_h*o2_h/(1-go_h*o2_h)
let tcm_h = (tvc_h*tic_h-1)/(tvc_h+tic_h+2)
let o1_l = v(xcvl.xdut.cmsp)-v(xcvl.outp)
let i1_l = v(xcvl.xdut.cmsp)-v(xcvl.xdut.cms)
let o2_l = v(xccl.xdut.cmsp)-v(xccl.outp)
let i2_l = v(xccl.xdut.cmsp)-v(xccl.xdut.cms)
let det_l = o1_l*i2_l-o2_l*i1_l
let go_l = -(i1_l+i2_l)/det_l
let tvc_l = -(v(xcvl.xdut.cmsp)+1/go_l)/v(xcvl.xdut.cmsp)
let tic_l = go_l*o2_l/(1-go_l*o2_l)
let tcm_l = (tvc_l*tic_l-1)/(tvc_l+tic_l+2)
let mcm_h = mag(tcm_h)
let mcm_l = mag(tcm_l)
let pcm_h = 180+180/pi*cph(tcm_h)
let pcm_l = 180+180/pi*cph(tcm_l)

meas ac ugf_h when mdm_h=1 fall=last
meas ac ugf_l when mdm_l=1 fall=last
meas ac pm_h find pdm_h when mdm_h=1 fall=last
meas ac pm_l find pdm_l when mdm_l=1 fall=last
meas ac pmc_h find pcm_h when mcm_h=1 fall=last
meas ac pmc_l find pcm_l when mcm_l=1 fall=last

* FIGURES
* Each is the worse of the two input common-mode levels. C_int and the sense halves are the solved
* values at 1 kHz, printed so that a wrong or missing net shows.
let pair = vector(2)
let pair[0] = pm_h
let pair[1] = pm_l
let pm_dm_deg = vecmin(pair)
let pair[0] = pmc_h
let pair[1] = pmc_l
let pm_cm_deg = vecmin(pair)
let pair[0] = ugf_h/1e6
let pair[1] = ugf_l/1e6
let ugf_dm_mhz = vecmin(pair)
let pair[0] = 20*log10(adm_h[0])
let pair[1] = 20*log10(adm_l[0])
let dc_gain_dm_db = vecmin(pair)
let pair[0] = 20*log10(mcm_h[0])
let pair[1] = 20*log10(mcm_l[0])
let dc_gain_cm_db = vecmin(pair)
let pair[0] = imag(y_h[120])/w[120]*1e12
let pair[1] = imag(y_l[120])/w[120]*1e12
let cint_pf = vecmin(pair)
let pair[0] = 1e-3/real(go_h[120])
let pair[1] = 1e-3/real(go_l[120])
let sense_half_kohm = vecmin(pair)

* CHECKS
* A measure that found nothing, or a solved C_int or sense half far from its design value (a net
* that the extraction lacks, or a wrong one), ends the run with an error.
let left = vector(6)
let left[0] = pm_h
let left[1] = pm_l
let left[2] = pmc_h
let left[3] = pmc_l
let left[4] = ugf_h
let left[5] = ugf_l
if vecmax(left) >= unset
  echo "loop: a measure found nothing"
  quit 1
end
if cint_pf < 1 or cint_pf > 6
  echo "loop: solved C_int out of range"
  quit 1
end
if sense_half_kohm < 40 or sense_half_kohm > 120
  echo "loop: solved sense half out of range"
  quit 1
end
print pm_dm_deg pm_cm_deg dc_gain_dm_db dc_gain_cm_db ugf_dm_mhz cint_pf sense_half_kohm
.endc
.end
