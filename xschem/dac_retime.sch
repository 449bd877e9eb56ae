v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DAC drive retiming flip-flop} 0 -220 0 0 0.5 0.5 {}
C {devices/ipin.sym} -300 -150 0 0 {name=p1 lab=d}
C {devices/lab_pin.sym} -300 -150 0 1 {name=l1 sig_type=std_logic lab=d}
C {devices/ipin.sym} -300 -110 0 0 {name=p2 lab=clkb}
C {devices/lab_pin.sym} -300 -110 0 1 {name=l2 sig_type=std_logic lab=clkb}
C {devices/ipin.sym} -300 -130 0 0 {name=p7 lab=clkb_n}
C {devices/lab_pin.sym} -300 -130 0 1 {name=l87 sig_type=std_logic lab=clkb_n}
C {devices/opin.sym} -300 -70 0 0 {name=p3 lab=q}
C {devices/lab_pin.sym} -300 -70 0 1 {name=l3 sig_type=std_logic lab=q}
C {devices/opin.sym} -300 -30 0 0 {name=p4 lab=q_b}
C {devices/lab_pin.sym} -300 -30 0 1 {name=l4 sig_type=std_logic lab=q_b}
C {devices/iopin.sym} -300 10 0 0 {name=p5 lab=vdd}
C {devices/lab_pin.sym} -300 10 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} -300 50 0 0 {name=p6 lab=vss}
C {devices/lab_pin.sym} -300 50 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 0 0 0 {name=MMIN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l23 sig_type=std_logic lab=master}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l24 sig_type=std_logic lab=clkb_n}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l25 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l26 sig_type=std_logic lab=vss}
T {master open while clkb is low, 2x minimum to settle the master node early} 1200 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MMIP L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l27 sig_type=std_logic lab=master}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l28 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l29 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {2x n} 1460 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 0 0 0 {name=MMVN L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -30 0 1 {name=l31 sig_type=std_logic lab=master_b}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l32 sig_type=std_logic lab=master}
C {devices/lab_pin.sym} 1780 30 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l34 sig_type=std_logic lab=vss}
T {drives slave b, equal to MMFN} 1720 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 220 0 0 {name=MMVP L=0.15 W=3.78 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 250 0 1 {name=l35 sig_type=std_logic lab=master_b}
C {devices/lab_pin.sym} 180 220 0 0 {name=l36 sig_type=std_logic lab=master}
C {devices/lab_pin.sym} 220 190 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 220 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {3x n for the wide slave p} 160 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 220 0 0 {name=MMFN L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 190 0 1 {name=l39 sig_type=std_logic lab=master_back}
C {devices/lab_pin.sym} 440 220 0 0 {name=l40 sig_type=std_logic lab=master_b}
C {devices/lab_pin.sym} 480 250 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 220 0 1 {name=l42 sig_type=std_logic lab=vss}
T {drives slave a, equal to MMVN} 420 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 220 0 0 {name=MMFP L=0.15 W=3.78 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 250 0 1 {name=l43 sig_type=std_logic lab=master_back}
C {devices/lab_pin.sym} 700 220 0 0 {name=l44 sig_type=std_logic lab=master_b}
C {devices/lab_pin.sym} 740 190 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 220 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {3x n for the wide slave p} 680 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 220 0 0 {name=MSAIN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 190 0 1 {name=l55 sig_type=std_logic lab=slave_a}
C {devices/lab_pin.sym} 1480 220 0 0 {name=l56 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l57 sig_type=std_logic lab=master_back}
C {devices/lab_pin.sym} 1520 220 0 1 {name=l58 sig_type=std_logic lab=vss}
T {slave open while clkb is high, no keeper} 1460 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 220 0 0 {name=MSAIP L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 250 0 1 {name=l59 sig_type=std_logic lab=slave_a}
C {devices/lab_pin.sym} 1740 220 0 0 {name=l60 sig_type=std_logic lab=clkb_n}
C {devices/lab_pin.sym} 1780 190 0 1 {name=l61 sig_type=std_logic lab=master_back}
C {devices/lab_pin.sym} 1780 220 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {3x n, the slave rises through it} 1720 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 440 0 0 {name=MSAVN L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 410 0 1 {name=l63 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 180 440 0 0 {name=l64 sig_type=std_logic lab=slave_a}
C {devices/lab_pin.sym} 220 470 0 1 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 440 0 1 {name=l66 sig_type=std_logic lab=vss}
T {drives 1 or 2 switch inputs and wire, equal to MSBVN} 160 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 440 0 0 {name=MSAVP L=0.15 W=10.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 470 0 1 {name=l67 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 440 440 0 0 {name=l68 sig_type=std_logic lab=slave_a}
C {devices/lab_pin.sym} 480 410 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 440 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {sets the rise of q against its fall} 420 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 440 0 0 {name=MSBIN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 410 0 1 {name=l71 sig_type=std_logic lab=slave_b}
C {devices/lab_pin.sym} 700 440 0 0 {name=l72 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 740 470 0 1 {name=l73 sig_type=std_logic lab=master_b}
C {devices/lab_pin.sym} 740 440 0 1 {name=l74 sig_type=std_logic lab=vss}
T {slave open while clkb is high, no keeper} 680 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 440 0 0 {name=MSBIP L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 470 0 1 {name=l75 sig_type=std_logic lab=slave_b}
C {devices/lab_pin.sym} 960 440 0 0 {name=l76 sig_type=std_logic lab=clkb_n}
C {devices/lab_pin.sym} 1000 410 0 1 {name=l77 sig_type=std_logic lab=master_b}
C {devices/lab_pin.sym} 1000 440 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {3x n, the slave rises through it} 940 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 440 0 0 {name=MSBVN L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 410 0 1 {name=l79 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1220 440 0 0 {name=l80 sig_type=std_logic lab=slave_b}
C {devices/lab_pin.sym} 1260 470 0 1 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 440 0 1 {name=l82 sig_type=std_logic lab=vss}
T {drives 1 or 2 switch inputs and wire, equal to MSAVN} 1200 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 440 0 0 {name=MSBVP L=0.15 W=10.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l83 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1480 440 0 0 {name=l84 sig_type=std_logic lab=slave_b}
C {devices/lab_pin.sym} 1520 410 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 440 0 1 {name=l86 sig_type=std_logic lab=vdd}
T {sets the rise of q against its fall} 1460 485 0 0 0.2 0.2 {}
