dt_trim in d_cosim under Icarus, six frames of a fixed comparator pattern

* INCLUDE
* none: the deck holds no transistors

* OPTIONS
.option noinit

* PARAMETERS
.param vdd=1.8

* FORCE
* Rising clk edges are the chip boundaries (200 ns), and a frame is 130 chips (26 us).
* sym_end covers chip 128 of every frame with a 10 ns lag, like a kit cell.
vsupply vdd 0 {vdd}
vclk clk 0 pwl(0 0 1n {vdd} 100n {vdd} 101n 0 200n 0) r=0
vrst rst_n 0 pwl(0 0 1.01u 0 1.011u {vdd})
vstart trim_start 0 pwl(0 0 8.01u 0 8.011u {vdd} 8.21u {vdd} 8.211u 0)
vsym sym_end 0 pwl(0 0 25.61u 0 25.611u {vdd} 25.81u {vdd} 25.811u 0 26u 0) r=0

* trim_start in chip 40 of frame 0 begins the search at the end of that frame's chip 128.
* The latches change 70 ns into chip 128 and hold until the next decision. In the SAR
* symbols cmp_b is the complement of cmp_a and must be ignored, so a swap of the two
* shows in the codes. Frames 1 to 6 give (a, b) = 10 01 10 01 01 11.
vcmpa cmp_a 0 pwl(0 0 51.67u 0 51.671u {vdd} 77.67u {vdd} 77.671u 0 103.67u 0 103.671u {vdd}
+ 129.67u {vdd} 129.671u 0 181.67u 0 181.671u {vdd})
vcmpb cmp_b 0 pwl(0 0 77.67u 0 77.671u {vdd} 103.67u {vdd} 103.671u 0 129.67u 0 129.671u {vdd})

* DUT
* One threshold at vdd/2, so that no input passes through X.
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model to_volts dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2})
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dt_trim_cosim.vvp"]

ain [clk rst_n trim_start sym_end cmp_a cmp_b] [dclk drst_n dstart dsym_end dcmp_a dcmp_b] to_logic
atrim [dclk drst_n dstart dsym_end dcmp_a dcmp_b] [dcode3 dcode2 dcode1 dcode0 ddone dok] trim_logic
aout [dcode3 dcode2 dcode1 dcode0 ddone dok] [out_code3 out_code2 out_code1 out_code0 out_done out_ok] to_volts

* SAVE
.save v(vdd) v(out_code3) v(out_code2) v(out_code1) v(out_code0) v(out_done) v(out_ok)

.control
set num_threads=1
tran 10n 182u

* CODES
* Each figure is read in the middle of chip 129, after the sample edge of its frame.
* A measure that finds nothing keeps the -1 set before it.
let high = v(vdd) / 2
let codev = 8 * (v(out_code3) gt high) + 4 * (v(out_code2) gt high) + 2 * (v(out_code1) gt high) + (v(out_code0) gt high)
let donev = v(out_done) gt high
let okv = v(out_ok) gt high

let code_reset = -1
let code_start = -1
let code_1 = -1
let code_2 = -1
let code_3 = -1
let code_4 = -1
let code_5 = -1
let code_6 = -1
let done_4 = -1
let trim_done = -1
let trim_ok = -1

meas tran code_reset find codev at=5u
meas tran code_start find codev at=25.9u
meas tran code_1 find codev at=51.9u
meas tran code_2 find codev at=77.9u
meas tran code_3 find codev at=103.9u
meas tran code_4 find codev at=129.9u
meas tran code_5 find codev at=155.9u
meas tran code_6 find codev at=181.9u
meas tran done_4 find donev at=129.9u
meas tran trim_done find donev at=181.9u
meas tran trim_ok find okv at=181.9u

* CHECKS
let missing = (code_reset lt 0) + (code_start lt 0) + (code_1 lt 0) + (code_2 lt 0) + (code_3 lt 0) + (code_4 lt 0)
let missing = missing + (code_5 lt 0) + (code_6 lt 0) + (done_4 lt 0) + (trim_done lt 0) + (trim_ok lt 0)
if missing gt 0
  echo "Error: $&missing measures of the dt_trim outputs found nothing"
  quit 1
end
if code_reset ne 8
  echo "Error: dt_trim gave code $&code_reset after reset, so its model did not run"
  quit 1
end
quit 0
.endc

.end
