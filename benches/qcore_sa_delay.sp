* Decision delay of the drawn quantizer core

* Add the undrawn neighbours, then run the quantizer's delay bench unchanged
.include build/xschem/test_mux.spice
.include build/xschem/ladder.spice
.include benches/sa_delay.sp

.end
