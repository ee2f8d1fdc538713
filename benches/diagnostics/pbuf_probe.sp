* ditphase pfet buffer probe

.param fin_ghz=4.88 fine_i=16 fine_q=16 ripple_mv=20
.param case=0

.param wpair=120 wtail=2000 wdiode=80 lload=5.8 wneut=4 lr1=5 clean_div=0
.include ../../spice/coil.spice
.include ditphase_pbuf.spice
.include ../fixture.spice
.include ../band_search.spice

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(src_p) v(src_n) v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n)
save v(rfs_p) v(rfs_n) v(if_ip) v(if_in) v(if_qp) v(if_qn) v(ref_ip) v(ref_in) v(ref_qp) v(ref_qn)
save v(xdut.ti_p) v(xdut.ti_n) v(xdut.vgate) v(xdut.vbp) v(xdut.vpt) v(xdut.xbuf_i.src) v(xdut.xbuf_i.dn) v(xdut.xbuf_i.dp) v(xdut.xbuf_i.gp)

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
let vbuf = v(xdut.vbp)
let vtail = v(xdut.vpt)
let src = v(xdut.xbuf_i.src)
let dn = v(xdut.xbuf_i.dn)
let dp = v(xdut.xbuf_i.dp)
let gp = v(xdut.xbuf_i.gp)
wrdata split.dat carrier lo_i lo_q tank_i rf if_i if_q ref_i ref_q gate_cm vgate vbuf vtail src dn dp gp
.endc
.end
