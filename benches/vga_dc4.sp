vga_dc4: VGA gain at the lowest and highest code, loaded by four lanes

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
* The same ramp slope as vga_dc, over the +-20 mV that the gain at zero needs.
vd sweep 0 dc 0 pwl(0 -0.02 0.8u 0.02)
.include vga_fixture.spice

* LANES 1 TO 3
* Each lane as the fixture's lane 0, its integrator in reset on its own OTA bias output, with the
* same wire estimate on its share of the VGA outputs.
.subckt lane vdd vgap vgan pn pnb rst_int vcmo ibias
xmix vgap vgan mixp mixn pn pnb vdd 0 dt_mixer
xint vdd 0 mixp mixn intp intn rst_int vcmo ibias dt_integ
cwvp vgap 0 30f
cwvn vgan 0 30f
cwmp mixp 0 30f
cwmn mixn 0 30f
.ends
xlane1 vdd vgap vgan pn pnb rst_int vcmo spare_ota1 lane
xlane2 vdd vgap vgan pn pnb rst_int vcmo spare_ota2 lane
xlane3 vdd vgap vgan pn pnb rst_int vcmo spare_ota3 lane

* SAVE
.save v(vgap) v(vgan) v(sweep)

.control
set num_threads=1
foreach code 0 15
  let bit = floor($code/8)
  alterparam c0 = $&bit
  alterparam c1 = $&bit
  alterparam c2 = $&bit
  alterparam c3 = $&bit
  reset
  tran 20n 0.8u 0 10n
  let vout = v(vgap) - v(vgan)
  meas tran above find vout when sweep=0.005
  meas tran below find vout when sweep=-0.005
  let gain_c$code = (above - below)/0.01
  print gain_c$code
end
.endc
.end
