v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Integrator reset switch and virtual-ground clamp} 0 -300 0 0 0.6 0.6 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=rst}
C {devices/iopin.sym} -400 20 0 0 {name=p2 lab=a}
C {devices/iopin.sym} -400 40 0 0 {name=p3 lab=b}
C {devices/iopin.sym} -400 60 0 0 {name=p4 lab=vcm}
C {devices/iopin.sym} -400 80 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 100 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Minvn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {minimum inverter} 50 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=Minvp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l5 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {minimum inverter} 450 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=Mpassn L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l9 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -20 300 0 0 {name=l10 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 20 330 0 0 {name=l11 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 20 300 0 0 {name=l12 sig_type=std_logic lab=vss}
T {low threshold, at most 6 kohm at 0.9 V, ss_cold} 50 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=Mpassp L=0.35 W=6.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 0 {name=l13 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 380 300 0 0 {name=l14 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 420 270 0 0 {name=l15 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 420 300 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {low threshold, shortest length of the lvt pmos} 450 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=Mclampn L=0.15 W=48.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l17 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -20 600 0 0 {name=l18 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 20 630 0 0 {name=l19 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 20 600 0 0 {name=l20 sig_type=std_logic lab=vss}
T {clamp to vcm, 16 times the capacitor switch, so the input pair takes its common mode from vcm and no common-mode loop through the reset regenerates; node a on the shared inner diffusions} 50 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=Mclampp L=0.35 W=96.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 630 0 0 {name=l21 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 380 600 0 0 {name=l22 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 420 570 0 0 {name=l23 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 420 600 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {clamp to vcm, 16 times the capacitor switch as the NMOS is} 450 540 0 0 0.2 0.2 {}
