v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1 W=2 L=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=lMN1t sig_type=std_logic lab=nbias}
C {lab_pin.sym} -20 200 0 0 {name=lMN1g sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 230 0 0 {name=lMN1s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=lMN1b sig_type=std_logic lab=VSS}
T {reference device, 2/4 fingers, long for ro so I_b holds over the supply range, same finger as the sink units} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MN2 W=2 L=4 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=lMN2t sig_type=std_logic lab=kc}
C {lab_pin.sym} 280 200 0 0 {name=lMN2g sig_type=std_logic lab=nbias}
C {lab_pin.sym} 320 230 0 0 {name=lMN2s sig_type=std_logic lab=rs}
C {lab_pin.sym} 320 200 0 0 {name=lMN2b sig_type=std_logic lab=VSS}
T {K=4 copies of MN1} 340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -50 0 0 {name=MD3 W=4 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -80 0 0 {name=lMD3t sig_type=std_logic lab=xg}
C {lab_pin.sym} -20 -50 0 0 {name=lMD3g sig_type=std_logic lab=xg}
C {lab_pin.sym} 20 -20 0 0 {name=lMD3s sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 -50 0 0 {name=lMD3b sig_type=std_logic lab=VSS}
T {cascode bias, a diode on MN1, so xg = nbias + Vgs and MC2 holds kc near nbias; low threshold so that MP1 keeps 0.3 V at 1.62 V and -20 C} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -50 0 0 {name=MC2 W=4 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -80 0 0 {name=lMC2t sig_type=std_logic lab=pgate}
C {lab_pin.sym} 280 -50 0 0 {name=lMC2g sig_type=std_logic lab=xg}
C {lab_pin.sym} 320 -20 0 0 {name=lMC2s sig_type=std_logic lab=kc}
C {lab_pin.sym} 320 -50 0 0 {name=lMC2b sig_type=std_logic lab=VSS}
T {cascode of MN2, equal to MD3, so the drain of MN2 no longer follows VDD; in triode at the low end of the supply, where MN2 still saturates} 340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MP1 W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=lMP1t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 200 0 0 {name=lMP1g sig_type=std_logic lab=pgate}
C {lab_pin.sym} 920 230 0 0 {name=lMP1s sig_type=std_logic lab=xg}
C {lab_pin.sym} 920 200 0 0 {name=lMP1b sig_type=std_logic lab=VDD}
T {unity PMOS mirror, L=4 for ro against VDD} 940 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MP2 W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=lMP2t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 200 0 0 {name=lMP2g sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1220 230 0 0 {name=lMP2s sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1220 200 0 0 {name=lMP2b sig_type=std_logic lab=VDD}
T {diode of the PMOS mirror} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=MS1 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=lMS1t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 200 0 0 {name=lMS1g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 230 0 0 {name=lMS1s sig_type=std_logic lab=st}
C {lab_pin.sym} 1520 200 0 0 {name=lMS1b sig_type=std_logic lab=VDD}
T {start-up pull-up, well under 1 uA} 1540 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=MS2 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=lMS2t sig_type=std_logic lab=pgate}
C {lab_pin.sym} -20 450 0 0 {name=lMS2g sig_type=std_logic lab=st}
C {lab_pin.sym} 20 480 0 0 {name=lMS2s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 450 0 0 {name=lMS2b sig_type=std_logic lab=VSS}
T {start-up kick, pulls pgate down while nbias is low} 40 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 450 0 0 {name=MS3 W=4 L=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 420 0 0 {name=lMS3t sig_type=std_logic lab=st}
C {lab_pin.sym} 280 450 0 0 {name=lMS3g sig_type=std_logic lab=nbias}
C {lab_pin.sym} 320 480 0 0 {name=lMS3s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 450 0 0 {name=lMS3b sig_type=std_logic lab=VSS}
T {start-up sense, twice MN1 so it wins over MS1 once running} 340 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 450 0 0 {name=MO0 W=2 L=4 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 420 0 0 {name=lMO0t sig_type=std_logic lab=ibias_ota0}
C {lab_pin.sym} 580 450 0 0 {name=lMO0g sig_type=std_logic lab=nbias}
C {lab_pin.sym} 620 480 0 0 {name=lMO0s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 450 0 0 {name=lMO0b sig_type=std_logic lab=VSS}
T {OTA bias sink of lane 0, about 7 uA at tt; an output that no lane uses floats and draws nothing} 640 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 450 0 0 {name=MO1 W=2 L=4 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 420 0 0 {name=lMO1t sig_type=std_logic lab=ibias_ota1}
C {lab_pin.sym} 1480 450 0 0 {name=lMO1g sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1520 480 0 0 {name=lMO1s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 450 0 0 {name=lMO1b sig_type=std_logic lab=VSS}
T {OTA bias sink of lane 1, equal to MO0} 1540 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 700 0 0 {name=MO2 W=2 L=4 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 670 0 0 {name=lMO2t sig_type=std_logic lab=ibias_ota2}
C {lab_pin.sym} 1480 700 0 0 {name=lMO2g sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1520 730 0 0 {name=lMO2s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 700 0 0 {name=lMO2b sig_type=std_logic lab=VSS}
T {OTA bias sink of lane 2, equal to MO0} 1540 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 450 0 0 {name=MO3 W=2 L=4 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 420 0 0 {name=lMO3t sig_type=std_logic lab=ibias_ota3}
C {lab_pin.sym} 880 450 0 0 {name=lMO3g sig_type=std_logic lab=nbias}
C {lab_pin.sym} 920 480 0 0 {name=lMO3s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 450 0 0 {name=lMO3b sig_type=std_logic lab=VSS}
T {OTA bias sink of lane 3, equal to MO0} 940 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 450 0 0 {name=MP3 W=8 L=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 420 0 0 {name=lMP3t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 450 0 0 {name=lMP3g sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1220 480 0 0 {name=lMP3s sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1220 450 0 0 {name=lMP3b sig_type=std_logic lab=VDD}
T {vcmi branch, 4 x I_b} 1240 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 700 0 0 {name=Q1 model=pnp_05v5_W0p68L0p68 m=1 spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=lQ1e sig_type=std_logic lab=vx}
C {lab_pin.sym} -20 700 0 0 {name=lQ1b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 730 0 0 {name=lQ1c sig_type=std_logic lab=VSS}
T {Vbe part of vcmi, a substrate PNP, which keeps the NMOS threshold out of vcmi} 40 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 700 0 0 {name=CX model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 670 0 0 {name=lCXa sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 300 730 0 0 {name=lCXb sig_type=std_logic lab=VSS}
T {holds vcmi through the input reset} 340 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 700 0 0 {name=MP4 W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=lMP4t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 700 0 0 {name=lMP4g sig_type=std_logic lab=pgate}
C {lab_pin.sym} 620 730 0 0 {name=lMP4s sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 620 700 0 0 {name=lMP4b sig_type=std_logic lab=VDD}
T {vcmo branch, I_b} 640 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=MD2 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=lMD2t sig_type=std_logic lab=vo}
C {lab_pin.sym} 1180 700 0 0 {name=lMD2g sig_type=std_logic lab=vo}
C {lab_pin.sym} 1220 730 0 0 {name=lMD2s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 700 0 0 {name=lMD2b sig_type=std_logic lab=VSS}
T {Vgs part of vcmo} 1240 740 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p1 lab=VSS}
C {opin.sym} -300 80 0 0 {name=p2 lab=nbias}
C {opin.sym} -300 120 0 0 {name=p3 lab=ibias_ota0}
C {opin.sym} -300 160 0 0 {name=p4 lab=ibias_ota1}
C {opin.sym} -300 200 0 0 {name=p5 lab=ibias_ota2}
C {opin.sym} -300 240 0 0 {name=p6 lab=ibias_ota3}
C {opin.sym} -300 280 0 0 {name=p7 lab=vcmi}
C {opin.sym} -300 320 0 0 {name=p8 lab=vcmo}
T {Beta multiplier on an NMOS core. I_b = 2(1-1/sqrt(K))^2/(beta R_b^2) with K=4, about 1.8 uA at tt.} 0 -200 0 0 0.3 0.3 {}
T {nbias is the gate of MN1, the reference device whose type, length and inversion level dt_isink copies.} 0 -170 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 950 0 0 {name=RB1 W=1.41 L=6.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 920 0 0 {name=lRB1p sig_type=std_logic lab=rs}
C {lab_pin.sym} 0 980 0 0 {name=lRB1m sig_type=std_logic lab=rb1}
C {lab_pin.sym} -20 950 0 0 {name=lRB1b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 120 950 0 0 {name=RB2 W=1.41 L=6.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 120 920 0 0 {name=lRB2p sig_type=std_logic lab=rb1}
C {lab_pin.sym} 120 980 0 0 {name=lRB2m sig_type=std_logic lab=rb2}
C {lab_pin.sym} 100 950 0 0 {name=lRB2b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 950 0 0 {name=RB3 W=1.41 L=6.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 920 0 0 {name=lRB3p sig_type=std_logic lab=rb2}
C {lab_pin.sym} 240 980 0 0 {name=lRB3m sig_type=std_logic lab=rb3}
C {lab_pin.sym} 220 950 0 0 {name=lRB3b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 360 950 0 0 {name=RB4 W=1.41 L=6.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 920 0 0 {name=lRB4p sig_type=std_logic lab=rb3}
C {lab_pin.sym} 360 980 0 0 {name=lRB4m sig_type=std_logic lab=rb4}
C {lab_pin.sym} 340 950 0 0 {name=lRB4b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 480 950 0 0 {name=RB5 W=1.41 L=6.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 920 0 0 {name=lRB5p sig_type=std_logic lab=rb4}
C {lab_pin.sym} 480 980 0 0 {name=lRB5m sig_type=std_logic lab=rb5}
C {lab_pin.sym} 460 950 0 0 {name=lRB5b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 950 0 0 {name=RB6 W=1.41 L=6.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 920 0 0 {name=lRB6p sig_type=std_logic lab=rb5}
C {lab_pin.sym} 600 980 0 0 {name=lRB6m sig_type=std_logic lab=rb6}
C {lab_pin.sym} 580 950 0 0 {name=lRB6b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 950 0 0 {name=RB7 W=1.41 L=6.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 920 0 0 {name=lRB7p sig_type=std_logic lab=rb6}
C {lab_pin.sym} 720 980 0 0 {name=lRB7m sig_type=std_logic lab=rb7}
C {lab_pin.sym} 700 950 0 0 {name=lRB7b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 950 0 0 {name=RB8 W=1.41 L=6.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 920 0 0 {name=lRB8p sig_type=std_logic lab=rb7}
C {lab_pin.sym} 840 980 0 0 {name=lRB8m sig_type=std_logic lab=rb8}
C {lab_pin.sym} 820 950 0 0 {name=lRB8b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 960 950 0 0 {name=RB9 W=1.41 L=6.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 920 0 0 {name=lRB9p sig_type=std_logic lab=rb8}
C {lab_pin.sym} 960 980 0 0 {name=lRB9m sig_type=std_logic lab=rb9}
C {lab_pin.sym} 940 950 0 0 {name=lRB9b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1080 950 0 0 {name=RB10 W=1.41 L=6.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 920 0 0 {name=lRB10p sig_type=std_logic lab=rb9}
C {lab_pin.sym} 1080 980 0 0 {name=lRB10m sig_type=std_logic lab=rb10}
C {lab_pin.sym} 1060 950 0 0 {name=lRB10b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 950 0 0 {name=RB11 W=1.41 L=6.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 920 0 0 {name=lRB11p sig_type=std_logic lab=rb10}
C {lab_pin.sym} 1200 980 0 0 {name=lRB11m sig_type=std_logic lab=rb11}
C {lab_pin.sym} 1180 950 0 0 {name=lRB11b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1320 950 0 0 {name=RB12 W=1.41 L=6.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1320 920 0 0 {name=lRB12p sig_type=std_logic lab=rb11}
C {lab_pin.sym} 1320 980 0 0 {name=lRB12m sig_type=std_logic lab=rb12}
C {lab_pin.sym} 1300 950 0 0 {name=lRB12b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1440 950 0 0 {name=RB13 W=1.41 L=6.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1440 920 0 0 {name=lRB13p sig_type=std_logic lab=rb12}
C {lab_pin.sym} 1440 980 0 0 {name=lRB13m sig_type=std_logic lab=rb13}
C {lab_pin.sym} 1420 950 0 0 {name=lRB13b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1560 950 0 0 {name=RB14 W=1.41 L=6.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 920 0 0 {name=lRB14p sig_type=std_logic lab=rb13}
C {lab_pin.sym} 1560 980 0 0 {name=lRB14m sig_type=std_logic lab=rb14}
C {lab_pin.sym} 1540 950 0 0 {name=lRB14b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 950 0 0 {name=RB15 W=1.41 L=6.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 920 0 0 {name=lRB15p sig_type=std_logic lab=rb14}
C {lab_pin.sym} 1680 980 0 0 {name=lRB15m sig_type=std_logic lab=rb15}
C {lab_pin.sym} 1660 950 0 0 {name=lRB15b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 950 0 0 {name=RB16 W=1.41 L=6.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 920 0 0 {name=lRB16p sig_type=std_logic lab=rb15}
C {lab_pin.sym} 1800 980 0 0 {name=lRB16m sig_type=std_logic lab=rb16}
C {lab_pin.sym} 1780 950 0 0 {name=lRB16b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1920 950 0 0 {name=RB17 W=1.41 L=6.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1920 920 0 0 {name=lRB17p sig_type=std_logic lab=rb16}
C {lab_pin.sym} 1920 980 0 0 {name=lRB17m sig_type=std_logic lab=rb17}
C {lab_pin.sym} 1900 950 0 0 {name=lRB17b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2040 950 0 0 {name=RB18 W=1.41 L=6.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2040 920 0 0 {name=lRB18p sig_type=std_logic lab=rb17}
C {lab_pin.sym} 2040 980 0 0 {name=lRB18m sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 950 0 0 {name=lRB18b sig_type=std_logic lab=VSS}
T {R_b, 18 unit segments of 1.41/6.9, the unit of R_L and R_CS, about 34 kOhm} 0 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1150 0 0 {name=RX1 W=1.41 L=40.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1120 0 0 {name=lRX1p sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 0 1180 0 0 {name=lRX1m sig_type=std_logic lab=rx1}
C {lab_pin.sym} -20 1150 0 0 {name=lRX1b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 120 1150 0 0 {name=RX2 W=1.41 L=40.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 120 1120 0 0 {name=lRX2p sig_type=std_logic lab=rx1}
C {lab_pin.sym} 120 1180 0 0 {name=lRX2m sig_type=std_logic lab=rx2}
C {lab_pin.sym} 100 1150 0 0 {name=lRX2b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 1150 0 0 {name=RX3 W=1.41 L=40.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 1120 0 0 {name=lRX3p sig_type=std_logic lab=rx2}
C {lab_pin.sym} 240 1180 0 0 {name=lRX3m sig_type=std_logic lab=rx3}
C {lab_pin.sym} 220 1150 0 0 {name=lRX3b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 360 1150 0 0 {name=RX4 W=1.41 L=40.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 1120 0 0 {name=lRX4p sig_type=std_logic lab=rx3}
C {lab_pin.sym} 360 1180 0 0 {name=lRX4m sig_type=std_logic lab=rx4}
C {lab_pin.sym} 340 1150 0 0 {name=lRX4b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 480 1150 0 0 {name=RX5 W=1.41 L=40.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 1120 0 0 {name=lRX5p sig_type=std_logic lab=rx4}
C {lab_pin.sym} 480 1180 0 0 {name=lRX5m sig_type=std_logic lab=rx5}
C {lab_pin.sym} 460 1150 0 0 {name=lRX5b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 1150 0 0 {name=RX6 W=1.41 L=40.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1120 0 0 {name=lRX6p sig_type=std_logic lab=rx5}
C {lab_pin.sym} 600 1180 0 0 {name=lRX6m sig_type=std_logic lab=rx6}
C {lab_pin.sym} 580 1150 0 0 {name=lRX6b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 1150 0 0 {name=RX7 W=1.41 L=40.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 1120 0 0 {name=lRX7p sig_type=std_logic lab=rx6}
C {lab_pin.sym} 720 1180 0 0 {name=lRX7m sig_type=std_logic lab=rx7}
C {lab_pin.sym} 700 1150 0 0 {name=lRX7b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 1150 0 0 {name=RX8 W=1.41 L=40.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 1120 0 0 {name=lRX8p sig_type=std_logic lab=rx7}
C {lab_pin.sym} 840 1180 0 0 {name=lRX8m sig_type=std_logic lab=vx}
C {lab_pin.sym} 820 1150 0 0 {name=lRX8b sig_type=std_logic lab=VSS}
T {IR part of vcmi, 8 segments, about 76 kOhm} 0 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1350 0 0 {name=RO1 W=1.41 L=70.66 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1320 0 0 {name=lRO1p sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 0 1380 0 0 {name=lRO1m sig_type=std_logic lab=ro1}
C {lab_pin.sym} -20 1350 0 0 {name=lRO1b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 120 1350 0 0 {name=RO2 W=1.41 L=70.66 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 120 1320 0 0 {name=lRO2p sig_type=std_logic lab=ro1}
C {lab_pin.sym} 120 1380 0 0 {name=lRO2m sig_type=std_logic lab=ro2}
C {lab_pin.sym} 100 1350 0 0 {name=lRO2b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 1350 0 0 {name=RO3 W=1.41 L=70.66 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 1320 0 0 {name=lRO3p sig_type=std_logic lab=ro2}
C {lab_pin.sym} 240 1380 0 0 {name=lRO3m sig_type=std_logic lab=ro3}
C {lab_pin.sym} 220 1350 0 0 {name=lRO3b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 360 1350 0 0 {name=RO4 W=1.41 L=70.66 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 1320 0 0 {name=lRO4p sig_type=std_logic lab=ro3}
C {lab_pin.sym} 360 1380 0 0 {name=lRO4m sig_type=std_logic lab=ro4}
C {lab_pin.sym} 340 1350 0 0 {name=lRO4b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 480 1350 0 0 {name=RO5 W=1.41 L=70.66 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 1320 0 0 {name=lRO5p sig_type=std_logic lab=ro4}
C {lab_pin.sym} 480 1380 0 0 {name=lRO5m sig_type=std_logic lab=ro5}
C {lab_pin.sym} 460 1350 0 0 {name=lRO5b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 1350 0 0 {name=RO6 W=1.41 L=70.66 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1320 0 0 {name=lRO6p sig_type=std_logic lab=ro5}
C {lab_pin.sym} 600 1380 0 0 {name=lRO6m sig_type=std_logic lab=vo}
C {lab_pin.sym} 580 1350 0 0 {name=lRO6b sig_type=std_logic lab=VSS}
T {IR part of vcmo, 6 segments, about 99 kOhm} 0 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1550 0 0 {name=RY1 W=0.69 L=66.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1520 0 0 {name=lRY1p sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 0 1580 0 0 {name=lRY1m sig_type=std_logic lab=ry1}
C {lab_pin.sym} -20 1550 0 0 {name=lRY1b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 120 1550 0 0 {name=RY2 W=0.69 L=66.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 120 1520 0 0 {name=lRY2p sig_type=std_logic lab=ry1}
C {lab_pin.sym} 120 1580 0 0 {name=lRY2m sig_type=std_logic lab=ry2}
C {lab_pin.sym} 100 1550 0 0 {name=lRY2b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 1550 0 0 {name=RY3 W=0.69 L=66.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 1520 0 0 {name=lRY3p sig_type=std_logic lab=ry2}
C {lab_pin.sym} 240 1580 0 0 {name=lRY3m sig_type=std_logic lab=ry3}
C {lab_pin.sym} 220 1550 0 0 {name=lRY3b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 360 1550 0 0 {name=RY4 W=0.69 L=66.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 1520 0 0 {name=lRY4p sig_type=std_logic lab=ry3}
C {lab_pin.sym} 360 1580 0 0 {name=lRY4m sig_type=std_logic lab=ry4}
C {lab_pin.sym} 340 1550 0 0 {name=lRY4b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 480 1550 0 0 {name=RY5 W=0.69 L=66.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 1520 0 0 {name=lRY5p sig_type=std_logic lab=ry4}
C {lab_pin.sym} 480 1580 0 0 {name=lRY5m sig_type=std_logic lab=ry5}
C {lab_pin.sym} 460 1550 0 0 {name=lRY5b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 1550 0 0 {name=RY6 W=0.69 L=66.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1520 0 0 {name=lRY6p sig_type=std_logic lab=ry5}
C {lab_pin.sym} 600 1580 0 0 {name=lRY6m sig_type=std_logic lab=ry6}
C {lab_pin.sym} 580 1550 0 0 {name=lRY6b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 1550 0 0 {name=RY7 W=0.69 L=66.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 1520 0 0 {name=lRY7p sig_type=std_logic lab=ry6}
C {lab_pin.sym} 720 1580 0 0 {name=lRY7m sig_type=std_logic lab=ry7}
C {lab_pin.sym} 700 1550 0 0 {name=lRY7b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 1550 0 0 {name=RY8 W=0.69 L=66.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 1520 0 0 {name=lRY8p sig_type=std_logic lab=ry7}
C {lab_pin.sym} 840 1580 0 0 {name=lRY8m sig_type=std_logic lab=ry8}
C {lab_pin.sym} 820 1550 0 0 {name=lRY8b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 960 1550 0 0 {name=RY9 W=0.69 L=66.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 1520 0 0 {name=lRY9p sig_type=std_logic lab=ry8}
C {lab_pin.sym} 960 1580 0 0 {name=lRY9m sig_type=std_logic lab=ry9}
C {lab_pin.sym} 940 1550 0 0 {name=lRY9b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1080 1550 0 0 {name=RY10 W=0.69 L=66.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 1520 0 0 {name=lRY10p sig_type=std_logic lab=ry9}
C {lab_pin.sym} 1080 1580 0 0 {name=lRY10m sig_type=std_logic lab=ry10}
C {lab_pin.sym} 1060 1550 0 0 {name=lRY10b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 1550 0 0 {name=RY11 W=0.69 L=66.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1520 0 0 {name=lRY11p sig_type=std_logic lab=ry10}
C {lab_pin.sym} 1200 1580 0 0 {name=lRY11m sig_type=std_logic lab=ry11}
C {lab_pin.sym} 1180 1550 0 0 {name=lRY11b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1320 1550 0 0 {name=RY12 W=0.69 L=66.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1320 1520 0 0 {name=lRY12p sig_type=std_logic lab=ry11}
C {lab_pin.sym} 1320 1580 0 0 {name=lRY12m sig_type=std_logic lab=ry12}
C {lab_pin.sym} 1300 1550 0 0 {name=lRY12b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1440 1550 0 0 {name=RY13 W=0.69 L=66.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1440 1520 0 0 {name=lRY13p sig_type=std_logic lab=ry12}
C {lab_pin.sym} 1440 1580 0 0 {name=lRY13m sig_type=std_logic lab=ry13}
C {lab_pin.sym} 1420 1550 0 0 {name=lRY13b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1560 1550 0 0 {name=RY14 W=0.69 L=66.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 1520 0 0 {name=lRY14p sig_type=std_logic lab=ry13}
C {lab_pin.sym} 1560 1580 0 0 {name=lRY14m sig_type=std_logic lab=ry14}
C {lab_pin.sym} 1540 1550 0 0 {name=lRY14b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 1550 0 0 {name=RY15 W=0.69 L=66.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 1520 0 0 {name=lRY15p sig_type=std_logic lab=ry14}
C {lab_pin.sym} 1680 1580 0 0 {name=lRY15m sig_type=std_logic lab=ry15}
C {lab_pin.sym} 1660 1550 0 0 {name=lRY15b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 1550 0 0 {name=RY16 W=0.69 L=66.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1520 0 0 {name=lRY16p sig_type=std_logic lab=ry15}
C {lab_pin.sym} 1800 1580 0 0 {name=lRY16m sig_type=std_logic lab=ry16}
C {lab_pin.sym} 1780 1550 0 0 {name=lRY16b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1920 1550 0 0 {name=RY17 W=0.69 L=66.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1920 1520 0 0 {name=lRY17p sig_type=std_logic lab=ry16}
C {lab_pin.sym} 1920 1580 0 0 {name=lRY17m sig_type=std_logic lab=ry17}
C {lab_pin.sym} 1900 1550 0 0 {name=lRY17b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2040 1550 0 0 {name=RY18 W=0.69 L=66.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2040 1520 0 0 {name=lRY18p sig_type=std_logic lab=ry17}
C {lab_pin.sym} 2040 1580 0 0 {name=lRY18m sig_type=std_logic lab=ry18}
C {lab_pin.sym} 2020 1550 0 0 {name=lRY18b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2160 1550 0 0 {name=RY19 W=0.69 L=66.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2160 1520 0 0 {name=lRY19p sig_type=std_logic lab=ry18}
C {lab_pin.sym} 2160 1580 0 0 {name=lRY19m sig_type=std_logic lab=ry19}
C {lab_pin.sym} 2140 1550 0 0 {name=lRY19b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2280 1550 0 0 {name=RY20 W=0.69 L=66.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2280 1520 0 0 {name=lRY20p sig_type=std_logic lab=ry19}
C {lab_pin.sym} 2280 1580 0 0 {name=lRY20m sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2260 1550 0 0 {name=lRY20b sig_type=std_logic lab=VSS}
T {vcmi to VSS, 20 segments, about 0.63 MOhm. With RX it divides the Vbe and IR sum, which is flat over temperature near 1.29 V, down to vcmi.} 0 1590 0 0 0.2 0.2 {}
