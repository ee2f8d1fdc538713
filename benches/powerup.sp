* ditphase power-up from a supply ramp

.param fin_ghz=4.88 fine_i=16 fine_q=16 ripple_mv=0
.include ../spice/coil.spice
.include ../spice/ditphase.spice
.include fixture.spice
.include band_search.spice

.control
* chosen band, supply ramped from zero over 1 us with pd low
alterparam powerup=1
alterparam ramp=1u
reset
save v(src_p) v(src_n) v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n) i(vvdd)
save v(xdut.vtail) v(xdut.vcasc) v(xdut.vquad) v(xdut.vbuf)
tran 20p 2u uic

* supply current over three windows
meas tran supply_1u0_ma avg i(vvdd) from=0.95u to=1.0u
meas tran supply_1u5_ma avg i(vvdd) from=1.45u to=1.5u
meas tran supply_2u0_ma avg i(vvdd) from=1.95u to=2.0u
let supply_1u0_ma = -1000*supply_1u0_ma
let supply_1u5_ma = -1000*supply_1u5_ma
let supply_2u0_ma = -1000*supply_2u0_ma
echo "powerup_supply_1u0_ma = $&supply_1u0_ma"
echo "powerup_supply_1u5_ma = $&supply_1u5_ma"
echo "powerup_supply_2u0_ma = $&supply_2u0_ma"

let carrier = v(src_p) - v(src_n)
let lo_i = v(lo_i_p) - v(lo_i_n)
let lo_q = v(lo_q_p) - v(lo_q_n)
let gate_cm = (v(lo_i_p) + v(lo_i_n) + v(lo_q_p) + v(lo_q_n))/4
let gate_settled = 0*time + $gate_settled_v
let vtail = v(xdut.vtail)
let vcasc = v(xdut.vcasc)
let vquad = v(xdut.vquad)
let vbuf = v(xdut.vbuf)
let vtail_settled = 0*time + $vtail_settled_v
let vcasc_settled = 0*time + $vcasc_settled_v
let vquad_settled = 0*time + $vquad_settled_v
let vbuf_settled = 0*time + $vbuf_settled_v
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata powerup.dat carrier lo_i lo_q gate_cm gate_settled vtail vtail_settled vcasc vcasc_settled vquad vquad_settled vbuf vbuf_settled
.endc
.end
