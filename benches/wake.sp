* ditphase wake-up from power-down

.param fin_ghz=4.88 fine_i=16 fine_q=16 ripple_mv=0
.include ../spice/coil.spice
.include ../spice/ditphase.spice
.include fixture.spice
.include band_search.spice

.control
* vmix behind the receiver's 500 ohm and 10 pF, because the replica's current into it starts at wake
alterparam vmix_r=500
alterparam vmix_c=10p
reset

* settled gate level and bias lines, from the operating point with pd low, since no DC flows into them
op
let settled_gate = (v(lo_i_p) + v(lo_i_n) + v(lo_q_p) + v(lo_q_n))/4
let settled_vmix = v(mix)
let settled_vtail = v(xdut.vtail)
let settled_vcasc = v(xdut.vcasc)
let settled_vquad = v(xdut.vquad)
let settled_vbuf = v(xdut.vbuf)
set gate_settled_v = $&settled_gate
set vtail_settled_v = $&settled_vtail
set vcasc_settled_v = $&settled_vcasc
set vquad_settled_v = $&settled_vquad
set vbuf_settled_v = $&settled_vbuf
echo "wake_settled_gate_v = $&settled_gate"
echo "wake_settled_vmix_v = $&settled_vmix"

* start in power-down, a DC state since nothing is held, and leave it at 10 ns
alterparam pd_start=1
alterparam pd_fall=10n
reset
save v(src_p) v(src_n) v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n) v(pd)
save i(vdut_vdd) i(vibias_sense) v(xdut.vtail) v(xdut.vcasc) v(xdut.vquad) v(xdut.vbuf)
save v(xdut.xbias.en) v(vdd)
tran 20p 600n

* length of the one-shot, from pd falling to its enable falling through half the supply; with high
* passives it can outlast the run, which then ends with the lines settled on their diode nodes
let en_level = v(xdut.xbias.en) - v(vdd)/2
let pd_level = v(pd) - v(vdd)/2
let en_last = en_level[length(en_level) - 1]
let oneshot_open = en_last gt 0
echo "oneshot_open = $&oneshot_open"
if en_last lt 0
  let en_fall = -1
  let pd_edge = -1
  meas tran pd_edge when pd_level=0 fall=1
  meas tran en_fall when en_level=0 fall=1 from=11n
  let oneshot_ns = 1e9*(en_fall - pd_edge)
  echo "oneshot_ns = $&oneshot_ns"
end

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
let pd = v(pd)
let pd_supply = i(vdut_vdd) + i(vibias_sense)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata wake.dat carrier lo_i lo_q gate_cm gate_settled vtail vtail_settled vcasc vcasc_settled vquad vquad_settled vbuf vbuf_settled pd pd_supply
.endc
.end
