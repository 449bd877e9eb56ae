* Clock buffer for the DAC flip-flops

* Three inverting stages, tapered by about 3, so that clkb follows clk with
* the same stage count as the clkb of qcore.
.subckt clock_inverter clk clkb vdd vss

* first stage, small load on the clk pin
xm1n tap1 clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* twice the n width for equal edges
xm1p tap1 clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* second stage, 3x the first
xm2n tap2 tap1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* twice the n width for equal edges
xm2p tap2 tap1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* output stage for the clock inputs of five flip-flops (about 20 fF) and the wire
xm3n clkb tap2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=7 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* twice the n width for equal edges
xm3p clkb tap2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=14 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* estimated wire load
cwire_tap2 tap2 vss 3f
* estimated wire load
cwire_clkb clkb vss 30f
.ends
