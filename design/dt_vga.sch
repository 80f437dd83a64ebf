v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MA1 W=28.8 L=0.5 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=lMA1t sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 200 0 0 {name=lMA1g sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 230 0 0 {name=lMA1s sig_type=std_logic lab=tail_a}
C {lab_pin.sym} 20 200 0 0 {name=lMA1b sig_type=std_logic lab=VSS}
T {n side of pair a, n = 16 fingers of 1.8/0.5, nf as drawn so the narrow-width effect is the layout's} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MA2 W=1.8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=lMA2t sig_type=std_logic lab=outp}
C {lab_pin.sym} 280 200 0 0 {name=lMA2g sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 230 0 0 {name=lMA2s sig_type=std_logic lab=tail_a}
C {lab_pin.sym} 320 200 0 0 {name=lMA2b sig_type=std_logic lab=VSS}
T {unit side of pair a} 340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MB1 W=7.2 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=lMB1t sig_type=std_logic lab=outn}
C {lab_pin.sym} 580 200 0 0 {name=lMB1g sig_type=std_logic lab=inp}
C {lab_pin.sym} 620 230 0 0 {name=lMB1s sig_type=std_logic lab=tail_b}
C {lab_pin.sym} 620 200 0 0 {name=lMB1b sig_type=std_logic lab=VSS}
T {centre pair, 4 units each} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MB2 W=7.2 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=lMB2t sig_type=std_logic lab=outp}
C {lab_pin.sym} 880 200 0 0 {name=lMB2g sig_type=std_logic lab=inn}
C {lab_pin.sym} 920 230 0 0 {name=lMB2s sig_type=std_logic lab=tail_b}
C {lab_pin.sym} 920 200 0 0 {name=lMB2b sig_type=std_logic lab=VSS}
T {centre pair} 940 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MC1 W=1.8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=lMC1t sig_type=std_logic lab=outn}
C {lab_pin.sym} 1180 200 0 0 {name=lMC1g sig_type=std_logic lab=inp}
C {lab_pin.sym} 1220 230 0 0 {name=lMC1s sig_type=std_logic lab=tail_c}
C {lab_pin.sym} 1220 200 0 0 {name=lMC1b sig_type=std_logic lab=VSS}
T {unit side of pair c} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MC2 W=28.8 L=0.5 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=lMC2t sig_type=std_logic lab=outp}
C {lab_pin.sym} 1480 200 0 0 {name=lMC2g sig_type=std_logic lab=inn}
C {lab_pin.sym} 1520 230 0 0 {name=lMC2s sig_type=std_logic lab=tail_c}
C {lab_pin.sym} 1520 200 0 0 {name=lMC2b sig_type=std_logic lab=VSS}
T {n side of pair c} 1540 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 450 0 0 {name=MRN1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 420 0 0 {name=lMRN1t sig_type=std_logic lab=inp}
C {lab_pin.sym} 580 450 0 0 {name=lMRN1g sig_type=std_logic lab=rst}
C {lab_pin.sym} 620 480 0 0 {name=lMRN1s sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 620 450 0 0 {name=lMRN1b sig_type=std_logic lab=VSS}
T {input reset to vcmi, small for low injection} 640 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 450 0 0 {name=MRP1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 420 0 0 {name=lMRP1t sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 880 450 0 0 {name=lMRP1g sig_type=std_logic lab=rstb}
C {lab_pin.sym} 920 480 0 0 {name=lMRP1s sig_type=std_logic lab=inp}
C {lab_pin.sym} 920 450 0 0 {name=lMRP1b sig_type=std_logic lab=VDD}
T {PMOS half, vcmi sits near VDD - 0.65 V} 940 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 450 0 0 {name=MRN2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 420 0 0 {name=lMRN2t sig_type=std_logic lab=inn}
C {lab_pin.sym} 1180 450 0 0 {name=lMRN2g sig_type=std_logic lab=rst}
C {lab_pin.sym} 1220 480 0 0 {name=lMRN2s sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1220 450 0 0 {name=lMRN2b sig_type=std_logic lab=VSS}
T {input reset} 1240 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 450 0 0 {name=MRP2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 420 0 0 {name=lMRP2t sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1480 450 0 0 {name=lMRP2g sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1520 480 0 0 {name=lMRP2s sig_type=std_logic lab=inn}
C {lab_pin.sym} 1520 450 0 0 {name=lMRP2b sig_type=std_logic lab=VDD}
T {input reset} 1540 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MI1 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=lMI1t sig_type=std_logic lab=rstb}
C {lab_pin.sym} -20 700 0 0 {name=lMI1g sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 730 0 0 {name=lMI1s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 700 0 0 {name=lMI1b sig_type=std_logic lab=VSS}
T {local inverter for the PMOS gates} 40 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 700 0 0 {name=MI2 W=1.3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 670 0 0 {name=lMI2t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 700 0 0 {name=lMI2g sig_type=std_logic lab=rst}
C {lab_pin.sym} 320 730 0 0 {name=lMI2s sig_type=std_logic lab=rstb}
C {lab_pin.sym} 320 700 0 0 {name=lMI2b sig_type=std_logic lab=VDD}
T {local inverter} 340 740 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p2 lab=inp}
C {ipin.sym} -300 120 0 0 {name=p3 lab=inn}
C {opin.sym} -300 160 0 0 {name=p4 lab=outp}
C {opin.sym} -300 200 0 0 {name=p5 lab=outn}
C {ipin.sym} -300 240 0 0 {name=p6 lab=rst}
C {ipin.sym} -300 280 0 0 {name=p7 lab=vcmi}
C {ipin.sym} -300 320 0 0 {name=p8 lab=tail_a}
C {ipin.sym} -300 360 0 0 {name=p9 lab=tail_b}
C {ipin.sym} -300 400 0 0 {name=p10 lab=tail_c}
T {Multi-tanh triplet: pairs n:1, 1:1 and 1:n (n = 16) on tails m:2:m, res_high_po loads.} 0 -200 0 0 0.3 0.3 {}
T {The offset pairs widen the input range to beyond 100 mV at the lowest code.} 0 -170 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 950 0 0 {name=RLP1 W=1.41 L=6.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 920 0 0 {name=lRLP1p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 980 0 0 {name=lRLP1m sig_type=std_logic lab=rlp1}
C {lab_pin.sym} -20 950 0 0 {name=lRLP1b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 120 950 0 0 {name=RLP2 W=1.41 L=6.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 120 920 0 0 {name=lRLP2p sig_type=std_logic lab=rlp1}
C {lab_pin.sym} 120 980 0 0 {name=lRLP2m sig_type=std_logic lab=rlp2}
C {lab_pin.sym} 100 950 0 0 {name=lRLP2b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 950 0 0 {name=RLP3 W=1.41 L=6.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 920 0 0 {name=lRLP3p sig_type=std_logic lab=rlp2}
C {lab_pin.sym} 240 980 0 0 {name=lRLP3m sig_type=std_logic lab=rlp3}
C {lab_pin.sym} 220 950 0 0 {name=lRLP3b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 360 950 0 0 {name=RLP4 W=1.41 L=6.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 920 0 0 {name=lRLP4p sig_type=std_logic lab=rlp3}
C {lab_pin.sym} 360 980 0 0 {name=lRLP4m sig_type=std_logic lab=outp}
C {lab_pin.sym} 340 950 0 0 {name=lRLP4b sig_type=std_logic lab=VSS}
T {R_L, 4 unit segments of 1.41/6.9, about 7.5 kOhm, interleaved with R_LN in the layout} 0 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 950 0 0 {name=RLN1 W=1.41 L=6.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 920 0 0 {name=lRLN1p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 980 0 0 {name=lRLN1m sig_type=std_logic lab=rln1}
C {lab_pin.sym} 580 950 0 0 {name=lRLN1b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 950 0 0 {name=RLN2 W=1.41 L=6.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 920 0 0 {name=lRLN2p sig_type=std_logic lab=rln1}
C {lab_pin.sym} 720 980 0 0 {name=lRLN2m sig_type=std_logic lab=rln2}
C {lab_pin.sym} 700 950 0 0 {name=lRLN2b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 950 0 0 {name=RLN3 W=1.41 L=6.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 920 0 0 {name=lRLN3p sig_type=std_logic lab=rln2}
C {lab_pin.sym} 840 980 0 0 {name=lRLN3m sig_type=std_logic lab=rln3}
C {lab_pin.sym} 820 950 0 0 {name=lRLN3b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 960 950 0 0 {name=RLN4 W=1.41 L=6.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 920 0 0 {name=lRLN4p sig_type=std_logic lab=rln3}
C {lab_pin.sym} 960 980 0 0 {name=lRLN4m sig_type=std_logic lab=outn}
C {lab_pin.sym} 940 950 0 0 {name=lRLN4b sig_type=std_logic lab=VSS}
T {R_L of the other side} 600 990 0 0 0.2 0.2 {}
