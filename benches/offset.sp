offset: OTA offset and no-signal residue of the read path at one mismatch draw

* INCLUDE
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/dt_bias.spice
.include ../build/netlist/dt_isink.spice
.include ../build/netlist/dt_vga.spice
.include ../build/netlist/dt_mixer.spice
.include ../build/netlist/dt_integ.spice
.include ../build/netlist/dt_sa.spice
.include ../spice/dt_core.spice
.include ../build/stim/nosig.spice
.include channel_fixture.spice

* PARAMETERS
.param vdd=1.8 vdrv=1.8
.param hold=0

* FORCE
vdd vdd 0 {vdd}
vcode code_s 0 {vdd}
xdc3 code_s 0 0 vdig vdig code3 sky130_fd_sc_hd__buf_2
xdc2 code_s 0 0 vdig vdig code2 sky130_fd_sc_hd__buf_2
xdc1 code_s 0 0 vdig vdig code1 sky130_fd_sc_hd__buf_2
xdc0 code_s 0 0 vdig vdig code0 sky130_fd_sc_hd__buf_2

* The VGA has its own reset driver, so that it can be held in reset while the integrator runs.
vhold hold_s 0 {hold*vdd}
xdrstv rst_s hold_s 0 0 vdig vdig rst_vga sky130_fd_sc_hd__or2_2

* DUT
* dt_ana's blocks and wire estimates, with the VGA reset split off and a test source in series with
* the integrator's positive input.
xcore vdd 0 inp inn vgap vgan rst_vga code3 code2 code1 code0
+ vcmi ibias_ota spare_ota1 spare_ota2 spare_ota3 vcmo dt_core
xmix vgap vgan mixp mixn pn pnb vdd 0 dt_mixer
vtest intp mixp 0
xint vdd 0 intp mixn outp outn rst vcmo ibias_ota dt_integ
xcmpa vdd 0 clk_cmp outp outn refa_p refa_n cmp_a cmp_a_b dt_sa
xcmpb vdd 0 clk_cmp outp outn refb_p refb_n cmp_b cmp_b_b dt_sa
cwvp vgap 0 30f
cwvn vgan 0 30f
cwmp mixp 0 30f
cwmn mixn 0 30f
cwop outp 0 50f
cwon outn 0 50f
cwck clk_cmp 0 20f
cwia ibias_ota 0 20f

* SAVE
.save v(outp) v(outn)

.control
set num_threads=1
let bad = 0

* Steps of at most 20 ns, ten a chip: at seeds 1 and 2 they moved the no-signal output by 0.1 to 0.2%
* and V_os by 0.1 to 0.2% against 8 ns, and cut the run by a third (8 ns had moved them by 0.03%
* against 4 ns).

* NO SIGNAL
* The frame starts at 1 us, and the output is read 10 ns into chip 128.
tran 20n 26.62u
let vout = v(outp) - v(outn)
let out_nosig = 10
meas tran out_nosig find vout at=26.61u
if abs(out_nosig) > 5
  let bad = bad + 1
end

* VGA HELD IN RESET
alterparam hold=1
reset
tran 20n 26.62u
let vout = v(outp) - v(outn)
let out_held = 10
let out_held_part = 10
meas tran out_held find vout at=26.61u
meas tran out_held_part find vout at=7.4u
if abs(out_held) > 5 | abs(out_held_part) > 5
  let bad = bad + 1
end

* INTEGRATOR GAIN
* The test voltage is integrated over the first 32 chips only, and its difference from the held run at
* the same instant is scaled to the symbol, to keep the seed under a minute. Against a full symbol the
* scaled gain read 0.4% low at seed 1.
alter vtest dc = 5e-3
tran 20n 7.41u
let vout = v(outp) - v(outn)
let out_test_part = 10
meas tran out_test_part find vout at=7.4u
if abs(out_test_part) > 5
  let bad = bad + 1
end

* FIGURES
let a_gain = (tran3.out_test_part - tran2.out_held_part) / 5e-3 * 128 / 32
if a_gain <= 0
  let bad = bad + 1
end
if bad > 0
  echo failed measures: $&bad
  quit 1
end
let nosig_v = tran1.out_nosig
let held_v = tran2.out_held
let vos_mv = held_v / a_gain * 1e3
let residue_v = nosig_v - held_v
print nosig_v held_v a_gain vos_mv residue_v
rusage totalcputime
.endc

.end
