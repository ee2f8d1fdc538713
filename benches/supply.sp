* ditphase supply rejection bench

.param fin_ghz=4.88 fine_i=16 fine_q=16 ripple_mv=20
* 20 mV peak at 40 MHz on vdd, and so on every code line
.include ../spice/coil.spice
.include ../spice/ditphase.spice
.include fixture.spice
.include band_search.spice

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(src_p) v(src_n) v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n)

* extreme pair that detunes I low and Q high
alterparam fine_i=0
alterparam fine_q=31
reset
tran 5p 75n
let carrier = v(src_p) - v(src_n)
let lo_i = v(lo_i_p) - v(lo_i_n)
let lo_q = v(lo_q_p) - v(lo_q_n)
wrdata supply_0_31.dat carrier lo_i lo_q

* equal codes
alterparam fine_i=16
alterparam fine_q=16
reset
tran 5p 75n
let carrier = v(src_p) - v(src_n)
let lo_i = v(lo_i_p) - v(lo_i_n)
let lo_q = v(lo_q_p) - v(lo_q_n)
wrdata supply_16_16.dat carrier lo_i lo_q

* the opposite extreme pair
alterparam fine_i=31
alterparam fine_q=0
reset
tran 5p 75n
let carrier = v(src_p) - v(src_n)
let lo_i = v(lo_i_p) - v(lo_i_n)
let lo_q = v(lo_q_p) - v(lo_q_n)
wrdata supply_31_0.dat carrier lo_i lo_q
.endc
.end
