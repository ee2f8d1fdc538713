* ditphase quadrature bench

.param fin_ghz=4.88 fine_i=16 fine_q=16 ripple_mv=0
.include ../spice/coil.spice
.include ../spice/ditphase.spice
.include fixture.spice
.include band_search.spice

.control
* measured run, carrier on
save v(src_p) v(src_n) v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n) i(vvdd)
save v(xdut.ti_p) v(xdut.ti_n) v(xdut.tq_p) v(xdut.tq_n)
tran 5p 50n

* least tank swing over the last 20 ns
let tank_i = v(xdut.ti_p) - v(xdut.ti_n)
let tank_q = v(xdut.tq_p) - v(xdut.tq_n)
let tank_i_pp = -1
let tank_q_pp = -1
meas tran tank_i_pp pp tank_i from=30n to=50n
meas tran tank_q_pp pp tank_q from=30n to=50n
let tank_swing_mv = 500*tank_i_pp
if tank_q_pp lt tank_i_pp
  let tank_swing_mv = 500*tank_q_pp
end
echo "tank_swing_mv = $&tank_swing_mv"

* waveforms for the post script
let carrier = v(src_p) - v(src_n)
let lo_i = v(lo_i_p) - v(lo_i_n)
let lo_q = v(lo_q_p) - v(lo_q_n)
let supply = -i(vvdd)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata quadrature.dat carrier lo_i lo_q supply
.endc
.end
