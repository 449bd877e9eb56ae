First integrator loop gain, differential and common mode

.include spice/integrator.spice
.csparam vsupply={vdd}

* first integrator, opened at the OTA outputs
xota1 vg1p vg1n ota1p ota1n vcm ibias1 vdd vss cm1sense cm1gate ota
xnetwork1 inp inn dac1p1 dac1p2 dac1n1 dac1n2 vg1p vg1n x1p x1n rst vcm vdd vss integrator1_network

* loop probes, positive side on the network
vprobep x1p ota1p dc 0 ac 1
vproben x1n ota1n dc 0 ac 1 180
iprobep 0 ota1p dc 0 ac 0
iproben 0 ota1n dc 0 ac 0 180

* common-mode probe between the sense divider and the gate it drives
vprobecm cm1gate cm1sense dc 0 ac 0
iprobecm 0 cm1sense dc 0 ac 0

* second integrator as load, and the summer it drives
xint2 x1p x1n dac2p1 dac2p2 dac2n1 dac2n2 x2p x2n vcm ibias2 rst vdd vss integrator2
xsummerp x2p qp vss loop_resistor w={sum_rx_w} l={sum_rx_l}
xsummern x2n qn vss loop_resistor w={sum_rx_w} l={sum_rx_l}
xcompp1 dacc_p1 qp vss loop_resistor w={sum_rc_w} l={sum_rc_l}
xcompp2 dacc_p2 qp vss loop_resistor w={sum_rc_w} l={sum_rc_l}
xcompn1 dacc_n1 qn vss loop_resistor w={sum_rc_w} l={sum_rc_l}
xcompn2 dacc_n2 qn vss loop_resistor w={sum_rc_w} l={sum_rc_l}
* The quantizer input node holds about 180 fF a side (sense-amplifier gates, test_mux and wire), from
* its 1.6 ns time constant in the model's block run at tt.
cquantp qp vss 180f
cquantn qn vss 180f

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

* reset, released or held by the control section
vreset resetsource 0 0
rreset resetsource rst 50

* supply, references and bias
vsupply vdd 0 {vdd}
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
set wr_singlescale
set wr_vecnames

* Run every loop with the integrators running, then held in reset
foreach held 0 1
  set state = running
  if $held
    set state = reset
  end
  alter @vreset[dc] = $held * vsupply
  op
  let output_cm = (v(x1p) + v(x1n)) / 2
  print output_cm v(x2p) v(x2n)

  * differential loop, voltage then current injection (Tian)
  alter @vprobep[acmag]=1
  alter @vproben[acmag]=1
  alter @iprobep[acmag]=0
  alter @iproben[acmag]=0
  alter @vprobecm[acmag]=0
  alter @iprobecm[acmag]=0
  ac dec 20 1k 10g
  set voltage_plot = $curplot
  alter @vprobep[acmag]=0
  alter @vproben[acmag]=0
  alter @iprobep[acmag]=1
  alter @iproben[acmag]=1
  ac dec 20 1k 10g
  let injected = {$voltage_plot}.v(ota1p) - {$voltage_plot}.v(ota1n)
  let returned = {$voltage_plot}.v(x1p) - {$voltage_plot}.v(x1n)
  let voltage_ratio = -injected / returned
  let probe_current = i(vprobep) - i(vproben)
  let current_ratio = -(2 + probe_current) / probe_current
  let loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
  let loop_real = real(loop)
  let loop_imag = imag(loop)
  wrdata loopgain_differential_{$state}.txt loop_real loop_imag

  * common-mode feedback loop, voltage then current injection (Tian)
  alter @iprobep[acmag]=0
  alter @iproben[acmag]=0
  alter @vprobecm[acmag]=1
  ac dec 20 1k 10g
  set voltage_plot = $curplot
  alter @vprobecm[acmag]=0
  alter @iprobecm[acmag]=1
  ac dec 20 1k 10g
  let voltage_ratio = -{$voltage_plot}.v(cm1sense) / {$voltage_plot}.v(cm1gate)
  let current_ratio = -(1 + i(vprobecm)) / i(vprobecm)
  let loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
  let loop_real = real(loop)
  let loop_imag = imag(loop)
  wrdata loopgain_common_{$state}.txt loop_real loop_imag
end
.endc
.end
