* ditphase model fit run

.param fin_ghz=4.88 fine_i=16 fine_q=16 ripple_mv=0
.include ../spice/coil.spice
.include ../spice/ditphase.spice
.include fixture.spice
.param search=0 carrier_delay=30n
* coils uncoupled, because the model describes each divider alone
.param coil_k=0

.control
set num_threads=1
save v(src_p) v(src_n) v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n)
save v(xdut.ti_p) v(xdut.ti_n) v(xdut.tq_p) v(xdut.tq_n)

* free-running until the carrier starts at 30 ns, then 50 ns locked
tran 5p 80n
let carrier = v(src_p) - v(src_n)
let lo_i = v(lo_i_p) - v(lo_i_n)
let lo_q = v(lo_q_p) - v(lo_q_n)
let tank_i = v(xdut.ti_p) - v(xdut.ti_n)
let tank_q = v(xdut.tq_p) - v(xdut.tq_n)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata model.dat carrier lo_i lo_q tank_i tank_q
.endc
.end
