Integrator start-up after a supply ramp

.include spice/integrator.spice
.csparam vsupply={vdd}

* both integrators, reset released, first driving the second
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
vinput input 0 0.9
rinputp input inp 50
rinputn input inn 50

* reset released
vreset resetsource 0 0
rreset resetsource rst 50

* supply ramp, references and bias
vsupply vdd 0 pwl(0 0 1u {vdd})
vsense1 vdd vdd1 0
vsense2 vdd vdd2 0
vground vss 0 0
vcommon vcmsource 0 0.9
rcommon vcmsource vcm 10
ccommon vcm 0 100n
vpositive vrefpsource 0 1.4
rpositive vrefpsource vrefp 10
cpositive vrefp 0 100n
vnegative vrefnsource 0 0.4
rnegative vrefnsource vrefn 10
cnegative vrefn 0 100n
ibias1 vdd ibias1 20u
rbias1 vdd ibias1 10meg
ibias2 vdd ibias2 20u
rbias2 vdd ibias2 10meg

.control
set num_threads=1
save x1p x1n x2p x2n vcm vsense1#branch vsense2#branch
* start from an unpowered circuit
tran 2n 5u uic
let offset1 = (v(x1p) + v(x1n)) / 2 - v(vcm)
let offset2 = (v(x2p) + v(x2n)) / 2 - v(vcm)
meas tran cm1 find offset1 at=5u
meas tran cm2 find offset2 at=5u

* take the worse of the two OTAs
let error1 = abs(cm1)
let error2 = abs(cm2)
let cm_error_mv = 1000 * error1
if error2 > error1
  let cm_error_mv = 1000 * error2
end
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
