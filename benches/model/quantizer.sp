* Quantizer trip points, decision delay and input time constant
.include {header}
.include {netlist}
{quantizer}
{clock}

Xquant x2p x2n cp1 cp2 cn1 cn2 testp testn test_sel clk clkc clkc_n clkb clkb_n vrefp vrefn upper lower upper_held lower_held
+ upper_captured upper_captured_b lower_captured lower_captured_b vdd vss quantizer
Xclock clk clkc clkc_n clkb clkb_n vdd vss retime_clock

* Compensation elements at code 0 through their switches
xswitch_p1 code_high cp1 vrefp vrefn vdd vss dac_switch
xswitch_p2 code_low cp2 vrefp vrefn vdd vss dac_switch
xswitch_n1 code_low cn1 vrefp vrefn vdd vss dac_switch
xswitch_n2 code_high cn2 vrefp vrefn vdd vss dac_switch

* Loads of the retimed code (logic) and of the captured decisions (DAC and rotation inputs and their wire)
Cupper upper 0 30f
Clower lower 0 30f
Cupper_captured upper_captured 0 40f
Cupper_captured_b upper_captured_b 0 30f
Clower_captured lower_captured 0 30f
Clower_captured_b lower_captured_b 0 40f

* Supply and references
Vvdd vdd 0 {{vdd}}
Vvss vss 0 0
Vrefp vrefp_source 0 1.4
Rrefp vrefp_source vrefp 10
Crefp vrefp 0 1n
Vrefn vrefn_source 0 0.4
Rrefn vrefn_source vrefn 10
Crefn vrefn 0 1n
Vcm cm 0 0.9

* Compensation DAC drives
Vhigh high_source 0 {{vdd}}
Rhigh high_source code_high 50
Vlow low_source 0 0
Rlow low_source code_low 50

* Second integrator output through the OTA output resistance, set by the control section
Vx2p x2p_source 0 PWL(0 0.9 1n 0.9)
Vx2n x2n_source 0 PWL(0 0.9 1n 0.9)
Rx2p x2p_source x2p 100
Rx2n x2n_source x2n 100

* Test pins parked at mid-rail and the summer selected
Rtestp cm testp 50
Rtestn cm testn 50
Vsel sel_source 0 0
Rsel sel_source test_sel 50

* Clock at 64 MHz, first rise after a lead so that the operating point holds a settled input
Vclk clk_source 0 PULSE(0 {{vdd}} {lead} 100p 100p {half_high} {period})
Rclk clk_source clk 50

