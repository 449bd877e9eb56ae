* Sense-amplifier trip points

.include spice/quantizer.spice

.param period=15.625n
.param alpha={sum_rc_ohm / 2 / (sum_rx_ohm + sum_rc_ohm / 2)}
.param threshold=83.3m
.param span=24m
.param clocks=80
.param upper_start={threshold/alpha - span} upper_stop={threshold/alpha + span}
.param lower_start={-threshold/alpha - span} lower_stop={-threshold/alpha + span}
.param ramp_start={2*period} ramp_stop={ramp_start + clocks*period}
.param jump_stop={ramp_stop + 3*period} finish={jump_stop + clocks*period + period}
.csparam finish={finish}

Xquant x2p x2n cp1 cp2 cn1 cn2 testp testn test_sel clk vrefp vrefn upper lower upper_held lower_held vdd vss quantizer

* Supply and references
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vrefp vrefp_source 0 1.4
Rrefp vrefp_source vrefp 10
Crefp vrefp 0 1n
Vrefn vrefn_source 0 0.4
Rrefn vrefn_source vrefn 10
Crefn vrefn 0 1n
Vcm cm 0 0.9

* Second integrator output, slow differential ramps through the OTA output impedance
Vx2p x2p_source 0 PWL(0 {0.9+upper_start/2} {ramp_start} {0.9+upper_start/2} {ramp_stop} {0.9+upper_stop/2}
+ {ramp_stop+period} {0.9+lower_start/2} {jump_stop} {0.9+lower_start/2} {finish-period} {0.9+lower_stop/2} {finish} {0.9+lower_stop/2})
Vx2n x2n_source 0 PWL(0 {0.9-upper_start/2} {ramp_start} {0.9-upper_start/2} {ramp_stop} {0.9-upper_stop/2}
+ {ramp_stop+period} {0.9-lower_start/2} {jump_stop} {0.9-lower_start/2} {finish-period} {0.9-lower_stop/2} {finish} {0.9-lower_stop/2})
Rx2p x2p_source x2p 100
Rx2n x2n_source x2n 100

* Compensation elements held at code 0, each through 300 ohm standing for its DAC switch
Rcp1 vrefp cp1 300
Rcp2 vrefn cp2 300
Rcn1 vrefp cn1 300
Rcn2 vrefn cn2 300

* Test pins parked at mid-rail and the summer selected
Rtestp cm testp 50
Rtestn cm testn 50
Vsel sel_source 0 0
Rsel sel_source test_sel 50

* Clock at 64 MHz
Vclk clk_source 0 PULSE(0 {vdd} 0 100p 100p {period/2-100p} {period})
Rclk clk_source clk 50

* Loads of the retimed code (logic) and of the held decision (three DAC inputs and their wire)
Cupper upper 0 30f
Clower lower 0 30f
Cupper_held upper_held 0 50f
Clower_held lower_held 0 50f

.control
set num_threads=1
save clk xquant.qp xquant.qn xquant.thp xquant.thn upper_held lower_held
* Keep 16 points a clock, enough to find each edge and the decision held after it
tran 0.9765625n $&finish
linearize
let input = v(xquant.qp) - v(xquant.qn)
let threshold = v(xquant.thp) - v(xquant.thn)
wrdata decisions.txt v(clk) input threshold v(upper_held) v(lower_held)
.endc

.end
