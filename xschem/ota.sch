v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage Miller OTA} 0 -300 0 0 0.6 0.6 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 20 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 40 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 60 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 80 0 0 {name=p5 lab=vcm}
C {devices/ipin.sym} -400 100 0 0 {name=p6 lab=ibias}
C {devices/iopin.sym} -400 120 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 140 0 0 {name=p8 lab=vss}
C {devices/opin.sym} -400 160 0 0 {name=p9 lab=cmsense}
C {devices/ipin.sym} -400 180 0 0 {name=p10 lab=cmgate}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mbias L=4 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {bias diode, two 10 uA units; every NMOS mirror shares its L = 4, for output resistance at low drain voltage} 50 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Mtail L=4 W=160 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {ten units, 100 uA} 450 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=Mcmtail L=4 W=64 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=cmtail}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {four units, 40 uA} 850 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Msinkp L=4 W=240 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {15 units, 150 uA; L = 4 as the diode, so the current is a ratio of widths at every corner} 1250 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=Msinkn L=4 W=240 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {15 units, 150 uA; L = 4 as the diode, so the current is a ratio of widths at every corner} 1650 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=Minp L=1.4 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l21 sig_type=std_logic lab=firstn}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l23 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {33.6 um2 for flicker noise, low threshold for headroom at 1.62 V} 2050 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=Minn L=1.4 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l25 sig_type=std_logic lab=firstp}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 20 330 0 0 {name=l27 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 sig_type=std_logic lab=vss}
T {33.6 um2 for flicker noise, low threshold for headroom at 1.62 V} 50 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=Mpbiasn L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l29 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 380 300 0 0 {name=l30 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 420 330 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 300 0 0 {name=l32 sig_type=std_logic lab=vss}
T {one unit, 10 uA} 450 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=Mpbias L=1.5 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 0 {name=l33 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 780 300 0 0 {name=l34 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 820 270 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 300 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {one 10 uA unit, long for output resistance} 850 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=Mfixedn L=1.5 W=34.5 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l37 sig_type=std_logic lab=firstn}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l38 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {2.875 units, 29 uA fixed; the tail is 2% short at its low drain voltage, and this leaves the steered share at half the common-mode tail} 1250 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 300 0 0 {name=Mfixedp L=1.5 W=34.5 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l41 sig_type=std_logic lab=firstp}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l42 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {2.875 units, 29 uA fixed; the tail is 2% short at its low drain voltage, and this leaves the steered share at half the common-mode tail} 1650 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 300 0 0 {name=Mloadn L=0.75 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l45 sig_type=std_logic lab=firstn}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l46 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {two units, 20 uA steered by the common-mode loop; L = 0.75 keeps the cmfb node pole above 100 MHz} 2050 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=Mloadp L=0.75 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l49 sig_type=std_logic lab=firstp}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 20 570 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 600 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {two units, 20 uA steered by the common-mode loop; L = 0.75 keeps the cmfb node pole above 100 MHz} 50 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=Mdrvp L=0.75 W=90 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 630 0 0 {name=l53 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 380 600 0 0 {name=l54 sig_type=std_logic lab=firstn}
C {devices/lab_pin.sym} 420 570 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 600 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {low threshold and wide, so the first stage keeps headroom at 1.62 V} 450 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=Mdrvn L=0.75 W=90 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 630 0 0 {name=l57 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 780 600 0 0 {name=l58 sig_type=std_logic lab=firstp}
C {devices/lab_pin.sym} 820 570 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 600 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {low threshold and wide, so the first stage keeps headroom at 1.62 V} 850 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=Mcmsense L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l61 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l62 sig_type=std_logic lab=cmgate}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l63 sig_type=std_logic lab=cmtail}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l64 sig_type=std_logic lab=vss}
T {wide, weak inversion for gm at 20 uA} 1250 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 600 0 0 {name=Mcmref L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l65 sig_type=std_logic lab=cmref}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l66 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l67 sig_type=std_logic lab=cmtail}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l68 sig_type=std_logic lab=vss}
T {wide, weak inversion for gm at 20 uA} 1650 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 600 0 0 {name=Mcmdiode L=0.75 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l69 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l70 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {two units, 20 uA, mirrored 1:1 into the steered loads at their length} 2050 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=Mrefdiode L=0.75 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l73 sig_type=std_logic lab=cmref}
C {devices/lab_pin.sym} -20 900 0 0 {name=l74 sig_type=std_logic lab=cmref}
C {devices/lab_pin.sym} 20 870 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 900 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {two units, matches the sense side} 50 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 900 0 0 {name=Rsensep W=0.35 L=300.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 870 0 0 {name=l77 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 400 930 0 0 {name=l78 sig_type=std_logic lab=cmsense}
C {devices/lab_pin.sym} 380 900 0 0 {name=l79 sig_type=std_logic lab=vss}
T {300 kohm, light load beside the next-stage resistor} 450 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 900 0 0 {name=Rsensen W=0.35 L=300.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 870 0 0 {name=l80 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 800 930 0 0 {name=l81 sig_type=std_logic lab=cmsense}
C {devices/lab_pin.sym} 780 900 0 0 {name=l82 sig_type=std_logic lab=vss}
T {300 kohm, light load beside the next-stage resistor} 850 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 900 0 0 {name=Csensep model=cap_mim_m3_1 W=7.0 L=7.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l83 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l84 sig_type=std_logic lab=cmsense}
T {0.1 pF, zero near 5 MHz for common-mode phase margin} 1250 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 900 0 0 {name=Csensen model=cap_mim_m3_1 W=7.0 L=7.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 870 0 0 {name=l85 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1600 930 0 0 {name=l86 sig_type=std_logic lab=cmsense}
T {0.1 pF, zero near 5 MHz for common-mode phase margin} 1650 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 900 0 0 {name=Rzp W=0.69 L=3.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 870 0 0 {name=l87 sig_type=std_logic lab=firstn}
C {devices/lab_pin.sym} 2000 930 0 0 {name=l88 sig_type=std_logic lab=zerop}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l89 sig_type=std_logic lab=vss}
T {1.9 kohm, moves the Miller zero into the left half plane; 2.4 kohm put the ss_cold crossover near 300 MHz, past the pole it makes with the driver gate} 2050 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=Rzn W=0.69 L=3.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l90 sig_type=std_logic lab=firstp}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l91 sig_type=std_logic lab=zeron}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l92 sig_type=std_logic lab=vss}
T {1.9 kohm, moves the Miller zero into the left half plane; 2.4 kohm put the ss_cold crossover near 300 MHz, past the pole it makes with the driver gate} 50 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1200 0 0 {name=Ccp model=cap_mim_m3_1 W=18.0 L=18.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l93 sig_type=std_logic lab=zerop}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l94 sig_type=std_logic lab=outp}
T {0.66 pF, GBW near 175 MHz at tt} 450 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1200 0 0 {name=Ccn model=cap_mim_m3_1 W=18.0 L=18.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l95 sig_type=std_logic lab=zeron}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l96 sig_type=std_logic lab=outn}
T {0.66 pF, GBW near 175 MHz at tt} 850 1140 0 0 0.2 0.2 {}
T {cmsense and cmgate are tied outside the cell, so that a testbench can open the common-mode loop between them} -400 200 0 0 0.2 0.2 {}
