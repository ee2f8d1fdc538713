* ditphase drawn core bench

.param fin_ghz=4.88 fine_i=16 fine_q=16 ripple_mv=0
.include ../spice/coil.spice
.include ../build/netlists/bias.spice
.include ../build/netlists/cml_buffer.spice
.include ../spice/ditphase.spice
.include fixture.spice
.include band_search.spice

.control
* measured run on the tank nodes, the drawn core's outputs
save v(src_p) v(src_n) v(xdut.ti_p) v(xdut.ti_n) v(xdut.tq_p) v(xdut.tq_n)
tran 5p 50n
let carrier = v(src_p) - v(src_n)
let tank_i = v(xdut.ti_p) - v(xdut.ti_n)
let tank_q = v(xdut.tq_p) - v(xdut.tq_n)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata core.dat carrier tank_i tank_q
.endc
.end