.param alpha={{sum_rc_ohm / 2 / (sum_rx_ohm + sum_rc_ohm / 2)}}
.csparam half_supply={{vdd / 2}}
.csparam upper_centre={{{threshold} / alpha}}
.csparam lower_centre={{-{threshold} / alpha}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk upper_held lower_held xquant.qp xquant.qn

* Bisect both trip points, one comparator and one edge a run
* Each run starts from the operating point, so the input is settled at the edge. The input is sampled
* before the edge and the held decision read 5 ns after it.
let upper_low = upper_centre - {span}
let upper_high = upper_centre + {span}
let lower_low = lower_centre - {span}
let lower_high = lower_centre + {span}
let upper_gain = 0
let lower_gain = 0
echo "# comparator x2_level quantizer_input held" > {trials}
repeat {halvings}
  foreach comparator 1 2
    if $comparator = 1
      set side = upper
      let middle = (upper_low + upper_high) / 2
    else
      set side = lower
      let middle = (lower_low + lower_high) / 2
    end
    let p1 = 0.9 + middle / 2
    let n1 = 0.9 - middle / 2
    alter @vx2p[pwl] = [ 0 $&p1 {trial_finish} $&p1 ]
    alter @vx2n[pwl] = [ 0 $&n1 {trial_finish} $&n1 ]
    tran {time_step} {trial_finish}
    let input = v(xquant.qp) - v(xquant.qn)
    let input_level = -10
    let held_level = -10
    meas tran input_level find input at={sample}
    meas tran held_level find v({{$side}}_held) at={read}
    echo "$side $&middle $&input_level $&held_level" >> {trials}
    if $comparator = 1
      let upper_gain = input_level / middle
      if held_level > half_supply
        let upper_high = middle
      else
        let upper_low = middle
      end
    else
      let lower_gain = input_level / middle
      if held_level > half_supply
        let lower_high = middle
      else
        let lower_low = middle
      end
    end
    setplot const
    destroy all
  end
end

* Step across each trip point at 5 mV of overdrive at the quantizer input
* Edges: code 0 well inside, upper rises, upper falls, code 0 well inside the lower trip point, lower
* falls, lower rises. The level changes 4 ns after each edge, once the decision is held. The edge
* inside the lower trip point takes the long jump between the trip points, whose residue at ss_cold
* would otherwise reach 1 mV of the next overdrive.
let upper_trip = (upper_low + upper_high) / 2
let lower_trip = (lower_low + lower_high) / 2
let overdrive_upper = {overdrive} / upper_gain
let overdrive_lower = {overdrive} / lower_gain
let level1 = upper_trip - {inside} / upper_gain
let level2 = upper_trip + overdrive_upper
let level3 = upper_trip - overdrive_upper
let level4 = lower_trip - overdrive_lower
let level5 = lower_trip + overdrive_lower
let level6 = lower_trip + {inside} / lower_gain
let p1 = 0.9 + level1 / 2
let p2 = 0.9 + level2 / 2
let p3 = 0.9 + level3 / 2
let p4 = 0.9 + level4 / 2
let p5 = 0.9 + level5 / 2
let p6 = 0.9 + level6 / 2
let n1 = 0.9 - level1 / 2
let n2 = 0.9 - level2 / 2
let n3 = 0.9 - level3 / 2
let n4 = 0.9 - level4 / 2
let n5 = 0.9 - level5 / 2
let n6 = 0.9 - level6 / 2
alter @vx2p[pwl] = [ 0 $&p1 {change} $&p1 {changed} $&p2 {change2} $&p2 {changed2} $&p3 {change3} $&p3 {changed3} $&p6 {change4} $&p6 {changed4} $&p4 {change5} $&p4 {changed5} $&p5 ]
alter @vx2n[pwl] = [ 0 $&n1 {change} $&n1 {changed} $&n2 {change2} $&n2 {changed2} $&n3 {change3} $&n3 {changed3} $&n6 {change4} $&n6 {changed4} $&n4 {change5} $&n4 {changed5} $&n5 ]
tran {time_step} {delay_finish}
wrdata {delay} clk upper_held lower_held xquant.qp xquant.qn
setplot const
destroy all

* Step the second integrator output after the first clk fall, and once more without the step
* The difference of the two records leaves the response of the quantizer input alone, free of the
* clock's feedthrough. Both levels lie between the trip points, so the decisions do not change.
let p1 = 0.9 + {step_from} / 2
let n1 = 0.9 - {step_from} / 2
let p2 = 0.9 + {step_to} / 2
let n2 = 0.9 - {step_to} / 2
alter @vx2p[pwl] = [ 0 $&p1 {step_at} $&p1 {stepped} $&p2 ]
alter @vx2n[pwl] = [ 0 $&n1 {step_at} $&n1 {stepped} $&n2 ]
tran {time_step} {step_finish}
wrdata {stepped_record} clk xquant.qp xquant.qn
setplot const
destroy all
alter @vx2p[pwl] = [ 0 $&p1 {step_finish} $&p1 ]
alter @vx2n[pwl] = [ 0 $&n1 {step_finish} $&n1 ]
tran {time_step} {step_finish}
wrdata {reference_record} clk xquant.qp xquant.qn
.endc
.end
