.subckt dt_core VDD VSS inp inn outp outn rst code3 code2 code1 code0 vcmi ibias_ota0 ibias_ota1
+ ibias_ota2 ibias_ota3 vcmo
xbias VDD VSS nbias ibias_ota0 ibias_ota1 ibias_ota2 ibias_ota3 vcmi vcmo dt_bias
xsink VDD VSS nbias vcmi code3 code2 code1 code0 tail_a tail_b tail_c dt_isink
xvga VDD VSS inp inn outp outn rst vcmi tail_a tail_b tail_c dt_vga
.ends
