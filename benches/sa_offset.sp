* Sense-amplifier trip points

.include spice/quantizer.spice
.include spice/retime_clock.spice

.param period=15.625n
.param alpha={sum_rc_ohm / 2 / (sum_rx_ohm + sum_rc_ohm / 2)}
.param threshold=83.3m
* The search spans 36 mV either side at the second integrator, about 31 mV at the quantizer input,
* past six sigma of offset beside the few millivolts that the drawn core shifts every trip point.
.param span=36m
.param upper_centre={threshold/alpha} lower_centre={-threshold/alpha}
.csparam period={period} half_supply={vdd/2} span={span}
.csparam upper_centre={upper_centre} lower_centre={lower_centre}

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

* Second integrator output through the OTA output impedance, set before each clock by the search
Vx2p x2p_source 0 dc {0.9+upper_centre/2}
Vx2n x2n_source 0 dc {0.9-upper_centre/2}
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

* Solve with KLU
.options klu

.control
set num_threads=1
save clk xquant.qp xquant.qn xquant.thp xquant.thn upper_held lower_held

* Search each trip point by successive approximation, two clocks a step, upper comparator first
* The run stops at every clock's fall. At the fall of each second clock it reads the decision of that
* clock's rise and sets the next input, which then settles for a clock and a half, because at ss_cold
* half a clock leaves about 3% of each step on the quantizer input.
let steps = 12
let clock = 1
while clock <= 4 * steps
  let at = (clock + 0.5) * $&period
  stop when time = $&at
  let clock = clock + 1
end
let finish = (4 * steps + 1.75) * $&period
let level = $&upper_centre
let step = $&span / 2
tran 0.9765625n $&finish
let clock = 1
let search = 1
let settling = 1
while clock <= 4 * steps
  if settling = 1
    let settling = 0
  else
    let settling = 1
    let last = length(upper_held) - 1
    if search <= steps
      let decision = upper_held[last]
    else
      let decision = lower_held[last]
    end
    if decision > $&half_supply
      let level = level - step
    else
      let level = level + step
    end
    let step = step / 2
    if search = steps
      let level = $&lower_centre
      let step = $&span / 2
    end
    let positive = 0.9 + level / 2
    let negative = 0.9 - level / 2
    alter vx2p dc = $&positive
    alter vx2n dc = $&negative
    let search = search + 1
  end
  let clock = clock + 1
  resume
end

* Record every clock, 16 points a clock, enough to find each edge and the decision held after it
linearize
let input = v(xquant.qp) - v(xquant.qn)
let threshold = v(xquant.thp) - v(xquant.thn)
wrdata decisions.txt v(clk) input threshold v(upper_held) v(lower_held)
.endc

.end
