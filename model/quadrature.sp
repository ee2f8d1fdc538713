* ditphase phase-domain model, I and Q dividers

.param fc=4.88e9 f0_i=2.44e9 f0_q=2.44e9 swing_ratio=1.6
.param lock_above_i=0.04 lock_below_i=0.04 lock_above_q=0.04 lock_below_q=0.04

.model divider_i ilfd_adler fc={fc} f0={f0_i} lock_above={lock_above_i} lock_below={lock_below_i}
+ swing_ratio={swing_ratio} carrier_phase=0
.model divider_q ilfd_adler fc={fc} f0={f0_q} lock_above={lock_above_q} lock_below={lock_below_q}
+ swing_ratio={swing_ratio} carrier_phase=180
ni theta_i phase_i divider_i
nq theta_q phase_q divider_q

* both start in phase with the carrier
.ic v(theta_i)=0 v(theta_q)=0

.control
pre_osdi ilfd_adler.osdi
tran 10p 60n uic

* phase difference modulo 180, and its drift over the last 20 ns
let difference = v(phase_i) - v(phase_q)
meas tran diff_last find difference at=60n
meas tran diff_max max difference from=40n to=60n
meas tran diff_min min difference from=40n to=60n
let diff_deg = diff_last - 180*floor(diff_last/180)
let drift_deg = diff_max - diff_min
echo "diff_deg = $&diff_deg"
echo "drift_deg = $&drift_deg"
.endc
.end
