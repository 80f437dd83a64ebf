bias_temp: dt_bias with dt_isink at -20, 27 and 85 C, tail currents at three codes

* INCLUDE
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/dt_bias.spice
.include ../build/netlist/dt_isink.spice

* PARAMETERS
.param vdd=1.8 c0=0 c1=0 c2=0 c3=0

* FORCE
vdd vdd 0 {vdd}
vc0 c0i 0 {c0*vdd}
vc1 c1i 0 {c1*vdd}
vc2 c2i 0 {c2*vdd}
vc3 c3i 0 {c3*vdd}
xb0 c0i 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xb1 c1i 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xb2 c2i 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xb3 c3i 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
* tails held at the VGA's tail node through ammeters
vta tail_a tail 0
vtb tail_b tail 0
vtc tail_c tail 0
vtail tail 0 0.45

* DUT
xbias vdd 0 nbias ota vcmi vcmo dt_bias
xsink vdd 0 nbias code3 code2 code1 code0 tail_a tail_b tail_c dt_isink
vota vdd ota 0

.control
set num_threads=1

* AT THE CORNER
alterparam c0 = 1
alterparam c1 = 1
alterparam c2 = 1
alterparam c3 = 1
reset
op
let tail_top_ua = -(i(vta) + i(vtb) + i(vtc)) * 1e6
let vcmi_v = v(vcmi)
let vcmo_v = v(vcmo)
let ota_bias_ua = i(vota) * 1e6
print tail_top_ua vcmi_v vcmo_v ota_bias_ua

* OVER TEMPERATURE
foreach code 0 4 15
  let b0 = $code % 2
  let b1 = floor($code/2) % 2
  let b2 = floor($code/4) % 2
  let b3 = floor($code/8) % 2
  alterparam c0 = $&b0
  alterparam c1 = $&b1
  alterparam c2 = $&b2
  alterparam c3 = $&b3
  reset
  foreach corner_temp -20 27 85
    set temp = $corner_temp
    op
    let tail_ua = -(i(vta) + i(vtb) + i(vtc)) * 1e6
    let vcmi_now = v(vcmi)
    echo "code $code at $corner_temp C: tail $&tail_ua uA, vcmi $&vcmi_now V"
  end
end
.endc
.end
