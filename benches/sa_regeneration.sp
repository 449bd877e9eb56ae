* Sense-amplifier regeneration

.include spice/quantizer.spice
.include spice/retime_clock.spice

.param period=15.625n
.param before=0 level=0 offset=0
.param change={period + 4n}
.csparam vsupply={vdd}
.csparam period={period}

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
* The step ends on level plus offset. alterparam passes six digits, so the small part near a
* metastable point goes in offset and keeps its own six. The search sources in series are zero
* except while the trip points are searched.
Vx2p x2p_step 0 PWL(0 {0.9+before/2} {change} {0.9+before/2} {change+100p} {0.9+(level+offset)/2})
Vx2n x2n_step 0 PWL(0 {0.9-before/2} {change} {0.9-before/2} {change+100p} {0.9-(level+offset)/2})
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
let failures = 0

* Keep only what the measures read, so that the runs stay in memory for the latch check at the end
* ngspice drops this list at the first alterparam and reset, so the metastable runs keep every vector.
save clk upper_held lower_held xquant.qp xquant.qn
+ xquant.xq.upper_set_b xquant.xq.upper_reset_b xquant.xq.lower_set_b xquant.xq.lower_reset_b
set run_plots = ( )

* Stop at once if a latch input has no net of that name, as in an unlabelled extraction
tran 0.05n 1n
foreach net upper_set_b upper_reset_b lower_set_b lower_reset_b
  let probe = 0
  let probe = v(xquant.xq.{$net})
  if length(probe) < 2
    echo "sa_regeneration: no net xquant.xq.$net, stopping"
    quit
  end
end
setplot const
destroy all

* Find each trip point in x2 by bisection, two clocks a step, upper comparator first
* The run stops as each clock falls. At the fall of each second clock it reads the decision of that
* clock's rise and moves the search sources, so that the next input settles for a clock and a half,
* because at ss_cold half a clock leaves about 3% of each step on the core input.
* Every vector the search sets is made in the const plot first, so that it outlives the run's plot.
* Eleven halvings leave 0.06 mV, well inside the 0.5 mV span of the metastable search below.
let steps = 11
let clock = 1
let search = 1
let settling = 1
let at = 0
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
let floor = low
let ceiling = high
let middle = (low + high) / 2
let positive = middle / 2
let negative = -middle / 2
alter vsearchp dc = $&positive
alter vsearchn dc = $&negative
let search_finish = (4 * steps + 0.75) * $&period
tran 0.05n $&search_finish
set run_plots = ( $run_plots $curplot )
let clock = 1
while clock <= 4 * steps

  * Read the decision held at this clock's fall
  * A run that did not stop at the fall, as after a failed time step, would read another
  * instant, so it counts as a failure.
  let last = length(time) - 1
  let at = (clock + 0.5) * $&period
  if abs(time[last] - at) > 10p
    let failures = failures + 1
  end
  if settling = 1
    let settling = 0
  else
    let settling = 1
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

    * Close each comparator's search and open the lower one's
    if search = steps or search = 2 * steps
      if low = floor
        let failures = failures + 1
      end
      if high = ceiling
        let failures = failures + 1
      end
    end
    if search = steps
      let trip_upper = middle
      let upper_clock = clock
      let low = -0.16
      let high = -0.04
      let floor = low
      let ceiling = high
    end
    if search = 2 * steps
      let trip_lower = middle
      let lower_clock = clock
    end

    * Set the next input
    let middle = (low + high) / 2
    let positive = middle / 2
    let negative = -middle / 2
    alter vsearchp dc = $&positive
    alter vsearchn dc = $&negative
    let search = search + 1
  end

  * Run to the next fall
  let clock = clock + 1
  resume
end

* Read the input at the core just before the edge of each comparator's last step
let input = v(xquant.qp) - v(xquant.qn)
let upper_at = upper_clock * $&period - 0.5n
let lower_at = lower_clock * $&period - 0.5n
let upper_input = -10
let lower_input = -10
meas tran upper_input find input at=$&upper_at
meas tran lower_input find input at=$&lower_at
if upper_input < -5 or lower_input < -5
  let failures = failures + 1
end
let trip_upper_mv = upper_input * 1e3
let trip_lower_mv = lower_input * 1e3
let gain_upper = upper_input / trip_upper
let gain_lower = lower_input / trip_lower
setplot const
alter vsearchp dc = 0
alter vsearchn dc = 0

