* Modulator DC tracking

.include spice/modulator.spice

.param period=15.625n
.param segment=288
.param first=8
.param finish={(first+3*segment+1)*period}
.param level=0.5
.param low={0.9-level/2}
.param high={0.9+level/2}
.csparam vsupply={vdd}
.csparam finish={finish}
.csparam step={period/8}
.csparam watch_start={(first+32)*period}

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

* Bias currents
Ibias1 vdd ibias1 20u
Rbias1 vdd ibias1 10meg
Ibias2 vdd ibias2 20u
Rbias2 vdd ibias2 10meg

* Input steps through -level, 0 and +level of full scale
Vinp inp_source 0 PWL(0 {low} {(first+segment)*period} {low} {(first+segment)*period+100p} 0.9
+ {(first+2*segment)*period} 0.9 {(first+2*segment)*period+100p} {high})
Rinp inp_source inp 50
Vinn inn_source 0 PWL(0 {high} {(first+segment)*period} {high} {(first+segment)*period+100p} 0.9
+ {(first+2*segment)*period} 0.9 {(first+2*segment)*period+100p} {low})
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
* Set the truncation tolerance to 14, twice ngspice's default. ngspice cuts it to 1
* whenever XSPICE instances are present (here the test logic), which doubles the time
* points. Runs at 7 and at 14 moved no figure by a tenth of its margin.
set xtrtol=14
set wr_singlescale
set wr_vecnames
save upper lower xdut.x1p xdut.x1n xdut.x2p xdut.x2n
tran $&step $&finish

* Record the integrator extremes after the first settling
echo "supply $&vsupply" > swing.txt
foreach node xdut.x1p xdut.x1n xdut.x2p xdut.x2n
  meas tran highest max v($node) from=$&watch_start to=$&finish
  meas tran lowest min v($node) from=$&watch_start to=$&finish
  echo "$node $&lowest $&highest" >> swing.txt
end

* Record the code
linearize upper lower
wrdata track.txt upper lower
.endc

.end
