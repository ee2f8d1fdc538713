* ditphase lock bench

.param fin_ghz=4.88 fine_i=16 fine_q=16 ripple_mv=0
.include ../spice/coil.spice
.include ../spice/ditphase.spice
.include fixture.spice
.include band_search.spice

.control
* measured run at the row's carrier frequency
save v(src_p) v(src_n) v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n) i(vvdd)
tran 5p 50n
let carrier = v(src_p) - v(src_n)
let lo_i = v(lo_i_p) - v(lo_i_n)
let lo_q = v(lo_q_p) - v(lo_q_n)
let supply = -i(vvdd)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata lock.dat carrier lo_i lo_q supply
.endc
.end
