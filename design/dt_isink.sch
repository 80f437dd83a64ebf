v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MU0 W=2 L=4 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=lMU0t sig_type=std_logic lab=sum}
C {lab_pin.sym} -20 200 0 0 {name=lMU0g sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 230 0 0 {name=lMU0s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=lMU0b sig_type=std_logic lab=VSS}
T {base of 6 units in half units, a quarter of MN1 in dt_bias each; 6 holds G(1)/G(0) under 1.30} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MU1 W=2 L=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=lMU1t sig_type=std_logic lab=d1}
C {lab_pin.sym} 280 200 0 0 {name=lMU1g sig_type=std_logic lab=nbias}
C {lab_pin.sym} 320 230 0 0 {name=lMU1s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 200 0 0 {name=lMU1b sig_type=std_logic lab=VSS}
T {bit 0, one unit} 340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MU2 W=2 L=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=lMU2t sig_type=std_logic lab=d2}
C {lab_pin.sym} 580 200 0 0 {name=lMU2g sig_type=std_logic lab=nbias}
C {lab_pin.sym} 620 230 0 0 {name=lMU2s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=lMU2b sig_type=std_logic lab=VSS}
T {bit 1, two units} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MU3 W=2 L=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=lMU3t sig_type=std_logic lab=d3}
C {lab_pin.sym} 880 200 0 0 {name=lMU3g sig_type=std_logic lab=nbias}
C {lab_pin.sym} 920 230 0 0 {name=lMU3s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 200 0 0 {name=lMU3b sig_type=std_logic lab=VSS}
T {bit 2, four units} 940 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MU4 W=2 L=4 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=lMU4t sig_type=std_logic lab=d4}
C {lab_pin.sym} 1180 200 0 0 {name=lMU4g sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1220 230 0 0 {name=lMU4s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=lMU4b sig_type=std_logic lab=VSS}
T {bit 3, eight units} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MS1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=lMS1t sig_type=std_logic lab=sum}
C {lab_pin.sym} 1480 200 0 0 {name=lMS1g sig_type=std_logic lab=code0}
C {lab_pin.sym} 1520 230 0 0 {name=lMS1s sig_type=std_logic lab=d1}
C {lab_pin.sym} 1520 200 0 0 {name=lMS1b sig_type=std_logic lab=VSS}
T {drain switch, drop under 5 mV} 1540 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=MS2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=lMS2t sig_type=std_logic lab=sum}
C {lab_pin.sym} -20 450 0 0 {name=lMS2g sig_type=std_logic lab=code1}
C {lab_pin.sym} 20 480 0 0 {name=lMS2s sig_type=std_logic lab=d2}
C {lab_pin.sym} 20 450 0 0 {name=lMS2b sig_type=std_logic lab=VSS}
T {drain switch} 40 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 450 0 0 {name=MS3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 420 0 0 {name=lMS3t sig_type=std_logic lab=sum}
C {lab_pin.sym} 280 450 0 0 {name=lMS3g sig_type=std_logic lab=code2}
C {lab_pin.sym} 320 480 0 0 {name=lMS3s sig_type=std_logic lab=d3}
C {lab_pin.sym} 320 450 0 0 {name=lMS3b sig_type=std_logic lab=VSS}
T {drain switch, twice for four units} 340 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 450 0 0 {name=MS4 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 420 0 0 {name=lMS4t sig_type=std_logic lab=sum}
C {lab_pin.sym} 580 450 0 0 {name=lMS4g sig_type=std_logic lab=code3}
C {lab_pin.sym} 620 480 0 0 {name=lMS4s sig_type=std_logic lab=d4}
C {lab_pin.sym} 620 450 0 0 {name=lMS4b sig_type=std_logic lab=VSS}
T {drain switch, four times for eight units} 640 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 450 0 0 {name=MPA W=64 L=4 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 420 0 0 {name=lMPAt sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 450 0 0 {name=lMPAg sig_type=std_logic lab=pd}
C {lab_pin.sym} 920 480 0 0 {name=lMPAs sig_type=std_logic lab=pd}
C {lab_pin.sym} 920 450 0 0 {name=lMPAb sig_type=std_logic lab=VDD}
T {unity mirror, W=64 keeps Vsd small for the top code at 1.62 V, L=4 for ro against VDD} 940 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 450 0 0 {name=MPB W=64 L=4 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 420 0 0 {name=lMPBt sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 450 0 0 {name=lMPBg sig_type=std_logic lab=pd}
C {lab_pin.sym} 1220 480 0 0 {name=lMPBs sig_type=std_logic lab=g}
C {lab_pin.sym} 1220 450 0 0 {name=lMPBb sig_type=std_logic lab=VDD}
T {unity mirror output, I1 into the boost} 1240 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 450 0 0 {name=MCS W=8 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 420 0 0 {name=lMCSt sig_type=std_logic lab=pd}
C {lab_pin.sym} 1480 450 0 0 {name=lMCSg sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1520 480 0 0 {name=lMCSs sig_type=std_logic lab=sum}
C {lab_pin.sym} 1520 450 0 0 {name=lMCSb sig_type=std_logic lab=VSS}
T {cascode of the units on vcmi, holds sum at 0.32 to 0.48 V over the corners whatever VDD; W=8 in two fingers for a small Vds at the top code at 1.62 V} 1540 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MB1 W=1 L=1.4 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=lMB1t sig_type=std_logic lab=d}
C {lab_pin.sym} -20 700 0 0 {name=lMB1g sig_type=std_logic lab=d}
C {lab_pin.sym} 20 730 0 0 {name=lMB1s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 700 0 0 {name=lMB1b sig_type=std_logic lab=VSS}
T {boost diode, 12 fingers against 8 of tail, same finger as the tails so their thresholds track} 40 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=MTA W=1 L=1.4 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 670 0 0 {name=lMTAt sig_type=std_logic lab=tail_a}
C {lab_pin.sym} 280 700 0 0 {name=lMTAg sig_type=std_logic lab=g}
C {lab_pin.sym} 320 730 0 0 {name=lMTAs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 700 0 0 {name=lMTAb sig_type=std_logic lab=VSS}
T {tail a, m = 3 of the m:2:m split, for G within 0.8 to 1.2; about 80 uA in all at the top code} 340 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=MTB W=1 L=1.4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=lMTBt sig_type=std_logic lab=tail_b}
C {lab_pin.sym} 580 700 0 0 {name=lMTBg sig_type=std_logic lab=g}
C {lab_pin.sym} 620 730 0 0 {name=lMTBs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 700 0 0 {name=lMTBb sig_type=std_logic lab=VSS}
T {tail b, the 2 of m:2:m} 640 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 700 0 0 {name=MTC W=1 L=1.4 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 670 0 0 {name=lMTCt sig_type=std_logic lab=tail_c}
C {lab_pin.sym} 880 700 0 0 {name=lMTCg sig_type=std_logic lab=g}
C {lab_pin.sym} 920 730 0 0 {name=lMTCs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 700 0 0 {name=lMTCb sig_type=std_logic lab=VSS}
T {tail c, m = 3} 940 740 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p2 lab=nbias}
C {ipin.sym} -300 400 0 0 {name=p10 lab=vcas}
C {ipin.sym} -300 120 0 0 {name=p3 lab=code3}
C {ipin.sym} -300 160 0 0 {name=p4 lab=code2}
C {ipin.sym} -300 200 0 0 {name=p5 lab=code1}
C {ipin.sym} -300 240 0 0 {name=p6 lab=code0}
C {opin.sym} -300 280 0 0 {name=p7 lab=tail_a}
C {opin.sym} -300 320 0 0 {name=p8 lab=tail_b}
C {opin.sym} -300 360 0 0 {name=p9 lab=tail_c}
T {I1 = (code + 6) I_unit on an always-on base, I_unit = I_b/2 from the beta multiplier, built of half units.} 0 -200 0 0 0.3 0.3 {}
T {Square-law boost after the letter's Eq. 3, built from NMOS of the reference's type: I2 = (beta_t/2)(sqrt(2 I1/beta_1) + R_CS I1)^2.} 0 -170 0 0 0.3 0.3 {}
T {PMOS only as the unity mirror, so every beta in the gain is NMOS and cancels.} 0 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 950 0 0 {name=RCS1 W=1.41 L=6.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 920 0 0 {name=lRCS1p sig_type=std_logic lab=g}
C {lab_pin.sym} 0 980 0 0 {name=lRCS1m sig_type=std_logic lab=rcs1}
C {lab_pin.sym} -20 950 0 0 {name=lRCS1b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 120 950 0 0 {name=RCS2 W=1.41 L=6.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 120 920 0 0 {name=lRCS2p sig_type=std_logic lab=rcs1}
C {lab_pin.sym} 120 980 0 0 {name=lRCS2m sig_type=std_logic lab=rcs2}
C {lab_pin.sym} 100 950 0 0 {name=lRCS2b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 950 0 0 {name=RCS3 W=1.41 L=6.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 920 0 0 {name=lRCS3p sig_type=std_logic lab=rcs2}
C {lab_pin.sym} 240 980 0 0 {name=lRCS3m sig_type=std_logic lab=rcs3}
C {lab_pin.sym} 220 950 0 0 {name=lRCS3b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 360 950 0 0 {name=RCS4 W=1.41 L=6.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 920 0 0 {name=lRCS4p sig_type=std_logic lab=rcs3}
C {lab_pin.sym} 360 980 0 0 {name=lRCS4m sig_type=std_logic lab=rcs4}
C {lab_pin.sym} 340 950 0 0 {name=lRCS4b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 480 950 0 0 {name=RCS5 W=1.41 L=6.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 920 0 0 {name=lRCS5p sig_type=std_logic lab=rcs4}
C {lab_pin.sym} 480 980 0 0 {name=lRCS5m sig_type=std_logic lab=rcs5}
C {lab_pin.sym} 460 950 0 0 {name=lRCS5b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 950 0 0 {name=RCS6 W=1.41 L=6.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 920 0 0 {name=lRCS6p sig_type=std_logic lab=rcs5}
C {lab_pin.sym} 600 980 0 0 {name=lRCS6m sig_type=std_logic lab=rcs6}
C {lab_pin.sym} 580 950 0 0 {name=lRCS6b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 950 0 0 {name=RCS7 W=1.41 L=6.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 920 0 0 {name=lRCS7p sig_type=std_logic lab=rcs6}
C {lab_pin.sym} 720 980 0 0 {name=lRCS7m sig_type=std_logic lab=rcs7}
C {lab_pin.sym} 700 950 0 0 {name=lRCS7b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 950 0 0 {name=RCS8 W=1.41 L=6.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 920 0 0 {name=lRCS8p sig_type=std_logic lab=rcs7}
C {lab_pin.sym} 840 980 0 0 {name=lRCS8m sig_type=std_logic lab=d}
C {lab_pin.sym} 820 950 0 0 {name=lRCS8b sig_type=std_logic lab=VSS}
T {R_CS, 8 unit segments of 1.41/6.9, the unit of R_b and R_L} 0 990 0 0 0.2 0.2 {}