* Find each metastable point after a decision of 1 and of 0, then time decisions around it
* These runs have one edge of history. The input sits 5 mV beyond the trip point until the first
* edge has decided the named way, then steps to the level under test 4 ns later. By the second
* edge the step has settled to about 2e-4 of its size and the kick of the clock's fall to about
* 10 uV. Both are the same in every run of one search, so an offset from the metastable point
* reaches the quantizer input whole. The input is read as its difference from the trip point's,
* because meas keeps seven digits. A comparator has decided when its SR latch inputs part by half
* the supply for the last time. One still undecided as the clock falls counts as a 0 in the search.
alterparam change = 4e-9
let timed_edge = $&period
let timed_finish = 1.5 * $&period - 0.1n
let unresolved_runs = 0
let overdrive_error_pct = 0
let mean_log = (ln(1m) + ln(10u) + ln(1u)) / 3
let log_spread = (ln(1m) - mean_log)^2 + (ln(10u) - mean_log)^2 + (ln(1u) - mean_log)^2
foreach comparator 1 2
  if $comparator = 1
    set side = upper
    let gain = gain_upper
    set centre = "$&trip_upper"
    let reference = trip_upper_mv / 1e3
  else
    set side = lower
    let gain = gain_lower
    set centre = "$&trip_lower"
    let reference = trip_lower_mv / 1e3
  end
  let slope_sum = 0
  let timed = 0
  foreach previous 1 0
    let start = $centre + (2 * $previous - 1) * 5m / gain
    alterparam before = $&start
    alterparam level = $centre

    * Bisect over 0.5 mV at the quantizer input around the trip point, down to 0.03 uV
    let low = -0.25m / gain
    let high = 0.25m / gain
    let floor = low
    let ceiling = high
    let input_low = 0
    let input_high = 0
    repeat 14
      let middle = (low + high) / 2
      alterparam offset = $&middle
      reset
      tran 0.05n $&timed_finish
      set run_plots = ( $run_plots $curplot )
      let parting = v(xquant.xq.{$side}_reset_b) - v(xquant.xq.{$side}_set_b)
      let last = length(parting) - 1
      let parting_end = parting[last]
      let input = v(xquant.qp) - v(xquant.qn) - reference
      let input_edge = -10
      meas tran input_edge find input at=$&timed_edge
      set parting_value = "$&parting_end"
      set input_value = "$&input_edge"
      setplot const
      if $input_value < -5
        let failures = failures + 1
      end
      if $parting_value > half
        let high = middle
        let input_high = $input_value
      else
        let low = middle
        let input_low = $input_value
        if $parting_value > -half
          let unresolved_runs = unresolved_runs + 1
        end
      end
    end
    if low = floor
      let failures = failures + 1
    end
    if high = ceiling
      let failures = failures + 1
    end
    let metastable = (low + high) / 2
    let metastable_input = (input_low + input_high) / 2
    let metastable_{$side}_after{$previous}_mv = (reference + metastable_input) * 1e3
    print metastable_{$side}_after{$previous}_mv

    * Time the decision at each overdrive on both sides
    foreach overdrive 1m 10u 1u
      foreach sign 1 -1
        if $sign = 1
          set direction = above
        else
          set direction = below
        end
        let target = metastable + ($sign) * $overdrive / gain
        alterparam offset = $&target
        reset
        tran 0.05n $&timed_finish
        set run_plots = ( $run_plots $curplot )
        let parting = v(xquant.xq.{$side}_reset_b) - v(xquant.xq.{$side}_set_b)
        let last = length(parting) - 1
        let parting_end = parting[last] * ($sign)
        let separation = abs(parting)
        let decision_time = -1
        meas tran decision_time trig v(clk) val=$&half td=$&timed_edge rise=1 targ separation val=$&half td=$&timed_edge rise=last
        let input = v(xquant.qp) - v(xquant.qn) - reference
        let input_edge = -10
        meas tran input_edge find input at=$&timed_edge
        set parting_value = "$&parting_end"
        set time_value = "$&decision_time"
        set input_value = "$&input_edge"
        setplot const
        if $parting_value > half and $time_value > 0 and $input_value > -5
          let decision_{$side}_after{$previous}_{$direction}_{$overdrive}v_ns = $time_value * 1e9
          print decision_{$side}_after{$previous}_{$direction}_{$overdrive}v_ns
          let slope_sum = slope_sum + (ln($overdrive) - mean_log) * $time_value
          let timed = timed + 1
          let error_pct = abs(($sign) * ($input_value - metastable_input) / $overdrive - 1) * 100
          if error_pct > overdrive_error_pct
            let overdrive_error_pct = error_pct
          end
        else
          let failures = failures + 1
        end
      end
    end
  end
  if timed = 12
    let tau_{$side}_ns = -slope_sum / (4 * log_spread) * 1e9
    print tau_{$side}_ns
  end
end

* Count the runs in which both inputs of an SR latch were low at one instant
* Besides the points themselves, a step in which both inputs cross half the supply counts, because
* they could have been low together between its ends. A missing net fails the bench.
let runs = 0
let missing_nets = 0
let both_low_runs = 0
foreach run $run_plots
  setplot $run
  let both_low = 0
  let found = 0
  foreach side upper lower
    let set_input = 0
    let reset_input = 0
    let set_input = v(xquant.xq.{$side}_set_b) - half
    let reset_input = v(xquant.xq.{$side}_reset_b) - half
    let points = length(set_input)
    if points > 1 and length(reset_input) = points
      let found = found + 1
      let together = vecmax((set_input lt 0) * (reset_input lt 0))
      let set_crossing = (set_input[0,points-2] * set_input[1,points-1]) lt 0
      let reset_crossing = (reset_input[0,points-2] * reset_input[1,points-1]) lt 0
      let between = vecmax(set_crossing * reset_crossing)
      if together > 0 or between > 0
        let both_low = 1
      end
    end
  end
  set found_value = "$&found"
  set both_low_value = "$&both_low"
  setplot const
  let runs = runs + 1
  if $found_value < 2
    let missing_nets = missing_nets + 1
  end
  let both_low_runs = both_low_runs + $both_low_value
end
if missing_nets > 0
  let failures = failures + 1
end

print failures trip_upper_mv trip_lower_mv gain_upper gain_lower
print runs overdrive_error_pct
if missing_nets = 0 and failures = 0
  print both_low_runs unresolved_runs
end
.endc

.end
