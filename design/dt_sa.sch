v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=RSP1 W=0.35 L=44.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 0 {name=lRSP1P sig_type=std_logic lab=gp}
C {lab_pin.sym} 0 230 0 0 {name=lRSP1M sig_type=std_logic lab=rp1}
C {lab_pin.sym} -20 200 0 0 {name=lRSP1B sig_type=std_logic lab=VSS}
T {about 500 kOhm, loads the integrator and the reference by well under 1%. 12 segments of 0.35/44.11 give the 538 kOhm of one 0.35/540 bar, each shortened for the 0.72 kOhm head it adds} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 200 0 0 {name=RSP2 W=0.35 L=44.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 170 0 0 {name=lRSP2P sig_type=std_logic lab=rp1}
C {lab_pin.sym} 300 230 0 0 {name=lRSP2M sig_type=std_logic lab=rp2}
C {lab_pin.sym} 280 200 0 0 {name=lRSP2B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=RSP3 W=0.35 L=44.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 170 0 0 {name=lRSP3P sig_type=std_logic lab=rp2}
C {lab_pin.sym} 600 230 0 0 {name=lRSP3M sig_type=std_logic lab=rp3}
C {lab_pin.sym} 580 200 0 0 {name=lRSP3B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 200 0 0 {name=RSP4 W=0.35 L=44.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 170 0 0 {name=lRSP4P sig_type=std_logic lab=rp3}
C {lab_pin.sym} 900 230 0 0 {name=lRSP4M sig_type=std_logic lab=rp4}
C {lab_pin.sym} 880 200 0 0 {name=lRSP4B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 200 0 0 {name=RSP5 W=0.35 L=44.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 170 0 0 {name=lRSP5P sig_type=std_logic lab=rp4}
C {lab_pin.sym} 1200 230 0 0 {name=lRSP5M sig_type=std_logic lab=rp5}
C {lab_pin.sym} 1180 200 0 0 {name=lRSP5B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 200 0 0 {name=RSP6 W=0.35 L=44.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 170 0 0 {name=lRSP6P sig_type=std_logic lab=rp5}
C {lab_pin.sym} 1500 230 0 0 {name=lRSP6M sig_type=std_logic lab=rp6}
C {lab_pin.sym} 1480 200 0 0 {name=lRSP6B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 450 0 0 {name=RSP7 W=0.35 L=44.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 420 0 0 {name=lRSP7P sig_type=std_logic lab=rp6}
C {lab_pin.sym} 0 480 0 0 {name=lRSP7M sig_type=std_logic lab=rp7}
C {lab_pin.sym} -20 450 0 0 {name=lRSP7B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 450 0 0 {name=RSP8 W=0.35 L=44.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 420 0 0 {name=lRSP8P sig_type=std_logic lab=rp7}
C {lab_pin.sym} 300 480 0 0 {name=lRSP8M sig_type=std_logic lab=rp8}
C {lab_pin.sym} 280 450 0 0 {name=lRSP8B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 450 0 0 {name=RSP9 W=0.35 L=44.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 420 0 0 {name=lRSP9P sig_type=std_logic lab=rp8}
C {lab_pin.sym} 600 480 0 0 {name=lRSP9M sig_type=std_logic lab=rp9}
C {lab_pin.sym} 580 450 0 0 {name=lRSP9B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 450 0 0 {name=RSP10 W=0.35 L=44.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 420 0 0 {name=lRSP10P sig_type=std_logic lab=rp9}
C {lab_pin.sym} 900 480 0 0 {name=lRSP10M sig_type=std_logic lab=rp10}
C {lab_pin.sym} 880 450 0 0 {name=lRSP10B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 450 0 0 {name=RSP11 W=0.35 L=44.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 420 0 0 {name=lRSP11P sig_type=std_logic lab=rp10}
C {lab_pin.sym} 1200 480 0 0 {name=lRSP11M sig_type=std_logic lab=rp11}
C {lab_pin.sym} 1180 450 0 0 {name=lRSP11B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 450 0 0 {name=RSP12 W=0.35 L=44.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 420 0 0 {name=lRSP12P sig_type=std_logic lab=rp11}
C {lab_pin.sym} 1500 480 0 0 {name=lRSP12M sig_type=std_logic lab=inp}
C {lab_pin.sym} 1480 450 0 0 {name=lRSP12B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 700 0 0 {name=RSN1 W=0.35 L=44.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 670 0 0 {name=lRSN1P sig_type=std_logic lab=gp}
C {lab_pin.sym} 0 730 0 0 {name=lRSN1M sig_type=std_logic lab=rn1}
C {lab_pin.sym} -20 700 0 0 {name=lRSN1B sig_type=std_logic lab=VSS}
T {RSN, equal to RSP, gp is the mean of inp and refn} 40 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 700 0 0 {name=RSN2 W=0.35 L=44.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 670 0 0 {name=lRSN2P sig_type=std_logic lab=rn1}
C {lab_pin.sym} 300 730 0 0 {name=lRSN2M sig_type=std_logic lab=rn2}
C {lab_pin.sym} 280 700 0 0 {name=lRSN2B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 700 0 0 {name=RSN3 W=0.35 L=44.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 670 0 0 {name=lRSN3P sig_type=std_logic lab=rn2}
C {lab_pin.sym} 600 730 0 0 {name=lRSN3M sig_type=std_logic lab=rn3}
C {lab_pin.sym} 580 700 0 0 {name=lRSN3B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 700 0 0 {name=RSN4 W=0.35 L=44.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 670 0 0 {name=lRSN4P sig_type=std_logic lab=rn3}
C {lab_pin.sym} 900 730 0 0 {name=lRSN4M sig_type=std_logic lab=rn4}
C {lab_pin.sym} 880 700 0 0 {name=lRSN4B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 700 0 0 {name=RSN5 W=0.35 L=44.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 670 0 0 {name=lRSN5P sig_type=std_logic lab=rn4}
C {lab_pin.sym} 1200 730 0 0 {name=lRSN5M sig_type=std_logic lab=rn5}
C {lab_pin.sym} 1180 700 0 0 {name=lRSN5B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 700 0 0 {name=RSN6 W=0.35 L=44.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 670 0 0 {name=lRSN6P sig_type=std_logic lab=rn5}
C {lab_pin.sym} 1500 730 0 0 {name=lRSN6M sig_type=std_logic lab=rn6}
C {lab_pin.sym} 1480 700 0 0 {name=lRSN6B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 950 0 0 {name=RSN7 W=0.35 L=44.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 920 0 0 {name=lRSN7P sig_type=std_logic lab=rn6}
C {lab_pin.sym} 0 980 0 0 {name=lRSN7M sig_type=std_logic lab=rn7}
C {lab_pin.sym} -20 950 0 0 {name=lRSN7B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 950 0 0 {name=RSN8 W=0.35 L=44.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 920 0 0 {name=lRSN8P sig_type=std_logic lab=rn7}
C {lab_pin.sym} 300 980 0 0 {name=lRSN8M sig_type=std_logic lab=rn8}
C {lab_pin.sym} 280 950 0 0 {name=lRSN8B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 950 0 0 {name=RSN9 W=0.35 L=44.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 920 0 0 {name=lRSN9P sig_type=std_logic lab=rn8}
C {lab_pin.sym} 600 980 0 0 {name=lRSN9M sig_type=std_logic lab=rn9}
C {lab_pin.sym} 580 950 0 0 {name=lRSN9B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 950 0 0 {name=RSN10 W=0.35 L=44.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 920 0 0 {name=lRSN10P sig_type=std_logic lab=rn9}
C {lab_pin.sym} 900 980 0 0 {name=lRSN10M sig_type=std_logic lab=rn10}
C {lab_pin.sym} 880 950 0 0 {name=lRSN10B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 950 0 0 {name=RSN11 W=0.35 L=44.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 920 0 0 {name=lRSN11P sig_type=std_logic lab=rn10}
C {lab_pin.sym} 1200 980 0 0 {name=lRSN11M sig_type=std_logic lab=rn11}
C {lab_pin.sym} 1180 950 0 0 {name=lRSN11B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 950 0 0 {name=RSN12 W=0.35 L=44.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 920 0 0 {name=lRSN12P sig_type=std_logic lab=rn11}
C {lab_pin.sym} 1500 980 0 0 {name=lRSN12M sig_type=std_logic lab=refn}
C {lab_pin.sym} 1480 950 0 0 {name=lRSN12B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=RSQ1 W=0.35 L=44.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1170 0 0 {name=lRSQ1P sig_type=std_logic lab=gn}
C {lab_pin.sym} 0 1230 0 0 {name=lRSQ1M sig_type=std_logic lab=rq1}
C {lab_pin.sym} -20 1200 0 0 {name=lRSQ1B sig_type=std_logic lab=VSS}
T {RSQ, equal to RSP} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 1200 0 0 {name=RSQ2 W=0.35 L=44.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 1170 0 0 {name=lRSQ2P sig_type=std_logic lab=rq1}
C {lab_pin.sym} 300 1230 0 0 {name=lRSQ2M sig_type=std_logic lab=rq2}
C {lab_pin.sym} 280 1200 0 0 {name=lRSQ2B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 1200 0 0 {name=RSQ3 W=0.35 L=44.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1170 0 0 {name=lRSQ3P sig_type=std_logic lab=rq2}
C {lab_pin.sym} 600 1230 0 0 {name=lRSQ3M sig_type=std_logic lab=rq3}
C {lab_pin.sym} 580 1200 0 0 {name=lRSQ3B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 1200 0 0 {name=RSQ4 W=0.35 L=44.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 1170 0 0 {name=lRSQ4P sig_type=std_logic lab=rq3}
C {lab_pin.sym} 900 1230 0 0 {name=lRSQ4M sig_type=std_logic lab=rq4}
C {lab_pin.sym} 880 1200 0 0 {name=lRSQ4B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 1200 0 0 {name=RSQ5 W=0.35 L=44.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1170 0 0 {name=lRSQ5P sig_type=std_logic lab=rq4}
C {lab_pin.sym} 1200 1230 0 0 {name=lRSQ5M sig_type=std_logic lab=rq5}
C {lab_pin.sym} 1180 1200 0 0 {name=lRSQ5B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 1200 0 0 {name=RSQ6 W=0.35 L=44.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1170 0 0 {name=lRSQ6P sig_type=std_logic lab=rq5}
C {lab_pin.sym} 1500 1230 0 0 {name=lRSQ6M sig_type=std_logic lab=rq6}
C {lab_pin.sym} 1480 1200 0 0 {name=lRSQ6B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1450 0 0 {name=RSQ7 W=0.35 L=44.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1420 0 0 {name=lRSQ7P sig_type=std_logic lab=rq6}
C {lab_pin.sym} 0 1480 0 0 {name=lRSQ7M sig_type=std_logic lab=rq7}
C {lab_pin.sym} -20 1450 0 0 {name=lRSQ7B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 1450 0 0 {name=RSQ8 W=0.35 L=44.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 1420 0 0 {name=lRSQ8P sig_type=std_logic lab=rq7}
C {lab_pin.sym} 300 1480 0 0 {name=lRSQ8M sig_type=std_logic lab=rq8}
C {lab_pin.sym} 280 1450 0 0 {name=lRSQ8B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 1450 0 0 {name=RSQ9 W=0.35 L=44.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1420 0 0 {name=lRSQ9P sig_type=std_logic lab=rq8}
C {lab_pin.sym} 600 1480 0 0 {name=lRSQ9M sig_type=std_logic lab=rq9}
C {lab_pin.sym} 580 1450 0 0 {name=lRSQ9B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 1450 0 0 {name=RSQ10 W=0.35 L=44.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 1420 0 0 {name=lRSQ10P sig_type=std_logic lab=rq9}
C {lab_pin.sym} 900 1480 0 0 {name=lRSQ10M sig_type=std_logic lab=rq10}
C {lab_pin.sym} 880 1450 0 0 {name=lRSQ10B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 1450 0 0 {name=RSQ11 W=0.35 L=44.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1420 0 0 {name=lRSQ11P sig_type=std_logic lab=rq10}
C {lab_pin.sym} 1200 1480 0 0 {name=lRSQ11M sig_type=std_logic lab=rq11}
C {lab_pin.sym} 1180 1450 0 0 {name=lRSQ11B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 1450 0 0 {name=RSQ12 W=0.35 L=44.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1420 0 0 {name=lRSQ12P sig_type=std_logic lab=rq11}
C {lab_pin.sym} 1500 1480 0 0 {name=lRSQ12M sig_type=std_logic lab=inn}
C {lab_pin.sym} 1480 1450 0 0 {name=lRSQ12B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1700 0 0 {name=RSR1 W=0.35 L=44.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1670 0 0 {name=lRSR1P sig_type=std_logic lab=gn}
C {lab_pin.sym} 0 1730 0 0 {name=lRSR1M sig_type=std_logic lab=rr1}
C {lab_pin.sym} -20 1700 0 0 {name=lRSR1B sig_type=std_logic lab=VSS}
T {RSR, equal to RSQ, gn is the mean of inn and refp} 40 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 1700 0 0 {name=RSR2 W=0.35 L=44.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 1670 0 0 {name=lRSR2P sig_type=std_logic lab=rr1}
C {lab_pin.sym} 300 1730 0 0 {name=lRSR2M sig_type=std_logic lab=rr2}
C {lab_pin.sym} 280 1700 0 0 {name=lRSR2B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 1700 0 0 {name=RSR3 W=0.35 L=44.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1670 0 0 {name=lRSR3P sig_type=std_logic lab=rr2}
C {lab_pin.sym} 600 1730 0 0 {name=lRSR3M sig_type=std_logic lab=rr3}
C {lab_pin.sym} 580 1700 0 0 {name=lRSR3B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 1700 0 0 {name=RSR4 W=0.35 L=44.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 1670 0 0 {name=lRSR4P sig_type=std_logic lab=rr3}
C {lab_pin.sym} 900 1730 0 0 {name=lRSR4M sig_type=std_logic lab=rr4}
C {lab_pin.sym} 880 1700 0 0 {name=lRSR4B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 1700 0 0 {name=RSR5 W=0.35 L=44.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1670 0 0 {name=lRSR5P sig_type=std_logic lab=rr4}
C {lab_pin.sym} 1200 1730 0 0 {name=lRSR5M sig_type=std_logic lab=rr5}
C {lab_pin.sym} 1180 1700 0 0 {name=lRSR5B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 1700 0 0 {name=RSR6 W=0.35 L=44.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1670 0 0 {name=lRSR6P sig_type=std_logic lab=rr5}
C {lab_pin.sym} 1500 1730 0 0 {name=lRSR6M sig_type=std_logic lab=rr6}
C {lab_pin.sym} 1480 1700 0 0 {name=lRSR6B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1950 0 0 {name=RSR7 W=0.35 L=44.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1920 0 0 {name=lRSR7P sig_type=std_logic lab=rr6}
C {lab_pin.sym} 0 1980 0 0 {name=lRSR7M sig_type=std_logic lab=rr7}
C {lab_pin.sym} -20 1950 0 0 {name=lRSR7B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 1950 0 0 {name=RSR8 W=0.35 L=44.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 1920 0 0 {name=lRSR8P sig_type=std_logic lab=rr7}
C {lab_pin.sym} 300 1980 0 0 {name=lRSR8M sig_type=std_logic lab=rr8}
C {lab_pin.sym} 280 1950 0 0 {name=lRSR8B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 1950 0 0 {name=RSR9 W=0.35 L=44.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1920 0 0 {name=lRSR9P sig_type=std_logic lab=rr8}
C {lab_pin.sym} 600 1980 0 0 {name=lRSR9M sig_type=std_logic lab=rr9}
C {lab_pin.sym} 580 1950 0 0 {name=lRSR9B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 1950 0 0 {name=RSR10 W=0.35 L=44.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 1920 0 0 {name=lRSR10P sig_type=std_logic lab=rr9}
C {lab_pin.sym} 900 1980 0 0 {name=lRSR10M sig_type=std_logic lab=rr10}
C {lab_pin.sym} 880 1950 0 0 {name=lRSR10B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 1950 0 0 {name=RSR11 W=0.35 L=44.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1920 0 0 {name=lRSR11P sig_type=std_logic lab=rr10}
C {lab_pin.sym} 1200 1980 0 0 {name=lRSR11M sig_type=std_logic lab=rr11}
C {lab_pin.sym} 1180 1950 0 0 {name=lRSR11B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 1950 0 0 {name=RSR12 W=0.35 L=44.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1920 0 0 {name=lRSR12P sig_type=std_logic lab=rr11}
C {lab_pin.sym} 1500 1980 0 0 {name=lRSR12M sig_type=std_logic lab=refp}
C {lab_pin.sym} 1480 1950 0 0 {name=lRSR12B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 2200 0 0 {name=RDA W=0.35 L=44.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2170 0 0 {name=lRDAP sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 2230 0 0 {name=lRDAM sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 2200 0 0 {name=lRDAB sig_type=std_logic lab=VSS}
T {dummy segment at the left end of the resistor array, both ends on VSS} 40 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 2200 0 0 {name=RDB W=0.35 L=44.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 2170 0 0 {name=lRDBP sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 2230 0 0 {name=lRDBM sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 2200 0 0 {name=lRDBB sig_type=std_logic lab=VSS}
T {dummy segment at the right end} 340 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2200 0 0 {name=CGP model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 2170 0 0 {name=lCGPT sig_type=std_logic lab=gp}
C {lab_pin.sym} 600 2230 0 0 {name=lCGPB sig_type=std_logic lab=VSS}
T {0.5 pF hold, so the drains' kick through Cgd cannot undo a small input before the latch regenerates} 640 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 2200 0 0 {name=CGN model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 2170 0 0 {name=lCGNT sig_type=std_logic lab=gn}
C {lab_pin.sym} 900 2230 0 0 {name=lCGNB sig_type=std_logic lab=VSS}
T {0.5 pF hold, equal to CGP} 940 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2200 0 0 {name=MTA W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2170 0 0 {name=lMTAD sig_type=std_logic lab=tail}
C {lab_pin.sym} 1180 2200 0 0 {name=lMTAG sig_type=std_logic lab=clk}
C {lab_pin.sym} 1220 2230 0 0 {name=lMTAS sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 2200 0 0 {name=lMTAB sig_type=std_logic lab=VSS}
T {tail switch, half of 2/0.15, one half each side of the clock line on the axis} 1240 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2200 0 0 {name=MTB W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2170 0 0 {name=lMTBD sig_type=std_logic lab=tail}
C {lab_pin.sym} 1480 2200 0 0 {name=lMTBG sig_type=std_logic lab=clk}
C {lab_pin.sym} 1520 2230 0 0 {name=lMTBS sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 2200 0 0 {name=lMTBB sig_type=std_logic lab=VSS}
T {other half of the tail switch} 1540 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2450 0 0 {name=MIP1 W=12 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2420 0 0 {name=lMIP1D sig_type=std_logic lab=dip}
C {lab_pin.sym} -20 2450 0 0 {name=lMIP1G sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 2480 0 0 {name=lMIP1S sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 2450 0 0 {name=lMIP1B sig_type=std_logic lab=VSS}
T {MIP as two 12/2 fingers, the outer pair of the ABBA row. WL=48 um2 in all, sigma(Vt) = 0.49 mV by Pelgrom, doubled at the pins by the subtraction. Separate instances draw their own mismatch} 40 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2450 0 0 {name=MIP2 W=12 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2420 0 0 {name=lMIP2D sig_type=std_logic lab=dip}
C {lab_pin.sym} 280 2450 0 0 {name=lMIP2G sig_type=std_logic lab=gp}
C {lab_pin.sym} 320 2480 0 0 {name=lMIP2S sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 2450 0 0 {name=lMIP2B sig_type=std_logic lab=VSS}
T {second finger of MIP} 340 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2450 0 0 {name=MIN1 W=12 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2420 0 0 {name=lMIN1D sig_type=std_logic lab=din}
C {lab_pin.sym} 580 2450 0 0 {name=lMIN1G sig_type=std_logic lab=gn}
C {lab_pin.sym} 620 2480 0 0 {name=lMIN1S sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 2450 0 0 {name=lMIN1B sig_type=std_logic lab=VSS}
T {MIN as two 12/2 fingers, the inner pair of the ABBA row} 640 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2450 0 0 {name=MIN2 W=12 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2420 0 0 {name=lMIN2D sig_type=std_logic lab=din}
C {lab_pin.sym} 880 2450 0 0 {name=lMIN2G sig_type=std_logic lab=gn}
C {lab_pin.sym} 920 2480 0 0 {name=lMIN2S sig_type=std_logic lab=tail}
C {lab_pin.sym} 920 2450 0 0 {name=lMIN2B sig_type=std_logic lab=VSS}
T {second finger of MIN} 940 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2450 0 0 {name=MDA W=12 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2420 0 0 {name=lMDAD sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 2450 0 0 {name=lMDAG sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 2480 0 0 {name=lMDAS sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 2450 0 0 {name=lMDAB sig_type=std_logic lab=VSS}
T {dummy at the left end of the input row, on its own diffusion with every pin on VSS} 1240 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2450 0 0 {name=MDB W=12 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2420 0 0 {name=lMDBD sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 2450 0 0 {name=lMDBG sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 2480 0 0 {name=lMDBS sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 2450 0 0 {name=lMDBB sig_type=std_logic lab=VSS}
T {dummy at the right end of the input row} 1540 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2700 0 0 {name=MLP W=6 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2670 0 0 {name=lMLPD sig_type=std_logic lab=lp}
C {lab_pin.sym} -20 2700 0 0 {name=lMLPG sig_type=std_logic lab=ln}
C {lab_pin.sym} 20 2730 0 0 {name=lMLPS sig_type=std_logic lab=dip}
C {lab_pin.sym} 20 2700 0 0 {name=lMLPB sig_type=std_logic lab=VSS}
T {WL=6 um2, its offset enters divided by the preamp gain} 40 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2700 0 0 {name=MLN W=6 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2670 0 0 {name=lMLND sig_type=std_logic lab=ln}
C {lab_pin.sym} 280 2700 0 0 {name=lMLNG sig_type=std_logic lab=lp}
C {lab_pin.sym} 320 2730 0 0 {name=lMLNS sig_type=std_logic lab=din}
C {lab_pin.sym} 320 2700 0 0 {name=lMLNB sig_type=std_logic lab=VSS}
T {WL=6 um2, its offset enters divided by the preamp gain} 340 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2700 0 0 {name=MKP W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2670 0 0 {name=lMKPD sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 2700 0 0 {name=lMKPG sig_type=std_logic lab=ln}
C {lab_pin.sym} 620 2730 0 0 {name=lMKPS sig_type=std_logic lab=lp}
C {lab_pin.sym} 620 2700 0 0 {name=lMKPB sig_type=std_logic lab=VDD}
T {L=0.5, enters the offset far less than the NMOS latch pair} 640 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2700 0 0 {name=MKN W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2670 0 0 {name=lMKND sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 2700 0 0 {name=lMKNG sig_type=std_logic lab=lp}
C {lab_pin.sym} 920 2730 0 0 {name=lMKNS sig_type=std_logic lab=ln}
C {lab_pin.sym} 920 2700 0 0 {name=lMKNB sig_type=std_logic lab=VDD}
T {L=0.5, enters the offset far less than the NMOS latch pair} 940 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2700 0 0 {name=MCP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2670 0 0 {name=lMCPD sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 2700 0 0 {name=lMCPG sig_type=std_logic lab=clk}
C {lab_pin.sym} 1220 2730 0 0 {name=lMCPS sig_type=std_logic lab=lp}
C {lab_pin.sym} 1220 2700 0 0 {name=lMCPB sig_type=std_logic lab=VDD}
T {precharge of the latch outputs} 1240 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2700 0 0 {name=MCN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2670 0 0 {name=lMCND sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 2700 0 0 {name=lMCNG sig_type=std_logic lab=clk}
C {lab_pin.sym} 1520 2730 0 0 {name=lMCNS sig_type=std_logic lab=ln}
C {lab_pin.sym} 1520 2700 0 0 {name=lMCNB sig_type=std_logic lab=VDD}
T {precharge of the latch outputs} 1540 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2950 0 0 {name=MCDP W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2920 0 0 {name=lMCDPD sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2950 0 0 {name=lMCDPG sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 2980 0 0 {name=lMCDPS sig_type=std_logic lab=dip}
C {lab_pin.sym} 20 2950 0 0 {name=lMCDPB sig_type=std_logic lab=VDD}
T {minimum size, its charge at turn-off and its mismatch shift the threshold} 40 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2950 0 0 {name=MCDN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2920 0 0 {name=lMCDND sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 2950 0 0 {name=lMCDNG sig_type=std_logic lab=clk}
C {lab_pin.sym} 320 2980 0 0 {name=lMCDNS sig_type=std_logic lab=din}
C {lab_pin.sym} 320 2950 0 0 {name=lMCDNB sig_type=std_logic lab=VDD}
T {minimum size, its charge at turn-off and its mismatch shift the threshold} 340 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2950 0 0 {name=MSA W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2920 0 0 {name=lMSAD sig_type=std_logic lab=set}
C {lab_pin.sym} 580 2950 0 0 {name=lMSAG sig_type=std_logic lab=lp}
C {lab_pin.sym} 620 2980 0 0 {name=lMSAS sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 2950 0 0 {name=lMSAB sig_type=std_logic lab=VSS}
T {equal inverter loads on lp and ln whatever the latch holds} 640 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2950 0 0 {name=MSB W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2920 0 0 {name=lMSBD sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 2950 0 0 {name=lMSBG sig_type=std_logic lab=lp}
C {lab_pin.sym} 920 2980 0 0 {name=lMSBS sig_type=std_logic lab=set}
C {lab_pin.sym} 920 2950 0 0 {name=lMSBB sig_type=std_logic lab=VDD}
T {equal inverter loads on lp and ln whatever the latch holds} 940 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2950 0 0 {name=MSC W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2920 0 0 {name=lMSCD sig_type=std_logic lab=set_n}
C {lab_pin.sym} 1180 2950 0 0 {name=lMSCG sig_type=std_logic lab=set}
C {lab_pin.sym} 1220 2980 0 0 {name=lMSCS sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 2950 0 0 {name=lMSCB sig_type=std_logic lab=VSS}
T {restores the active-low set} 1240 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2950 0 0 {name=MSD W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2920 0 0 {name=lMSDD sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 2950 0 0 {name=lMSDG sig_type=std_logic lab=set}
C {lab_pin.sym} 1520 2980 0 0 {name=lMSDS sig_type=std_logic lab=set_n}
C {lab_pin.sym} 1520 2950 0 0 {name=lMSDB sig_type=std_logic lab=VDD}
T {restores the active-low set} 1540 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3200 0 0 {name=MRA W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3170 0 0 {name=lMRAD sig_type=std_logic lab=reset}
C {lab_pin.sym} -20 3200 0 0 {name=lMRAG sig_type=std_logic lab=ln}
C {lab_pin.sym} 20 3230 0 0 {name=lMRAS sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3200 0 0 {name=lMRAB sig_type=std_logic lab=VSS}
T {equal inverter loads on lp and ln whatever the latch holds} 40 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 3200 0 0 {name=MRB W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3170 0 0 {name=lMRBD sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 3200 0 0 {name=lMRBG sig_type=std_logic lab=ln}
C {lab_pin.sym} 320 3230 0 0 {name=lMRBS sig_type=std_logic lab=reset}
C {lab_pin.sym} 320 3200 0 0 {name=lMRBB sig_type=std_logic lab=VDD}
T {equal inverter loads on lp and ln whatever the latch holds} 340 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 3200 0 0 {name=MRC W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3170 0 0 {name=lMRCD sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 580 3200 0 0 {name=lMRCG sig_type=std_logic lab=reset}
C {lab_pin.sym} 620 3230 0 0 {name=lMRCS sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 3200 0 0 {name=lMRCB sig_type=std_logic lab=VSS}
T {restores the active-low reset} 640 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 3200 0 0 {name=MRD W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 3170 0 0 {name=lMRDD sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 3200 0 0 {name=lMRDG sig_type=std_logic lab=reset}
C {lab_pin.sym} 920 3230 0 0 {name=lMRDS sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 920 3200 0 0 {name=lMRDB sig_type=std_logic lab=VDD}
T {restores the active-low reset} 940 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3200 0 0 {name=MQA W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3170 0 0 {name=lMQAD sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 3200 0 0 {name=lMQAG sig_type=std_logic lab=set_n}
C {lab_pin.sym} 1220 3230 0 0 {name=lMQAS sig_type=std_logic lab=q}
C {lab_pin.sym} 1220 3200 0 0 {name=lMQAB sig_type=std_logic lab=VDD}
T {set NAND, minimum size for one kit inverter load} 1240 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 3200 0 0 {name=MQB W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 3170 0 0 {name=lMQBD sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 3200 0 0 {name=lMQBG sig_type=std_logic lab=qb}
C {lab_pin.sym} 1520 3230 0 0 {name=lMQBS sig_type=std_logic lab=q}
C {lab_pin.sym} 1520 3200 0 0 {name=lMQBB sig_type=std_logic lab=VDD}
T {set NAND, minimum size for one kit inverter load} 1540 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3450 0 0 {name=MQC W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3420 0 0 {name=lMQCD sig_type=std_logic lab=q}
C {lab_pin.sym} -20 3450 0 0 {name=lMQCG sig_type=std_logic lab=set_n}
C {lab_pin.sym} 20 3480 0 0 {name=lMQCS sig_type=std_logic lab=qs}
C {lab_pin.sym} 20 3450 0 0 {name=lMQCB sig_type=std_logic lab=VSS}
T {set NAND, minimum size for one kit inverter load} 40 3490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 3450 0 0 {name=MQD W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3420 0 0 {name=lMQDD sig_type=std_logic lab=qs}
C {lab_pin.sym} 280 3450 0 0 {name=lMQDG sig_type=std_logic lab=qb}
C {lab_pin.sym} 320 3480 0 0 {name=lMQDS sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 3450 0 0 {name=lMQDB sig_type=std_logic lab=VSS}
T {set NAND, minimum size for one kit inverter load} 340 3490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 3450 0 0 {name=MQBA W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3420 0 0 {name=lMQBAD sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 3450 0 0 {name=lMQBAG sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 620 3480 0 0 {name=lMQBAS sig_type=std_logic lab=qb}
C {lab_pin.sym} 620 3450 0 0 {name=lMQBAB sig_type=std_logic lab=VDD}
T {reset NAND, minimum size for one kit inverter load} 640 3490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 3450 0 0 {name=MQBB W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 3420 0 0 {name=lMQBBD sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 3450 0 0 {name=lMQBBG sig_type=std_logic lab=q}
C {lab_pin.sym} 920 3480 0 0 {name=lMQBBS sig_type=std_logic lab=qb}
C {lab_pin.sym} 920 3450 0 0 {name=lMQBBB sig_type=std_logic lab=VDD}
T {reset NAND, minimum size for one kit inverter load} 940 3490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3450 0 0 {name=MQBC W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3420 0 0 {name=lMQBCD sig_type=std_logic lab=qb}
C {lab_pin.sym} 1180 3450 0 0 {name=lMQBCG sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 1220 3480 0 0 {name=lMQBCS sig_type=std_logic lab=qbs}
C {lab_pin.sym} 1220 3450 0 0 {name=lMQBCB sig_type=std_logic lab=VSS}
T {reset NAND, minimum size for one kit inverter load} 1240 3490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3450 0 0 {name=MQBD W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 3420 0 0 {name=lMQBDD sig_type=std_logic lab=qbs}
C {lab_pin.sym} 1480 3450 0 0 {name=lMQBDG sig_type=std_logic lab=q}
C {lab_pin.sym} 1520 3480 0 0 {name=lMQBDS sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 3450 0 0 {name=lMQBDB sig_type=std_logic lab=VSS}
T {reset NAND, minimum size for one kit inverter load} 1540 3490 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p2 lab=clk}
C {ipin.sym} -300 120 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 160 0 0 {name=p4 lab=inn}
C {ipin.sym} -300 200 0 0 {name=p5 lab=refp}
C {ipin.sym} -300 240 0 0 {name=p6 lab=refn}
C {opin.sym} -300 280 0 0 {name=p7 lab=q}
C {opin.sym} -300 320 0 0 {name=p8 lab=qb}
T {Resistive subtraction ahead of a two-input StrongARM: gp = (inp + refn)/2 and gn = (inn + refp)/2, so the latch} 0 -200 0 0 0.3 0.3 {}
T {decides (inp - inn) - (refp - refn) around zero whatever the common modes of signal and reference, and its} 0 -170 0 0 0.3 0.3 {}
T {kick lands on two equal nodes. q is high when (inp - inn) > (refp - refn). NAND SR latch holds q through precharge.} 0 -140 0 0 0.3 0.3 {}
