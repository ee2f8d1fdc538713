* ditphase ripple path diagnosis

.param fin_ghz=4.88 fine_i=16 fine_q=16 ripple_mv=20
.param case=0

* paths that each case cleans, one bit each
.param clean_buf={case - 2*floor(case/2)}
.param clean_bias={floor(case/2) - 2*floor(case/4)}
.param clean_div={floor(case/4) - 2*floor(case/8)}
.param ideal_vgate={floor(case/8) - 2*floor(case/16)}
.param ideal_vbuf={floor(case/16) - 2*floor(case/32)}
.param ideal_vtail={floor(case/32) - 2*floor(case/64)}
.include ../../spice/coil.spice
.include ditphase_split.spice
.include ../fixture.spice
.include ../band_search.spice

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(src_p) v(src_n) v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n)
save v(rfs_p) v(rfs_n) v(if_ip) v(if_in) v(if_qp) v(if_qn) v(ref_ip) v(ref_in) v(ref_qp) v(ref_qn)
save v(xdut.ti_p) v(xdut.ti_n) v(xdut.vgate) v(xdut.vbuf) v(xdut.vtail)

tran 5p 75n
let carrier = v(src_p) - v(src_n)
let lo_i = v(lo_i_p) - v(lo_i_n)
let lo_q = v(lo_q_p) - v(lo_q_n)
let rf = v(rfs_p) - v(rfs_n)
let if_i = v(if_ip) - v(if_in)
let if_q = v(if_qp) - v(if_qn)
let ref_i = v(ref_ip) - v(ref_in)
let ref_q = v(ref_qp) - v(ref_qn)
let tank_i = v(xdut.ti_p) - v(xdut.ti_n)
let gate_cm = (v(lo_i_p) + v(lo_i_n) + v(lo_q_p) + v(lo_q_n))/4
let vgate = v(xdut.vgate)
let vbuf = v(xdut.vbuf)
let vtail = v(xdut.vtail)
wrdata split.dat carrier lo_i lo_q tank_i rf if_i if_q ref_i ref_q gate_cm vgate vbuf vtail
.endc
.end
