* Sense-amplifier decision delay

.include spice/quantizer.spice
.include spice/retime_clock.spice

.param period=15.625n
.param before=0 level=0
.param change={period + 4n}
* Stop just before the second clock falls, where an undecided comparator would reset
.param finish={2.5*period - 0.1n}
.csparam vsupply={vdd}
.csparam period={period}
.csparam finish={finish}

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

* Second integrator output, stepped after the decision at the second edge
* The search sources in series are zero except while the trip points are searched.
Vx2p x2p_step 0 PWL(0 {0.9+before/2} {change} {0.9+before/2} {change+100p} {0.9+level/2})
Vx2n x2n_step 0 PWL(0 {0.9-before/2} {change} {0.9-before/2} {change+100p} {0.9-level/2})
Vsearchp x2p_source x2p_step dc 0
Vsearchn x2n_source x2n_step dc 0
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
* The held decisions load only the capture latches inside qcore, as in the modulator.
Cupper upper 0 30f
Clower lower 0 30f
Cupper_captured upper_captured 0 40f
Cupper_captured_b upper_captured_b 0 30f
Clower_captured lower_captured 0 30f
Clower_captured_b lower_captured_b 0 40f

.control
set num_threads=1
let half = $&vsupply / 2
let sample_time = 2 * $&period + 5n
let input_time = 2 * $&period - 0.5n
let delay_start = 2 * $&period
let failures = 0

* Find each trip point in x2 by bisection, two clocks a step, upper comparator first
* Every result is made in the const plot first, so that it outlives the runs' own plots.
* The run stops at every clock's fall. At the fall of each second clock it reads the decision of that
* clock's rise and sets the next input, which then settles for a clock and a half, because at ss_cold
* half a clock leaves about 3% of each step on the core input. Eleven halvings of the 120 mV span
* leave 0.06 mV, about a hundredth of the 5 mV step.
let steps = 11
let clock = 1
let search = 1
let settling = 1
let last = 0
let decision = 0
let upper_clock = 0
let lower_clock = 0
let trip_upper = 0
let trip_lower = 0
let trip_upper_mv = 0
let trip_lower_mv = 0
let gain_upper = 0
let gain_lower = 0
while clock <= 4 * steps
  let at = (clock + 0.5) * $&period
  stop when time = $&at
  let clock = clock + 1
end
let low = 0.04
let high = 0.16
let middle = (low + high) / 2
let positive = middle / 2
let negative = -middle / 2
alter vsearchp dc = $&positive
alter vsearchn dc = $&negative
let search_finish = (4 * steps + 0.75) * $&period
tran 0.1n $&search_finish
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
    if decision > half
      let high = middle
    else
      let low = middle
    end
    if search = steps
      if low = 0.04
        let failures = failures + 1
      end
      if high = 0.16
        let failures = failures + 1
      end
      let trip_upper = middle
      let upper_clock = clock
      let low = -0.16
      let high = -0.04
    end
    if search = 2 * steps
      if low = -0.16
        let failures = failures + 1
      end
      if high = -0.04
        let failures = failures + 1
      end
      let trip_lower = middle
      let lower_clock = clock
    end
    let middle = (low + high) / 2
    let positive = middle / 2
    let negative = -middle / 2
    alter vsearchp dc = $&positive
    alter vsearchn dc = $&negative
    let search = search + 1
  end
  let clock = clock + 1
  resume
end

* Read the input at the core just before the edge of each comparator's last step
let input = v(xquant.qp) - v(xquant.qn)
let upper_at = upper_clock * $&period - 0.5n
let lower_at = lower_clock * $&period - 0.5n
let trip_upper_input = -10
let trip_lower_input = -10
meas tran trip_upper_input find input at=$&upper_at
meas tran trip_lower_input find input at=$&lower_at
if trip_upper_input < -5
  let failures = failures + 1
end
if trip_lower_input < -5
  let failures = failures + 1
end
let trip_upper_mv = trip_upper_input * 1e3
let trip_lower_mv = trip_lower_input * 1e3
let gain_upper = trip_upper_input / trip_upper
let gain_lower = trip_lower_input / trip_lower
setplot const
destroy all
alter vsearchp dc = 0
alter vsearchn dc = 0

* Step across each trip point to 5 mV of overdrive at the core input
* The delay runs to the last crossing of the held decision, because a held output that glitches
* on its way (both SR latch inputs low for a moment) has not decided at its first crossing.
foreach comparator 1 2
  if $comparator = 1
    set side = upper
  else
    set side = lower
  end
  foreach step 1 -1
    if $step = 1
      set edge = rise
    else
      set edge = fall
    end
    if $comparator = 1
      let start = trip_upper - $step * 0.05
      let target = trip_upper + $step * 5m / gain_upper
    else
      let start = trip_lower - $step * 0.05
      let target = trip_lower + $step * 5m / gain_lower
    end
    alterparam before = $&start
    alterparam level = $&target
    reset
    tran 0.05n $&finish
    let delay = -1
    meas tran delay trig v(clk) val=$&half td=$&delay_start rise=1 targ v({$side}_held) val=$&half td=$&delay_start {$edge}=last
    set delay_value = "$&delay"
    setplot const
    destroy all
    if $delay_value < 0
      let failures = failures + 1
    end
    let delay_{$side}_{$edge}_ns = $delay_value * 1e9
  end
end

let delay_ns = max(max(delay_upper_rise_ns, delay_upper_fall_ns), max(delay_lower_rise_ns, delay_lower_fall_ns))
print failures trip_upper_mv trip_lower_mv gain_upper gain_lower
print delay_upper_rise_ns delay_upper_fall_ns delay_lower_rise_ns delay_lower_fall_ns
if failures = 0
  print delay_ns
end
.endc

.end
