* Active-RC integrators
.include build/loop/values.spice
.include spice/loop_resistor.spice

* Passive part of an integrator around its OTA
* The OTA is kept outside so that the loop benches can open the loop at its outputs.
.subckt integrator_network inp inn ep1 ep2 en1 en2 vgp vgn outp outn rst vcm vdd vss
+ rin_w=1 rin_l=1 rdac_w=1 rdac_l=1 cap_w=1 cap_l=1 cwire_out=50f

* input and DAC resistors into the virtual grounds
xinp inp vgp vss loop_resistor w={rin_w} l={rin_l}
xinn inn vgn vss loop_resistor w={rin_w} l={rin_l}
xdacp1 ep1 vgp vss loop_resistor w={rdac_w} l={rdac_l}
xdacp2 ep2 vgp vss loop_resistor w={rdac_w} l={rdac_l}
xdacn1 en1 vgn vss loop_resistor w={rdac_w} l={rdac_l}
xdacn2 en2 vgn vss loop_resistor w={rdac_w} l={rdac_l}

* integrating capacitors, bottom plate on the output
xcapp vgp outn sky130_fd_pr__cap_mim_m3_1 W={cap_w} L={cap_l} MF=1 m=1
xcapn vgn outp sky130_fd_pr__cap_mim_m3_1 W={cap_w} L={cap_l} MF=1 m=1
xresetp rst vgp outn vcm vdd vss int_reset
xresetn rst vgn outp vcm vdd vss int_reset

* estimated wire load
cwire_vgp vgp vss 20f
* estimated wire load
cwire_vgn vgn vss 20f
* estimated wire load
cwire_outp outp vss {cwire_out}
* estimated wire load
cwire_outn outn vss {cwire_out}
.ends

* First integrator, drives the second across the core
* d(outp-outn)/dt = (inp-inn)/(Rin*C) + sum_k (epk-enk)/(Rdac*C)
.subckt integrator1 inp inn ep1 ep2 en1 en2 outp outn vcm ibias rst vdd vss
xnetwork inp inn ep1 ep2 en1 en2 vgp vgn outp outn rst vcm vdd vss integrator1_network
xota vgp vgn outp outn vcm ibias vdd vss cmsense cmsense ota
.ends

.subckt integrator1_network inp inn ep1 ep2 en1 en2 vgp vgn outp outn rst vcm vdd vss
xnetwork inp inn ep1 ep2 en1 en2 vgp vgn outp outn rst vcm vdd vss integrator_network
+ rin_w={int1_rin_w} rin_l={int1_rin_l} rdac_w={int1_rdac_w} rdac_l={int1_rdac_l}
+ cap_w={int1_cap_w} cap_l={int1_cap_l} cwire_out=50f
.ends

* Second integrator, drives the summer
* d(outp-outn)/dt = (inp-inn)/(Rin*C) + sum_k (epk-enk)/(Rdac*C)
.subckt integrator2 inp inn ep1 ep2 en1 en2 outp outn vcm ibias rst vdd vss
xnetwork inp inn ep1 ep2 en1 en2 vgp vgn outp outn rst vcm vdd vss integrator2_network
xota vgp vgn outp outn vcm ibias vdd vss cmsense cmsense ota
.ends

.subckt integrator2_network inp inn ep1 ep2 en1 en2 vgp vgn outp outn rst vcm vdd vss
xnetwork inp inn ep1 ep2 en1 en2 vgp vgn outp outn rst vcm vdd vss integrator_network
+ rin_w={int2_rin_w} rin_l={int2_rin_l} rdac_w={int2_rdac_w} rdac_l={int2_rdac_l}
+ cap_w={int2_cap_w} cap_l={int2_cap_l} cwire_out=30f
.ends
