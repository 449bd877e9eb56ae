* DAC1 element current after the fall of clk
.include {header}
.include {netlist}
{quantizer}
{clock}
{dacs}

* Quantizer on the test path, its captured decisions driving all three DACs
Xquant x2p x2n dcp1 dcp2 dcn1 dcn2 testp testn test_sel clk clkc clkc_n clkb clkb_n vrefp vrefn
+ upper lower upper_held lower_held upper_captured upper_captured_b lower_captured lower_captured_b vdd vss quantizer
Xclock clk clkc clkc_n clkb clkb_n vdd vss retime_clock
Xdac1 clkb clkb_n upper_captured upper_captured_b lower_captured lower_captured_b hold d1p1 d1p2 d1n1 d1n2
+ vrefp vrefn vdd vss dac1
Xdrive clkb clkb_n upper_captured lower_captured_b hold upper_q upper_q_b lower_q lower_q_b vdd vss dac_fixed_drive
Xdac2 upper_q upper_q_b lower_q lower_q_b d2p1 d2p2 d2n1 d2n2 vrefp vrefn vdd vss dac_fixed
Xdacc upper_q upper_q_b lower_q lower_q_b dcp1 dcp2 dcn1 dcn2 vrefp vrefn vdd vss dac_fixed
cwire_upper_q upper_q vss 10f
cwire_upper_q_b upper_q_b vss 10f
cwire_lower_q lower_q vss 10f
cwire_lower_q_b lower_q_b vss 10f

* DAC1 elements, each into its own virtual ground at mid-rail
xelement1p1 d1p1 ground1p1 vss loop_resistor w={{int1_rdac_w}} l={{int1_rdac_l}}
xelement1p2 d1p2 ground1p2 vss loop_resistor w={{int1_rdac_w}} l={{int1_rdac_l}}
xelement1n1 d1n1 ground1n1 vss loop_resistor w={{int1_rdac_w}} l={{int1_rdac_l}}
xelement1n2 d1n2 ground1n2 vss loop_resistor w={{int1_rdac_w}} l={{int1_rdac_l}}
vground1p1 ground1p1 0 0.9
vground1p2 ground1p2 0 0.9
vground1n1 ground1n1 0 0.9
vground1n2 ground1n2 0 0.9

* DAC2 elements into the second virtual ground
xelement2p1 d2p1 ground2 vss loop_resistor w={{int2_rdac_w}} l={{int2_rdac_l}}
xelement2p2 d2p2 ground2 vss loop_resistor w={{int2_rdac_w}} l={{int2_rdac_l}}
xelement2n1 d2n1 ground2 vss loop_resistor w={{int2_rdac_w}} l={{int2_rdac_l}}
xelement2n2 d2n2 ground2 vss loop_resistor w={{int2_rdac_w}} l={{int2_rdac_l}}
vground2 ground2 0 0.9

* Loads of the retimed code: the test logic and the pins
Cupper upper 0 30f
Clower lower 0 30f

* Supply and references
Vvdd vdd 0 {{vdd}}
Vvss vss 0 0
Vrefp vrefp_source 0 1.4
Rrefp vrefp_source vrefp 10
Crefp vrefp 0 1n
Vrefn vrefn_source 0 0.4
Rrefn vrefn_source vrefn 10
Crefn vrefn 0 1n

* Second integrator at mid-rail through its output resistance, test path selected, hold low
Vx2 x2_source 0 0.9
Rx2p x2_source x2p 100
Rx2n x2_source x2n 100
Vsel sel_source 0 {{vdd}}
Rsel sel_source test_sel 50
Vhold hold_source 0 0
Rhold hold_source hold 50

* Test level, codes +1 and -1 in turn, changed 4 ns after each edge once the decision is held
Vtestp testp_source 0 PWL({positive})
Rtestp testp_source testp 50
Vtestn testn_source 0 PWL({negative})
Rtestn testn_source testn 50

* Clock at 64 MHz, first rise after a lead
Vclk clk_source 0 PULSE(0 {{vdd}} {lead} 100p 100p {half_high} {period})
Rclk clk_source clk 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk i(vground1p1) i(vground1p2) i(vground1n1) i(vground1n2)
tran {time_step} {finish}
let current_p1 = i(vground1p1)
let current_p2 = i(vground1p2)
let current_n1 = i(vground1n1)
let current_n2 = i(vground1n2)
wrdata {output} clk current_p1 current_p2 current_n1 current_n2
.endc
.end
