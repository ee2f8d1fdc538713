* ditphase power-up from a 1 ns supply ramp

.param fin_ghz=4.88 fine_i=16 fine_q=16 ripple_mv=0
.include ../spice/coil.spice
.include ../spice/ditphase.spice
.include fixture.spice
.include band_search.spice

.control
* chosen band, supply ramped from zero
alterparam powerup=1
reset
save v(src_p) v(src_n) v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n) i(vvdd)
save v(xdut.ti_p) v(xdut.ti_n) v(xdut.tq_p) v(xdut.tq_n)
save v(rfs_p) v(rfs_n) v(if_ip) v(if_in) v(if_qp) v(if_qn) v(ref_ip) v(ref_in) v(ref_qp) v(ref_qn)
tran 5p 1.5u uic

* bias settling, supply current over three windows
meas tran supply_0u5_ma avg i(vvdd) from=0.45u to=0.5u
meas tran supply_1u0_ma avg i(vvdd) from=0.95u to=1.0u
meas tran supply_1u5_ma avg i(vvdd) from=1.45u to=1.5u
let supply_0u5_ma = -1000*supply_0u5_ma
let supply_1u0_ma = -1000*supply_1u0_ma
let supply_1u5_ma = -1000*supply_1u5_ma
echo "powerup_supply_0u5_ma = $&supply_0u5_ma"
echo "powerup_supply_1u0_ma = $&supply_1u0_ma"
echo "powerup_supply_1u5_ma = $&supply_1u5_ma"

let carrier = v(src_p) - v(src_n)
let lo_i = v(lo_i_p) - v(lo_i_n)
let lo_q = v(lo_q_p) - v(lo_q_n)
let supply = -i(vvdd)
let tank_i = v(xdut.ti_p) - v(xdut.ti_n)
let tank_q = v(xdut.tq_p) - v(xdut.tq_n)
let rf = v(rfs_p) - v(rfs_n)
let if_i = v(if_ip) - v(if_in)
let if_q = v(if_qp) - v(if_qn)
let ref_i = v(ref_ip) - v(ref_in)
let ref_q = v(ref_qp) - v(ref_qn)
let gate_cm = (v(lo_i_p) + v(lo_i_n) + v(lo_q_p) + v(lo_q_n))/4
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata quadrature.dat carrier lo_i lo_q supply tank_i tank_q rf if_i if_q ref_i ref_q gate_cm
.endc
.end
