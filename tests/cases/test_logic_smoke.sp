Test logic smoke run

.param vdd=1.8
.include spice/test_logic.spice

xlogic clk rst_n test_en upper lower loop_open test_sel tdo tvalid vdd vss test_logic
cload_open loop_open 0 20f
cload_sel test_sel 0 20f
cload_tdo tdo 0 20f
cload_valid tvalid 0 20f

* clock, reset and test enable through 50 ohm
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 7.7125n 15.625n)
rclk clk_src clk 50
* reset released at 100 ns, then pulsed low from 150 to 160 ns, each edge between clock edges
vrst rst_src 0 pwl(0 0 100n 0 100.1n {vdd} 150n {vdd} 150.1n 0 160n 0 160.1n {vdd})
rrst rst_src rst_n 50
vtest test_src 0 pwl(0 0 200n 0 200.1n {vdd})
rtest test_src test_en 50

* upper always set, lower set on every other clock, both changing on clkb
vupper upper_src 0 {vdd}
rupper upper_src upper 50
vlower lower_src 0 pulse(0 {vdd} 7.8125n 100p 100p 15.5250n 31.25n)
rlower lower_src lower 50

vdd vdd 0 {vdd}
vss vss 0 0
.csparam vsupply={vdd}

.control
set num_threads=1
tran 100p 5.1u
let half = $&vsupply / 2

* check reset and test mode levels
meas tran open_in_reset find v(loop_open) at=50n
meas tran select_in_reset find v(test_sel) at=50n
meas tran open_in_test find v(loop_open) at=1u
meas tran select_in_test find v(test_sel) at=1u
let loop_open_in_reset = open_in_reset gt half
let test_sel_in_reset = select_in_reset gt half
let loop_open_in_test = open_in_test gt half
let test_sel_in_test = select_in_test gt half
print loop_open_in_reset test_sel_in_reset loop_open_in_test test_sel_in_test

* check that the loop opens at once in reset and closes on the third rising clock edge after release
meas tran open_before_edge find v(loop_open) at=105n
meas tran open_after_edge find v(loop_open) at=145n
meas tran open_in_pulse find v(loop_open) at=151n
meas tran open_after_pulse find v(loop_open) at=165n
meas tran open_after_next_edge find v(loop_open) at=210n
let loop_open_before_edge = open_before_edge gt half
let loop_open_after_edge = open_after_edge gt half
let loop_open_in_pulse = open_in_pulse gt half
let loop_open_after_pulse = open_after_pulse gt half
let loop_open_after_next_edge = open_after_next_edge gt half
print loop_open_before_edge loop_open_after_edge loop_open_in_pulse
print loop_open_after_pulse loop_open_after_next_edge

* read 18 bits of tdo at the falling clock edges after tvalid rises
meas tran valid_rise when v(tvalid)=half rise=1
meas tran valid_fall when v(tvalid)=half fall=1
let valid_clocks = (valid_fall - valid_rise) / 15.625n
let count_upper = 0
let count_lower = 0
let bit = 0
while bit < 18
  let sample_time = valid_rise + (bit + 0.5) * 15.625n
  meas tran level find v(tdo) at=$&sample_time
  if bit < 9
    let count_upper = 2 * count_upper + (level gt half)
  else
    let count_lower = 2 * count_lower + (level gt half)
  end
  let bit = bit + 1
end
print valid_clocks count_upper count_lower
.endc
.end
