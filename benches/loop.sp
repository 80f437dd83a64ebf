dt_integ loop gains, differential and common mode

* INCLUDE
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/netlist/dt_mixer.spice
.include ../build/netlist/dt_integ.spice
.include ../build/netlist/dt_bias.spice

* PARAMETERS
.param vdd=1.8

* FORCE
* Each case holds the integrator out of reset with its channel loads. The input comes from a
* VGA-like 6 kOhm load per side through dt_mixer with pn high.
.subckt loop_case vdd cm
vsupply vdd dutvdd 0
xsourcep cm vgap 0 sky130_fd_pr__res_high_po w=1 l=17.3
xsourcen cm vgan 0 sky130_fd_pr__res_high_po w=1 l=17.3
xmixer vgap vgan inp inn pn pnb vdd 0 dt_mixer
xdrivepn vdd 0 0 vdd vdd pn sky130_fd_sc_hd__buf_1
xdrivepnb 0 0 0 vdd vdd pnb sky130_fd_sc_hd__buf_1
xdriverst 0 0 0 vdd vdd rst sky130_fd_sc_hd__buf_1
* the channel's own bias
xbias vdd 0 nbias ibias_ota vcmi vcmo dt_bias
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
* C_int for the differential loop, and the head resistor inside each CMFB sense resistor for the
* common-mode loop. Each loop needs two cases, one for each injection.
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
* common mode, floating current across each sense head resistor
icvh1 xcvh.xdut.xrcp.rb xcvh.xdut.cms dc 0 ac 1
icvh2 xcvh.xdut.xrcn.rb xcvh.xdut.cms dc 0 ac 1
icvl1 xcvl.xdut.xrcp.rb xcvl.xdut.cms dc 0 ac 1
icvl2 xcvl.xdut.xrcn.rb xcvl.xdut.cms dc 0 ac 1
* common mode, current into the cut node
icch1 0 xcch.xdut.xrcp.rb dc 0 ac 1
icch2 0 xcch.xdut.xrcn.rb dc 0 ac 1
iccl1 0 xccl.xdut.xrcp.rb dc 0 ac 1
iccl2 0 xccl.xdut.xrcn.rb dc 0 ac 1

* SAVE
.save i(v.xdvh.vsupply) i(v.xdvl.vsupply)
.save v(xdvh.xdut.xp) v(xdvh.xdut.xn) v(xdvl.xdut.xp) v(xdvl.xdut.xn)
.save v(xdch.xdut.xp) v(xdch.xdut.xn) v(xdch.outp) v(xdch.outn)
.save v(xdcl.xdut.xp) v(xdcl.xdut.xn) v(xdcl.outp) v(xdcl.outn)
.save v(xcvh.xdut.xrcp.rb) v(xcvh.xdut.cms) v(xcvh.outp)
.save v(xcch.xdut.xrcp.rb) v(xcch.xdut.cms) v(xcch.outp)
.save v(xcvl.xdut.xrcp.rb) v(xcvl.xdut.cms) v(xcvl.outp)
.save v(xccl.xdut.xrcp.rb) v(xccl.xdut.cms) v(xccl.outp)

.control
set num_threads=1
op
let supply = vector(2)
let supply[0] = i(v.xdvh.vsupply)*1e6
let supply[1] = i(v.xdvl.vsupply)*1e6
let integ_ua = vecmax(supply)
print integ_ua

ac dec 20 1m 1g
let cint = @c.xdvh.xdut.xcip.c1[capacitance]
let w = 2*pi*real(frequency)
let y = j(w*cint)

* DIFFERENTIAL LOOP
* half-circuit quantities: b is the OTA input side of C_int, a its output side
let vb_h = (v(xdvh.xdut.xp)-v(xdvh.xdut.xn))/2
let tv_h = -(vb_h-1/y)/vb_h
let iy_h = y*((v(xdch.xdut.xp)-v(xdch.xdut.xn))/2-(v(xdch.outn)-v(xdch.outp))/2)
let ti_h = iy_h/(1-iy_h)
let tdm_h = (tv_h*ti_h-1)/(tv_h+ti_h+2)
let vb_l = (v(xdvl.xdut.xp)-v(xdvl.xdut.xn))/2
let tv_l = -(vb_l-1/y)/vb_l
let iy_l = y*((v(xdcl.xdut.xp)-v(xdcl.xdut.xn))/2-(v(xdcl.outn)-v(xdcl.outp))/2)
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
* Both cases solve the head and body conductances of the sense resistor from the cut node's
* currents, since the kit resistor's value moves with the corner and the temperature.
let a1_h = v(xcvh.xdut.xrcp.rb)-v(xcvh.xdut.cms)
let b1_h = v(xcvh.xdut.xrcp.rb)-v(xcvh.outp)
let a2_h = v(xcch.xdut.xrcp.rb)-v(xcch.xdut.cms)
let b2_h = v(xcch.xdut.xrcp.rb)-v(xcch.outp)
let det_h = a1_h*b2_h-a2_h*b1_h
let gh_h = -(b1_h+b2_h)/det_h
let gb_h = (a1_h+a2_h)/det_h
let tvc_h = -v(xcvh.xdut.xrcp.rb)/(v(xcvh.xdut.xrcp.rb)+1/gh_h)
let tic_h = gb_h*b2_h/(gh_h*a2_h)
let tcm_h = (tvc_h*tic_h-1)/(tvc_h+tic_h+2)
let a1_l = v(xcvl.xdut.xrcp.rb)-v(xcvl.xdut.cms)
let b1_l = v(xcvl.xdut.xrcp.rb)-v(xcvl.outp)
let a2_l = v(xccl.xdut.xrcp.rb)-v(xccl.xdut.cms)
let b2_l = v(xccl.xdut.xrcp.rb)-v(xccl.outp)
let det_l = a1_l*b2_l-a2_l*b1_l
let gh_l = -(b1_l+b2_l)/det_l
let gb_l = (a1_l+a2_l)/det_l
let tvc_l = -v(xcvl.xdut.xrcp.rb)/(v(xcvl.xdut.xrcp.rb)+1/gh_l)
let tic_l = gb_l*b2_l/(gh_l*a2_l)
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
* each is the worse of the two input common-mode levels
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
print pm_dm_deg pm_cm_deg dc_gain_dm_db dc_gain_cm_db ugf_dm_mhz
.endc
.end
