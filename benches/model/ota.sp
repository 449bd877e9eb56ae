* Open-loop gain of both OTAs with their integrator loads
.include {header}
.include {netlist}
{integrator}
{quantizer}
{clock}

* First OTA, loaded by its integrator network and the second integrator's input resistors
xota1 in1p in1n out1p out1n vcm ibias1 vdd_ota1 vss cm1 cm1 ota
vsupply1 vdd vdd_ota1 0
xnetwork1 vcm vcm vcm vcm vcm vcm load1p load1n out1p out1n reset vcm vdd vss integrator1_network
xnext1p out1p vcm vss loop_resistor w={{int2_rin_w}} l={{int2_rin_l}}
xnext1n out1n vcm vss loop_resistor w={{int2_rin_w}} l={{int2_rin_l}}

* Second OTA, loaded by its integrator network and the quantizer with its summer
xota2 in2p in2n out2p out2n vcm ibias2 vdd_ota2 vss cm2 cm2 ota
vsupply2 vdd vdd_ota2 0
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

* DC feedback of each OTA through a divider to vcm, with an inductor at either end, open for AC
* The inputs take their common mode from vcm, because a loop from the outputs would hold both rails.
* The divider keeps an input offset within about ten times itself at the outputs.
lout1p out1n feed1p 1e9
lout1n out1p feed1n 1e9
rfeed1p feed1p divide1p 100k
rfeed1n feed1n divide1n 100k
rcentre1p divide1p vcm 10k
rcentre1n divide1n vcm 10k
lin1p divide1p in1p 1e9
lin1n divide1n in1n 1e9
lout2p out2n feed2p 1e9
lout2n out2p feed2n 1e9
rfeed2p feed2p divide2p 100k
rfeed2n feed2n divide2n 100k
rcentre2p divide2p vcm 10k
rcentre2n divide2n vcm 10k
lin2p divide2p in2p 1e9
lin2n divide2n in2n 1e9

* Differential drive through 50 ohm and large coupling capacitors
vdrive1p drive1p 0 dc 0 ac 0.5
vdrive1n drive1n 0 dc 0 ac 0.5 180
rdrive1p drive1p source1p 50
rdrive1n drive1n source1n 50
ccouple1p source1p in1p 1
ccouple1n source1n in1n 1
vdrive2p drive2p 0 dc 0 ac 0.5
vdrive2n drive2n 0 dc 0 ac 0.5 180
rdrive2p drive2p source2p 50
rdrive2n drive2n source2n 50
ccouple2p source2p in2p 1
ccouple2n source2n in2n 1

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
set wr_singlescale
set wr_vecnames
op
let output1p = v(out1p)
let output1n = v(out1n)
let output2p = v(out2p)
let output2n = v(out2n)
echo "output1p $&output1p" > {operating}
echo "output1n $&output1n" >> {operating}
echo "output2p $&output2p" >> {operating}
echo "output2n $&output2n" >> {operating}
* Record each OTA's supply current at the operating point, for the power by block
let supply1 = i(vsupply1)
let supply2 = i(vsupply2)
echo "ota1 $&supply1" > ota_supply.txt
echo "ota2 $&supply2" >> ota_supply.txt
ac dec {points} {start} {stop}
let gain1 = (v(out1p) - v(out1n)) / (v(in1p) - v(in1n))
let gain2 = (v(out2p) - v(out2n)) / (v(in2p) - v(in2n))
let ota1_real = real(gain1)
let ota1_imag = imag(gain1)
let ota2_real = real(gain2)
let ota2_imag = imag(gain2)
wrdata {output} ota1_real ota1_imag ota2_real ota2_imag
.endc
.end
