* Integrator resistors and capacitors, DAC elements, summer and reset switch
.include {header}
.include {netlist}
{integrator}

* Both integrator networks, inputs 100 mV above their virtual grounds
* The DAC element ends sit on the virtual grounds, so each ground source carries the input resistor's
* current alone at DC and the integrating capacitor's alone in AC.
xnetwork1 in1p in1n ground1p ground1p ground1n ground1n ground1p ground1n out1p out1n reset common vdd vss
+ integrator1_network
xnetwork2 in2p in2n ground2p ground2p ground2n ground2n ground2p ground2n out2p out2n reset common vdd vss
+ integrator2_network
vground1p ground1p 0 dc 0.9 ac 0
vground1n ground1n 0 dc 0.9 ac 0
vground2p ground2p 0 dc 0.9 ac 0
vground2n ground2n 0 dc 0.9 ac 0

* DAC1 elements with their switches, each into its own virtual ground
xswitch1p1 drive element1p1 vrefp vrefn vdd vss dac_switch
xswitch1p2 drive element1p2 vrefp vrefn vdd vss dac_switch
xswitch1n1 drive element1n1 vrefp vrefn vdd vss dac_switch
xswitch1n2 drive element1n2 vrefp vrefn vdd vss dac_switch
xelement1p1 element1p1 sink1p1 vss loop_resistor w={{int1_rdac_w}} l={{int1_rdac_l}}
xelement1p2 element1p2 sink1p2 vss loop_resistor w={{int1_rdac_w}} l={{int1_rdac_l}}
xelement1n1 element1n1 sink1n1 vss loop_resistor w={{int1_rdac_w}} l={{int1_rdac_l}}
xelement1n2 element1n2 sink1n2 vss loop_resistor w={{int1_rdac_w}} l={{int1_rdac_l}}
vsink1p1 sink1p1 0 0.9
vsink1p2 sink1p2 0 0.9
vsink1n1 sink1n1 0 0.9
vsink1n2 sink1n2 0 0.9

* DAC2 elements with their switches
xswitch2p1 drive element2p1 vrefp vrefn vdd vss dac_switch
xswitch2p2 drive element2p2 vrefp vrefn vdd vss dac_switch
xswitch2n1 drive element2n1 vrefp vrefn vdd vss dac_switch
xswitch2n2 drive element2n2 vrefp vrefn vdd vss dac_switch
xelement2p1 element2p1 sink2p1 vss loop_resistor w={{int2_rdac_w}} l={{int2_rdac_l}}
xelement2p2 element2p2 sink2p2 vss loop_resistor w={{int2_rdac_w}} l={{int2_rdac_l}}
xelement2n1 element2n1 sink2n1 vss loop_resistor w={{int2_rdac_w}} l={{int2_rdac_l}}
xelement2n2 element2n2 sink2n2 vss loop_resistor w={{int2_rdac_w}} l={{int2_rdac_l}}
vsink2p1 sink2p1 0 0.9
vsink2p2 sink2p2 0 0.9
vsink2n1 sink2n1 0 0.9
vsink2n2 sink2n2 0 0.9

* Compensation elements with their switches, into a summer node held at mid-rail
xswitchcp1 drive elementcp1 vrefp vrefn vdd vss dac_switch
xswitchcp2 drive elementcp2 vrefp vrefn vdd vss dac_switch
xswitchcn1 drive elementcn1 vrefp vrefn vdd vss dac_switch
xswitchcn2 drive elementcn2 vrefp vrefn vdd vss dac_switch
xelementcp1 elementcp1 sinkcp1 vss loop_resistor w={{sum_rc_w}} l={{sum_rc_l}}
xelementcp2 elementcp2 sinkcp2 vss loop_resistor w={{sum_rc_w}} l={{sum_rc_l}}
xelementcn1 elementcn1 sinkcn1 vss loop_resistor w={{sum_rc_w}} l={{sum_rc_l}}
xelementcn2 elementcn2 sinkcn2 vss loop_resistor w={{sum_rc_w}} l={{sum_rc_l}}
vsinkcp1 sinkcp1 0 0.9
vsinkcp2 sinkcp2 0 0.9
vsinkcn1 sinkcn1 0 0.9
vsinkcn2 sinkcn2 0 0.9

* Summer resistors from the second integrator output, 100 mV across
xsummerp x2p sump vss loop_resistor w={{sum_rx_w}} l={{sum_rx_l}}
xsummern x2n sumn vss loop_resistor w={{sum_rx_w}} l={{sum_rx_l}}
vsump sump 0 0.9
vsumn sumn 0 0.9

