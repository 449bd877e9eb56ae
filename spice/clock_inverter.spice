* Clock buffer for the DAC flip-flops

* Three inverting stages, so that clkb follows clk with the same stage count
* as the clkb of qcore. The second stage is clkb_n, the other phase of every
* DAC flip-flop, and leads clkb by one stage.
.subckt clock_inverter clk clkb clkb_n vdd vss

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

* clkb_n stage for the last stage and 23 um of flip-flop gates, 5x the first
xm2n clkb_n tap1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* twice the n width for equal edges
xm2p clkb_n tap1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* clkb stage for 11 um of flip-flop gates and the wire
xm3n clkb clkb_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=7 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* twice the n width for equal edges
xm3p clkb clkb_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=14 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* estimated wire load
cwire_clkb clkb vss 30f
* estimated wire load
cwire_clkb_n clkb_n vss 20f
.ends
