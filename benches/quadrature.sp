* ditphase quadrature bench

.param fin_ghz=4.88 fine_i=16 fine_q=16 ripple_mv=0
.include ../spice/coil.spice
.include ../spice/ditphase.spice
.include fixture.spice
.include band_search.spice

.control
* measured run, carrier on
* name the buffer pair vectors first, because sourcing a script drops the saves made before it
source pair_save.ctl
save v(src_p) v(src_n) v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n) i(vvdd)
save v(xdut.ti_p) v(xdut.ti_n) v(xdut.tq_p) v(xdut.tq_n)
* quad drain nodes as the schematic and the extracted netlist name them; the absent ones are ignored
save v(xdut.xdividers.xi.s) v(xdut.xdividers.xi.sd) v(xdut.xdividers.xq.s) v(xdut.xdividers.xq.sd)
save v(xdut.xdividers.xi_s) v(xdut.xdividers.xi_sd) v(xdut.xdividers.xq_s) v(xdut.xdividers.xq_sd)
save i(v.xdut.xcoils.vtap_i) i(v.xdut.xcoils.vtap_q)
save v(vdd) v(mix) v(rfs_p) v(rfs_n) v(if_ip) v(if_in) v(if_qp) v(if_qn) v(ref_ip) v(ref_in) v(ref_qp) v(ref_qn)
* buffer pair vds and vdsat, by names found in the simulated netlist
save $pair_vectors
tran 5p 50n

* quad drain potentials, pair side against dump side, over the last 20 ns
source quad_probe.ctl

* least saturation margin of the buffer pairs over the last 20 ns
source pair_probe.ctl

* highest mixer gate, and its height above the mixer common mode, over the last 20 ns
let gate_peaks = vector(4)
let peak_ip = -1
let peak_in = -1
let peak_qp = -1
let peak_qn = -1
meas tran peak_ip max v(lo_i_p) from=30n to=50n
meas tran peak_in max v(lo_i_n) from=30n to=50n
meas tran peak_qp max v(lo_q_p) from=30n to=50n
meas tran peak_qn max v(lo_q_n) from=30n to=50n
let gate_peaks[0] = peak_ip
let gate_peaks[1] = peak_in
let gate_peaks[2] = peak_qp
let gate_peaks[3] = peak_qn
let gate_peak_v = vecmax(gate_peaks)
let gate_over_vdd_v = gate_peak_v - v(vdd)[0]
let gate_over_vmix_v = gate_peak_v - v(mix)[0]
echo "gate_peak_v = $&gate_peak_v"
echo "gate_over_vdd_v = $&gate_over_vdd_v"
echo "gate_over_vmix_v = $&gate_over_vmix_v"

* DC share of each tail that reaches the cross pair, through its coil's centre tap
let pair_i_avg = -1
let pair_q_avg = -1
let coil_i = i(v.xdut.xcoils.vtap_i)
let coil_q = i(v.xdut.xcoils.vtap_q)
meas tran pair_i_avg avg coil_i from=30n to=50n
meas tran pair_q_avg avg coil_q from=30n to=50n
let pair_share_i_pct = 1e5*pair_i_avg/$tail_xi_ma
let pair_share_q_pct = 1e5*pair_q_avg/$tail_xq_ma
echo "pair_share_i_pct = $&pair_share_i_pct"
echo "pair_share_q_pct = $&pair_share_q_pct"
let pair_share_pct = pair_share_i_pct
if abs(pair_share_q_pct - 50) gt abs(pair_share_i_pct - 50)
  let pair_share_pct = pair_share_q_pct
end
echo "pair_share_pct = $&pair_share_pct"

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
let rf = v(rfs_p) - v(rfs_n)
let if_i = v(if_ip) - v(if_in)
let if_q = v(if_qp) - v(if_qn)
let ref_i = v(ref_ip) - v(ref_in)
let ref_q = v(ref_qp) - v(ref_qn)
let gate_cm = (v(lo_i_p) + v(lo_i_n) + v(lo_q_p) + v(lo_q_n))/4
let gate_settled = 0*time + $gate_settled_v
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata quadrature.dat carrier lo_i lo_q supply tank_i tank_q rf if_i if_q ref_i ref_q gate_cm gate_settled
.endc
.end
