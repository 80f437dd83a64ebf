* DIGITAL DRIVERS
* Kit cells on the bench's own digital supply, so the supply current is dt_ana4's alone.
vdig vdig 0 {vdd}
xdpn0 pn0_s 0 0 vdig vdig pn0 sky130_fd_sc_hd__buf_2
xdpnb0 pnb0_s 0 0 vdig vdig pnb0 sky130_fd_sc_hd__buf_2
xdpn1 pn1_s 0 0 vdig vdig pn1 sky130_fd_sc_hd__buf_2
xdpnb1 pnb1_s 0 0 vdig vdig pnb1 sky130_fd_sc_hd__buf_2
xdpn2 pn2_s 0 0 vdig vdig pn2 sky130_fd_sc_hd__buf_2
xdpnb2 pnb2_s 0 0 vdig vdig pnb2 sky130_fd_sc_hd__buf_2
xdpn3 pn3_s 0 0 vdig vdig pn3 sky130_fd_sc_hd__buf_2
xdpnb3 pnb3_s 0 0 vdig vdig pnb3 sky130_fd_sc_hd__buf_2
xdrst rst_s 0 0 vdig vdig rst sky130_fd_sc_hd__buf_2
xdclk clk_cmp_s 0 0 vdig vdig clk_cmp sky130_fd_sc_hd__buf_2

* CODE
* The trim's code, or 15 while force is high.
xdc3 code3_s force_s 0 0 vdig vdig code3 sky130_fd_sc_hd__or2_2
xdc2 code2_s force_s 0 0 vdig vdig code2 sky130_fd_sc_hd__or2_2
xdc1 code1_s force_s 0 0 vdig vdig code1 sky130_fd_sc_hd__or2_2
xdc0 code0_s force_s 0 0 vdig vdig code0 sky130_fd_sc_hd__or2_2

* SENSORS
* Four sensors on one line, each a pair of kit inverters on vdrv and one MIM unit a side. The line's
* parasitic is line_units MIM units, three fewer than the channel's 141 for 25 mV steps, so that each
* step stays 2 vdrv Cs/(Cs + Cp + Cin) at every corner.
vsen vsen 0 {vdrv}
xsp0 drive_n0_s 0 0 vsen vsen senp0 sky130_fd_sc_hd__inv_2
xsn0 drive_p0_s 0 0 vsen vsen senn0 sky130_fd_sc_hd__inv_2
xsp1 drive_n1_s 0 0 vsen vsen senp1 sky130_fd_sc_hd__inv_2
xsn1 drive_p1_s 0 0 vsen vsen senn1 sky130_fd_sc_hd__inv_2
xsp2 drive_n2_s 0 0 vsen vsen senp2 sky130_fd_sc_hd__inv_2
xsn2 drive_p2_s 0 0 vsen vsen senn2 sky130_fd_sc_hd__inv_2
xsp3 drive_n3_s 0 0 vsen vsen senp3 sky130_fd_sc_hd__inv_2
xsn3 drive_p3_s 0 0 vsen vsen senn3 sky130_fd_sc_hd__inv_2
xcsp0 senp0 inp sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
xcsn0 senn0 inn sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
xcsp1 senp1 inp sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
xcsn1 senn1 inn sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
xcsp2 senp2 inp sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
xcsn2 senn2 inn sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
xcsp3 senp3 inp sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
xcsn3 senn3 inn sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
xcpp inp 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF={line_units} m={line_units}
xcpn inn 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF={line_units} m={line_units}

* REFERENCES
* Differential references around the integrators' output CM, each through 500 Ohm, the most that the
* four lanes' subtraction currents allow.
bra_p ra_p 0 v = v(vcmo) + 0.5 * v(ref_a_d)
bra_n ra_n 0 v = v(vcmo) - 0.5 * v(ref_a_d)
brb_p rb_p 0 v = v(vcmo) + 0.5 * v(ref_b_d)
brb_n rb_n 0 v = v(vcmo) - 0.5 * v(ref_b_d)
rra_p ra_p refa_p 500
rra_n ra_n refa_n 500
rrb_p rb_p refb_p 500
rrb_n rb_n refb_n 500

* COMPARATOR LOADS
xla0 cmp_a0 0 0 vdig vdig cmp_a0_l sky130_fd_sc_hd__inv_1
xlb0 cmp_b0 0 0 vdig vdig cmp_b0_l sky130_fd_sc_hd__inv_1
xla1 cmp_a1 0 0 vdig vdig cmp_a1_l sky130_fd_sc_hd__inv_1
xlb1 cmp_b1 0 0 vdig vdig cmp_b1_l sky130_fd_sc_hd__inv_1
xla2 cmp_a2 0 0 vdig vdig cmp_a2_l sky130_fd_sc_hd__inv_1
xlb2 cmp_b2 0 0 vdig vdig cmp_b2_l sky130_fd_sc_hd__inv_1
xla3 cmp_a3 0 0 vdig vdig cmp_a3_l sky130_fd_sc_hd__inv_1
xlb3 cmp_b3 0 0 vdig vdig cmp_b3_l sky130_fd_sc_hd__inv_1

* DUT
xana vdd 0 inp inn code3 code2 code1 code0 pn0 pnb0 pn1 pnb1 pn2 pnb2 pn3 pnb3 rst clk_cmp
+ refa_p refa_n refb_p refb_n outp0 outn0 outp1 outn1 outp2 outn2 outp3 outn3
+ cmp_a0 cmp_b0 cmp_a1 cmp_b1 cmp_a2 cmp_b2 cmp_a3 cmp_b3 vcmo dt_ana4