* Reset switch closed, 1 mV across at mid-rail
* Its clamp to vcm carries current from reset_a alone, so the current into reset_b is the switch's.
xreset closed reset_a reset_b common vdd vss int_reset
vreset_a reset_a 0 0.901
vreset_b reset_b 0 0.9
vcommon common 0 0.9

* Inputs and outputs through 50 ohm, the outputs driven in AC
vinput1p input1p 0 1.0
vinput1n input1n 0 1.0
vinput2p input2p 0 1.0
vinput2n input2n 0 1.0
vx2p x2p_source 0 1.0
vx2n x2n_source 0 1.0
rinput1p input1p in1p 50
rinput1n input1n in1n 50
rinput2p input2p in2p 50
rinput2n input2n in2n 50
rx2p x2p_source x2p 50
rx2n x2n_source x2n 50
voutput output_source 0 dc 0.9 ac 1
routput1p output_source out1p 50
routput1n output_source out1n 50
routput2p output_source out2p 50
routput2n output_source out2n 50

* Supply and references
vsupply vdd 0 {{vdd}}
vground vss 0 0
vpositive vrefp_source 0 1.4
rpositive vrefp_source vrefp 10
cpositive vrefp 0 1n
vnegative vrefn_source 0 0.4
rnegative vrefn_source vrefn 10
cnegative vrefn 0 1n

* Integrator reset open, reset switch under test closed, element drives set by the control section
vreset reset_source 0 0
rreset reset_source reset 50
vclosed closed_source 0 {{vdd}}
rclosed closed_source closed 50
vdrive drive_source 0 {{vdd}}
rdrive drive_source drive 50

.control
set num_threads=1

* Measure the resistors at DC as "name drop current", the elements driven to VREFP
op
echo "# name drop current" > {output}
foreach side p n
  let drop = v(in1{{$side}}) - v(ground1{{$side}})
  let current = i(vground1{{$side}})
  echo "int1_input_{{$side}} $&drop $&current" >> {output}
  let drop = v(in2{{$side}}) - v(ground2{{$side}})
  let current = i(vground2{{$side}})
  echo "int2_input_{{$side}} $&drop $&current" >> {output}
  let drop = v(x2{{$side}}) - v(sum{{$side}})
  let current = i(vsum{{$side}})
  echo "summer_{{$side}} $&drop $&current" >> {output}
end
let drop = v(reset_a) - v(reset_b)
let current = i(vreset_b)
echo "reset $&drop $&current" >> {output}
foreach element 1p1 1p2 1n1 1n2 2p1 2p2 2n1 2n2 cp1 cp2 cn1 cn2
  let drop = v(vrefp) - v(sink{{$element}})
  let current = i(vsink{{$element}})
  echo "element{{$element}}_high $&drop $&current" >> {output}
end

* Drive the elements to VREFN
alter vdrive dc = 0
op
foreach element 1p1 1p2 1n1 1n2 2p1 2p2 2n1 2n2 cp1 cp2 cn1 cn2
  let drop = v(vrefn) - v(sink{{$element}})
  let current = i(vsink{{$element}})
  echo "element{{$element}}_low $&drop $&current" >> {output}
end

* Take each integrating capacitor from the current into its virtual ground
* Each capacitor runs from one side's virtual ground to the opposite output.
ac lin 1 {frequency} {frequency}
echo "# name frequency conductance susceptance" > {admittance}
let hertz = real(frequency)
let admittance = i(vground1p) / (v(out1n) - v(ground1p))
let conductance = real(admittance)
let susceptance = imag(admittance)
echo "int1_cap_p $&hertz $&conductance $&susceptance" >> {admittance}
let admittance = i(vground1n) / (v(out1p) - v(ground1n))
let conductance = real(admittance)
let susceptance = imag(admittance)
echo "int1_cap_n $&hertz $&conductance $&susceptance" >> {admittance}
let admittance = i(vground2p) / (v(out2n) - v(ground2p))
let conductance = real(admittance)
let susceptance = imag(admittance)
echo "int2_cap_p $&hertz $&conductance $&susceptance" >> {admittance}
let admittance = i(vground2n) / (v(out2p) - v(ground2n))
let conductance = real(admittance)
let susceptance = imag(admittance)
echo "int2_cap_n $&hertz $&conductance $&susceptance" >> {admittance}
.endc
.end
