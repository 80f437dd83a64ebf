nosig: channel output with no signal at the top code, one frame after power-up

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
.include ../build/stim/nosig.spice
.include channel_fixture.spice

* PARAMETERS
.param vdd=1.8 vdrv=1.8

* FORCE
vdd vdd 0 {vdd}
vcode code_s 0 {vdd}
xdc3 code_s 0 0 vdig vdig code3 sky130_fd_sc_hd__buf_2
xdc2 code_s 0 0 vdig vdig code2 sky130_fd_sc_hd__buf_2
xdc1 code_s 0 0 vdig vdig code1 sky130_fd_sc_hd__buf_2
xdc0 code_s 0 0 vdig vdig code0 sky130_fd_sc_hd__buf_2

* DUT
xana vdd 0 inp inn code3 code2 code1 code0 pn pnb rst clk_cmp refa_p refa_n refb_p refb_n
+ outp outn cmp_a cmp_b vcmo dt_ana

* SAVE
.save v(outp) v(outn)

.control
set num_threads=1

* The frame starts at 1 us, and the output is read 10 ns into chip 128. Steps of at most 20 ns moved
* the offset deck's no-signal output by 0.1 to 0.2% against 8 ns at seeds 1 and 2.
tran 20n 26.62u
let vout = v(outp) - v(outn)
let nosig_v = 10
meas tran nosig_v find vout at=26.61u
if abs(nosig_v) > 5
  echo failed measure: nosig_v
  quit 1
end
let nosig_abs_v = abs(nosig_v)
print nosig_v nosig_abs_v
rusage totalcputime
.endc

.end
