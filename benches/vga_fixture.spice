* FORCE
vdd vdd 0 {vdd}
vc0 c0i 0 {c0*vdd}
vc1 c1i 0 {c1*vdd}
vc2 c2i 0 {c2*vdd}
vc3 c3i 0 {c3*vdd}
vpn pni 0 {vdd}
vlo loi 0 0
vhi hii 0 {vdd}
* the input rides on vcmi, as after the reset, through the sensor's source impedance
ep inp_s vcmi sweep 0 0.5
en inn_s vcmi sweep 0 -0.5
rsp inp_s inp 1k
rsn inn_s inn 1k

* DIGITAL DRIVERS
xb0 c0i 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xb1 c1i 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xb2 c2i 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xb3 c3i 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
xbpn pni 0 0 vdd vdd pn sky130_fd_sc_hd__buf_2
xbpnb loi 0 0 vdd vdd pnb sky130_fd_sc_hd__buf_2
xbrv loi 0 0 vdd vdd rst_vga sky130_fd_sc_hd__buf_2
xbri hii 0 0 vdd vdd rst_int sky130_fd_sc_hd__buf_2

* DUT
xcore vdd 0 inp inn vgap vgan rst_vga code3 code2 code1 code0
+ vcmi ibias_ota spare_ota1 spare_ota2 spare_ota3 vcmo dt_core
xmix vgap vgan mixp mixn pn pnb vdd 0 dt_mixer
xint vdd 0 mixp mixn intp intn rst_int vcmo ibias_ota dt_integ
cwvp vgap 0 30f
cwvn vgan 0 30f
cwmp mixp 0 30f
cwmn mixn 0 30f
