noise: channel output noise at the end of one symbol at the top code, an estimate from .noise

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

* OPTIONS
* KLU gives wrong .noise results, so the sparse solver is chosen.
.options sparse

* PARAMETERS
.param vdd=1.8

* FORCE
* Code 15, and pn held high, so the mixer is static. rst and clk_cmp stay low, so the integrator
* runs and the comparators stay in precharge, as through chips 0 to 127.
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0
xdc3 high 0 0 vdig vdig code3 sky130_fd_sc_hd__buf_2
xdc2 high 0 0 vdig vdig code2 sky130_fd_sc_hd__buf_2
xdc1 high 0 0 vdig vdig code1 sky130_fd_sc_hd__buf_2
xdc0 high 0 0 vdig vdig code0 sky130_fd_sc_hd__buf_2
xdpn high 0 0 vdig vdig pn sky130_fd_sc_hd__buf_2
xdpnb low 0 0 vdig vdig pnb sky130_fd_sc_hd__buf_2
xdrst low 0 0 vdig vdig rst sky130_fd_sc_hd__buf_2
xdclk low 0 0 vdig vdig clk_cmp sky130_fd_sc_hd__buf_2

* SENSOR
* The sense and parasitic capacitors of the channel bench, driven differentially by vsig. In the
* channel the inputs float on them between resets, so a noiseless resistor gives them vcmi here.
vsig sig 0 dc 0 ac 1
esp senp 0 sig 0 0.5
esn senn 0 sig 0 -0.5
xcsp senp inp sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
xcsn senn inn sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
xcpp inp 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=141 m=141
xcpn inn 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=141 m=141
rbiasp inp xana.vcmi 1g noisy=0
rbiasn inn xana.vcmi 1g noisy=0

* REFERENCES
* The thresholds of the signed symbols, +0.2 V and -0.2 V, each side through 2 kOhm.
bra_p ra_p 0 v = v(vcmo) + 0.1
bra_n ra_n 0 v = v(vcmo) - 0.1
brb_p rb_p 0 v = v(vcmo) - 0.1
brb_n rb_n 0 v = v(vcmo) + 0.1
rra_p ra_p refa_p 2k
rra_n ra_n refa_n 2k
rrb_p rb_p refb_p 2k
rrb_n rb_n refb_n 2k
xla cmp_a 0 0 vdig vdig cmp_a_l sky130_fd_sc_hd__inv_1
xlb cmp_b 0 0 vdig vdig cmp_b_l sky130_fd_sc_hd__inv_1

* The operating point would leave the SR latches at their metastable balance, so noiseless
* pull-downs put them in one of their states.
rpulla cmp_a 0 100k noisy=0
rpullb cmp_b 0 100k noisy=0

* DUT
xana vdd 0 inp inn code3 code2 code1 code0 pn pnb rst clk_cmp refa_p refa_n refb_p refb_n
+ outp outn cmp_a cmp_b vcmo dt_ana

* RESISTOR NOISE CHECK
* A lone high-resistance poly resistor of the integrator's size, fed 1 uA, and the temperature.
irlone 0 rlone dc 1u ac 1
xrlone rlone 0 0 sky130_fd_pr__res_high_po W=1.41 L=107.35 mult=1 m=1
btemp kelvin 0 v = temper + 273.15

* SAVE
* No .save line: with one, .noise finds its spectra outside the list and writes nothing.

.control
set num_threads=1
op
let kelvin = v(kelvin)
let r_lone = v(rlone) / 1u
let out_dc_v = v(outp) - v(outn)
let out_cm_v = (v(outp) + v(outn)) / 2
print kelvin r_lone out_dc_v out_cm_v v(vcmo) v(xana.vcmi)

* An integrator that has run into a rail has no noise gain to speak of.
if abs(out_dc_v) gt 0.1
  echo "Error: the integrator's operating point is $&out_dc_v V differential, not near balance"
  quit 1
end

* POLY RESISTOR NOISE
noise v(rlone) irlone dec 1 1k 10k
setplot previous
let resistor_noise_ratio = onoise_spectrum[0]^2 / (4 * 1.380649e-23 * op1.kelvin * op1.r_lone)
print resistor_noise_ratio
if abs(resistor_noise_ratio - 1) gt 0.05
  echo "Error: the kit's poly resistor gives $&resistor_noise_ratio of 4kTR in .noise"
  quit 1
end

* VGA GAIN AT 2.5 MHZ
ac lin 1 2.5meg 2.5meg
let vga_gain = abs(v(xana.vgap) - v(xana.vgan)) / abs(v(inp) - v(inn))
print vga_gain
if vga_gain lt 0.1
  echo "Error: VGA gain $&vga_gain at code 15"
  quit 1
end
set vga_gain_value = "$&vga_gain"

