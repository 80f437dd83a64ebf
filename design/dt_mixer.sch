v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 200 0 0 {name=MN1 W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=lMN1t sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 200 0 0 {name=lMN1g sig_type=std_logic lab=pn}
C {lab_pin.sym} 20 230 0 0 {name=lMN1s sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 200 0 0 {name=lMN1b sig_type=std_logic lab=VSS}
T {native NMOS, W=10 in 2 fingers of 5 as drawn. Its threshold near 0 V keeps the gate conducting in the middle of the range, where an lvt NMOS is cut off by its body effect (an lvt 18/0.15 with this PMOS read 25 kOhm there at ss_cold). Off, its gate sits at least 0.8 V below the signal.} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MP1 W=30 L=0.35 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=lMP1t sig_type=std_logic lab=inp}
C {lab_pin.sym} 280 200 0 0 {name=lMP1g sig_type=std_logic lab=pnl}
C {lab_pin.sym} 320 230 0 0 {name=lMP1s sig_type=std_logic lab=outp}
C {lab_pin.sym} 320 200 0 0 {name=lMP1b sig_type=std_logic lab=VDD}
T {standard threshold, W=30 in 6 fingers of 5 as drawn, for R_on near VDD. An off lvt PMOS within 50 mV of VDD leaks about 9 uS at fs_hot and loads the VGA at its lowest codes.} 340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 600 200 0 0 {name=MN2 W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=lMN2t sig_type=std_logic lab=outn}
C {lab_pin.sym} 580 200 0 0 {name=lMN2g sig_type=std_logic lab=pn}
C {lab_pin.sym} 620 230 0 0 {name=lMN2s sig_type=std_logic lab=inn}
C {lab_pin.sym} 620 200 0 0 {name=lMN2b sig_type=std_logic lab=VSS}
T {native NMOS, W=10 in 2 fingers of 5 as drawn} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MP2 W=30 L=0.35 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=lMP2t sig_type=std_logic lab=inn}
C {lab_pin.sym} 880 200 0 0 {name=lMP2g sig_type=std_logic lab=pnl}
C {lab_pin.sym} 920 230 0 0 {name=lMP2s sig_type=std_logic lab=outn}
C {lab_pin.sym} 920 200 0 0 {name=lMP2b sig_type=std_logic lab=VDD}
T {standard threshold, W=30 in 6 fingers of 5 as drawn} 940 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 200 0 0 {name=MN3 W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=lMN3t sig_type=std_logic lab=outn}
C {lab_pin.sym} 1180 200 0 0 {name=lMN3g sig_type=std_logic lab=pnb}
C {lab_pin.sym} 1220 230 0 0 {name=lMN3s sig_type=std_logic lab=inp}
C {lab_pin.sym} 1220 200 0 0 {name=lMN3b sig_type=std_logic lab=VSS}
T {native NMOS, W=10 in 2 fingers of 5 as drawn} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=MP3 W=30 L=0.35 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=lMP3t sig_type=std_logic lab=inp}
C {lab_pin.sym} 1480 200 0 0 {name=lMP3g sig_type=std_logic lab=pnbl}
C {lab_pin.sym} 1520 230 0 0 {name=lMP3s sig_type=std_logic lab=outn}
C {lab_pin.sym} 1520 200 0 0 {name=lMP3b sig_type=std_logic lab=VDD}
T {standard threshold, W=30 in 6 fingers of 5 as drawn} 1540 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 450 0 0 {name=MN4 W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=lMN4t sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 450 0 0 {name=lMN4g sig_type=std_logic lab=pnb}
C {lab_pin.sym} 20 480 0 0 {name=lMN4s sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 450 0 0 {name=lMN4b sig_type=std_logic lab=VSS}
T {native NMOS, W=10 in 2 fingers of 5 as drawn} 40 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 450 0 0 {name=MP4 W=30 L=0.35 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 420 0 0 {name=lMP4t sig_type=std_logic lab=inn}
C {lab_pin.sym} 280 450 0 0 {name=lMP4g sig_type=std_logic lab=pnbl}
C {lab_pin.sym} 320 480 0 0 {name=lMP4s sig_type=std_logic lab=outp}
C {lab_pin.sym} 320 450 0 0 {name=lMP4b sig_type=std_logic lab=VDD}
T {standard threshold, W=30 in 6 fingers of 5 as drawn} 340 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 450 0 0 {name=MN5 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 420 0 0 {name=lMN5t sig_type=std_logic lab=pnl}
C {lab_pin.sym} 580 450 0 0 {name=lMN5g sig_type=std_logic lab=pn}
C {lab_pin.sym} 620 480 0 0 {name=lMN5s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 450 0 0 {name=lMN5b sig_type=std_logic lab=VSS}
T {local inverter for the PMOS gates} 640 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 450 0 0 {name=MP5 W=1.3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 420 0 0 {name=lMP5t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 450 0 0 {name=lMP5g sig_type=std_logic lab=pn}
C {lab_pin.sym} 920 480 0 0 {name=lMP5s sig_type=std_logic lab=pnl}
C {lab_pin.sym} 920 450 0 0 {name=lMP5b sig_type=std_logic lab=VDD}
T {2:1 for a balanced edge} 940 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 450 0 0 {name=MN6 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 420 0 0 {name=lMN6t sig_type=std_logic lab=pnbl}
C {lab_pin.sym} 1180 450 0 0 {name=lMN6g sig_type=std_logic lab=pnb}
C {lab_pin.sym} 1220 480 0 0 {name=lMN6s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 450 0 0 {name=lMN6b sig_type=std_logic lab=VSS}
T {local inverter for the PMOS gates} 1240 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 450 0 0 {name=MP6 W=1.3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 420 0 0 {name=lMP6t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 450 0 0 {name=lMP6g sig_type=std_logic lab=pnb}
C {lab_pin.sym} 1520 480 0 0 {name=lMP6s sig_type=std_logic lab=pnbl}
C {lab_pin.sym} 1520 450 0 0 {name=lMP6b sig_type=std_logic lab=VDD}
T {2:1 for a balanced edge} 1540 490 0 0 0.2 0.2 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=inp}
C {ipin.sym} -300 40 0 0 {name=p1 lab=inn}
C {opin.sym} -300 80 0 0 {name=p2 lab=outp}
C {opin.sym} -300 120 0 0 {name=p3 lab=outn}
C {ipin.sym} -300 160 0 0 {name=p4 lab=pn}
C {ipin.sym} -300 200 0 0 {name=p5 lab=pnb}
C {iopin.sym} -300 240 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 280 0 0 {name=p7 lab=VSS}
T {Passive double-balanced quad. pn closes the straight pair, pnb the crossed pair, both low open all four.} 0 -200 0 0 0.3 0.3 {}
T {Signal 0.8 V below VDD up to VDD at every corner, so each switch is a transmission gate.} 0 -170 0 0 0.3 0.3 {}
