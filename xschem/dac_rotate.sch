v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DAC1 element rotation} 0 -220 0 0 0.5 0.5 {}
C {devices/ipin.sym} -300 -170 0 0 {name=p1 lab=clkb}
C {devices/lab_pin.sym} -300 -170 0 1 {name=l1 sig_type=std_logic lab=clkb}
C {devices/ipin.sym} -300 -130 0 0 {name=p2 lab=clkb_n}
C {devices/lab_pin.sym} -300 -130 0 1 {name=l2 sig_type=std_logic lab=clkb_n}
C {devices/ipin.sym} -300 -90 0 0 {name=p3 lab=upper}
C {devices/lab_pin.sym} -300 -90 0 1 {name=l3 sig_type=std_logic lab=upper}
C {devices/ipin.sym} -300 -50 0 0 {name=p4 lab=upper_b}
C {devices/lab_pin.sym} -300 -50 0 1 {name=l4 sig_type=std_logic lab=upper_b}
C {devices/ipin.sym} -300 -10 0 0 {name=p5 lab=lower}
C {devices/lab_pin.sym} -300 -10 0 1 {name=l5 sig_type=std_logic lab=lower}
C {devices/ipin.sym} -300 30 0 0 {name=p6 lab=lower_b}
C {devices/lab_pin.sym} -300 30 0 1 {name=l6 sig_type=std_logic lab=lower_b}
C {devices/ipin.sym} -300 70 0 0 {name=p7 lab=hold}
C {devices/lab_pin.sym} -300 70 0 1 {name=l7 sig_type=std_logic lab=hold}
C {devices/opin.sym} -300 110 0 0 {name=p8 lab=ea_b}
C {devices/lab_pin.sym} -300 110 0 1 {name=l8 sig_type=std_logic lab=ea_b}
C {devices/opin.sym} -300 150 0 0 {name=p9 lab=eb}
C {devices/lab_pin.sym} -300 150 0 1 {name=l9 sig_type=std_logic lab=eb}
C {devices/iopin.sym} -300 190 0 0 {name=p10 lab=vdd}
C {devices/lab_pin.sym} -300 190 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} -300 230 0 0 {name=p11 lab=vss}
C {devices/lab_pin.sym} -300 230 0 1 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MHN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 1 {name=l12 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 180 300 0 0 {name=l13 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 220 330 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 300 0 1 {name=l15 sig_type=std_logic lab=vss}
T {off the timed path, minimum} 160 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 300 0 0 {name=MHP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 330 0 1 {name=l16 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 440 300 0 0 {name=l17 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 480 270 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 300 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {2x n} 420 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 300 0 0 {name=MZN1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 270 0 1 {name=l20 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 700 300 0 0 {name=l21 sig_type=std_logic lab=lower_b}
C {devices/lab_pin.sym} 740 330 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 300 0 1 {name=l23 sig_type=std_logic lab=vss}
T {NOR, drives two mux gates} 680 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 300 0 0 {name=MZN2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 270 0 1 {name=l24 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 960 300 0 0 {name=l25 sig_type=std_logic lab=upper}
C {devices/lab_pin.sym} 1000 330 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 300 0 1 {name=l27 sig_type=std_logic lab=vss}
T {matches MZN1} 940 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 300 0 0 {name=MZP1 L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 330 0 1 {name=l28 sig_type=std_logic lab=zero_stack}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l29 sig_type=std_logic lab=upper}
C {devices/lab_pin.sym} 1260 270 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 300 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {2-stack, 3x n} 1200 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=MZP2 L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l32 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l33 sig_type=std_logic lab=lower_b}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l34 sig_type=std_logic lab=zero_stack}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l35 sig_type=std_logic lab=vdd}
T {matches MZP1} 1460 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 300 0 0 {name=MZBN1 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 270 0 1 {name=l36 sig_type=std_logic lab=zero_b}
C {devices/lab_pin.sym} 1740 300 0 0 {name=l37 sig_type=std_logic lab=lower}
C {devices/lab_pin.sym} 1780 330 0 1 {name=l38 sig_type=std_logic lab=zero_b_stack}
C {devices/lab_pin.sym} 1780 300 0 1 {name=l39 sig_type=std_logic lab=vss}
T {NAND, drives two mux gates, 2-stack} 1720 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 520 0 0 {name=MZBN2 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 490 0 1 {name=l40 sig_type=std_logic lab=zero_b_stack}
C {devices/lab_pin.sym} 180 520 0 0 {name=l41 sig_type=std_logic lab=upper_b}
C {devices/lab_pin.sym} 220 550 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 520 0 1 {name=l43 sig_type=std_logic lab=vss}
T {matches MZBN1} 160 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 520 0 0 {name=MZBP1 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 550 0 1 {name=l44 sig_type=std_logic lab=zero_b}
C {devices/lab_pin.sym} 440 520 0 0 {name=l45 sig_type=std_logic lab=lower}
C {devices/lab_pin.sym} 480 490 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 520 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {parallel pull-up} 420 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 520 0 0 {name=MZBP2 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 550 0 1 {name=l48 sig_type=std_logic lab=zero_b}
C {devices/lab_pin.sym} 700 520 0 0 {name=l49 sig_type=std_logic lab=upper_b}
C {devices/lab_pin.sym} 740 490 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 520 0 1 {name=l51 sig_type=std_logic lab=vdd}
T {matches MZBP1} 680 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 520 0 0 {name=MPHN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 490 0 1 {name=l52 sig_type=std_logic lab=pair_h}
C {devices/lab_pin.sym} 960 520 0 0 {name=l53 sig_type=std_logic lab=pair_b}
C {devices/lab_pin.sym} 1000 550 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 520 0 1 {name=l55 sig_type=std_logic lab=vss}
T {NOR, off the timed path} 940 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 520 0 0 {name=MPHN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 490 0 1 {name=l56 sig_type=std_logic lab=pair_h}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l57 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1260 550 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 520 0 1 {name=l59 sig_type=std_logic lab=vss}
T {clears pair in hold} 1200 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 520 0 0 {name=MPHP1 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 550 0 1 {name=l60 sig_type=std_logic lab=pair_h_stack}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l61 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1520 490 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 520 0 1 {name=l63 sig_type=std_logic lab=vdd}
T {2-stack, 3x n} 1460 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 520 0 0 {name=MPHP2 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 550 0 1 {name=l64 sig_type=std_logic lab=pair_h}
C {devices/lab_pin.sym} 1740 520 0 0 {name=l65 sig_type=std_logic lab=pair_b}
C {devices/lab_pin.sym} 1780 490 0 1 {name=l66 sig_type=std_logic lab=pair_h_stack}
C {devices/lab_pin.sym} 1780 520 0 1 {name=l67 sig_type=std_logic lab=vdd}
T {matches MPHP1} 1720 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 740 0 0 {name=MPBN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 710 0 1 {name=l68 sig_type=std_logic lab=pair_bh}
C {devices/lab_pin.sym} 180 740 0 0 {name=l69 sig_type=std_logic lab=pair}
C {devices/lab_pin.sym} 220 770 0 1 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 740 0 1 {name=l71 sig_type=std_logic lab=vss}
T {NOR, off the timed path} 160 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 740 0 0 {name=MPBN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 710 0 1 {name=l72 sig_type=std_logic lab=pair_bh}
C {devices/lab_pin.sym} 440 740 0 0 {name=l73 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 480 770 0 1 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 740 0 1 {name=l75 sig_type=std_logic lab=vss}
T {clears pair in hold} 420 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 740 0 0 {name=MPBP1 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 770 0 1 {name=l76 sig_type=std_logic lab=pair_bh_stack}
C {devices/lab_pin.sym} 700 740 0 0 {name=l77 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 740 710 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 740 0 1 {name=l79 sig_type=std_logic lab=vdd}
T {2-stack, 3x n} 680 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 740 0 0 {name=MPBP2 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 770 0 1 {name=l80 sig_type=std_logic lab=pair_bh}
C {devices/lab_pin.sym} 960 740 0 0 {name=l81 sig_type=std_logic lab=pair}
C {devices/lab_pin.sym} 1000 710 0 1 {name=l82 sig_type=std_logic lab=pair_bh_stack}
C {devices/lab_pin.sym} 1000 740 0 1 {name=l83 sig_type=std_logic lab=vdd}
T {matches MPBP1} 940 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 740 0 0 {name=MXAN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 710 0 1 {name=l84 sig_type=std_logic lab=pair_d}
C {devices/lab_pin.sym} 1220 740 0 0 {name=l85 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 1260 770 0 1 {name=l86 sig_type=std_logic lab=pair_bh}
C {devices/lab_pin.sym} 1260 740 0 1 {name=l87 sig_type=std_logic lab=vss}
T {passes pair_bh on code 0, 2x minimum for the timed path} 1200 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 740 0 0 {name=MXAP L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l88 sig_type=std_logic lab=pair_d}
C {devices/lab_pin.sym} 1480 740 0 0 {name=l89 sig_type=std_logic lab=zero_b}
C {devices/lab_pin.sym} 1520 710 0 1 {name=l90 sig_type=std_logic lab=pair_bh}
C {devices/lab_pin.sym} 1520 740 0 1 {name=l91 sig_type=std_logic lab=vdd}
T {2x n} 1460 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 740 0 0 {name=MXBN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 710 0 1 {name=l92 sig_type=std_logic lab=pair_d}
C {devices/lab_pin.sym} 1740 740 0 0 {name=l93 sig_type=std_logic lab=zero_b}
C {devices/lab_pin.sym} 1780 770 0 1 {name=l94 sig_type=std_logic lab=pair_h}
C {devices/lab_pin.sym} 1780 740 0 1 {name=l95 sig_type=std_logic lab=vss}
T {passes pair_h otherwise, 2x minimum for the timed path} 1720 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 960 0 0 {name=MXBP L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 990 0 1 {name=l96 sig_type=std_logic lab=pair_d}
C {devices/lab_pin.sym} 180 960 0 0 {name=l97 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 220 930 0 1 {name=l98 sig_type=std_logic lab=pair_h}
C {devices/lab_pin.sym} 220 960 0 1 {name=l99 sig_type=std_logic lab=vdd}
T {2x n} 160 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 960 0 0 {name=MMIN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 930 0 1 {name=l100 sig_type=std_logic lab=master}
C {devices/lab_pin.sym} 440 960 0 0 {name=l101 sig_type=std_logic lab=clkb_n}
C {devices/lab_pin.sym} 480 990 0 1 {name=l102 sig_type=std_logic lab=pair_d}
C {devices/lab_pin.sym} 480 960 0 1 {name=l103 sig_type=std_logic lab=vss}
T {master open while clkb is low, 2x minimum like the mux ahead} 420 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 960 0 0 {name=MMIP L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 990 0 1 {name=l104 sig_type=std_logic lab=master}
C {devices/lab_pin.sym} 700 960 0 0 {name=l105 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 740 930 0 1 {name=l106 sig_type=std_logic lab=pair_d}
C {devices/lab_pin.sym} 740 960 0 1 {name=l107 sig_type=std_logic lab=vdd}
T {2x n} 680 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 960 0 0 {name=MMVN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 930 0 1 {name=l108 sig_type=std_logic lab=master_b}
C {devices/lab_pin.sym} 960 960 0 0 {name=l109 sig_type=std_logic lab=master}
C {devices/lab_pin.sym} 1000 990 0 1 {name=l110 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 960 0 1 {name=l111 sig_type=std_logic lab=vss}
T {minimum} 940 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 960 0 0 {name=MMVP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 990 0 1 {name=l112 sig_type=std_logic lab=master_b}
C {devices/lab_pin.sym} 1220 960 0 0 {name=l113 sig_type=std_logic lab=master}
C {devices/lab_pin.sym} 1260 930 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 960 0 1 {name=l115 sig_type=std_logic lab=vdd}
T {2x n} 1200 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 960 0 0 {name=MSIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 930 0 1 {name=l116 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 1480 960 0 0 {name=l117 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1520 990 0 1 {name=l118 sig_type=std_logic lab=master_b}
C {devices/lab_pin.sym} 1520 960 0 1 {name=l119 sig_type=std_logic lab=vss}
T {slave open while clkb is high, no keeper} 1460 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 960 0 0 {name=MSIP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 990 0 1 {name=l120 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 1740 960 0 0 {name=l121 sig_type=std_logic lab=clkb_n}
C {devices/lab_pin.sym} 1780 930 0 1 {name=l122 sig_type=std_logic lab=master_b}
C {devices/lab_pin.sym} 1780 960 0 1 {name=l123 sig_type=std_logic lab=vdd}
T {2x n} 1720 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1180 0 0 {name=MSVN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1150 0 1 {name=l124 sig_type=std_logic lab=pair}
C {devices/lab_pin.sym} 180 1180 0 0 {name=l125 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 220 1210 0 1 {name=l126 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1180 0 1 {name=l127 sig_type=std_logic lab=vss}
T {drives a NOR and an inverter} 160 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1180 0 0 {name=MSVP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1210 0 1 {name=l128 sig_type=std_logic lab=pair}
C {devices/lab_pin.sym} 440 1180 0 0 {name=l129 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 480 1150 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 1180 0 1 {name=l131 sig_type=std_logic lab=vdd}
T {2x n} 420 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1180 0 0 {name=MSFN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1150 0 1 {name=l132 sig_type=std_logic lab=pair_b}
C {devices/lab_pin.sym} 700 1180 0 0 {name=l133 sig_type=std_logic lab=pair}
C {devices/lab_pin.sym} 740 1210 0 1 {name=l134 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 1180 0 1 {name=l135 sig_type=std_logic lab=vss}
T {drives a NOR} 680 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 1180 0 0 {name=MSFP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1210 0 1 {name=l136 sig_type=std_logic lab=pair_b}
C {devices/lab_pin.sym} 960 1180 0 0 {name=l137 sig_type=std_logic lab=pair}
C {devices/lab_pin.sym} 1000 1150 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 1180 0 1 {name=l139 sig_type=std_logic lab=vdd}
T {2x n} 940 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1180 0 0 {name=MAUN L=0.15 W=2.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1150 0 1 {name=l140 sig_type=std_logic lab=ea_b}
C {devices/lab_pin.sym} 1220 1180 0 0 {name=l141 sig_type=std_logic lab=upper}
C {devices/lab_pin.sym} 1260 1210 0 1 {name=l142 sig_type=std_logic lab=a_upper}
C {devices/lab_pin.sym} 1260 1180 0 1 {name=l143 sig_type=std_logic lab=vss}
T {AOI, 2-stack, decision next to the output} 1200 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1180 0 0 {name=MAHN L=0.15 W=2.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1150 0 1 {name=l144 sig_type=std_logic lab=a_upper}
C {devices/lab_pin.sym} 1480 1180 0 0 {name=l145 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 1520 1210 0 1 {name=l146 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 1180 0 1 {name=l147 sig_type=std_logic lab=vss}
T {matches MAUN} 1460 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1180 0 0 {name=MALN L=0.15 W=2.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1150 0 1 {name=l148 sig_type=std_logic lab=ea_b}
C {devices/lab_pin.sym} 1740 1180 0 0 {name=l149 sig_type=std_logic lab=lower}
C {devices/lab_pin.sym} 1780 1210 0 1 {name=l150 sig_type=std_logic lab=a_lower}
C {devices/lab_pin.sym} 1780 1180 0 1 {name=l151 sig_type=std_logic lab=vss}
T {matches MAUN} 1720 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1400 0 0 {name=MATN L=0.15 W=2.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1370 0 1 {name=l152 sig_type=std_logic lab=a_lower}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l153 sig_type=std_logic lab=pair_h}
C {devices/lab_pin.sym} 220 1430 0 1 {name=l154 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1400 0 1 {name=l155 sig_type=std_logic lab=vss}
T {matches MAUN} 160 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1400 0 0 {name=MAUP L=0.15 W=4.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1430 0 1 {name=l156 sig_type=std_logic lab=a_up}
C {devices/lab_pin.sym} 440 1400 0 0 {name=l157 sig_type=std_logic lab=upper}
C {devices/lab_pin.sym} 480 1370 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 1400 0 1 {name=l159 sig_type=std_logic lab=vdd}
T {2-stack pull-up, 2x n} 420 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1400 0 0 {name=MAHP L=0.15 W=4.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1430 0 1 {name=l160 sig_type=std_logic lab=a_up}
C {devices/lab_pin.sym} 700 1400 0 0 {name=l161 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 740 1370 0 1 {name=l162 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 1400 0 1 {name=l163 sig_type=std_logic lab=vdd}
T {matches MAUP} 680 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 1400 0 0 {name=MALP L=0.15 W=4.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1430 0 1 {name=l164 sig_type=std_logic lab=ea_b}
C {devices/lab_pin.sym} 960 1400 0 0 {name=l165 sig_type=std_logic lab=lower}
C {devices/lab_pin.sym} 1000 1370 0 1 {name=l166 sig_type=std_logic lab=a_up}
C {devices/lab_pin.sym} 1000 1400 0 1 {name=l167 sig_type=std_logic lab=vdd}
T {matches MAUP} 940 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1400 0 0 {name=MATP L=0.15 W=4.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1430 0 1 {name=l168 sig_type=std_logic lab=ea_b}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=l169 sig_type=std_logic lab=pair_h}
C {devices/lab_pin.sym} 1260 1370 0 1 {name=l170 sig_type=std_logic lab=a_up}
C {devices/lab_pin.sym} 1260 1400 0 1 {name=l171 sig_type=std_logic lab=vdd}
T {matches MAUP} 1200 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1400 0 0 {name=MBLN L=0.15 W=2.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1370 0 1 {name=l172 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 1480 1400 0 0 {name=l173 sig_type=std_logic lab=lower_b}
C {devices/lab_pin.sym} 1520 1430 0 1 {name=l174 sig_type=std_logic lab=b_lower}
C {devices/lab_pin.sym} 1520 1400 0 1 {name=l175 sig_type=std_logic lab=vss}
T {AOI, 2-stack, decision next to the output} 1460 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1400 0 0 {name=MBHN L=0.15 W=2.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1370 0 1 {name=l176 sig_type=std_logic lab=b_lower}
C {devices/lab_pin.sym} 1740 1400 0 0 {name=l177 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 1780 1430 0 1 {name=l178 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 1400 0 1 {name=l179 sig_type=std_logic lab=vss}
T {matches MBLN} 1720 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1620 0 0 {name=MBUN L=0.15 W=2.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1590 0 1 {name=l180 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 180 1620 0 0 {name=l181 sig_type=std_logic lab=upper_b}
C {devices/lab_pin.sym} 220 1650 0 1 {name=l182 sig_type=std_logic lab=b_upper}
C {devices/lab_pin.sym} 220 1620 0 1 {name=l183 sig_type=std_logic lab=vss}
T {matches MBLN} 160 1665 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1620 0 0 {name=MBTN L=0.15 W=2.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1590 0 1 {name=l184 sig_type=std_logic lab=b_upper}
C {devices/lab_pin.sym} 440 1620 0 0 {name=l185 sig_type=std_logic lab=pair_h}
C {devices/lab_pin.sym} 480 1650 0 1 {name=l186 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 1620 0 1 {name=l187 sig_type=std_logic lab=vss}
T {matches MBLN} 420 1665 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1620 0 0 {name=MBLP L=0.15 W=4.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1650 0 1 {name=l188 sig_type=std_logic lab=b_up}
C {devices/lab_pin.sym} 700 1620 0 0 {name=l189 sig_type=std_logic lab=lower_b}
C {devices/lab_pin.sym} 740 1590 0 1 {name=l190 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 1620 0 1 {name=l191 sig_type=std_logic lab=vdd}
T {2-stack pull-up, 2x n} 680 1665 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 1620 0 0 {name=MBHP L=0.15 W=4.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1650 0 1 {name=l192 sig_type=std_logic lab=b_up}
C {devices/lab_pin.sym} 960 1620 0 0 {name=l193 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 1000 1590 0 1 {name=l194 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 1620 0 1 {name=l195 sig_type=std_logic lab=vdd}
T {matches MBLP} 940 1665 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1620 0 0 {name=MBUP L=0.15 W=4.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1650 0 1 {name=l196 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 1220 1620 0 0 {name=l197 sig_type=std_logic lab=upper_b}
C {devices/lab_pin.sym} 1260 1590 0 1 {name=l198 sig_type=std_logic lab=b_up}
C {devices/lab_pin.sym} 1260 1620 0 1 {name=l199 sig_type=std_logic lab=vdd}
T {matches MBLP} 1200 1665 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1620 0 0 {name=MBTP L=0.15 W=4.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1650 0 1 {name=l200 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 1480 1620 0 0 {name=l201 sig_type=std_logic lab=pair_h}
C {devices/lab_pin.sym} 1520 1590 0 1 {name=l202 sig_type=std_logic lab=b_up}
C {devices/lab_pin.sym} 1520 1620 0 1 {name=l203 sig_type=std_logic lab=vdd}
T {matches MBLP} 1460 1665 0 0 0.2 0.2 {}
