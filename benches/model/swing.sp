* Output swing of both OTAs with their loads
.include {header}
.include {netlist}
{integrator}
{quantizer}
{clock}

* First OTA, loaded by its integrator network and the second integrator's input resistors
xota1 in1p in1n out1p out1n vcm ibias1 vdd vss cm1 cm1 ota
xnetwork1 vcm vcm vcm vcm vcm vcm load1p load1n out1p out1n reset vcm vdd vss integrator1_network
xnext1p out1p vcm vss loop_resistor w={{int2_rin_w}} l={{int2_rin_l}}
xnext1n out1n vcm vss loop_resistor w={{int2_rin_w}} l={{int2_rin_l}}

* Second OTA, loaded by its integrator network and the quantizer with its summer
xota2 in2p in2n out2p out2n vcm ibias2 vdd vss cm2 cm2 ota
xnetwork2 vcm vcm vcm vcm vcm vcm load2p load2n out2p out2n reset vcm vdd vss integrator2_network
Xquant out2p out2n cp1 cp2 cn1 cn2 vcm vcm select clk clkc clkc_n clkb clkb_n vrefp vrefn
+ upper lower upper_held lower_held upper_captured upper_captured_b lower_captured lower_captured_b vdd vss quantizer
Xclock clk clkc clkc_n clkb clkb_n vdd vss retime_clock

* Compensation elements at code 0 through their switches
xswitch_p1 code_high cp1 vrefp vrefn vdd vss dac_switch
xswitch_p2 code_low cp2 vrefp vrefn vdd vss dac_switch
xswitch_n1 code_low cn1 vrefp vrefn vdd vss dac_switch
xswitch_n2 code_high cn2 vrefp vrefn vdd vss dac_switch

* Loads of the quantizer outputs
Cupper upper 0 30f
Clower lower 0 30f
Cupper_captured upper_captured 0 40f
Cupper_captured_b upper_captured_b 0 30f
Clower_captured lower_captured 0 30f
Clower_captured_b lower_captured_b 0 40f

* Inputs overdriven by {overdrive} V either way around the common mode, through 50 ohm
vdrive1p drive1p 0 {{0.9 + {overdrive} / 2}}
vdrive1n drive1n 0 {{0.9 - {overdrive} / 2}}
rdrive1p drive1p in1p 50
rdrive1n drive1n in1n 50
vdrive2p drive2p 0 {{0.9 + {overdrive} / 2}}
vdrive2n drive2n 0 {{0.9 - {overdrive} / 2}}
rdrive2p drive2p in2p 50
rdrive2n drive2n in2n 50

* Supply, references and bias
vsupply vdd 0 {{vdd}}
vground vss 0 0
vcommon common_source 0 0.9
rcommon common_source vcm 10
ccommon vcm 0 100n
vpositive vrefp_source 0 1.4
rpositive vrefp_source vrefp 10
cpositive vrefp 0 1n
vnegative vrefn_source 0 0.4
rnegative vrefn_source vrefn 10
cnegative vrefn 0 1n
ibias1 vdd ibias1 20u
rbias1 vdd ibias1 10meg
ibias2 vdd ibias2 20u
rbias2 vdd ibias2 10meg

* Reset open, summer selected, clock held low, compensation drives at code 0
vreset reset_source 0 0
rreset reset_source reset 50
vselect select_source 0 0
rselect select_source select 50
vclock clock_source 0 0
rclock clock_source clk 50
vhigh high_source 0 {{vdd}}
rhigh high_source code_high 50
vlow low_source 0 0
rlow low_source code_low 50

.control
set num_threads=1

* Drive each output pair to one rail, then to the other
* The results are made in the const plot first, so that they outlive each op's own plot.
let swing1_high = 0
let swing2_high = 0
let swing1_low = 0
let swing2_low = 0
op
let swing1_high = v(out1p) - v(out1n)
let swing2_high = v(out2p) - v(out2n)
alter vdrive1p dc = {low_side}
alter vdrive1n dc = {high_side}
alter vdrive2p dc = {low_side}
alter vdrive2n dc = {high_side}
op
let swing1_low = v(out1p) - v(out1n)
let swing2_low = v(out2p) - v(out2n)
echo "ota1 $&swing1_high $&swing1_low" > {output}
echo "ota2 $&swing2_high $&swing2_low" >> {output}
.endc
.end
