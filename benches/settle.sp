* ditphase settled gate level, a 400 ns run from the operating point

.param fin_ghz=4.88 fine_i=16 fine_q=16 ripple_mv=0
.include ../spice/coil.spice
.include ../spice/ditphase.spice
.include fixture.spice
.include band_search.spice

.control
save v(src_p) v(src_n) v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n) i(vvdd)
save v(xdut.vgate) v(xdut.vtail) v(xdut.vcasc) v(xdut.vquad) v(xdut.vbuf)
tran 20p 400n

let carrier = v(src_p) - v(src_n)
let lo_i = v(lo_i_p) - v(lo_i_n)
let lo_q = v(lo_q_p) - v(lo_q_n)
let supply = -i(vvdd)
let gate_cm = (v(lo_i_p) + v(lo_i_n) + v(lo_q_p) + v(lo_q_n))/4
let gate_settled = 0*time + $gate_settled_v
let vtail = v(xdut.vtail)
let vcasc = v(xdut.vcasc)
let vquad = v(xdut.vquad)
let vbuf = v(xdut.vbuf)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata settle.dat carrier lo_i lo_q supply gate_cm gate_settled vtail vcasc vquad vbuf
.endc
.end
