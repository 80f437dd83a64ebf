channel: the whole channel on transistors with the trim search in d_cosim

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
.include ../build/stim/channel.spice
.include channel_fixture.spice

* PARAMETERS
.param vdd=1.8 vdrv=1.8

* FORCE
vdd vdd 0 {vdd}
* Chip clock of the trim logic: rising edges at the chip boundaries.
vclk clk_s 0 pulse(0 {vdd} 0 1n 1n 99n 200n)
vrstn rst_n_s 0 pwl(0 0 2u 0 2.001u {vdd})
vstart trim_start_s 0 pwl(0 0 9.45u 0 9.451u {vdd} 9.65u {vdd} 9.651u 0)

* TRIM LOGIC
* One threshold at vdd/2, because an undefined band would give Icarus two rising clock edges.
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model to_volts dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2})
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dt_trim_cosim.vvp"]
ain [clk_s rst_n_s trim_start_s sym_end_s cmp_a cmp_b] [dclk drst_n dstart dsym_end dcmp_a dcmp_b] to_logic
atrim [dclk drst_n dstart dsym_end dcmp_a dcmp_b] [dcode3 dcode2 dcode1 dcode0 ddone dok] trim_logic
aout [dcode3 dcode2 dcode1 dcode0 ddone dok] [code3_s code2_s code1_s code0_s done ok] to_volts
xdc3 code3_s 0 0 vdig vdig code3 sky130_fd_sc_hd__buf_2
xdc2 code2_s 0 0 vdig vdig code2 sky130_fd_sc_hd__buf_2
xdc1 code1_s 0 0 vdig vdig code1 sky130_fd_sc_hd__buf_2
xdc0 code0_s 0 0 vdig vdig code0 sky130_fd_sc_hd__buf_2

* DUT
xana vdd 0 inp inn code3 code2 code1 code0 pn pnb rst clk_cmp refa_p refa_n refb_p refb_n
+ outp outn cmp_a cmp_b vcmo dt_ana

* SAVE
.save v(outp) v(outn) v(inp) v(inn) v(cmp_a) v(cmp_b) v(code3) v(code2) v(code1) v(code0) v(done) v(ok)

.control
set num_threads=1
* Steps of at most 20 ns, ten a chip; the step control adds the points that the edges need. At tt,
* 10, 20 and 40 ns gave every figure the same to 0.01 mV in 462, 433 and 418 s of analysis; 4 ns
* took about a fifth longer than 10 ns.
tran 20n 244.2u

let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let codev = 8 * (v(code3) gt 0.9) + 4 * (v(code2) gt 0.9) + 2 * (v(code1) gt 0.9) + (v(code0) gt 0.9)
let cmpa = v(cmp_a) gt 0.9
let cmpb = v(cmp_b) gt 0.9

* FRAMES
* Frame f starts at 10 us + (f-1) 26 us. The output is read 10 ns into chip 128, the latches 10 ns
* before the sample edge that ends it, and the code in the middle of chip 129.
meas tran out_f1 find vout at=35.61u
meas tran out_f2 find vout at=61.61u
meas tran out_f3 find vout at=87.61u
meas tran out_f4 find vout at=113.61u
meas tran out_f5 find vout at=139.61u
meas tran out_f6 find vout at=165.61u
meas tran out_f7 find vout at=191.61u
meas tran out_f8 find vout at=217.61u
meas tran out_f9 find vout at=243.61u
meas tran code_f1 find codev at=35.9u
meas tran code_f2 find codev at=61.9u
meas tran code_f3 find codev at=87.9u
meas tran code_f4 find codev at=113.9u
meas tran code_f5 find codev at=139.9u
meas tran code find codev at=243.9u
let donev = v(done) gt 0.9
let okv = v(ok) gt 0.9
meas tran trim_done find donev at=243.9u
meas tran trim_ok find okv at=243.9u
meas tran cmpa_pos find cmpa at=165.79u
meas tran cmpb_pos find cmpb at=165.79u
meas tran cmpa_neg find cmpa at=191.79u
meas tran cmpb_neg find cmpb at=191.79u

* SENSOR STEP
* The main code falls from 1 to 0 at chip 7; the step is read across that edge in the positive symbol.
meas tran vin_before find vin at=141.395u
meas tran vin_after find vin at=141.5u
let step_mv = (vin_before - vin_after) * 1e3

* FIGURES
let sym_pos_v = out_f6
let sym_neg_v = out_f7
let sym_min_v = (sym_pos_v - sym_neg_v - abs(sym_pos_v + sym_neg_v)) / 2
let sign_errors = (1 - cmpa_pos) + (1 - cmpb_pos) + cmpa_neg + cmpb_neg
let wrong_abs_v = abs(out_f8)
let nosig_abs_v = abs(out_f9)
print code_f1 code_f2 code_f3 code_f4 code_f5 trim_done trim_ok
print out_f1 out_f2 out_f3 out_f4 out_f5
print step_mv sym_pos_v sym_neg_v sym_min_v sign_errors wrong_abs_v nosig_abs_v code
linearize vout codev
wrdata channel_out.dat vout codev
rusage time
.endc
.end
