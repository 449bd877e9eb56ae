* Retiming clock buffer

* clkc and clkc_n open the decision capture while clk is high. clkb rises a chain after clkc
* falls, long enough for a decision taken as the capture closes to pass the longest drive path
* and settle in every flip-flop master. The chain repeats that path's gates with their loads,
* so that it follows the path over process, supply and temperature.
.subckt retime_clock clk clkc clkc_n clkb clkb_n vdd vss

* Input stage for clkc and the chain, with no captured data on its load
* small load on the clk pin
xinn clk_b clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* twice the n width for equal edges
xinp clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* clkc_n straight from clk
* The capture gates load clkc_n and clkc by a charge that depends on the held data, so neither
* drives the chain, or clkb would move with the code.
* four capture gates and 15 fF
xcnn clkc_n clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* twice the n width for equal edges
xcnp clkc_n clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* clkc, one stage after clkc_n
* four capture gates and 15 fF
xcn clkc clk_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* twice the n width for equal edges
xcp clkc clk_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* Replica of the clkc stage with the capture gates held still
* equal to the clkc stage
xr0n r0 clk_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* equal to the clkc stage
xr0p r0 clk_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* two input nfets of the captures, as gate load
xr0cn vss r0 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.52 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* two keeper pfets of the captures, as gate load
xr0cp vdd r0 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3.36 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* Replica of the capture latch's forward inverter and keeper
* equal to the capture's forward nfet
xr1n r1 r0 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.52 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* equal to the capture's forward pfet
xr1p r1 r0 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.52 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* keeper inverter as load, equal to the capture's
xr1kn r1_keep r1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.52 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* keeper inverter as load, equal to the capture's
xr1kp r1_keep r1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.52 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* Replica of the capture's output buffer and what it drives
* equal to the buffer's nfet
xr2n r2 r1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* equal to the buffer's pfet
xr2p r2 r1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* rotation gate and fixed-drive NAND inputs, as gate load
xr2ln vss r2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* rotation gate and fixed-drive NAND inputs, as gate load
xr2lp vdd r2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* Replica of a DAC1 AOI gate, the decision's branch switching and the other branch off
* equal to the AOI's nfets
xr3n1 r3 r2 r3_stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* the branch's hold input, on
xr3n2 r3_stack vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* equal to the AOI's pfets
xr3p1 r3_up r2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4.2 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* the other branch's input, low
xr3p2 r3 vss r3_up vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4.2 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* Replica of a dac_retime master: its input gate, on, and its inverter
* equal to the master's input nfet
xr4n r4 vdd r3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* equal to the master's input pfet
xr4p r4 vss r3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* equal to the master's inverter
xr5n r5 r4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* equal to the master's inverter
xr5p r5 r4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.78 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* Settling allowance, loaded like the master's second inverter
* equal to the master's second inverter
xr6n r6 r5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* equal to the master's second inverter
xr6p r6 r5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.78 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* Resolution allowance, six stages of the capture latch's inverter, each loaded by a MIM capacitor
* On the extracted core a capture balanced to within 0.1 ps of its close took up to 0.62 ns to
* resolve at tt and 1.14 ns at ss_cold. The MIM loads follow the capacitor corner, so they add the
* most delay at ss_cold, where the capture is slowest.
* equal to the capture's forward nfet
xr7n r7 r6 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.52 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* equal to the capture's forward pfet
xr7p r7 r6 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.52 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* load of about three stages
xc7 r7 vss sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5 MF=1 m=1

* equal to the capture's forward nfet
xr8n r8 r7 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.52 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* equal to the capture's forward pfet
xr8p r8 r7 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.52 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* load of about three stages
xc8 r8 vss sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5 MF=1 m=1

* equal to the capture's forward nfet
xr9n r9 r8 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.52 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* equal to the capture's forward pfet
xr9p r9 r8 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.52 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* load of about three stages
xc9 r9 vss sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5 MF=1 m=1

* equal to the capture's forward nfet
xr10n r10 r9 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.52 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* equal to the capture's forward pfet
xr10p r10 r9 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.52 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* load of about three stages
xc10 r10 vss sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5 MF=1 m=1

* equal to the capture's forward nfet
xr11n r11 r10 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.52 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* equal to the capture's forward pfet
xr11p r11 r10 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.52 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* load of about three stages
xc11 r11 vss sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5 MF=1 m=1

* equal to the capture's forward nfet
xr12n r12 r11 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.52 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* equal to the capture's forward pfet
xr12p r12 r11 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.52 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* load of about three stages
xc12 r12 vss sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5 MF=1 m=1

* clkb_n for 27 um of flip-flop gates, the clkb stage and 30 fF
* drives 100 fF
xbnn clkb_n r12 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* twice the n width for equal edges
xbnp clkb_n r12 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* clkb, one stage after clkb_n, for 15 um of flip-flop gates and 40 fF
* 7/4 of the clkb_n stage
xbn clkb clkb_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=7 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* twice the n width for equal edges
xbp clkb clkb_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=14 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* estimated wire loads
cwire_clkc clkc vss 15f
cwire_clkc_n clkc_n vss 15f
cwire_r0 r0 vss 15f
cwire_r2 r2 vss 20f
cwire_r3 r3 vss 3f
cwire_clkb clkb vss 40f
cwire_clkb_n clkb_n vss 30f
.ends
