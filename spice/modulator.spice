* Modulator

.include spice/integrator.spice
.include spice/retime_clock.spice
.include spice/dacs.spice
.include spice/quantizer.spice
.include spice/test_logic.spice

.subckt modulator inp inn clk vcm vrefp vrefn ibias1 ibias2 test_en test_p test_n rst_n
+ upper lower tdo tvalid vdd vss

* Loop filter
Xint1 inp inn d1p1 d1p2 d1n1 d1n2 x1p x1n vcm ibias1 loop_open vdd vss integrator1
Xint2 x1p x1n d2p1 d2p2 d2n1 d2n2 x2p x2n vcm ibias2 loop_open vdd vss integrator2

* Quantizer with the compensation DAC at its summer
Xquant x2p x2n dcp1 dcp2 dcn1 dcn2 test_p test_n test_sel clk clkc clkc_n clkb clkb_n vrefp vrefn
+ upper lower upper_held lower_held upper_captured upper_captured_b lower_captured lower_captured_b vdd vss quantizer

* Retiming clock of the decision capture and of every flip-flop
Xclock clk clkc clkc_n clkb clkb_n vdd vss retime_clock

* Feedback DACs, each element drive retimed once on clkb from the captured decisions
Xdac1 clkb clkb_n upper_captured upper_captured_b lower_captured lower_captured_b loop_open d1p1 d1p2 d1n1 d1n2
+ vrefp vrefn vdd vss dac1
Xdrive clkb clkb_n upper_captured lower_captured_b loop_open upper_q upper_q_b lower_q lower_q_b vdd vss
+ dac_fixed_drive
Xdac2 upper_q upper_q_b lower_q lower_q_b d2p1 d2p2 d2n1 d2n2 vrefp vrefn vdd vss dac_fixed
Xdacc upper_q upper_q_b lower_q lower_q_b dcp1 dcp2 dcn1 dcn2 vrefp vrefn vdd vss dac_fixed

* Test logic
Xlogic clk rst_n test_en upper lower loop_open test_sel tdo tvalid vdd vss test_logic

* Retimed drives from their flip-flops to both DACs
cwire_upper_q upper_q vss 10f $ estimated wire load
cwire_upper_q_b upper_q_b vss 10f $ estimated wire load
cwire_lower_q lower_q vss 10f $ estimated wire load
cwire_lower_q_b lower_q_b vss 10f $ estimated wire load

* Wire from the retimed code to the logic and the pins
cwire_upper upper vss 10f $ estimated wire load
cwire_lower lower vss 10f $ estimated wire load

.ends
