* Band search with the carrier off

.control
set num_threads=1

* operating point at the corner's supply
op
let op_supply_ma = -1000*i(vvdd)
echo "op_supply_ma = $&op_supply_ma"
let ibias_ua = 1e6*i(vibias_sense)
let ibias_headroom_v = v(vdd) - v(ibias)
echo "ibias_ua = $&ibias_ua"
echo "ibias_headroom_v = $&ibias_headroom_v"

* settled mixer gate level and bias lines: no DC flows into them, so the running levels equal these
let settled_gate = (v(lo_i_p) + v(lo_i_n) + v(lo_q_p) + v(lo_q_n))/4
let settled_vtail = v(xdut.vtail)
let settled_vcasc = v(xdut.vcasc)
let settled_vquad = v(xdut.vquad)
let settled_vbuf = v(xdut.vbuf)
set gate_settled_v = $&settled_gate
set vtail_settled_v = $&settled_vtail
set vcasc_settled_v = $&settled_vcasc
set vquad_settled_v = $&settled_vquad
set vbuf_settled_v = $&settled_vbuf
echo "settled_gate_v = $&settled_gate"

* current that the gate-bias replica sends into the mixer common mode
let vmix_ua = 1e6*i(vmix)
echo "vmix_ua = $&vmix_ua"

* tail saturation margins, probed by names found in the simulated netlist
shell python3 $ROOT/benches/post/devices.py .
source tail_probe.ctl

* one transient through the four band codes, 10 ns start then 8 ns windows
save v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n) v(fin_ref)
tran 10p 42n

* preset every measure, because a failed meas keeps the old value
let ta0 = -1
let tb0 = -1
let ta1 = -1
let tb1 = -1
let ta2 = -1
let tb2 = -1
let ta3 = -1
let tb3 = -1
let pp0 = -1
let pp1 = -1
let pp2 = -1
let pp3 = -1

* time 11 output periods in the last 6 ns of each window, enough down to 2.0 GHz
let lo_i = v(lo_i_p) - v(lo_i_n)
meas tran ta0 when lo_i=0 rise=1 from=12n to=18n
meas tran tb0 when lo_i=0 rise=12 from=12n to=18n
meas tran pp0 pp lo_i from=12n to=18n
meas tran ta1 when lo_i=0 rise=1 from=20n to=26n
meas tran tb1 when lo_i=0 rise=12 from=20n to=26n
meas tran pp1 pp lo_i from=20n to=26n
meas tran ta2 when lo_i=0 rise=1 from=28n to=34n
meas tran tb2 when lo_i=0 rise=12 from=28n to=34n
meas tran pp2 pp lo_i from=28n to=34n
meas tran ta3 when lo_i=0 rise=1 from=36n to=42n
meas tran tb3 when lo_i=0 rise=12 from=36n to=42n
meas tran pp3 pp lo_i from=36n to=42n

* fail rather than guess when a window has too few crossings or too little swing
let window_ok = ta0 gt 0 & tb0 gt ta0 & pp0 gt 0.1 & ta1 gt 0 & tb1 gt ta1 & pp1 gt 0.1
let window_ok = window_ok & ta2 gt 0 & tb2 gt ta2 & pp2 gt 0.1 & ta3 gt 0 & tb3 gt ta3 & pp3 gt 0.1
if window_ok = 0
  echo "band search failed: a window lacks crossings or swing"
  quit 1
end

* free-running frequency and swing of each band
let f_band = vector(4)
let f_band[0] = 11/(tb0-ta0)
let f_band[1] = 11/(tb1-ta1)
let f_band[2] = 11/(tb2-ta2)
let f_band[3] = 11/(tb3-ta3)
let band0_ghz = f_band[0]/1e9
let band1_ghz = f_band[1]/1e9
let band2_ghz = f_band[2]/1e9
let band3_ghz = f_band[3]/1e9
let band0_swing_mv = 500*pp0
let band1_swing_mv = 500*pp1
let band2_swing_mv = 500*pp2
let band3_swing_mv = 500*pp3
echo "band0_ghz = $&band0_ghz"
echo "band1_ghz = $&band1_ghz"
echo "band2_ghz = $&band2_ghz"
echo "band3_ghz = $&band3_ghz"
echo "band0_swing_mv = $&band0_swing_mv"
echo "band1_swing_mv = $&band1_swing_mv"
echo "band2_swing_mv = $&band2_swing_mv"
echo "band3_swing_mv = $&band3_swing_mv"

* keep the band nearest half the carrier
let f_half = v(fin_ref)[0]*1e9/2
let error = abs(f_band - f_half)
let best = 0
if error[1] lt error[best]
  let best = 1
end
if error[2] lt error[best]
  let best = 2
end
if error[3] lt error[best]
  let best = 3
end
let band_offset_pct = 100*(f_band[best] - f_half)/f_half
echo "band = $&best"
echo "band_offset_pct = $&band_offset_pct"

* free-running Q against I in the chosen band, the mismatch that sets the untrimmed error
let lo_q = v(lo_q_p) - v(lo_q_n)
let window_start = 12n + 8n*best
let window_end = window_start + 6n
let tqa = -1
let tqb = -1
meas tran tqa when lo_q=0 rise=1 from=$&window_start to=$&window_end
meas tran tqb when lo_q=0 rise=12 from=$&window_start to=$&window_end
if tqa le 0 | tqb le tqa
  echo "band search failed: Q has too few crossings in the chosen band"
  quit 1
end
let free_running_mismatch_pct = 100*(11/(tqb-tqa) - f_band[best])/f_band[best]
echo "free_running_mismatch_pct = $&free_running_mismatch_pct"

* carrier on, chosen band
alterparam search=0
alterparam band=$&best
reset
.endc
