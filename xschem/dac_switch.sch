v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DAC element switch} 0 -220 0 0 0.5 0.5 {}
C {devices/ipin.sym} -300 -150 0 0 {name=p1 lab=d}
C {devices/lab_pin.sym} -300 -150 0 1 {name=l1 sig_type=std_logic lab=d}
C {devices/opin.sym} -300 -110 0 0 {name=p2 lab=out}
C {devices/lab_pin.sym} -300 -110 0 1 {name=l2 sig_type=std_logic lab=out}
C {devices/iopin.sym} -300 -70 0 0 {name=p3 lab=vrefp}
C {devices/lab_pin.sym} -300 -70 0 1 {name=l3 sig_type=std_logic lab=vrefp}
C {devices/iopin.sym} -300 -30 0 0 {name=p4 lab=vrefn}
C {devices/lab_pin.sym} -300 -30 0 1 {name=l4 sig_type=std_logic lab=vrefn}
C {devices/iopin.sym} -300 10 0 0 {name=p5 lab=vdd}
C {devices/lab_pin.sym} -300 10 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} -300 50 0 0 {name=p6 lab=vss}
C {devices/lab_pin.sym} -300 50 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MDN L=0.15 W=3.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l7 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 180 0 0 0 {name=l8 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 220 30 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l10 sig_type=std_logic lab=vss}
T {sets the gate fall, so the rise at out} 160 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 0 0 0 {name=MDP L=0.15 W=8.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 30 0 1 {name=l11 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 440 0 0 0 {name=l12 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 480 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 0 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {sets the gate rise, so the fall at out} 420 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MPP L=0.15 W=20.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 30 0 1 {name=l15 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 700 0 0 0 {name=l16 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l17 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 740 0 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {passes 1.4 V} 680 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 0 0 0 {name=MNN L=0.15 W=12.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l19 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 960 0 0 0 {name=l20 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l21 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l22 sig_type=std_logic lab=vss}
T {passes 0.4 V, wide to keep the fall at ss_cold} 940 45 0 0 0.2 0.2 {}
