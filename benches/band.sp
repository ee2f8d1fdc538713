* ditphase band search alone

.param fin_ghz=4.88 fine_i=16 fine_q=16 ripple_mv=0
.include ../spice/coil.spice
.include ../spice/ditphase.spice
.include fixture.spice
* coils uncoupled, as in the model fit runs
.param coil_k=0
.include band_search.spice
.end
