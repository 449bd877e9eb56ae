* Modulator sine record

.include spice/modulator.spice

.param period=15.625n
.param settle=64
.param record=2048
.param finish={(settle+record+1)*period}
.param amplitude={0.5*pwr(10,-3/20)}
.param bin=5
.param tone={bin/(record*period)}
.csparam vsupply={vdd}
.csparam finish={finish}
.csparam record_start={settle*period}
.csparam step={period/8}

Xdut inp inn clk vcm vrefp vrefn ibias1 ibias2 test_en test_p test_n rst_n upper lower tdo tvalid
+ vdd vss modulator

* Supply
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* References through 10 ohm with their bypass
Vrefp vrefp_source 0 1.4
Rrefp vrefp_source vrefp 10
Crefp vrefp 0 100p
Vrefn vrefn_source 0 0.4
Rrefn vrefn_source vrefn 10
Crefn vrefn 0 100p
Vcm vcm_source 0 0.9
Rcm vcm_source vcm 10
Ccm vcm 0 100p

* Bias currents, each from its own supply so that it is counted
Vbias1 bias1_supply 0 {vdd}
Ibias1 bias1_supply ibias1 20u
Rbias1 bias1_supply ibias1 10meg
Vbias2 bias2_supply 0 {vdd}
Ibias2 bias2_supply ibias2 20u
Rbias2 bias2_supply ibias2 10meg

* Input tone at -3 dBFS, in its bin of the record
Vinp inp_source 0 SIN(0.9 {amplitude} {tone})
Rinp inp_source inp 50
Vinn inn_source 0 SIN(0.9 {-amplitude} {tone})
Rinn inn_source inn 50

* Clock at 64 MHz
Vclk clk_source 0 PULSE(0 {vdd} 0 100p 100p {period/2-100p} {period})
Rclk clk_source clk 50

* Reset for four clocks, test mode off
Vrst rst_source 0 PWL(0 0 {4.25*period} 0 {4.25*period+100p} {vdd})
Rrst rst_source rst_n 50
Vtest test_source 0 0
Rtest test_source test_en 50
Rtestp vcm test_p 50
Rtestn vcm test_n 50

* Loads of the output pins
Cupper upper 0 10f
Clower lower 0 10f
Ctdo tdo 0 10f
Ctvalid tvalid 0 10f

* Solve with KLU, about a fifth faster than Sparse on the whole modulator
.options klu

.control
set num_threads=1
* Keep the default truncation tolerance of 7. ngspice cuts it to 1 whenever XSPICE
* instances are present (here the test logic), which doubles the time points. The
* track and testmode decks use 14, but at 14 this record lost 3.8 dB of SNDR at ss_cold.
set xtrtol=7
set wr_singlescale
set wr_vecnames
save upper lower xdut.x1p xdut.x1n xdut.x2p xdut.x2n xdut.xquant.qp xdut.xquant.qn xdut.upper_held xdut.lower_held
+ vvdd#branch vrefp#branch vrefn#branch vcm#branch vbias1#branch vbias2#branch
tran $&step $&finish

* Average the currents over the record
meas tran current_vdd avg vvdd#branch from=$&record_start to=$&finish
meas tran current_vrefp avg vrefp#branch from=$&record_start to=$&finish
meas tran current_vrefn avg vrefn#branch from=$&record_start to=$&finish
meas tran current_vcm avg vcm#branch from=$&record_start to=$&finish
meas tran current_bias1 avg vbias1#branch from=$&record_start to=$&finish
meas tran current_bias2 avg vbias2#branch from=$&record_start to=$&finish
echo "supply $&vsupply" > currents.txt
echo "vdd $&current_vdd" >> currents.txt
echo "vrefp $&current_vrefp" >> currents.txt
echo "vrefn $&current_vrefn" >> currents.txt
echo "vcm $&current_vcm" >> currents.txt
echo "ibias1 $&current_bias1" >> currents.txt
echo "ibias2 $&current_bias2" >> currents.txt

* Record the integrator swing, the code and the quantizer input
meas tran x1_max max v(xdut.x1p) from=$&record_start to=$&finish
meas tran x2_max max v(xdut.x2p) from=$&record_start to=$&finish
meas tran x1_min min v(xdut.x1p) from=$&record_start to=$&finish
meas tran x2_min min v(xdut.x2p) from=$&record_start to=$&finish
* Write the held decisions on the simulator's own time points, before linearize coarsens them
wrdata held.txt xdut.upper_held xdut.lower_held
linearize upper lower xdut.xquant.qp xdut.xquant.qn
let quantizer = v(xdut.xquant.qp) - v(xdut.xquant.qn)
wrdata sine.txt upper lower quantizer
.endc

.end
