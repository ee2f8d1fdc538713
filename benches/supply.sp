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
save v(rfs_p) v(rfs_n) v(if_ip) v(if_in) v(if_qp) v(if_qn) v(ref_ip) v(ref_in) v(ref_qp) v(ref_qn)

* extreme pair that detunes I low and Q high
alterparam fine_i=0
alterparam fine_q=31
reset
tran 5p 75n
let carrier = v(src_p) - v(src_n)
let lo_i = v(lo_i_p) - v(lo_i_n)
let lo_q = v(lo_q_p) - v(lo_q_n)
let rf = v(rfs_p) - v(rfs_n)
let if_i = v(if_ip) - v(if_in)
let if_q = v(if_qp) - v(if_qn)
let ref_i = v(ref_ip) - v(ref_in)
let ref_q = v(ref_qp) - v(ref_qn)
wrdata supply_0_31.dat carrier lo_i lo_q rf if_i if_q ref_i ref_q

* equal codes
alterparam fine_i=16
alterparam fine_q=16
reset
tran 5p 75n
let carrier = v(src_p) - v(src_n)
let lo_i = v(lo_i_p) - v(lo_i_n)
let lo_q = v(lo_q_p) - v(lo_q_n)
let rf = v(rfs_p) - v(rfs_n)
let if_i = v(if_ip) - v(if_in)
let if_q = v(if_qp) - v(if_qn)
let ref_i = v(ref_ip) - v(ref_in)
let ref_q = v(ref_qp) - v(ref_qn)
wrdata supply_16_16.dat carrier lo_i lo_q rf if_i if_q ref_i ref_q

* the opposite extreme pair
alterparam fine_i=31
alterparam fine_q=0
reset
tran 5p 75n
let carrier = v(src_p) - v(src_n)
let lo_i = v(lo_i_p) - v(lo_i_n)
let lo_q = v(lo_q_p) - v(lo_q_n)
let rf = v(rfs_p) - v(rfs_n)
let if_i = v(if_ip) - v(if_in)
let if_q = v(if_qp) - v(if_qn)
let ref_i = v(ref_ip) - v(ref_in)
let ref_q = v(ref_qp) - v(ref_qn)
wrdata supply_31_0.dat carrier lo_i lo_q rf if_i if_q ref_i ref_q
.endc
.end
