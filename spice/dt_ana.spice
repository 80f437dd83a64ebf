.subckt dt_ana VDD VSS inp inn code3 code2 code1 code0 pn pnb rst clk_cmp refa_p refa_n refb_p refb_n
+ outp outn cmp_a cmp_b vcmo
* The OTA bias outputs of lanes 1 to 3 are left open and draw nothing.
xcore VDD VSS inp inn vgap vgan rst code3 code2 code1 code0
+ vcmi ibias_ota spare_ota1 spare_ota2 spare_ota3 vcmo dt_core
xmix vgap vgan mixp mixn pn pnb VDD VSS dt_mixer
xint VDD VSS mixp mixn outp outn rst vcmo ibias_ota dt_integ
xcmpa VDD VSS clk_cmp outp outn refa_p refa_n cmp_a cmp_a_b dt_sa
xcmpb VDD VSS clk_cmp outp outn refb_p refb_n cmp_b cmp_b_b dt_sa

* WIRE ESTIMATES
* Routing between the blocks until the macro is drawn: about 0.2 fF/um of metal 2.
cwvp vgap VSS 30f
cwvn vgan VSS 30f
cwmp mixp VSS 30f
cwmn mixn VSS 30f
cwop outp VSS 50f
cwon outn VSS 50f
cwck clk_cmp VSS 20f
cwia ibias_ota VSS 20f
.ends
