* Regeneration of the drawn quantizer core

* Add the undrawn neighbours, then run the quantizer's regeneration bench unchanged
.include build/xschem/test_mux.spice
.include build/xschem/ladder.spice
.include benches/sa_regeneration.sp

.end
