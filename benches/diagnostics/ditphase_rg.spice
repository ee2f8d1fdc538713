* ditphase top level with a low gate resistor in the buffers, for diagnosis only

* Each block's supply is the rippling vdd, or a clean copy at the corner's DC level when its switch
* is 1; the buffers' vgate, vbuf and vtail lines can each be replaced by an ideal copy of their own
* operating point (an RC of 1 ms ahead of a unity source), unloaded by what they feed. None of this is part of the IP. The deck sets
* clean_bias, clean_div, clean_buf, ideal_vgate, ideal_vbuf and ideal_vtail, and lrg and wt3.

* buffer with the gate resistor (res_high_po_1p41) and the third tail finger as parameters
.subckt cml_buffer_rg in_p in_n out_p out_n vbuf vtail vgate vdd vss
XCP in_p gp sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XCN in_n gn sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XRP gp vbuf vss sky130_fd_pr__res_high_po_0p35 L=20 mult=1
XRN gn vbuf vss sky130_fd_pr__res_high_po_0p35 L=20 mult=1
XM1 dn gp src vss sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
XM2 dp gn src vss sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
XRL1 dn vdd vss sky130_fd_pr__res_high_po_5p73 L=5.3 mult=1
XRL2 dp vdd vss sky130_fd_pr__res_high_po_5p73 L=5.3 mult=1
XMT1 src vtail vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=100 nf=10 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
XMT2 src vtail vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=100 nf=10 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
XMT3 src vtail vss vss sky130_fd_pr__nfet_01v8 L=0.5 W={wt3} nf={wt3/10} ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
XCO1 out_n dn sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1
XCO2 out_p dp sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1
XRG1 out_n vgate vss sky130_fd_pr__res_high_po_1p41 L={lrg} mult=1
XRG2 out_p vgate vss sky130_fd_pr__res_high_po_1p41 L={lrg} mult=1
XCX1 gp dp sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.4 MF=1
XCX2 gn dn sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.4 MF=1
.ends cml_buffer_rg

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


* gate bias straight from a switch-finger replica at 100 uA into cvg to vmix, no filter resistor,
* switched in for the bias block's filtered vgate when stiff_vgate is 1
xmsg rsink ibias vss vss sky130_fd_pr__nfet_01v8 l=2 w=16 nf=2 ad=2.32 as=4.64 pd=18.6 ps=37.2
xmpgd rsink rsink vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=80 nf=8 ad=11.6 as=11.6 pd=94 ps=94
xmpgs stiff_gate rsink vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=80 nf=8 ad=11.6 as=11.6 pd=94 ps=94
xmrep stiff_gate stiff_gate vmix vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
cvg stiff_gate vmix {cvg}
rstiff_on stiff_gate vgate_stiff {1m + (1 - stiff_vgate)*1e12}

rstiff_off vgate vgate_stiff {1m + stiff_vgate*1e12}

* I and Q dividers, the drawn core
xdividers ti_p ti_n tq_p tq_n vdd_div vss carrier_p carrier_n vtail vcasc vquad band0 band1
+ fine_i0 fine_i1 fine_i2 fine_i3 fine_i4 fine_q0 fine_q1 fine_q2 fine_q3 fine_q4 dividers

* coils with their leads
xcoils ti_p ti_n tq_p tq_n vdd_div vss coil_pair kiq={kiq}

* LO buffers
xbuf_i ti_p ti_n lo_i_p lo_i_n vbuf vtail_buf vgate_stiff vdd_buf vss cml_buffer_rg
xbuf_q tq_p tq_n lo_q_p lo_q_n vbuf vtail_buf vgate_stiff vdd_buf vss cml_buffer_rg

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
