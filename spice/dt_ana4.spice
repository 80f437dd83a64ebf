.subckt dt_ana4 VDD VSS inp inn code3 code2 code1 code0 pn0 pnb0 pn1 pnb1 pn2 pnb2 pn3 pnb3 rst clk_cmp
+ refa_p refa_n refb_p refb_n outp0 outn0 outp1 outn1 outp2 outn2 outp3 outn3
+ cmp_a0 cmp_b0 cmp_a1 cmp_b1 cmp_a2 cmp_b2 cmp_a3 cmp_b3 vcmo
xcore VDD VSS inp inn vgap vgan rst code3 code2 code1 code0
+ vcmi bias0 bias1 bias2 bias3 vcmo dt_core

* LANES
xmix0 vgap vgan mixp0 mixn0 pn0 pnb0 VDD VSS dt_mixer
xint0 VDD VSS mixp0 mixn0 outp0 outn0 rst vcmo ibias_ota0 dt_integ
xcmpa0 VDD VSS clk_cmp outp0 outn0 refa_p refa_n cmp_a0 cmp_a0_b dt_sa
xcmpb0 VDD VSS clk_cmp outp0 outn0 refb_p refb_n cmp_b0 cmp_b0_b dt_sa
xmix1 vgap vgan mixp1 mixn1 pn1 pnb1 VDD VSS dt_mixer
xint1 VDD VSS mixp1 mixn1 outp1 outn1 rst vcmo ibias_ota1 dt_integ
xcmpa1 VDD VSS clk_cmp outp1 outn1 refa_p refa_n cmp_a1 cmp_a1_b dt_sa
xcmpb1 VDD VSS clk_cmp outp1 outn1 refb_p refb_n cmp_b1 cmp_b1_b dt_sa
xmix2 vgap vgan mixp2 mixn2 pn2 pnb2 VDD VSS dt_mixer
xint2 VDD VSS mixp2 mixn2 outp2 outn2 rst vcmo ibias_ota2 dt_integ
xcmpa2 VDD VSS clk_cmp outp2 outn2 refa_p refa_n cmp_a2 cmp_a2_b dt_sa
xcmpb2 VDD VSS clk_cmp outp2 outn2 refb_p refb_n cmp_b2 cmp_b2_b dt_sa
xmix3 vgap vgan mixp3 mixn3 pn3 pnb3 VDD VSS dt_mixer
xint3 VDD VSS mixp3 mixn3 outp3 outn3 rst vcmo ibias_ota3 dt_integ
xcmpa3 VDD VSS clk_cmp outp3 outn3 refa_p refa_n cmp_a3 cmp_a3_b dt_sa
xcmpb3 VDD VSS clk_cmp outp3 outn3 refb_p refb_n cmp_b3 cmp_b3_b dt_sa

* WIRE ESTIMATES
* Four lanes of about 360 um side by side with dt_core in the middle. The VGA outputs, the clock, the
* reset and the references run along all four as a bus of about 1500 um of metal 2 (0.2 fF/um); the long
* run sits on the VGA's low-impedance outputs, not on the mixer outputs, whose 200 kOhm would slow it.
cwvp vgap VSS 300f
cwvn vgan VSS 300f
cwck clk_cmp VSS 300f
cwrs rst VSS 300f
cwap refa_p VSS 300f
cwan refa_n VSS 300f
cwbp refb_p VSS 300f
cwbn refb_n VSS 300f
cwmp0 mixp0 VSS 30f
cwmn0 mixn0 VSS 30f
cwop0 outp0 VSS 50f
cwon0 outn0 VSS 50f
cwmp1 mixp1 VSS 30f
cwmn1 mixn1 VSS 30f
cwop1 outp1 VSS 50f
cwon1 outn1 VSS 50f
cwmp2 mixp2 VSS 30f
cwmn2 mixn2 VSS 30f
cwop2 outp2 VSS 50f
cwon2 outn2 VSS 50f
cwmp3 mixp3 VSS 30f
cwmn3 mixn3 VSS 30f
cwop3 outp3 VSS 50f
cwon3 outn3 VSS 50f

* Each OTA bias runs from dt_core to its lane, up to about 700 um of 1 um metal 2 (about 90 Ohm, 140 fF).
* The benches read each lane's bias current across this resistance.
rwb0 bias0 ibias_ota0 90
rwb1 bias1 ibias_ota1 90
rwb2 bias2 ibias_ota2 90
rwb3 bias3 ibias_ota3 90
cwb0 ibias_ota0 VSS 140f
cwb1 ibias_ota1 VSS 140f
cwb2 ibias_ota2 VSS 140f
cwb3 ibias_ota3 VSS 140f
.ends
