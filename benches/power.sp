power: channel supply at the top code over one frame, sensor drivers excluded

* INCLUDE
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/dt_bias.spice
.include ../build/netlist/dt_isink.spice
.include ../build/netlist/dt_vga.spice
.include ../build/netlist/dt_mixer.spice
.include ../build/netlist/dt_integ.spice
.include ../build/netlist/dt_sa.spice
.include ../spice/dt_core.spice
.include ../spice/dt_ana.spice
.include ../build/stim/power.spice
.include channel_fixture.spice

* PARAMETERS
.param vdd=1.8 vdrv=1.8 c0=1 c1=1 c2=1 c3=1

* FORCE
vdd vdd 0 {vdd}
vc3 code3_s 0 {c3*vdd}
vc2 code2_s 0 {c2*vdd}
vc1 code1_s 0 {c1*vdd}
vc0 code0_s 0 {c0*vdd}
xdc3 code3_s 0 0 vdig vdig code3 sky130_fd_sc_hd__buf_2
xdc2 code2_s 0 0 vdig vdig code2 sky130_fd_sc_hd__buf_2
xdc1 code1_s 0 0 vdig vdig code1 sky130_fd_sc_hd__buf_2
xdc0 code0_s 0 0 vdig vdig code0 sky130_fd_sc_hd__buf_2

* DUT
xana vdd 0 inp inn code3 code2 code1 code0 pn pnb rst clk_cmp refa_p refa_n refb_p refb_n
+ outp outn cmp_a cmp_b vcmo dt_ana

* SAVE
* dt_ana leaves the OTA bias outputs of lanes 1 to 3 open: each sits at VSS and carries no current,
* which the open outputs' largest voltage shows.
.save i(vdd) v(vdd) v(outp) v(outn) v(xana.spare_ota1) v(xana.spare_ota2) v(xana.spare_ota3)

.control
set num_threads=1
tran 2n 28.2u
let supply_w = -i(vdd) * v(vdd)
meas tran p_avg avg supply_w from=2u to=28u
let channel_mw = p_avg * 1e3
let vdiff = v(outp) - v(outn)
meas tran sym_v find vdiff at=27.61u
meas tran open1 max v(xana.spare_ota1) from=2u to=28u
meas tran open2 max v(xana.spare_ota2) from=2u to=28u
meas tran open3 max v(xana.spare_ota3) from=2u to=28u
let open_ota_mv = 1e3 * max(max(open1, open2), open3)
print channel_mw sym_v open_ota_mv
.endc
.end