* VGA OUTPUT NOISE
* Read at 10 kHz, inside its flicker noise, and at 2.5 MHz, the middle of the code's band.
noise v(xana.vgap, xana.vgan) vsig dec 1 10k 100k
setplot previous
let vga_noise_10k_nv_rthz = onoise_spectrum[0] * 1e9
print vga_noise_10k_nv_rthz
noise v(xana.vgap, xana.vgan) vsig dec 1 2.5meg 25meg
setplot previous
let vga_noise_nv_rthz = onoise_spectrum[0] * 1e9
let vga_in_noise_nv_rthz = vga_noise_nv_rthz / $vga_gain_value
print vga_noise_nv_rthz vga_in_noise_nv_rthz

* INTEGRATOR OUTPUT
noise v(outp, outn) vsig dec 1 1meg 10meg
setplot previous
let out_noise_1mhz_nv_rthz = onoise_spectrum[0] * 1e9
print out_noise_1mhz_nv_rthz

* SPECTRA ON ONE GRID
* Output and VGA densities, and the gain from the VGA output to the integrator output.
noise v(outp, outn) vsig dec 100 1 1g
setplot previous
let out_density = onoise_spectrum^2
set out_plot = "$curplot"
noise v(xana.vgap, xana.vgan) vsig dec 100 1 1g
setplot previous
let vga_density = onoise_spectrum^2
set vga_plot = "$curplot"
ac dec 100 1 1g
let follow = mag((v(outp) - v(outn)) / (v(xana.vgap) - v(xana.vgan)))^2
let frequency_hz = real(frequency)
let vga_share = {$vga_plot}.vga_density * follow
let after_share = {$out_plot}.out_density - vga_share
let last = length(frequency_hz) - 1
let below = last - 1
let f_low = frequency_hz[0,$&below]
let f_high = frequency_hz[1,$&last]

* CODE
* The main code as the stimulus writer makes it (x^7 + x^3 + 1 seeded with ones, output from stage
* 7, chip 127 low), as +-1, and its aperiodic autocorrelation.
let chip_s = 200n
let stage = vector(7) * 0 + 1
let code = vector(128) * 0 - 1
let k = 0
while k lt 127
  let code[k] = 2 * stage[6] - 1
  let feedback = (stage[6] + stage[2]) % 2
  let stage[6] = stage[5]
  let stage[5] = stage[4]
  let stage[4] = stage[3]
  let stage[3] = stage[2]
  let stage[2] = stage[1]
  let stage[1] = stage[0]
  let stage[0] = feedback
  let k = k + 1
end
let code_sum = mean(code) * length(code)
if abs(code_sum) gt 0.5
  echo "Error: the code sums to $&code_sum, not 0"
  quit 1
end
let lag_product = vector(130) * 0
let d = 0
while d lt 128
  let top = 127 - d
  let lag_product[d] = mean(code[0,$&top] * code[$&d,127]) * (top + 1)
  let d = d + 1
end

* WEIGHTS
* Reset to end of symbol, the output change weights a density by 4 sin^2(pi f T) with a static
* mixer, and the VGA's density by 4 sin^2(pi f Tc) |sum c_k exp(-j 2 pi f k Tc)|^2 behind the code.
* The second is a cosine series in f with the coefficients w below. Each grid interval takes the
* mean density times the exact integral of the weight, because the weights swing faster than the
* grid above about 1 MHz.
let symbol_s = 128 * chip_s
let static_weight = 2 * (f_high - f_low) - (sin(2 * pi * f_high * symbol_s) - sin(2 * pi * f_low * symbol_s)) / (pi * symbol_s)
let code_weight = (2 * lag_product[0] - 2 * lag_product[1]) * (f_high - f_low)
let d = 1
while d le 128
  let w = 2 * lag_product[d] - lag_product[d - 1] - lag_product[d + 1]
  let code_weight = code_weight + w * (sin(2 * pi * f_high * d * chip_s) - sin(2 * pi * f_low * d * chip_s)) / (pi * d * chip_s)
  let d = d + 1
end

* VARIANCES
* The part that arises from the mixer on is not chopped and takes the static weight.
let vga_mean = (vga_share[0,$&below] + vga_share[1,$&last]) / 2
let after_mean = (after_share[0,$&below] + after_share[1,$&last]) / 2
let static_mean = ({$out_plot}.out_density[0,$&below] + {$out_plot}.out_density[1,$&last]) / 2
let static_variance = mean(static_mean * static_weight) * length(static_weight)
let vga_variance = mean(vga_mean * code_weight) * length(code_weight)
let after_variance = mean(after_mean * static_weight) * length(static_weight)
let negative = (static_variance le 0) + (vga_variance le 0) + (after_variance le 0)
if negative gt 0
  echo "Error: a noise variance is not positive"
  quit 1
end
let out_noise_static_uv = sqrt(static_variance) * 1e6
let out_noise_vga_uv = sqrt(vga_variance) * 1e6
let out_noise_after_uv = sqrt(after_variance) * 1e6
let out_noise_rms_uv = sqrt(vga_variance + after_variance) * 1e6
print out_noise_static_uv out_noise_vga_uv out_noise_after_uv out_noise_rms_uv
rusage totalcputime
.endc
.end
