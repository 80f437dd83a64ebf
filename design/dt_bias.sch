v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1 W=1 L=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=lMN1t sig_type=std_logic lab=nbias}
C {lab_pin.sym} -20 200 0 0 {name=lMN1g sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 230 0 0 {name=lMN1s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=lMN1b sig_type=std_logic lab=VSS}
T {reference device, L=2 for ro and matching, same finger as the sink units} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MN2 W=1 L=2 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=lMN2t sig_type=std_logic lab=pgate}
C {lab_pin.sym} 280 200 0 0 {name=lMN2g sig_type=std_logic lab=nbias}
C {lab_pin.sym} 320 230 0 0 {name=lMN2s sig_type=std_logic lab=rs}
C {lab_pin.sym} 320 200 0 0 {name=lMN2b sig_type=std_logic lab=VSS}
T {K=4 copies of MN1} 340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=RB W=1 L=76 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 170 0 0 {name=lRBp sig_type=std_logic lab=rs}
C {lab_pin.sym} 600 230 0 0 {name=lRBm sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 200 0 0 {name=lRBb sig_type=std_logic lab=VSS}
T {R_b about 25 kOhm sets I_b, same width as R_L and R_CS} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MP1 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=lMP1t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 200 0 0 {name=lMP1g sig_type=std_logic lab=pgate}
C {lab_pin.sym} 920 230 0 0 {name=lMP1s sig_type=std_logic lab=nbias}
C {lab_pin.sym} 920 200 0 0 {name=lMP1b sig_type=std_logic lab=VDD}
T {unity PMOS mirror, L=2 for ro} 940 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MP2 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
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
C {sky130_fd_pr/nfet_01v8.sym} 600 450 0 0 {name=MO1 W=1 L=2 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 420 0 0 {name=lMO1t sig_type=std_logic lab=ibias_ota}
C {lab_pin.sym} 580 450 0 0 {name=lMO1g sig_type=std_logic lab=nbias}
C {lab_pin.sym} 620 480 0 0 {name=lMO1s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 450 0 0 {name=lMO1b sig_type=std_logic lab=VSS}
T {OTA bias sink, about 10 uA} 640 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 450 0 0 {name=MP3 W=4 L=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 420 0 0 {name=lMP3t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 450 0 0 {name=lMP3g sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1220 480 0 0 {name=lMP3s sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1220 450 0 0 {name=lMP3b sig_type=std_logic lab=VDD}
T {vcmi branch, 2 x I_b} 1240 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 450 0 0 {name=RX W=1 L=283 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 420 0 0 {name=lRXp sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1500 480 0 0 {name=lRXm sig_type=std_logic lab=vx}
C {lab_pin.sym} 1480 450 0 0 {name=lRXb sig_type=std_logic lab=VSS}
T {IR part of vcmi} 1540 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MD1 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=lMD1t sig_type=std_logic lab=vx}
C {lab_pin.sym} -20 700 0 0 {name=lMD1g sig_type=std_logic lab=vx}
C {lab_pin.sym} 20 730 0 0 {name=lMD1s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 700 0 0 {name=lMD1b sig_type=std_logic lab=VSS}
T {Vgs part of vcmi, replica of a VGA pair device} 40 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 700 0 0 {name=CX model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 670 0 0 {name=lCXa sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 300 730 0 0 {name=lCXb sig_type=std_logic lab=VSS}
T {holds vcmi through the input reset} 340 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 700 0 0 {name=MP4 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=lMP4t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 700 0 0 {name=lMP4g sig_type=std_logic lab=pgate}
C {lab_pin.sym} 620 730 0 0 {name=lMP4s sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 620 700 0 0 {name=lMP4b sig_type=std_logic lab=VDD}
T {vcmo branch, I_b} 640 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 700 0 0 {name=RO W=1 L=185 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 670 0 0 {name=lROp sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 900 730 0 0 {name=lROm sig_type=std_logic lab=vo}
C {lab_pin.sym} 880 700 0 0 {name=lROb sig_type=std_logic lab=VSS}
T {IR part of vcmo} 940 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=MD2 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=lMD2t sig_type=std_logic lab=vo}
C {lab_pin.sym} 1180 700 0 0 {name=lMD2g sig_type=std_logic lab=vo}
C {lab_pin.sym} 1220 730 0 0 {name=lMD2s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 700 0 0 {name=lMD2b sig_type=std_logic lab=VSS}
T {Vgs part of vcmo} 1240 740 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p1 lab=VSS}
C {opin.sym} -300 80 0 0 {name=p2 lab=nbias}
C {opin.sym} -300 120 0 0 {name=p3 lab=ibias_ota}
C {opin.sym} -300 200 0 0 {name=p4 lab=vcmi}
C {opin.sym} -300 240 0 0 {name=p5 lab=vcmo}
T {Beta multiplier on an NMOS core. I_b = 2(1-1/sqrt(K))^2/(beta R_b^2) with K=4, about 2 uA at tt.} 0 -200 0 0 0.3 0.3 {}
T {nbias is the gate of MN1, the reference device whose type, length and inversion level dt_isink copies.} 0 -170 0 0 0.3 0.3 {}
