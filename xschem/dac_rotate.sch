v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DAC1 element rotation} 0 -220 0 0 0.5 0.5 {}
C {devices/ipin.sym} -300 -150 0 0 {name=p1 lab=clkb}
C {devices/lab_pin.sym} -300 -150 0 1 {name=l1 sig_type=std_logic lab=clkb}
C {devices/ipin.sym} -300 -170 0 0 {name=p9 lab=clkb_n}
C {devices/lab_pin.sym} -300 -170 0 1 {name=l200 sig_type=std_logic lab=clkb_n}
C {devices/ipin.sym} -300 -110 0 0 {name=p2 lab=upper}
C {devices/lab_pin.sym} -300 -110 0 1 {name=l2 sig_type=std_logic lab=upper}
C {devices/ipin.sym} -300 -70 0 0 {name=p3 lab=lower}
C {devices/lab_pin.sym} -300 -70 0 1 {name=l3 sig_type=std_logic lab=lower}
C {devices/ipin.sym} -300 -30 0 0 {name=p4 lab=hold}
C {devices/lab_pin.sym} -300 -30 0 1 {name=l4 sig_type=std_logic lab=hold}
C {devices/opin.sym} -300 10 0 0 {name=p5 lab=ea_b}
C {devices/lab_pin.sym} -300 10 0 1 {name=l5 sig_type=std_logic lab=ea_b}
C {devices/opin.sym} -300 50 0 0 {name=p6 lab=eb_b}
C {devices/lab_pin.sym} -300 50 0 1 {name=l6 sig_type=std_logic lab=eb_b}
C {devices/iopin.sym} -300 90 0 0 {name=p7 lab=vdd}
C {devices/lab_pin.sym} -300 90 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} -300 130 0 0 {name=p8 lab=vss}
C {devices/lab_pin.sym} -300 130 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MUN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l17 sig_type=std_logic lab=upper_b}
C {devices/lab_pin.sym} 700 0 0 0 {name=l18 sig_type=std_logic lab=upper}
C {devices/lab_pin.sym} 740 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {off the timed path, minimum} 680 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 0 0 0 {name=MUP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l21 sig_type=std_logic lab=upper_b}
C {devices/lab_pin.sym} 960 0 0 0 {name=l22 sig_type=std_logic lab=upper}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {2x n} 940 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 0 0 0 {name=MZN1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l25 sig_type=std_logic lab=zero_b}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l26 sig_type=std_logic lab=lower}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l27 sig_type=std_logic lab=zero_stack}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {2-stack, 2x minimum} 1200 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MZN2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l29 sig_type=std_logic lab=zero_stack}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l30 sig_type=std_logic lab=upper_b}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l32 sig_type=std_logic lab=vss}
T {matches MZN1} 1460 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 0 0 0 {name=MZP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 30 0 1 {name=l33 sig_type=std_logic lab=zero_b}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l34 sig_type=std_logic lab=lower}
C {devices/lab_pin.sym} 1780 -30 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {parallel pull-up} 1720 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 220 0 0 {name=MZP2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 250 0 1 {name=l37 sig_type=std_logic lab=zero_b}
C {devices/lab_pin.sym} 180 220 0 0 {name=l38 sig_type=std_logic lab=upper_b}
C {devices/lab_pin.sym} 220 190 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 220 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {matches MZP1} 160 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 220 0 0 {name=MZIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 190 0 1 {name=l41 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 440 220 0 0 {name=l42 sig_type=std_logic lab=zero_b}
C {devices/lab_pin.sym} 480 250 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 220 0 1 {name=l44 sig_type=std_logic lab=vss}
T {drives two TG gates} 420 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 220 0 0 {name=MZIP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 250 0 1 {name=l45 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 700 220 0 0 {name=l46 sig_type=std_logic lab=zero_b}
C {devices/lab_pin.sym} 740 190 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 220 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {2x n} 680 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 220 0 0 {name=MXAN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 190 0 1 {name=l49 sig_type=std_logic lab=next_b}
C {devices/lab_pin.sym} 960 220 0 0 {name=l50 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 1000 250 0 1 {name=l51 sig_type=std_logic lab=pair}
C {devices/lab_pin.sym} 1000 220 0 1 {name=l52 sig_type=std_logic lab=vss}
T {passes pair on code 0} 940 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 220 0 0 {name=MXAP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 250 0 1 {name=l53 sig_type=std_logic lab=next_b}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l54 sig_type=std_logic lab=zero_b}
C {devices/lab_pin.sym} 1260 190 0 1 {name=l55 sig_type=std_logic lab=pair}
C {devices/lab_pin.sym} 1260 220 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {2x n} 1200 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 220 0 0 {name=MXBN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 190 0 1 {name=l57 sig_type=std_logic lab=next_b}
C {devices/lab_pin.sym} 1480 220 0 0 {name=l58 sig_type=std_logic lab=zero_b}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l59 sig_type=std_logic lab=pair_b}
C {devices/lab_pin.sym} 1520 220 0 1 {name=l60 sig_type=std_logic lab=vss}
T {passes pair_b otherwise} 1460 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 220 0 0 {name=MXBP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 250 0 1 {name=l61 sig_type=std_logic lab=next_b}
C {devices/lab_pin.sym} 1740 220 0 0 {name=l62 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 1780 190 0 1 {name=l63 sig_type=std_logic lab=pair_b}
C {devices/lab_pin.sym} 1780 220 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {2x n} 1720 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 440 0 0 {name=MRN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 410 0 1 {name=l65 sig_type=std_logic lab=pair_d}
C {devices/lab_pin.sym} 180 440 0 0 {name=l66 sig_type=std_logic lab=next_b}
C {devices/lab_pin.sym} 220 470 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 440 0 1 {name=l68 sig_type=std_logic lab=vss}
T {NOR, minimum} 160 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 440 0 0 {name=MRN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 410 0 1 {name=l69 sig_type=std_logic lab=pair_d}
C {devices/lab_pin.sym} 440 440 0 0 {name=l70 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 480 470 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 440 0 1 {name=l72 sig_type=std_logic lab=vss}
T {clears pair in hold} 420 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 440 0 0 {name=MRP1 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 470 0 1 {name=l73 sig_type=std_logic lab=clear_stack}
C {devices/lab_pin.sym} 700 440 0 0 {name=l74 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 740 410 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 440 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {2-stack, 3x n} 680 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 440 0 0 {name=MRP2 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 470 0 1 {name=l77 sig_type=std_logic lab=pair_d}
C {devices/lab_pin.sym} 960 440 0 0 {name=l78 sig_type=std_logic lab=next_b}
C {devices/lab_pin.sym} 1000 410 0 1 {name=l79 sig_type=std_logic lab=clear_stack}
C {devices/lab_pin.sym} 1000 440 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {matches MRP1} 940 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 440 0 0 {name=MMIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 410 0 1 {name=l81 sig_type=std_logic lab=master}
C {devices/lab_pin.sym} 1220 440 0 0 {name=l82 sig_type=std_logic lab=clkb_n}
C {devices/lab_pin.sym} 1260 470 0 1 {name=l83 sig_type=std_logic lab=pair_d}
C {devices/lab_pin.sym} 1260 440 0 1 {name=l84 sig_type=std_logic lab=vss}
T {master open while clkb is low, holds on MMVN and MMVP for half a clock} 1200 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 440 0 0 {name=MMIP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l85 sig_type=std_logic lab=master}
C {devices/lab_pin.sym} 1480 440 0 0 {name=l86 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1520 410 0 1 {name=l87 sig_type=std_logic lab=pair_d}
C {devices/lab_pin.sym} 1520 440 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {2x n} 1460 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 440 0 0 {name=MMVN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 410 0 1 {name=l89 sig_type=std_logic lab=master_b}
C {devices/lab_pin.sym} 1740 440 0 0 {name=l90 sig_type=std_logic lab=master}
C {devices/lab_pin.sym} 1780 470 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 440 0 1 {name=l92 sig_type=std_logic lab=vss}
T {minimum} 1720 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 660 0 0 {name=MMVP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 690 0 1 {name=l93 sig_type=std_logic lab=master_b}
C {devices/lab_pin.sym} 180 660 0 0 {name=l94 sig_type=std_logic lab=master}
C {devices/lab_pin.sym} 220 630 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 660 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {2x n} 160 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 660 0 0 {name=MSIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l113 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 1480 660 0 0 {name=l114 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1520 690 0 1 {name=l115 sig_type=std_logic lab=master_b}
C {devices/lab_pin.sym} 1520 660 0 1 {name=l116 sig_type=std_logic lab=vss}
T {slave open while clkb is high, no keeper} 1460 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 660 0 0 {name=MSIP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 690 0 1 {name=l117 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 1740 660 0 0 {name=l118 sig_type=std_logic lab=clkb_n}
C {devices/lab_pin.sym} 1780 630 0 1 {name=l119 sig_type=std_logic lab=master_b}
C {devices/lab_pin.sym} 1780 660 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {2x n} 1720 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 880 0 0 {name=MSVN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 850 0 1 {name=l121 sig_type=std_logic lab=pair}
C {devices/lab_pin.sym} 180 880 0 0 {name=l122 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 220 910 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 880 0 1 {name=l124 sig_type=std_logic lab=vss}
T {drives the mux and one AOI gate} 160 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 880 0 0 {name=MSVP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 910 0 1 {name=l125 sig_type=std_logic lab=pair}
C {devices/lab_pin.sym} 440 880 0 0 {name=l126 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 480 850 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 880 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {2x n} 420 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 880 0 0 {name=MSFN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 850 0 1 {name=l129 sig_type=std_logic lab=pair_b}
C {devices/lab_pin.sym} 700 880 0 0 {name=l130 sig_type=std_logic lab=pair}
C {devices/lab_pin.sym} 740 910 0 1 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 880 0 1 {name=l132 sig_type=std_logic lab=vss}
T {drives the mux and one AOI gate} 680 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 880 0 0 {name=MSFP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 910 0 1 {name=l133 sig_type=std_logic lab=pair_b}
C {devices/lab_pin.sym} 960 880 0 0 {name=l134 sig_type=std_logic lab=pair}
C {devices/lab_pin.sym} 1000 850 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 880 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {2x n} 940 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 880 0 0 {name=MAUN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 850 0 1 {name=l137 sig_type=std_logic lab=ea_b}
C {devices/lab_pin.sym} 1220 880 0 0 {name=l138 sig_type=std_logic lab=upper}
C {devices/lab_pin.sym} 1260 910 0 1 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 880 0 1 {name=l140 sig_type=std_logic lab=vss}
T {AOI, minimum, drives a hold gate} 1200 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 880 0 0 {name=MALN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 850 0 1 {name=l141 sig_type=std_logic lab=ea_b}
C {devices/lab_pin.sym} 1480 880 0 0 {name=l142 sig_type=std_logic lab=lower}
C {devices/lab_pin.sym} 1520 910 0 1 {name=l143 sig_type=std_logic lab=a_stack}
C {devices/lab_pin.sym} 1520 880 0 1 {name=l144 sig_type=std_logic lab=vss}
T {2-stack, 2x minimum} 1460 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 880 0 0 {name=MATN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 850 0 1 {name=l145 sig_type=std_logic lab=a_stack}
C {devices/lab_pin.sym} 1740 880 0 0 {name=l146 sig_type=std_logic lab=pair}
C {devices/lab_pin.sym} 1780 910 0 1 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 880 0 1 {name=l148 sig_type=std_logic lab=vss}
T {matches MALN} 1720 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1100 0 0 {name=MAUP L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1130 0 1 {name=l149 sig_type=std_logic lab=a_up}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l150 sig_type=std_logic lab=upper}
C {devices/lab_pin.sym} 220 1070 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 1100 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {2-stack pull-up, 4x minimum} 160 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1100 0 0 {name=MALP L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1130 0 1 {name=l153 sig_type=std_logic lab=ea_b}
C {devices/lab_pin.sym} 440 1100 0 0 {name=l154 sig_type=std_logic lab=lower}
C {devices/lab_pin.sym} 480 1070 0 1 {name=l155 sig_type=std_logic lab=a_up}
C {devices/lab_pin.sym} 480 1100 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {matches MAUP} 420 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1100 0 0 {name=MATP L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1130 0 1 {name=l157 sig_type=std_logic lab=ea_b}
C {devices/lab_pin.sym} 700 1100 0 0 {name=l158 sig_type=std_logic lab=pair}
C {devices/lab_pin.sym} 740 1070 0 1 {name=l159 sig_type=std_logic lab=a_up}
C {devices/lab_pin.sym} 740 1100 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {matches MAUP} 680 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1100 0 0 {name=MBUN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1070 0 1 {name=l161 sig_type=std_logic lab=eb_b}
C {devices/lab_pin.sym} 960 1100 0 0 {name=l162 sig_type=std_logic lab=upper}
C {devices/lab_pin.sym} 1000 1130 0 1 {name=l163 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 1100 0 1 {name=l164 sig_type=std_logic lab=vss}
T {AOI, minimum, drives a hold gate} 940 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1100 0 0 {name=MBLN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1070 0 1 {name=l165 sig_type=std_logic lab=eb_b}
C {devices/lab_pin.sym} 1220 1100 0 0 {name=l166 sig_type=std_logic lab=lower}
C {devices/lab_pin.sym} 1260 1130 0 1 {name=l167 sig_type=std_logic lab=b_stack}
C {devices/lab_pin.sym} 1260 1100 0 1 {name=l168 sig_type=std_logic lab=vss}
T {2-stack, 2x minimum} 1200 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1100 0 0 {name=MBTN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1070 0 1 {name=l169 sig_type=std_logic lab=b_stack}
C {devices/lab_pin.sym} 1480 1100 0 0 {name=l170 sig_type=std_logic lab=pair_b}
C {devices/lab_pin.sym} 1520 1130 0 1 {name=l171 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 1100 0 1 {name=l172 sig_type=std_logic lab=vss}
T {matches MBLN} 1460 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1100 0 0 {name=MBUP L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1130 0 1 {name=l173 sig_type=std_logic lab=b_up}
C {devices/lab_pin.sym} 1740 1100 0 0 {name=l174 sig_type=std_logic lab=upper}
C {devices/lab_pin.sym} 1780 1070 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 1100 0 1 {name=l176 sig_type=std_logic lab=vdd}
T {2-stack pull-up, 4x minimum} 1720 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1320 0 0 {name=MBLP L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1350 0 1 {name=l177 sig_type=std_logic lab=eb_b}
C {devices/lab_pin.sym} 180 1320 0 0 {name=l178 sig_type=std_logic lab=lower}
C {devices/lab_pin.sym} 220 1290 0 1 {name=l179 sig_type=std_logic lab=b_up}
C {devices/lab_pin.sym} 220 1320 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {matches MBUP} 160 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1320 0 0 {name=MBTP L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1350 0 1 {name=l181 sig_type=std_logic lab=eb_b}
C {devices/lab_pin.sym} 440 1320 0 0 {name=l182 sig_type=std_logic lab=pair_b}
C {devices/lab_pin.sym} 480 1290 0 1 {name=l183 sig_type=std_logic lab=b_up}
C {devices/lab_pin.sym} 480 1320 0 1 {name=l184 sig_type=std_logic lab=vdd}
T {matches MBUP} 420 1365 0 0 0.2 0.2 {}
