* Quantizer

.include build/loop/values.spice
.include spice/loop_resistor.spice

.subckt quantizer x2p x2n cp1 cp2 cn1 cn2 testp testn test_sel clk clkc clkc_n clkb clkb_n vrefp vrefn
+ upper lower upper_held lower_held upper_captured upper_captured_b lower_captured lower_captured_b vdd vss

* Summer, positive side
xrxp x2p sump vss loop_resistor w={sum_rx_w} l={sum_rx_l}
xrcp1 cp1 sump vss loop_resistor w={sum_rc_w} l={sum_rc_l}
xrcp2 cp2 sump vss loop_resistor w={sum_rc_w} l={sum_rc_l}

* Summer, negative side
xrxn x2n sumn vss loop_resistor w={sum_rx_w} l={sum_rx_l}
xrcn1 cn1 sumn vss loop_resistor w={sum_rc_w} l={sum_rc_l}
xrcn2 cn2 sumn vss loop_resistor w={sum_rc_w} l={sum_rc_l}

cwire_sump sump vss 15f $ estimated wire load
cwire_sumn sumn vss 15f $ estimated wire load
cwire_qp qp vss 20f $ estimated wire load
cwire_qn qn vss 20f $ estimated wire load

* Test input, thresholds and core
Xmux test_sel sump sumn testp testn qp qn vdd vss test_mux
Xladder vrefp vrefn thp thn vss ladder
Xq clk qp qn thp thn clkc clkc_n clkb clkb_n upper lower upper_held lower_held
+ upper_captured upper_captured_b lower_captured lower_captured_b vdd vss qcore

* Kickback cancellation on the quantizer input
* Each evaluation lifts the common mode of qp and qn by about 40 mV through the 9 kohm summer, while the
* bypassed taps stay put. The signal pair then has more gain than the threshold pair and both trip points
* fall about 7 mV short. A falling copy of clk pulls both nodes down by the same charge through MOS capacitors.
* twice minimum, because a slow edge arrives after the kick and cancels less
xkick_invn kick clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* twice the n width for equal edges
xkick_invp kick clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* 5.5 um brings the nominal trip points within 1 mV of 83.3 mV at tt, ss_cold and ff_hot
xkick_p kick qp kick vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.5 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* equal to xkick_p
xkick_n kick qn kick vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.5 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
cwire_kick kick vss 5f $ estimated wire load

.ends
