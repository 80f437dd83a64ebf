startup: dt_core from 0 V on 1 us and 1 ms supply ramps, read at the OTA bias port

* INCLUDE
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/dt_bias.spice
.include ../build/netlist/dt_isink.spice
.include ../build/netlist/dt_vga.spice
.include ../build/netlist/dt_integ.spice
.include ../spice/dt_core.spice

* PARAMETERS
.param vdd=1.8 ramp=1u

* FORCE
* Every source rises with the supply, the code pins and the resets held low by kit cells.
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
xblo 0 0 0 vdd vdd lo sky130_fd_sc_hd__buf_2
xbhi vdd 0 0 vdd vdd hi sky130_fd_sc_hd__buf_2
rinp inp vcmi 1k
rinn inn vcmi 1k

* DUT
xcore vdd 0 inp inn vgap vgan lo lo lo lo lo
+ vcmi ibias_ota spare_ota1 spare_ota2 spare_ota3 vcmo dt_core
* dt_integ in reset, its bias input on the port through an ammeter
vmeter ibias_int ibias_ota 0
xint vdd 0 vgap vgan intp intn hi vcmo ibias_int dt_integ

* SAVE
.save i(vmeter) i(vdd)

.control
set num_threads=1
op
let i_op = i(vmeter)
let supply_op = -i(vdd)
print i_op supply_op
tran 10n 21u uic
meas tran i_fast avg i(vmeter) from=19u to=21u
alterparam ramp=1m
reset
tran 1u 1.02m uic
meas tran i_slow avg i(vmeter) from=1.01m to=1.02m
let fast_ratio = tran1.i_fast / op1.i_op
let slow_ratio = i_slow / op1.i_op
let i_op_ua = op1.i_op * 1e6
print i_op_ua fast_ratio slow_ratio
.endc
.end
