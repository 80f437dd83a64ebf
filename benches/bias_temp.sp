bias_temp: dt_core at -20, 27 and 85 C, vcmi and the tail current at three codes, read at its ports

* INCLUDE
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/dt_bias.spice
.include ../build/netlist/dt_isink.spice
.include ../build/netlist/dt_vga.spice
.include ../spice/dt_core.spice

* PARAMETERS
.param vdd=1.8 c0=0 c1=0 c2=0 c3=0

* FORCE
vdd vdd 0 {vdd}
vc0 c0i 0 {c0*vdd}
vc1 c1i 0 {c1*vdd}
vc2 c2i 0 {c2*vdd}
vc3 c3i 0 {c3*vdd}
vlo loi 0 0
xb0 c0i 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xb1 c1i 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xb2 c2i 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xb3 c3i 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
xbr loi 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
* inputs on vcmi through the sensor's source impedance
rinp inp vcmi 1k
rinn inn vcmi 1k
* The outputs are held at the supply through ammeters, so R_L carries no current and the whole tail
* current of the triplet comes through them.
vop vdd outp 0
von vdd outn 0
vota vdd ibias_ota 0

* DUT
xcore vdd 0 inp inn outp outn rst code3 code2 code1 code0
+ vcmi ibias_ota spare_ota1 spare_ota2 spare_ota3 vcmo dt_core

.control
set num_threads=1

* AT THE CORNER
alterparam c0 = 1
alterparam c1 = 1
alterparam c2 = 1
alterparam c3 = 1
reset
op
let tail_top_ua = (i(vop) + i(von)) * 1e6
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
    let tail_ua = (i(vop) + i(von)) * 1e6
    let vcmi_now = v(vcmi)
    echo "code $code at $corner_temp C: tail $&tail_ua uA, vcmi $&vcmi_now V"
  end
end
.endc
.end
