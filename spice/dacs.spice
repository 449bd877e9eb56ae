* Feedback DAC switch sides

* Each distinct element drive is computed from the captured decisions and hold in one gate,
* retimed once on the rising edge of clkb, then reaches every element node through an equal
* driver, so the code logic ahead of the flip-flop sets no edge time. A flip-flop gives its
* drive in both polarities, and each node takes the one that puts it at its code-zero level
* while hold is high: ep1 and en2 at VREFP, ep2 and en1 at VREFN.

* Inverter for hold
.subckt hold_inverter a y vdd vss
* static, minimum
xmn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* twice the n width
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends hold_inverter

* NAND ahead of a flip-flop, output high in hold
.subckt hold_nand a hold_b y vdd vss
* 2-stack, twice minimum
xmn1 y a stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* matches xmn1
xmn2 stack hold_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* parallel pull-up
xmp1 y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* matches xmp1
xmp2 y hold_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends hold_nand

* DAC1 with element rotation
.subckt dac1 clkb clkb_n upper upper_b lower lower_b hold ep1 ep2 en1 en2 vrefp vrefn vdd vss
xrotate clkb clkb_n upper upper_b lower lower_b hold ea_b eb vdd vss dac_rotate

* Retime each drive once, ea_b with the outputs swapped
xretime_a ea_b clkb clkb_n qa_b qa vdd vss dac_retime
xretime_b eb clkb clkb_n qb_b qb vdd vss dac_retime

* Element switches
xswitch_p1 qa_b ep1 vrefp vrefn vdd vss dac_switch
xswitch_n1 qa en1 vrefp vrefn vdd vss dac_switch
xswitch_p2 qb ep2 vrefp vrefn vdd vss dac_switch
xswitch_n2 qb_b en2 vrefp vrefn vdd vss dac_switch

* estimated wire load
cwire_upper upper vss 10f
* estimated wire load
cwire_upper_b upper_b vss 10f
* estimated wire load
cwire_lower lower vss 10f
* estimated wire load
cwire_lower_b lower_b vss 10f
* estimated wire load
cwire_ea_b ea_b vss 3f
* estimated wire load
cwire_eb eb vss 3f
* estimated wire load
cwire_qa qa vss 5f
* estimated wire load
cwire_qa_b qa_b vss 5f
* estimated wire load
cwire_qb qb vss 5f
* estimated wire load
cwire_qb_b qb_b vss 5f
* estimated wire load
cwire_ep1 ep1 vss 20f
* estimated wire load
cwire_ep2 ep2 vss 20f
* estimated wire load
cwire_en1 en1 vss 20f
* estimated wire load
cwire_en2 en2 vss 20f
.ends dac1

* Retimed drives shared by DAC2 and the compensation DAC
.subckt dac_fixed_drive clkb clkb_n upper lower_b hold qu qu_b ql ql_b vdd vss
xhold hold hold_b vdd vss hold_inverter

* Gate each drive with hold, a NAND from whichever polarity of the capture gives the drive
xgate_upper upper hold_b upper_gated_b vdd vss hold_nand
xgate_lower lower_b hold_b lower_gated vdd vss hold_nand

* Retime each drive once
xretime_upper upper_gated_b clkb clkb_n qu_b qu vdd vss dac_retime
xretime_lower lower_gated clkb clkb_n ql_b ql vdd vss dac_retime

* estimated wire load
cwire_upper upper vss 10f
* estimated wire load
cwire_lower_b lower_b vss 10f
.ends dac_fixed_drive

* DAC2 and compensation DAC with a fixed element pair
.subckt dac_fixed qu qu_b ql ql_b ep1 ep2 en1 en2 vrefp vrefn vdd vss
xswitch_p1 qu_b ep1 vrefp vrefn vdd vss dac_switch
xswitch_n1 qu en1 vrefp vrefn vdd vss dac_switch
xswitch_p2 ql ep2 vrefp vrefn vdd vss dac_switch
xswitch_n2 ql_b en2 vrefp vrefn vdd vss dac_switch

* estimated wire load
cwire_ep1 ep1 vss 20f
* estimated wire load
cwire_ep2 ep2 vss 20f
* estimated wire load
cwire_en1 en1 vss 20f
* estimated wire load
cwire_en2 en2 vss 20f
.ends dac_fixed
