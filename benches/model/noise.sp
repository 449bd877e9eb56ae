* First integrator noise in the loop
.include {header}
.include {netlist}
{integrator}
{quantizer}
{clock}

* First integrator with DAC1 at code 0, driving the second, both built from their parts
xota1 ground1p ground1n x1p x1n vcm ibias1 vdd vss cm1 cm1 ota
xnetwork1 inp inn dac1p1 dac1p2 dac1n1 dac1n2 ground1p ground1n x1p x1n reset vcm vdd vss integrator1_network
xota2 ground2p ground2n x2p x2n vcm ibias2 vdd vss cm2 cm2 ota
xnetwork2 x1p x1n dac2p1 dac2p2 dac2n1 dac2n2 ground2p ground2n x2p x2n reset vcm vdd vss integrator2_network

* Quantizer with its summer as load of the second integrator, clock held low
Xquant x2p x2n dacc_p1 dacc_p2 dacc_n1 dacc_n2 vcm vcm select clk clkc clkc_n clkb clkb_n vrefp vrefn
+ upper lower upper_held lower_held upper_captured upper_captured_b lower_captured lower_captured_b vdd vss quantizer
Xclock clk clkc clkc_n clkb clkb_n vdd vss retime_clock
Cupper upper 0 30f
Clower lower 0 30f
Cupper_captured upper_captured 0 40f
Cupper_captured_b upper_captured_b 0 30f
Clower_captured lower_captured 0 30f
Clower_captured_b lower_captured_b 0 40f

* Every DAC element at code 0 through its switch
xswitch1p1 code_high dac1p1 vrefp vrefn vdd vss dac_switch
xswitch1p2 code_low dac1p2 vrefp vrefn vdd vss dac_switch
xswitch1n1 code_low dac1n1 vrefp vrefn vdd vss dac_switch
xswitch1n2 code_high dac1n2 vrefp vrefn vdd vss dac_switch
xswitch2p1 code_high dac2p1 vrefp vrefn vdd vss dac_switch
xswitch2p2 code_low dac2p2 vrefp vrefn vdd vss dac_switch
xswitch2n1 code_low dac2n1 vrefp vrefn vdd vss dac_switch
xswitch2n2 code_high dac2n2 vrefp vrefn vdd vss dac_switch
xswitchcp1 code_high dacc_p1 vrefp vrefn vdd vss dac_switch
xswitchcp2 code_low dacc_p2 vrefp vrefn vdd vss dac_switch
xswitchcn1 code_low dacc_n1 vrefp vrefn vdd vss dac_switch
xswitchcn2 code_high dacc_n2 vrefp vrefn vdd vss dac_switch

* DC feedback across both integrating capacitors through a divider to vcm, with an inductor at either end
* An integrator alone has no operating point. A direct path from each output would also tie the output
* common mode to the input pair's, which then latches with every node near ground. The inductors leave
* the integrators untouched in band, and the dividers behind them add no noise.
lout1p x1n feed1p 1e9
lout1n x1p feed1n 1e9
rfeed1p feed1p divide1p 100k noisy=0
rfeed1n feed1n divide1n 100k noisy=0
rcentre1p divide1p vcm 10k noisy=0
rcentre1n divide1n vcm 10k noisy=0
lin1p divide1p ground1p 1e9
lin1n divide1n ground1n 1e9
lout2p x2n feed2p 1e9
lout2n x2p feed2n 1e9
rfeed2p feed2p divide2p 100k noisy=0
rfeed2n feed2n divide2n 100k noisy=0
rcentre2p divide2p vcm 10k noisy=0
rcentre2n divide2n vcm 10k noisy=0
lin2p divide2p ground2p 1e9
lin2n divide2n ground2n 1e9

* Modulator input at the common mode through 50 ohm, balanced in AC
* The bench's own resistors are noiseless, so only the IP's noise is counted.
vinp inp_source 0 dc 0.9 ac 0.5
vinn inn_source 0 dc 0.9 ac 0.5 180
rinp inp_source inp 50 noisy=0
rinn inn_source inn 50 noisy=0

* Supply, references and bias
vsupply vdd 0 {{vdd}}
vground vss 0 0
vcommon common_source 0 0.9
rcommon common_source vcm 10 noisy=0
ccommon vcm 0 100n
vpositive vrefp_source 0 1.4
rpositive vrefp_source vrefp 10 noisy=0
cpositive vrefp 0 1n
vnegative vrefn_source 0 0.4
rnegative vrefn_source vrefn 10 noisy=0
cnegative vrefn 0 1n
ibias1 vdd ibias1 20u
rbias1 vdd ibias1 10meg noisy=0
ibias2 vdd ibias2 20u
rbias2 vdd ibias2 10meg noisy=0

* Reset open, summer selected, clock held low, DAC drives at code 0
vreset reset_source 0 0
rreset reset_source reset 50 noisy=0
vselect select_source 0 0
rselect select_source select 50 noisy=0
vclock clock_source 0 0
rclock clock_source clk 50 noisy=0
vhigh high_source 0 {{vdd}}
rhigh high_source code_high 50 noisy=0
vlow low_source 0 0
rlow low_source code_low 50 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let output1p = v(x1p)
let output1n = v(x1n)
let output2p = v(x2p)
let output2n = v(x2n)
echo "output1p $&output1p" > {operating}
echo "output1n $&output1n" >> {operating}
echo "output2p $&output2p" >> {operating}
echo "output2n $&output2n" >> {operating}

* Find the signal gain from the differential input to the first integrator output
ac dec {points} {start} {stop}
let gain = (v(x1p) - v(x1n)) / (v(inp) - v(inn))
let gain_real = real(gain)
let gain_imag = imag(gain)
wrdata {gain} gain_real gain_imag

* Find the output noise density there
noise v(x1p, x1n) vinp dec {points} {start} {stop}
setplot noise1
wrdata {noise} onoise_spectrum
.endc
.end
