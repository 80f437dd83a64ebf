vga_dc: VGA gain and linearity at 16 codes, loaded as in the channel

* INCLUDE
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/dt_bias.spice
.include ../build/netlist/dt_isink.spice
.include ../build/netlist/dt_vga.spice
.include ../build/netlist/dt_mixer.spice
.include ../build/netlist/dt_integ.spice
.include ../spice/dt_core.spice

* PARAMETERS
.param vdd=1.8 c0=0 c1=0 c2=0 c3=0

* FORCE
* The transfer is taken on a slow ramp, because a DC sweep of the extracted core steps gmin at every
* point under the simulator's HSPICE compatibility mode. At tt, codes 8 and 15, the ramp's table lay
* within 0.25 mV of output of the DC sweep's, and its gain at zero within 3 ppm.
vd sweep 0 dc 0 pwl(0 -0.15 6u 0.15)
.include vga_fixture.spice

* R_ON PROBE
* A second quad, fed from the bench, gives the switch resistance at both ends of the VGA output range.
xron ronlo ronhi ronlo_o ronhi_o pn pnb vdd 0 dt_mixer
vronlo ronlo 0 {vdd-0.8}
vronhi ronhi 0 {vdd-0.05}
ironlo ronlo_o 0 10u
ironhi ronhi_o 0 10u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let ron_lo = (v(ronlo)-v(ronlo_o))/10u
let ron_hi = (v(ronhi)-v(ronhi_o))/10u
print ron_lo ron_hi
print v(vcmi) v(vgap) i(vdd)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b0 = $code % 2
  let b1 = floor($code/2) % 2
  let b2 = floor($code/4) % 2
  let b3 = floor($code/8) % 2
  alterparam c0 = $&b0
  alterparam c1 = $&b1
  alterparam c2 = $&b2
  alterparam c3 = $&b3
  reset
  tran 100n 6u 0 10n
  linearize v(vgap) v(vgan) v(sweep)
  let vout = v(vgap) - v(vgan)
  let vin = v(sweep)
  setscale vin
  wrdata vga_dc.dat vout
  set appendwrite
end
.endc
.end
