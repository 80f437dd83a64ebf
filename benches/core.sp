core: gain of dt_core at the top code, each output into R_int through the mixer

* PARAMETERS
.param vdd=1.8

* FORCE
vdd vdd 0 {vdd}
vhi hii 0 {vdd}
vlo loi 0 0
vd sweep 0 dc 0 ac 1
* the input rides on vcmi, as after the reset, through the sensor's source impedance
ep inp_s vcmi sweep 0 0.5
en inn_s vcmi sweep 0 -0.5
rsp inp_s inp 1k
rsn inn_s inn 1k

* DIGITAL DRIVERS
xb0 hii 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xb1 hii 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xb2 hii 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xb3 hii 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
xbr loi 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xbpn hii 0 0 vdd vdd pn sky130_fd_sc_hd__buf_2
xbpnb loi 0 0 vdd vdd pnb sky130_fd_sc_hd__buf_2

* DUT
xcore vdd 0 inp inn outp outn rst code3 code2 code1 code0
+ vcmi ibias_ota spare_ota1 spare_ota2 spare_ota3 vcmo dt_core

* LOAD
* The mixer's quad with pn high, then R_int of dt_integ on each side, joined at a floating
* midpoint as with the integrator in reset. The OTA bias input of dt_integ takes ibias_ota.
.subckt core_load vdd outp outn mixp mixn mid ibias_ota pn pnb
xmn1 mixp pn outp 0 sky130_fd_pr__nfet_03v3_nvt L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmp1 mixp pnl outp vdd sky130_fd_pr__pfet_01v8 L=0.35 W=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xmn2 mixn pn outn 0 sky130_fd_pr__nfet_03v3_nvt L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmp2 mixn pnl outn vdd sky130_fd_pr__pfet_01v8 L=0.35 W=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xmn3 mixn pnb outp 0 sky130_fd_pr__nfet_03v3_nvt L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmp3 mixn pnbl outp vdd sky130_fd_pr__pfet_01v8 L=0.35 W=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xmn4 mixp pnb outn 0 sky130_fd_pr__nfet_03v3_nvt L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmp4 mixp pnbl outn vdd sky130_fd_pr__pfet_01v8 L=0.35 W=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xi1 pn 0 0 vdd vdd pnl sky130_fd_sc_hd__inv_1
xi2 pnb 0 0 vdd vdd pnbl sky130_fd_sc_hd__inv_1
xrp1 mixp rp1 0 sky130_fd_pr__res_high_po W=1.41 L=107.35
xrp2 rp1 rp2 0 sky130_fd_pr__res_high_po W=1.41 L=107.35
xrp3 rp2 rp3 0 sky130_fd_pr__res_high_po W=1.41 L=107.35
xrp4 rp3 rp4 0 sky130_fd_pr__res_high_po W=1.41 L=107.35
xrp5 rp4 rp5 0 sky130_fd_pr__res_high_po W=1.41 L=107.35
xrp6 rp5 rp6 0 sky130_fd_pr__res_high_po W=1.41 L=107.35
xrp7 rp6 rp7 0 sky130_fd_pr__res_high_po W=1.41 L=107.35
xrp8 rp7 mid 0 sky130_fd_pr__res_high_po W=1.41 L=107.35
xrn1 mixn rn1 0 sky130_fd_pr__res_high_po W=1.41 L=107.35
xrn2 rn1 rn2 0 sky130_fd_pr__res_high_po W=1.41 L=107.35
xrn3 rn2 rn3 0 sky130_fd_pr__res_high_po W=1.41 L=107.35
xrn4 rn3 rn4 0 sky130_fd_pr__res_high_po W=1.41 L=107.35
xrn5 rn4 rn5 0 sky130_fd_pr__res_high_po W=1.41 L=107.35
xrn6 rn5 rn6 0 sky130_fd_pr__res_high_po W=1.41 L=107.35
xrn7 rn6 rn7 0 sky130_fd_pr__res_high_po W=1.41 L=107.35
xrn8 rn7 mid 0 sky130_fd_pr__res_high_po W=1.41 L=107.35
xpb ibias_ota ibias_ota sb vdd sky130_fd_pr__pfet_01v8 L=6 W=48 nf=4 m=2 ad=6.96 as=10.44 pd=49.16 ps=73.74
xrb sb vdd 0 sky130_fd_pr__res_high_po W=1.41 L=102.98 m=2
.ends
xload vdd outp outn mixp mixn mid ibias_ota pn pnb core_load

* SAVE
.save v(outp) v(outn)

.control
set num_threads=1
op
ac lin 1 1k 1k
let gain_c15 = abs(v(outp) - v(outn))
print gain_c15
.endc
.end
