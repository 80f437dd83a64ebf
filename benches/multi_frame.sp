multi_frame: one frame of four sensors on one line read by dt_ana4 at a fixed code

* INCLUDE
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/dt_bias.spice
.include ../build/netlist/dt_isink.spice
.include ../build/netlist/dt_vga.spice
.include ../build/netlist/dt_mixer.spice
.include ../build/netlist/dt_integ.spice
.include ../build/netlist/dt_sa.spice
.include ../spice/dt_core.spice
.include ../spice/dt_ana4.spice
.include ../build/stim/multi_frame.spice
.include multi_fixture.spice

* PARAMETERS
.param vdd=1.8 vdrv=1.8 line_units=138 c0=1 c1=1 c2=0 c3=0

* FORCE
vdd vdd 0 {vdd}
vc3 code3_s 0 {c3*vdd}
vc2 code2_s 0 {c2*vdd}
vc1 code1_s 0 {c1*vdd}
vc0 code0_s 0 {c0*vdd}

* SAVE
.save i(vdd) v(vdd) v(code3) v(code2) v(code1) v(code0)
+ v(outp0) v(outn0) v(outp1) v(outn1) v(outp2) v(outn2) v(outp3) v(outn3)
+ v(cmp_a0) v(cmp_b0) v(cmp_a1) v(cmp_b1) v(cmp_a2) v(cmp_b2) v(cmp_a3) v(cmp_b3)
+ v(xana.bias0) v(xana.ibias_ota0) v(xana.bias1) v(xana.ibias_ota1)
+ v(xana.bias2) v(xana.ibias_ota2) v(xana.bias3) v(xana.ibias_ota3)

.control
set num_threads=1
tran 20n 28.2u

* LANES
* The frame runs from 2 us; outputs are read 10 ns into chip 128, the latches 10 ns before the sample
* edge that ends it.
let vout0 = v(outp0) - v(outn0)
let vout1 = v(outp1) - v(outn1)
let vout2 = v(outp2) - v(outn2)
let vout3 = v(outp3) - v(outn3)
meas tran out0 find vout0 at=27.61u
meas tran out1 find vout1 at=27.61u
meas tran out2 find vout2 at=27.61u
meas tran out3 find vout3 at=27.61u
let a0v = v(cmp_a0) gt 0.9
let b0v = v(cmp_b0) gt 0.9
let a1v = v(cmp_a1) gt 0.9
let b1v = v(cmp_b1) gt 0.9
let a2v = v(cmp_a2) gt 0.9
let b2v = v(cmp_b2) gt 0.9
let a3v = v(cmp_a3) gt 0.9
let b3v = v(cmp_b3) gt 0.9
meas tran a0 find a0v at=27.79u
meas tran b0 find b0v at=27.79u
meas tran a1 find a1v at=27.79u
meas tran b1 find b1v at=27.79u
meas tran a2 find a2v at=27.79u
meas tran b2 find b2v at=27.79u
meas tran a3 find a3v at=27.79u
meas tran b3 find b3v at=27.79u

* POWER
* Each lane's OTA bias, the current that its integrator's bias diode gives to dt_core's sink, is read
* across its wire estimate of 90 Ohm.
let codev = 8 * (v(code3) gt 0.9) + 4 * (v(code2) gt 0.9) + 2 * (v(code1) gt 0.9) + (v(code0) gt 0.9)
meas tran frame_code find codev at=15u
let supply_w = -i(vdd) * v(vdd)
meas tran p_avg avg supply_w from=2.2u to=27.6u
let channel_mw = p_avg * 1e3
let ib0 = (v(xana.ibias_ota0) - v(xana.bias0)) / 90
let ib1 = (v(xana.ibias_ota1) - v(xana.bias1)) / 90
let ib2 = (v(xana.ibias_ota2) - v(xana.bias2)) / 90
let ib3 = (v(xana.ibias_ota3) - v(xana.bias3)) / 90
meas tran ib0_avg avg ib0 from=2.2u to=27.6u
meas tran ib1_avg avg ib1 from=2.2u to=27.6u
meas tran ib2_avg avg ib2 from=2.2u to=27.6u
meas tran ib3_avg avg ib3 from=2.2u to=27.6u
let ibias0_ua = ib0_avg * 1e6
let ibias1_ua = ib1_avg * 1e6
let ibias2_ua = ib2_avg * 1e6
let ibias3_ua = ib3_avg * 1e6
print out0 out1 out2 out3 a0 b0 a1 b1 a2 b2 a3 b3
print frame_code channel_mw ibias0_ua ibias1_ua ibias2_ua ibias3_ua
rusage time
.endc
.end
