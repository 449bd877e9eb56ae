* Sense-amplifier trip points

.include spice/quantizer.spice
.include spice/retime_clock.spice

.param period=15.625n
.param alpha={sum_rc_ohm / 2 / (sum_rx_ohm + sum_rc_ohm / 2)}
.param threshold=83.3m
* The coarse ramps reach about 31 mV either side at the quantizer input, past six sigma of offset
* beside the few millivolts that the drawn core shifts every trip point.
.param coarse_span=36m coarse_clocks=18
.param fine_span=4m fine_clocks=16
.param upper_centre={threshold/alpha} lower_centre={-threshold/alpha}
.param upper_start={upper_centre - coarse_span} upper_stop={upper_centre + coarse_span}
.param lower_start={lower_centre - coarse_span} lower_stop={lower_centre + coarse_span}
.param ramp_start={2*period}
.param coarse_stop={ramp_start + coarse_clocks*period} coarse_jump={coarse_stop + 3*period}
.param coarse_finish={coarse_jump + coarse_clocks*period + period}
.param fine_stop={ramp_start + fine_clocks*period} fine_jump={fine_stop + 3*period}
.param fine_finish={fine_jump + fine_clocks*period + period}
.csparam period={period} half_supply={vdd/2} ramp_start={ramp_start}
.csparam coarse_span={coarse_span} coarse_clocks={coarse_clocks} coarse_step={2*coarse_span/coarse_clocks}
.csparam upper_start={upper_start} lower_start={lower_start} fine_span={fine_span}
.csparam coarse_stop={coarse_stop} coarse_jump={coarse_jump} coarse_finish={coarse_finish}
.csparam fine_stop={fine_stop} fine_hold={fine_stop + period/2} fine_turn={fine_stop + 5*period/8}
.csparam fine_jump={fine_jump}
.csparam fine_end={fine_finish - period} fine_finish={fine_finish}

Xquant x2p x2n cp1 cp2 cn1 cn2 testp testn test_sel clk clkc clkc_n clkb clkb_n vrefp vrefn upper lower upper_held lower_held
+ upper_captured upper_captured_b lower_captured lower_captured_b vdd vss quantizer
Xclock clk clkc clkc_n clkb clkb_n vdd vss retime_clock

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
* The coarse ramps are set here, and the fine ramps by the control section. Each jump between
* the ramps runs from half a clock to five eighths of a clock after an edge, once the decision of
* that edge is held, so that no decision sees an input moving fast.
Vx2p x2p_source 0 PWL(0 {0.9+upper_start/2} {ramp_start} {0.9+upper_start/2} {coarse_stop} {0.9+upper_stop/2}
+ {coarse_stop+period/2} {0.9+upper_stop/2} {coarse_stop+5*period/8} {0.9+lower_start/2} {coarse_jump} {0.9+lower_start/2} {coarse_finish-period} {0.9+lower_stop/2}
+ {coarse_finish} {0.9+lower_stop/2})
Vx2n x2n_source 0 PWL(0 {0.9-upper_start/2} {ramp_start} {0.9-upper_start/2} {coarse_stop} {0.9-upper_stop/2}
+ {coarse_stop+period/2} {0.9-upper_stop/2} {coarse_stop+5*period/8} {0.9-lower_start/2} {coarse_jump} {0.9-lower_start/2} {coarse_finish-period} {0.9-lower_stop/2}
+ {coarse_finish} {0.9-lower_stop/2})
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

* Loads of the retimed code (logic) and of the captured decisions (DAC and rotation inputs and their wire)
Cupper upper 0 30f
Clower lower 0 30f
Cupper_captured upper_captured 0 40f
Cupper_captured_b upper_captured_b 0 30f
Clower_captured lower_captured 0 30f
Clower_captured_b lower_captured_b 0 40f

.control
set num_threads=1
save clk xquant.qp xquant.qn xquant.thp xquant.thn upper_held lower_held

* Find the first clock that trips each comparator on the coarse ramps
* Each decision is read in the middle of its clock, because a held output can glitch past half
* supply on an input close to the trip point and fall back.
tran 0.9765625n $&coarse_finish
let upper_clock = -1
let lower_clock = -1
let clock = 0
while clock < $&coarse_clocks
  let upper_at = $&ramp_start + (clock + 0.5) * $&period
  let lower_at = $&coarse_jump + (clock + 0.5) * $&period
  meas tran upper_decision find v(upper_held) at=$&upper_at
  meas tran lower_decision find v(lower_held) at=$&lower_at
  if upper_clock < 0 and upper_decision > $&half_supply
    let upper_clock = clock
  end
  if lower_clock < 0 and lower_decision > $&half_supply
    let lower_clock = clock
  end
  let clock = clock + 1
end

* Centre each fine ramp half a coarse step below the input of that clock
* A comparator that never trips leaves its clock at -1, so its fine ramp misses the trip point and
* the measurement fails.
let upper_fine = $&upper_start + (upper_clock - 0.5) * $&coarse_step
let lower_fine = $&lower_start + (lower_clock - 0.5) * $&coarse_step
echo "coarse trip clocks $&upper_clock $&lower_clock, fine ramp centres $&upper_fine $&lower_fine V at x2"

* Set the fine ramps on both sides
let upper_low = upper_fine - $&fine_span
let upper_high = upper_fine + $&fine_span
let lower_low = lower_fine - $&fine_span
let lower_high = lower_fine + $&fine_span
let p1 = 0.9 + upper_low/2
let p2 = 0.9 + upper_high/2
let p3 = 0.9 + lower_low/2
let p4 = 0.9 + lower_high/2
let n1 = 0.9 - upper_low/2
let n2 = 0.9 - upper_high/2
let n3 = 0.9 - lower_low/2
let n4 = 0.9 - lower_high/2
alter @vx2p[pwl] = [ 0 $&p1 $&ramp_start $&p1 $&fine_stop $&p2 $&fine_hold $&p2 $&fine_turn $&p3 $&fine_jump $&p3 $&fine_end $&p4 $&fine_finish $&p4 ]
alter @vx2n[pwl] = [ 0 $&n1 $&ramp_start $&n1 $&fine_stop $&n2 $&fine_hold $&n2 $&fine_turn $&n3 $&fine_jump $&n3 $&fine_end $&n4 $&fine_finish $&n4 ]

* Record the fine ramps, 16 points a clock, enough to find each edge and the decision held after it
tran 0.9765625n $&fine_finish
linearize
let input = v(xquant.qp) - v(xquant.qn)
let threshold = v(xquant.thp) - v(xquant.thn)
wrdata decisions.txt v(clk) input threshold v(upper_held) v(lower_held)
.endc

.end
