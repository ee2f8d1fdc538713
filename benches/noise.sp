* ditphase tank noise bench

.param band=0 fine_i=16 fine_q=16
.include ../spice/coil.spice

* supply
vvdd vdd 0 {vdd}

* bias off, so no tail, pair, quad or buffer carries current
rbias ibias 0 1meg

* carrier pins at ground behind 50 ohm
rcar_p carrier_p 0 50
rcar_n carrier_n 0 50

* band and fine codes, each bit from vdd through 1 kohm as the fixture drives them
eband0 drive_band0 0 vdd 0 {band-2*floor(band/2)}
eband1 drive_band1 0 vdd 0 {floor(band/2)}
rband0 drive_band0 band0 1k
rband1 drive_band1 band1 1k
.subckt code_drive bit0 bit1 bit2 bit3 bit4 vdd code=0
ebit0 drive0 0 vdd 0 {code-2*floor(code/2)}
ebit1 drive1 0 vdd 0 {floor(code/2)-2*floor(code/4)}
ebit2 drive2 0 vdd 0 {floor(code/4)-2*floor(code/8)}
ebit3 drive3 0 vdd 0 {floor(code/8)-2*floor(code/16)}
ebit4 drive4 0 vdd 0 {floor(code/16)-2*floor(code/32)}
rbit0 drive0 bit0 1k
rbit1 drive1 bit1 1k
rbit2 drive2 bit2 1k
rbit3 drive3 bit3 1k
rbit4 drive4 bit4 1k
.ends code_drive
xfine_i fine_i0 fine_i1 fine_i2 fine_i3 fine_i4 vdd code_drive code={fine_i}
xfine_q fine_q0 fine_q1 fine_q2 fine_q3 fine_q4 vdd code_drive code={fine_q}

* the top level of ditphase, written out so that the test source reaches the I tank
vmix mix 0 0.5
xbias ibias mix vtail vcasc vquad vbuf vgate vdd 0 bias
xdividers ti_p ti_n tq_p tq_n vdd 0 carrier_p carrier_n vtail vcasc vquad band0 band1
+ fine_i0 fine_i1 fine_i2 fine_i3 fine_i4 fine_q0 fine_q1 fine_q2 fine_q3 fine_q4 dividers
xcoils ti_p ti_n tq_p tq_n vdd 0 coil_pair kiq=0.00097
xbuf_i ti_p ti_n lo_i_p lo_i_n vbuf vtail vgate vdd 0 cml_buffer
xbuf_q tq_p tq_n lo_q_p lo_q_n vbuf vtail vgate vdd 0 cml_buffer
cwire_lo_i_p lo_i_p 0 20f
cwire_lo_i_n lo_i_n 0 20f
cwire_lo_q_p lo_q_p 0 20f
cwire_lo_q_n lo_q_n 0 20f

* differential test current into the I tank
itest ti_n ti_p dc 0 ac 1

* corner temperature as a node, for kT, and the band for the log
btemp temperature 0 v = temper
.csparam band={band}

.control
set num_threads=1

* keep the Sparse solver, because .noise aborts under KLU
option sparse

* operating point, with the idle supply current as proof that the bias is off
op
let idle_supply_ua = -1e6*i(vvdd)
let temp_c = v(temperature)
let temp_k = temp_c + 273.15
set op_plot = $curplot
echo "band = $&band"
echo "temp_c = $&temp_c"
echo "idle_supply_ua = $&idle_supply_ua"

* tank impedance around resonance
ac lin 2001 1.5g 3.5g
let zdiff = mag(v(ti_p) - v(ti_n))
let tank_rp_ohm = -1
let tank_f_hz = -1
let f_low = -1
let f_high = -1
meas ac tank_rp_ohm max zdiff
meas ac tank_f_hz max_at zdiff
let z_edge = tank_rp_ohm/sqrt(2)
meas ac f_low when zdiff=$&z_edge rise=1
meas ac f_high when zdiff=$&z_edge fall=1
if tank_rp_ohm le 0 | f_low le 0 | tank_f_hz le f_low | f_high le tank_f_hz
  echo "noise bench failed: no resonance with both -3 dB edges between 1.5 and 3.5 GHz"
  quit 1
end
let tank_f_ghz = tank_f_hz/1e9
let tank_q = tank_f_hz/(f_high - f_low)
echo "tank_f_ghz = $&tank_f_ghz"
echo "tank_rp_ohm = $&tank_rp_ohm"
echo "tank_q = $&tank_q"
set ac_plot = $curplot

* output noise across the tank on the same grid, read at the impedance peak
noise v(ti_p,ti_n) itest lin 2001 1.5g 3.5g
setplot noise1
let peak_hz = {$ac_plot}.tank_f_hz
let peak = floor((peak_hz - frequency[0])/(frequency[1] - frequency[0]) + 0.5)
let tank_noise = onoise_spectrum[peak]
if tank_noise le 0 | abs(frequency[peak] - peak_hz) gt 1
  echo "noise bench failed: no output noise at the resonance"
  quit 1
end
let tank_noise_nv = 1e9*tank_noise
let tank_noise_factor = tank_noise^2/(4*1.380649e-23*{$op_plot}.temp_k*{$ac_plot}.tank_rp_ohm)
echo "tank_noise_nv = $&tank_noise_nv"
echo "tank_noise_factor = $&tank_noise_factor"
.endc
.end
