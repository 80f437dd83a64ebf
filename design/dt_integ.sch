v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPB W=48 L=6 nf=2 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=lMPBt sig_type=std_logic lab=spb}
C {lab_pin.sym} -20 200 0 0 {name=lMPBg sig_type=std_logic lab=ibias_ota}
C {lab_pin.sym} 20 230 0 0 {name=lMPBs sig_type=std_logic lab=ibias_ota}
C {lab_pin.sym} 20 200 0 0 {name=lMPBb sig_type=std_logic lab=VDD}
T {diode for ibias_ota (6.6 uA at tt), two units of W/L=8 for Vdsat near 0.1 V, 288 um^2 a unit as the fold sources need} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 200 0 0 {name=RPB W=1.41 L=102.98 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 300 170 0 0 {name=lRPBp sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 230 0 0 {name=lRPBm sig_type=std_logic lab=spb}
C {lab_pin.sym} 280 200 0 0 {name=lRPBb sig_type=std_logic lab=VSS}
T {24 kOhm a unit, 0.08 V degeneration at tt cuts the mirror's offset share} 340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MPN1 W=48 L=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=lMPN1t sig_type=std_logic lab=spn1}
C {lab_pin.sym} 580 200 0 0 {name=lMPN1g sig_type=std_logic lab=ibias_ota}
C {lab_pin.sym} 620 230 0 0 {name=lMPN1s sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 200 0 0 {name=lMPN1b sig_type=std_logic lab=VDD}
T {one 3.3 uA unit into the tail reference} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 200 0 0 {name=RPN1 W=1.41 L=102.98 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 170 0 0 {name=lRPN1p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 230 0 0 {name=lRPN1m sig_type=std_logic lab=spn1}
C {lab_pin.sym} 880 200 0 0 {name=lRPN1b sig_type=std_logic lab=VSS}
T {unit degeneration} 940 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MNB W=16 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=lMNBt sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1180 200 0 0 {name=lMNBg sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 230 0 0 {name=lMNBs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=lMNBb sig_type=std_logic lab=VSS}
T {tail reference, W/L=4 keeps the tail's Vdsat low, L=4 for ro} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=MPN2 W=48 L=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=lMPN2t sig_type=std_logic lab=spn2}
C {lab_pin.sym} 1480 200 0 0 {name=lMPN2g sig_type=std_logic lab=ibias_ota}
C {lab_pin.sym} 1520 230 0 0 {name=lMPN2s sig_type=std_logic lab=vbnd}
C {lab_pin.sym} 1520 200 0 0 {name=lMPN2b sig_type=std_logic lab=VDD}
T {one unit into the sink reference} 1540 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 450 0 0 {name=RPN2 W=1.41 L=102.98 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 420 0 0 {name=lRPN2p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 480 0 0 {name=lRPN2m sig_type=std_logic lab=spn2}
C {lab_pin.sym} -20 450 0 0 {name=lRPN2b sig_type=std_logic lab=VSS}
T {unit degeneration} 40 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 450 0 0 {name=MNBD W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 420 0 0 {name=lMNBDt sig_type=std_logic lab=vbnd}
C {lab_pin.sym} 280 450 0 0 {name=lMNBDg sig_type=std_logic lab=vbnd}
C {lab_pin.sym} 320 480 0 0 {name=lMNBDs sig_type=std_logic lab=snd}
C {lab_pin.sym} 320 450 0 0 {name=lMNBDb sig_type=std_logic lab=VSS}
T {sink reference, L=8 and degenerated like MSP and MSN} 340 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 450 0 0 {name=RNBD W=1.41 L=259.39 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 420 0 0 {name=lRNBDp sig_type=std_logic lab=snd}
C {lab_pin.sym} 600 480 0 0 {name=lRNBDm sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 450 0 0 {name=lRNBDb sig_type=std_logic lab=VSS}
T {60 kOhm, 0.2 V} 640 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 450 0 0 {name=MPCN W=48 L=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 420 0 0 {name=lMPCNt sig_type=std_logic lab=spc}
C {lab_pin.sym} 880 450 0 0 {name=lMPCNg sig_type=std_logic lab=ibias_ota}
C {lab_pin.sym} 920 480 0 0 {name=lMPCNs sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 920 450 0 0 {name=lMPCNb sig_type=std_logic lab=VDD}
T {one unit for the NMOS cascode bias} 940 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 450 0 0 {name=RPCN W=1.41 L=102.98 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 420 0 0 {name=lRPCNp sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 480 0 0 {name=lRPCNm sig_type=std_logic lab=spc}
C {lab_pin.sym} 1180 450 0 0 {name=lRPCNb sig_type=std_logic lab=VSS}
T {unit degeneration} 1240 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 450 0 0 {name=MNCB W=5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 420 0 0 {name=lMNCBt sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1480 450 0 0 {name=lMNCBg sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1520 480 0 0 {name=lMNCBs sig_type=std_logic lab=ncb}
C {lab_pin.sym} 1520 450 0 0 {name=lMNCBb sig_type=std_logic lab=VSS}
T {density of MCNP and MCNN} 1540 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 700 0 0 {name=RNCB W=1.41 L=519.83 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 670 0 0 {name=lRNCBp sig_type=std_logic lab=ncb}
C {lab_pin.sym} 0 730 0 0 {name=lRNCBm sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 700 0 0 {name=lRNCBb sig_type=std_logic lab=VSS}
T {120 kOhm, 0.39 V sets the sinks' drain voltage over their 0.2 V degeneration} 40 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=MNPC W=16 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 670 0 0 {name=lMNPCt sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 280 700 0 0 {name=lMNPCg sig_type=std_logic lab=vbn}
C {lab_pin.sym} 320 730 0 0 {name=lMNPCs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 700 0 0 {name=lMNPCb sig_type=std_logic lab=VSS}
T {3.2 uA for the PMOS cascode bias} 340 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 700 0 0 {name=MPCB W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=lMPCBt sig_type=std_logic lab=pcb}
C {lab_pin.sym} 580 700 0 0 {name=lMPCBg sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 620 730 0 0 {name=lMPCBs sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 620 700 0 0 {name=lMPCBb sig_type=std_logic lab=VDD}
T {density of MCP and MCN} 640 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 700 0 0 {name=RPCB W=1.41 L=432.99 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 670 0 0 {name=lRPCBp sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 730 0 0 {name=lRPCBm sig_type=std_logic lab=pcb}
C {lab_pin.sym} 880 700 0 0 {name=lRPCBb sig_type=std_logic lab=VSS}
T {100 kOhm, 0.33 V puts the fold nodes 0.33 V under VDD, so MTP and MTN keep 0.1 V over Vdsat at ss_cold while MNPC keeps 0.07 V at ss_hot} 940 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=M1P W=240 L=2 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=lM1Pt sig_type=std_logic lab=foldp}
C {lab_pin.sym} 1180 700 0 0 {name=lM1Pg sig_type=std_logic lab=xp}
C {lab_pin.sym} 1220 730 0 0 {name=lM1Ps sig_type=std_logic lab=tail}
C {lab_pin.sym} 1220 700 0 0 {name=lM1Pb sig_type=std_logic lab=VSS}
T {480 um^2, 0.15 mV of sigma(Vos) a device, weak inversion for gm/Id near 25} 1240 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 700 0 0 {name=M1N W=240 L=2 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 670 0 0 {name=lM1Nt sig_type=std_logic lab=foldn}
C {lab_pin.sym} 1480 700 0 0 {name=lM1Ng sig_type=std_logic lab=xn}
C {lab_pin.sym} 1520 730 0 0 {name=lM1Ns sig_type=std_logic lab=tail}
C {lab_pin.sym} 1520 700 0 0 {name=lM1Nb sig_type=std_logic lab=VSS}
T {480 um^2, 0.15 mV of sigma(Vos) a device, weak inversion for gm/Id near 25} 1540 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 950 0 0 {name=MT W=62 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 920 0 0 {name=lMTt sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 950 0 0 {name=lMTg sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 980 0 0 {name=lMTs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 950 0 0 {name=lMTb sig_type=std_logic lab=VSS}
T {13 uA, W/L=15 leaves headroom at VDD-0.8 V input CM, L=4 so the tail barely moves with the input CM} 40 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 950 0 0 {name=MTP W=48 L=6 nf=2 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 920 0 0 {name=lMTPt sig_type=std_logic lab=stp}
C {lab_pin.sym} 280 950 0 0 {name=lMTPg sig_type=std_logic lab=ibias_ota}
C {lab_pin.sym} 320 980 0 0 {name=lMTPs sig_type=std_logic lab=foldp}
C {lab_pin.sym} 320 950 0 0 {name=lMTPb sig_type=std_logic lab=VDD}
T {9.8 uA (6.5 pair, 1 CMFB, 2.3 cascode), three 288 um^2 units because a third of their mismatch reaches the input} 340 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 950 0 0 {name=RTP W=1.41 L=102.98 model=res_high_po spiceprefix=X mult=3}
C {lab_pin.sym} 600 920 0 0 {name=lRTPp sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 980 0 0 {name=lRTPm sig_type=std_logic lab=stp}
C {lab_pin.sym} 580 950 0 0 {name=lRTPb sig_type=std_logic lab=VSS}
T {8 kOhm, 0.08 V} 640 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 950 0 0 {name=MTN W=48 L=6 nf=2 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 920 0 0 {name=lMTNt sig_type=std_logic lab=stn}
C {lab_pin.sym} 880 950 0 0 {name=lMTNg sig_type=std_logic lab=ibias_ota}
C {lab_pin.sym} 920 980 0 0 {name=lMTNs sig_type=std_logic lab=foldn}
C {lab_pin.sym} 920 950 0 0 {name=lMTNb sig_type=std_logic lab=VDD}
T {9.8 uA (6.5 pair, 1 CMFB, 2.3 cascode), three 288 um^2 units because a third of their mismatch reaches the input} 940 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 950 0 0 {name=RTN W=1.41 L=102.98 model=res_high_po spiceprefix=X mult=3}
C {lab_pin.sym} 1200 920 0 0 {name=lRTNp sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 980 0 0 {name=lRTNm sig_type=std_logic lab=stn}
C {lab_pin.sym} 1180 950 0 0 {name=lRTNb sig_type=std_logic lab=VSS}
T {8 kOhm, 0.08 V} 1240 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 950 0 0 {name=MCP W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 920 0 0 {name=lMCPt sig_type=std_logic lab=foldp}
C {lab_pin.sym} 1480 950 0 0 {name=lMCPg sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1520 980 0 0 {name=lMCPs sig_type=std_logic lab=stage1p}
C {lab_pin.sym} 1520 950 0 0 {name=lMCPb sig_type=std_logic lab=VDD}
T {2.3 uA cascode} 1540 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MCN W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=lMCNt sig_type=std_logic lab=foldn}
C {lab_pin.sym} -20 1200 0 0 {name=lMCNg sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 20 1230 0 0 {name=lMCNs sig_type=std_logic lab=stage1n}
C {lab_pin.sym} 20 1200 0 0 {name=lMCNb sig_type=std_logic lab=VDD}
T {2.3 uA cascode} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=MCNP W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=lMCNPt sig_type=std_logic lab=stage1p}
C {lab_pin.sym} 280 1200 0 0 {name=lMCNPg sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 320 1230 0 0 {name=lMCNPs sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 320 1200 0 0 {name=lMCNPb sig_type=std_logic lab=VSS}
T {2.3 uA cascode} 340 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MCNN W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=lMCNNt sig_type=std_logic lab=stage1n}
C {lab_pin.sym} 580 1200 0 0 {name=lMCNNg sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 620 1230 0 0 {name=lMCNNs sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 620 1200 0 0 {name=lMCNNb sig_type=std_logic lab=VSS}
T {2.3 uA cascode} 640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=MSP W=5.6 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=lMSPt sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 880 1200 0 0 {name=lMSPg sig_type=std_logic lab=vbnd}
C {lab_pin.sym} 920 1230 0 0 {name=lMSPs sig_type=std_logic lab=ssp}
C {lab_pin.sym} 920 1200 0 0 {name=lMSPb sig_type=std_logic lab=VSS}
T {2.3 uA, 0.7 of the sink reference, L=8 and degenerated for a low offset share} 940 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1200 0 0 {name=RSP W=1.41 L=371.04 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1170 0 0 {name=lRSPp sig_type=std_logic lab=ssp}
C {lab_pin.sym} 1200 1230 0 0 {name=lRSPm sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 1200 0 0 {name=lRSPb sig_type=std_logic lab=VSS}
T {86 kOhm, 0.19 V} 1240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=MSN W=5.6 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=lMSNt sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 1480 1200 0 0 {name=lMSNg sig_type=std_logic lab=vbnd}
C {lab_pin.sym} 1520 1230 0 0 {name=lMSNs sig_type=std_logic lab=ssn}
C {lab_pin.sym} 1520 1200 0 0 {name=lMSNb sig_type=std_logic lab=VSS}
T {2.3 uA, 0.7 of the sink reference, L=8 and degenerated for a low offset share} 1540 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1450 0 0 {name=RSN W=1.41 L=371.04 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1420 0 0 {name=lRSNp sig_type=std_logic lab=ssn}
C {lab_pin.sym} 0 1480 0 0 {name=lRSNm sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1450 0 0 {name=lRSNb sig_type=std_logic lab=VSS}
T {86 kOhm, 0.19 V} 40 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 1450 0 0 {name=RCP W=1.41 L=650.08 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 1420 0 0 {name=lRCPp sig_type=std_logic lab=outp}
C {lab_pin.sym} 300 1480 0 0 {name=lRCPm sig_type=std_logic lab=cms}
C {lab_pin.sym} 280 1450 0 0 {name=lRCPb sig_type=std_logic lab=VSS}
T {150 kOhm sense, the output stage drives it} 340 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 1450 0 0 {name=RCN W=1.41 L=650.08 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1420 0 0 {name=lRCNp sig_type=std_logic lab=outn}
C {lab_pin.sym} 600 1480 0 0 {name=lRCNm sig_type=std_logic lab=cms}
C {lab_pin.sym} 580 1450 0 0 {name=lRCNb sig_type=std_logic lab=VSS}
T {150 kOhm sense, the output stage drives it} 640 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1450 0 0 {name=MEA W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1420 0 0 {name=lMEAt sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 1450 0 0 {name=lMEAg sig_type=std_logic lab=cms}
C {lab_pin.sym} 920 1480 0 0 {name=lMEAs sig_type=std_logic lab=etail}
C {lab_pin.sym} 920 1450 0 0 {name=lMEAb sig_type=std_logic lab=VSS}
T {error amplifier, matches MEP and MEN together} 940 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1450 0 0 {name=MEP W=4 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1420 0 0 {name=lMEPt sig_type=std_logic lab=foldp}
C {lab_pin.sym} 1180 1450 0 0 {name=lMEPg sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 1220 1480 0 0 {name=lMEPs sig_type=std_logic lab=etail}
C {lab_pin.sym} 1220 1450 0 0 {name=lMEPb sig_type=std_logic lab=VSS}
T {half of the reference side, 1 uA from the fold node, L=8 for a low offset share} 1240 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1450 0 0 {name=MEN W=4 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1420 0 0 {name=lMENt sig_type=std_logic lab=foldn}
C {lab_pin.sym} 1480 1450 0 0 {name=lMENg sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 1520 1480 0 0 {name=lMENs sig_type=std_logic lab=etail}
C {lab_pin.sym} 1520 1450 0 0 {name=lMENb sig_type=std_logic lab=VSS}
T {half of the reference side, 1 uA from the fold node, L=8 for a low offset share} 1540 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1700 0 0 {name=MET W=25.6 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1670 0 0 {name=lMETt sig_type=std_logic lab=etail}
C {lab_pin.sym} -20 1700 0 0 {name=lMETg sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 1730 0 0 {name=lMETs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1700 0 0 {name=lMETb sig_type=std_logic lab=VSS}
T {5 uA error amplifier tail} 40 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1700 0 0 {name=M2P W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1670 0 0 {name=lM2Pt sig_type=std_logic lab=outp}
C {lab_pin.sym} 280 1700 0 0 {name=lM2Pg sig_type=std_logic lab=stage1p}
C {lab_pin.sym} 320 1730 0 0 {name=lM2Ps sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1700 0 0 {name=lM2Pb sig_type=std_logic lab=VSS}
T {9.8 uA, gm for the second pole} 340 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1700 0 0 {name=M2N W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1670 0 0 {name=lM2Nt sig_type=std_logic lab=outn}
C {lab_pin.sym} 580 1700 0 0 {name=lM2Ng sig_type=std_logic lab=stage1n}
C {lab_pin.sym} 620 1730 0 0 {name=lM2Ns sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1700 0 0 {name=lM2Nb sig_type=std_logic lab=VSS}
T {9.8 uA, gm for the second pole} 640 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1700 0 0 {name=MOP W=48 L=6 nf=2 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1670 0 0 {name=lMOPt sig_type=std_logic lab=sop}
C {lab_pin.sym} 880 1700 0 0 {name=lMOPg sig_type=std_logic lab=ibias_ota}
C {lab_pin.sym} 920 1730 0 0 {name=lMOPs sig_type=std_logic lab=outp}
C {lab_pin.sym} 920 1700 0 0 {name=lMOPb sig_type=std_logic lab=VDD}
T {9.8 uA load} 940 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1700 0 0 {name=ROP W=1.41 L=102.98 model=res_high_po spiceprefix=X mult=3}
C {lab_pin.sym} 1200 1670 0 0 {name=lROPp sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 1730 0 0 {name=lROPm sig_type=std_logic lab=sop}
C {lab_pin.sym} 1180 1700 0 0 {name=lROPb sig_type=std_logic lab=VSS}
T {8 kOhm, 0.08 V} 1240 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1700 0 0 {name=MON W=48 L=6 nf=2 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1670 0 0 {name=lMONt sig_type=std_logic lab=son}
C {lab_pin.sym} 1480 1700 0 0 {name=lMONg sig_type=std_logic lab=ibias_ota}
C {lab_pin.sym} 1520 1730 0 0 {name=lMONs sig_type=std_logic lab=outn}
C {lab_pin.sym} 1520 1700 0 0 {name=lMONb sig_type=std_logic lab=VDD}
T {9.8 uA load} 1540 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1950 0 0 {name=RON W=1.41 L=102.98 model=res_high_po spiceprefix=X mult=3}
C {lab_pin.sym} 0 1920 0 0 {name=lRONp sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 1980 0 0 {name=lRONm sig_type=std_logic lab=son}
C {lab_pin.sym} -20 1950 0 0 {name=lRONb sig_type=std_logic lab=VSS}
T {8 kOhm, 0.08 V} 40 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 1950 0 0 {name=RZP W=1.41 L=76.95 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 1920 0 0 {name=lRZPp sig_type=std_logic lab=stage1p}
C {lab_pin.sym} 300 1980 0 0 {name=lRZPm sig_type=std_logic lab=zp}
C {lab_pin.sym} 280 1950 0 0 {name=lRZPb sig_type=std_logic lab=VSS}
T {18 kOhm nulling resistor, its zero offsets the output pole that the input pair loads through C_int} 340 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1950 0 0 {name=CCP model=cap_mim_m3_1 W=23.55 L=23.55 MF=2 spiceprefix=X}
C {lab_pin.sym} 600 1920 0 0 {name=lCCPa sig_type=std_logic lab=zp}
C {lab_pin.sym} 600 1980 0 0 {name=lCCPb sig_type=std_logic lab=outp}
T {2.25 pF Miller, two units, 68 deg at ff_cold with the 18 kOhm zero} 640 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 1950 0 0 {name=RZN W=1.41 L=76.95 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 1920 0 0 {name=lRZNp sig_type=std_logic lab=stage1n}
C {lab_pin.sym} 900 1980 0 0 {name=lRZNm sig_type=std_logic lab=zn}
C {lab_pin.sym} 880 1950 0 0 {name=lRZNb sig_type=std_logic lab=VSS}
T {18 kOhm nulling resistor, its zero offsets the output pole that the input pair loads through C_int} 940 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1950 0 0 {name=CCN model=cap_mim_m3_1 W=23.55 L=23.55 MF=2 spiceprefix=X}
C {lab_pin.sym} 1200 1920 0 0 {name=lCCNa sig_type=std_logic lab=zn}
C {lab_pin.sym} 1200 1980 0 0 {name=lCCNb sig_type=std_logic lab=outn}
T {2.25 pF Miller, two units, 68 deg at ff_cold with the 18 kOhm zero} 1240 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 1950 0 0 {name=RIP1 W=1.41 L=107.35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1920 0 0 {name=lRIP1p sig_type=std_logic lab=inp}
C {lab_pin.sym} 1500 1980 0 0 {name=lRIP1m sig_type=std_logic lab=rip1}
C {lab_pin.sym} 1480 1950 0 0 {name=lRIP1b sig_type=std_logic lab=VSS}
T {R_int 100 kOhm as four equal 25 kOhm segments in series} 1540 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2200 0 0 {name=RIN1 W=1.41 L=107.35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2170 0 0 {name=lRIN1p sig_type=std_logic lab=inn}
C {lab_pin.sym} 0 2230 0 0 {name=lRIN1m sig_type=std_logic lab=rin1}
C {lab_pin.sym} -20 2200 0 0 {name=lRIN1b sig_type=std_logic lab=VSS}
T {R_int 100 kOhm as four equal 25 kOhm segments in series} 40 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2200 0 0 {name=CIP model=cap_mim_m3_1 W=26.23 L=26.23 MF=4 spiceprefix=X}
C {lab_pin.sym} 300 2170 0 0 {name=lCIPa sig_type=std_logic lab=xp}
C {lab_pin.sym} 300 2230 0 0 {name=lCIPb sig_type=std_logic lab=outn}
T {C_int 5.57 pF for R_int C_int = 0.557 us, four units sized on measured capacitance because equal area reads 0.6% high} 340 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2200 0 0 {name=CIN model=cap_mim_m3_1 W=26.23 L=26.23 MF=4 spiceprefix=X}
C {lab_pin.sym} 600 2170 0 0 {name=lCINa sig_type=std_logic lab=xn}
C {lab_pin.sym} 600 2230 0 0 {name=lCINb sig_type=std_logic lab=outp}
T {C_int 5.57 pF for R_int C_int = 0.557 us, four units sized on measured capacitance because equal area reads 0.6% high} 640 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 2200 0 0 {name=MRIN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 2170 0 0 {name=lMRINt sig_type=std_logic lab=xp}
C {lab_pin.sym} 880 2200 0 0 {name=lMRINg sig_type=std_logic lab=rst}
C {lab_pin.sym} 920 2230 0 0 {name=lMRINs sig_type=std_logic lab=xn}
C {lab_pin.sym} 920 2200 0 0 {name=lMRINb sig_type=std_logic lab=VSS}
T {input short, lvt conducts at VDD-0.8 V at ss_cold} 940 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2200 0 0 {name=MRIP W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2170 0 0 {name=lMRIPt sig_type=std_logic lab=xn}
C {lab_pin.sym} 1180 2200 0 0 {name=lMRIPg sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1220 2230 0 0 {name=lMRIPs sig_type=std_logic lab=xp}
C {lab_pin.sym} 1220 2200 0 0 {name=lMRIPb sig_type=std_logic lab=VDD}
T {input short, lvt conducts at VDD-0.8 V at ss_cold} 1240 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 2200 0 0 {name=MRON W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 2170 0 0 {name=lMRONt sig_type=std_logic lab=outp}
C {lab_pin.sym} 1480 2200 0 0 {name=lMRONg sig_type=std_logic lab=rst}
C {lab_pin.sym} 1520 2230 0 0 {name=lMRONs sig_type=std_logic lab=outn}
C {lab_pin.sym} 1520 2200 0 0 {name=lMRONb sig_type=std_logic lab=VSS}
T {output short, lvt for a low R_on at mid-rail at ss_cold} 1540 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2450 0 0 {name=MROP W=20 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2420 0 0 {name=lMROPt sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 2450 0 0 {name=lMROPg sig_type=std_logic lab=rstb}
C {lab_pin.sym} 20 2480 0 0 {name=lMROPs sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 2450 0 0 {name=lMROPb sig_type=std_logic lab=VDD}
T {output short, lvt for a low R_on at mid-rail at ss_cold} 40 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 2450 0 0 {name=MRS W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 2420 0 0 {name=lMRSt sig_type=std_logic lab=stage1p}
C {lab_pin.sym} 280 2450 0 0 {name=lMRSg sig_type=std_logic lab=rst}
C {lab_pin.sym} 320 2480 0 0 {name=lMRSs sig_type=std_logic lab=stage1n}
C {lab_pin.sym} 320 2450 0 0 {name=lMRSb sig_type=std_logic lab=VSS}
T {first-stage short, so no stored differential state kicks the output at release} 340 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2450 0 0 {name=MINN W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2420 0 0 {name=lMINNt sig_type=std_logic lab=rstb}
C {lab_pin.sym} 580 2450 0 0 {name=lMINNg sig_type=std_logic lab=rst}
C {lab_pin.sym} 620 2480 0 0 {name=lMINNs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 2450 0 0 {name=lMINNb sig_type=std_logic lab=VSS}
T {local inverter for rstb} 640 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2450 0 0 {name=MINP W=1.3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2420 0 0 {name=lMINPt sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 2450 0 0 {name=lMINPg sig_type=std_logic lab=rst}
C {lab_pin.sym} 920 2480 0 0 {name=lMINPs sig_type=std_logic lab=rstb}
C {lab_pin.sym} 920 2450 0 0 {name=lMINPb sig_type=std_logic lab=VDD}
T {local inverter for rstb} 940 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 2450 0 0 {name=RIP2 W=1.41 L=107.35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2420 0 0 {name=lRIP2p sig_type=std_logic lab=rip1}
C {lab_pin.sym} 1200 2480 0 0 {name=lRIP2m sig_type=std_logic lab=rip2}
C {lab_pin.sym} 1180 2450 0 0 {name=lRIP2b sig_type=std_logic lab=VSS}
T {second segment of R_int} 1240 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 2450 0 0 {name=RIP3 W=1.41 L=107.35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 2420 0 0 {name=lRIP3p sig_type=std_logic lab=rip2}
C {lab_pin.sym} 1500 2480 0 0 {name=lRIP3m sig_type=std_logic lab=rip3}
C {lab_pin.sym} 1480 2450 0 0 {name=lRIP3b sig_type=std_logic lab=VSS}
T {third segment of R_int} 1540 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2700 0 0 {name=RIP4 W=1.41 L=107.35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2670 0 0 {name=lRIP4p sig_type=std_logic lab=rip3}
C {lab_pin.sym} 0 2730 0 0 {name=lRIP4m sig_type=std_logic lab=xp}
C {lab_pin.sym} -20 2700 0 0 {name=lRIP4b sig_type=std_logic lab=VSS}
T {fourth segment of R_int} 40 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 2700 0 0 {name=RIN2 W=1.41 L=107.35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 2670 0 0 {name=lRIN2p sig_type=std_logic lab=rin1}
C {lab_pin.sym} 300 2730 0 0 {name=lRIN2m sig_type=std_logic lab=rin2}
C {lab_pin.sym} 280 2700 0 0 {name=lRIN2b sig_type=std_logic lab=VSS}
T {second segment of R_int} 340 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 2700 0 0 {name=RIN3 W=1.41 L=107.35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 2670 0 0 {name=lRIN3p sig_type=std_logic lab=rin2}
C {lab_pin.sym} 600 2730 0 0 {name=lRIN3m sig_type=std_logic lab=rin3}
C {lab_pin.sym} 580 2700 0 0 {name=lRIN3b sig_type=std_logic lab=VSS}
T {third segment of R_int} 640 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 2700 0 0 {name=RIN4 W=1.41 L=107.35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 2670 0 0 {name=lRIN4p sig_type=std_logic lab=rin3}
C {lab_pin.sym} 900 2730 0 0 {name=lRIN4m sig_type=std_logic lab=xn}
C {lab_pin.sym} 880 2700 0 0 {name=lRIN4b sig_type=std_logic lab=VSS}
T {fourth segment of R_int} 940 2740 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p2 lab=inp}
C {ipin.sym} -300 120 0 0 {name=p3 lab=inn}
C {opin.sym} -300 160 0 0 {name=p4 lab=outp}
C {opin.sym} -300 200 0 0 {name=p5 lab=outn}
C {ipin.sym} -300 240 0 0 {name=p6 lab=rst}
C {ipin.sym} -300 280 0 0 {name=p7 lab=vcmo}
C {ipin.sym} -300 320 0 0 {name=p8 lab=ibias_ota}
T {Fully differential active-RC integrator. Two-stage OTA, NMOS-input folded cascode and class-A output, Miller compensated.} 0 -200 0 0 0.3 0.3 {}
T {CMFB senses outp and outn with RCP and RCN and steers the fold-node current through MEP and MEN against vcmo.} 0 -170 0 0 0.3 0.3 {}
T {rst shorts the OTA inputs together, the first-stage outputs together and the outputs together, so the common-mode charge on CIP and CIN is kept.} 0 -140 0 0 0.3 0.3 {}
T {Every PMOS mirror carries a source resistor with a drop of 0.08 V at tt, and the NMOS sinks about 0.2 V. The bias tracks 1/R of res_high_po, so the drops hold over corners.} 0 -110 0 0 0.3 0.3 {}
T {Every res_high_po is 1.41 um wide, a width the kit draws, and no MIM unit is wider than the generator's 30 um.} 0 -80 0 0 0.3 0.3 {}
