* ditphase top level with its ripple paths split, for diagnosis only

* Each block's supply is the rippling vdd, or a clean copy at the corner's DC level when its switch
* is 1; the buffers' vgate, vbuf and vtail lines can each be replaced by an ideal copy of their own
* operating point (an RC of 1 ms ahead of a unity source), unloaded by what they feed. None of this is part of the IP. The deck sets
* clean_bias, clean_div, clean_buf, ideal_vgate, ideal_vbuf and ideal_vtail.

.subckt ditphase vdd vss carrier_p carrier_n ibias vmix pd band0 band1
+ fine_i0 fine_i1 fine_i2 fine_i3 fine_i4 fine_q0 fine_q1 fine_q2 fine_q3 fine_q4
+ lo_i_p lo_i_n lo_q_p lo_q_n kiq=0

* supplies of the blocks
bvdd_bias vdd_bias vss V = v(vdd, vss) - {clean_bias}*(v(vdd, vss) - {vdd})
bvdd_div vdd_div vss V = v(vdd, vss) - {clean_div}*(v(vdd, vss) - {vdd})
bvdd_buf vdd_buf vss V = v(vdd, vss) - {clean_buf}*(v(vdd, vss) - {vdd})

* bias
xbias ibias vmix pd vtail vcasc vquad vbuf_line vgate_line vdd_bias vss bias

* ideal copies of the buffers' lines, switched in by a resistor of 1 mohm against 1 Tohm
rhold_gate vgate_line hold_gate 1meg
chold_gate hold_gate vss 1n
bgate copy_gate vss V = v(hold_gate, vss)
rideal_gate copy_gate vgate {1m + (1 - ideal_vgate)*1e12}
rlink_gate vgate_line vgate {1m + ideal_vgate*1e12}
rhold_buf vbuf_line hold_buf 1meg
chold_buf hold_buf vss 1n
bbuf copy_buf vss V = v(hold_buf, vss)
rideal_buf copy_buf vbuf {1m + (1 - ideal_vbuf)*1e12}
rlink_buf vbuf_line vbuf {1m + ideal_vbuf*1e12}
rhold_tail vtail hold_tail 1meg
chold_tail hold_tail vss 1n
btail copy_tail vss V = v(hold_tail, vss)
rideal_tail copy_tail vtail_buf {1m + (1 - ideal_vtail)*1e12}
rlink_tail vtail vtail_buf {1m + ideal_vtail*1e12}

* I and Q dividers, the drawn core
xdividers ti_p ti_n tq_p tq_n vdd_div vss carrier_p carrier_n vtail vcasc vquad band0 band1
+ fine_i0 fine_i1 fine_i2 fine_i3 fine_i4 fine_q0 fine_q1 fine_q2 fine_q3 fine_q4 dividers

* coils with their leads
xcoils ti_p ti_n tq_p tq_n vdd_div vss coil_pair kiq={kiq}

* LO buffers
xbuf_i ti_p ti_n lo_i_p lo_i_n vbuf vtail_buf vgate vdd_buf vss cml_buffer
xbuf_q tq_p tq_n lo_q_p lo_q_n vbuf vtail_buf vgate vdd_buf vss cml_buffer

* stand-ins that the band search's device probe looks for, since the buffers' tails sit on vtail_buf:
* a tail on vtail and a pair device on it, off
xmprobe_tail probe_src vtail vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 ad=0.12 as=0.12 pd=1.4 ps=1.4
xmprobe_pair vdd vss probe_src vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.4 ps=1.4

* wire estimates
cwire_lo_i_p lo_i_p vss 20f
cwire_lo_i_n lo_i_n vss 20f
cwire_lo_q_p lo_q_p vss 20f
cwire_lo_q_n lo_q_n vss 20f
.ends ditphase
