Integrator start-up after a supply ramp

.include spice/integrator.spice
.csparam vsupply={vdd}

* Ramp time, whether rst follows the supply up, and when rst falls
.param ramp=1u held=1 release=5u together=0

* Start every other source at zero with the supply when together is 1
.param start={1-together}

* both integrators, first driving the second
xint1 inp inn dac1p1 dac1p2 dac1n1 dac1n2 x1p x1n vcm ibias1 rst vdd1 vss integrator1
xint2 x1p x1n dac2p1 dac2p2 dac2n1 dac2n2 x2p x2n vcm ibias2 rst vdd2 vss integrator2

* summer and quantizer input as load
xsummerp x2p qp vss loop_resistor w={sum_rx_w} l={sum_rx_l}
xsummern x2n qn vss loop_resistor w={sum_rx_w} l={sum_rx_l}
xcompp1 dacc_p1 qp vss loop_resistor w={sum_rc_w} l={sum_rc_l}
xcompp2 dacc_p2 qp vss loop_resistor w={sum_rc_w} l={sum_rc_l}
xcompn1 dacc_n1 qn vss loop_resistor w={sum_rc_w} l={sum_rc_l}
xcompn2 dacc_n2 qn vss loop_resistor w={sum_rc_w} l={sum_rc_l}
cquantp qp vss 80f
cquantn qn vss 80f

* DAC element nodes at code 0, each through 300 ohm standing for its dac_switch
rswitch1p1 dac1p1 vrefp 300
rswitch1p2 dac1p2 vrefn 300
rswitch1n1 dac1n1 vrefn 300
rswitch1n2 dac1n2 vrefp 300
rswitch2p1 dac2p1 vrefp 300
rswitch2p2 dac2p2 vrefn 300
rswitch2n1 dac2n1 vrefn 300
rswitch2n2 dac2n2 vrefp 300
rswitchcp1 dacc_p1 vrefp 300
rswitchcp2 dacc_p2 vrefn 300
rswitchcn1 dacc_n1 vrefn 300
rswitchcn2 dacc_n2 vrefp 300

* modulator input at the common mode, through 50 ohm
vinput input 0 pwl(0 {0.9*start} {ramp} 0.9)
rinputp input inp 50
rinputn input inn 50

* Hold rst with the supply as loop_open does while rst_n is low, then release it with a 1 ns edge
vreset resetsource 0 pwl(0 0 {ramp} {held*vdd} {release} {held*vdd} {release+1n} 0)
rreset resetsource rst 50

* supply ramp, references and bias, each reference and bias either present or ramped with the supply
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vsense1 vdd vdd1 0
vsense2 vdd vdd2 0
vground vss 0 0
vcommon vcmsource 0 pwl(0 {0.9*start} {ramp} 0.9)
rcommon vcmsource vcm 10
ccommon vcm 0 100n
vpositive vrefpsource 0 pwl(0 {1.4*start} {ramp} 1.4)
rpositive vrefpsource vrefp 10
cpositive vrefp 0 100n
vnegative vrefnsource 0 pwl(0 {0.4*start} {ramp} 0.4)
rnegative vrefnsource vrefn 10
cnegative vrefn 0 100n
ibias1 vdd ibias1 pwl(0 {20u*start} {ramp} 20u)
rbias1 vdd ibias1 10meg
ibias2 vdd ibias2 pwl(0 {20u*start} {ramp} 20u)
rbias2 vdd ibias2 10meg

.control
set num_threads=1
save x1p x1n x2p x2n vcm vsense1#branch vsense2#branch

* Hold reset through a 1 us ramp, then release it at 5 us
* Each run starts from an unpowered circuit.
tran 2n 9u uic
let offset1 = (v(x1p) + v(x1n)) / 2 - v(vcm)
let offset2 = (v(x2p) + v(x2n)) / 2 - v(vcm)
meas tran held_fast1 find offset1 at=5u
meas tran held_fast2 find offset2 at=5u
meas tran released1 find offset1 at=9u
meas tran released2 find offset2 at=9u

* Keep the figures as variables, because the next run starts a new plot
set held_fast_ota1 = $&held_fast1
set held_fast_ota2 = $&held_fast2
set released_ota1 = $&released1
set released_ota2 = $&released2

* Hold reset through a 100 us ramp
alterparam ramp=100u
alterparam release=110u
reset
tran 20n 104u uic
let offset1 = (v(x1p) + v(x1n)) / 2 - v(vcm)
let offset2 = (v(x2p) + v(x2n)) / 2 - v(vcm)
meas tran held_slow1 find offset1 at=104u
meas tran held_slow2 find offset2 at=104u

* Keep the figures
set held_slow_ota1 = $&held_slow1
set held_slow_ota2 = $&held_slow2

* Hold reset while the supply, every reference, the input and both bias currents ramp together over 100 us
alterparam together=1
reset
tran 20n 104u uic
let offset1 = (v(x1p) + v(x1n)) / 2 - v(vcm)
let offset2 = (v(x2p) + v(x2n)) / 2 - v(vcm)
meas tran together1 find offset1 at=104u
meas tran together2 find offset2 at=104u

* Keep the figures
set together_ota1 = $&together1
set together_ota2 = $&together2

* Keep reset low through a 1 us ramp
alterparam ramp=1u
alterparam held=0
alterparam together=0
reset
tran 2n 5u uic
let offset1 = (v(x1p) + v(x1n)) / 2 - v(vcm)
let offset2 = (v(x2p) + v(x2n)) / 2 - v(vcm)
meas tran low1 find offset1 at=5u
meas tran low2 find offset2 at=5u

* Print the worse OTA of each case, in mV, 4 us after its ramp or release
compose held_fast values ($held_fast_ota1) ($held_fast_ota2)
compose held_slow values ($held_slow_ota1) ($held_slow_ota2)
compose held_together values ($together_ota1) ($together_ota2)
compose released values ($released_ota1) ($released_ota2)
compose reset_low values ($&low1) ($&low2)
let held_fast_mv = 1000 * vecmax(abs(held_fast))
let held_slow_mv = 1000 * vecmax(abs(held_slow))
let held_together_mv = 1000 * vecmax(abs(held_together))
let released_mv = 1000 * vecmax(abs(released))
let reset_low_mv = 1000 * vecmax(abs(reset_low))
echo "held_fast_mv = $&held_fast_mv"
echo "held_slow_mv = $&held_slow_mv"
echo "held_together_mv = $&held_together_mv"
echo "released_mv = $&released_mv"
echo "reset_low_mv = $&reset_low_mv"

* Take the worst case
compose cases values ($&held_fast_mv) ($&held_slow_mv) ($&held_together_mv) ($&released_mv) ($&reset_low_mv)
let cm_error_mv = vecmax(cases)
echo "cm_error_mv = $&cm_error_mv"

* idle supply current of each integrator, OTA and reset switch, bias input excluded
meas tran ota1_current avg i(vsense1) from=4.5u to=5u
meas tran ota2_current avg i(vsense2) from=4.5u to=5u
let ota1_supply_ua = 1e6 * ota1_current
let ota2_supply_ua = 1e6 * ota2_current
echo "ota1_supply_ua = $&ota1_supply_ua"
echo "ota2_supply_ua = $&ota2_supply_ua"
.endc
.end
