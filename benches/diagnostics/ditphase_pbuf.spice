* ditphase top level with pfet-pair buffers, for diagnosis only

* Candidate buffer: pfet pair and pfet tail referenced to vdd, loads returned to vss, so the
* drains' common mode does not follow the supply. Bias lines come from replicas on the ibias diode.
.subckt pcml_buffer in_p in_n out_p out_n vbp vpt vgate vdd vss
xcp in_p gp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcn in_n gn sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrp gp vbp vss sky130_fd_pr__res_high_po_0p35 l=20
xrn gn vbp vss sky130_fd_pr__res_high_po_0p35 l=20
xm1 dn gp src vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wpair} nf={wpair/10} ad={wpair*0.15} as={wpair*0.15} pd={wpair*2.3} ps={wpair*2.3}
xm2 dp gn src vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wpair} nf={wpair/10} ad={wpair*0.15} as={wpair*0.15} pd={wpair*2.3} ps={wpair*2.3}
xrl1 dn vss vss sky130_fd_pr__res_high_po_5p73 l={lload}
xrl2 dp vss vss sky130_fd_pr__res_high_po_5p73 l={lload}
xmt src vpt vdd vdd sky130_fd_pr__pfet_01v8 l=1 w={wtail} nf={wtail/20} ad={wtail*0.15} as={wtail*0.15} pd={wtail*2.3} ps={wtail*2.3}
xco1 out_n dn sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xco2 out_p dp sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xrg1 out_n vgate vss sky130_fd_pr__res_high_po_0p35 l=4.4
xrg2 out_p vgate vss sky130_fd_pr__res_high_po_0p35 l=4.4
xcx1 gp dp sky130_fd_pr__cap_mim_m3_1 w={wneut} l={wneut}
xcx2 gn dn sky130_fd_pr__cap_mim_m3_1 w={wneut} l={wneut}
.ends pcml_buffer

.subckt ditphase vdd vss carrier_p carrier_n ibias vmix pd band0 band1
+ fine_i0 fine_i1 fine_i2 fine_i3 fine_i4 fine_q0 fine_q1 fine_q2 fine_q3 fine_q4
+ lo_i_p lo_i_n lo_q_p lo_q_n kiq=0

* dividers' supply: the rippling vdd, or a clean copy when clean_div is 1
bvdd_div vdd_div vss V = v(vdd, vss) - {clean_div}*(v(vdd, vss) - {vdd})

* bias, whose vtail and vbuf now feed the dividers only
xbias ibias vmix pd vtail vcasc vquad vbuf vgate vdd vss bias

* tail gate: a pfet diode at the tail's density, 100 uA from the ibias diode
xms1 pd ibias vss vss sky130_fd_pr__nfet_01v8 l=2 w=16 nf=2 ad=2.32 as=4.64 pd=18.6 ps=37.2
xmpd pd pd vdd vdd sky130_fd_pr__pfet_01v8 l=1 w={wdiode} nf={wdiode/10} ad={wdiode*0.15} as={wdiode*0.15} pd={wdiode*2.3} ps={wdiode*2.3}
xfpt vpt pd vss sky130_fd_pr__res_high_po_0p35 l=100
xcpt vpt vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* pair gate bias: vdd less the tail's drop and a pair replica's Vsg, 50 uA
xms2 vbp_ref ibias vss vss sky130_fd_pr__nfet_01v8 l=2 w=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmrep vbp_ref vbp_ref a vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wpair/25} nf=1 ad=1 as=1 pd=10 ps=10
xr1 vdd a vss sky130_fd_pr__res_high_po_0p35 l={lr1}
xfbp vbp vbp_ref vss sky130_fd_pr__res_high_po_0p35 l=100
xcbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* I and Q dividers, the drawn core
xdividers ti_p ti_n tq_p tq_n vdd_div vss carrier_p carrier_n vtail vcasc vquad band0 band1
+ fine_i0 fine_i1 fine_i2 fine_i3 fine_i4 fine_q0 fine_q1 fine_q2 fine_q3 fine_q4 dividers

* coils with their leads
xcoils ti_p ti_n tq_p tq_n vdd_div vss coil_pair kiq={kiq}

* LO buffers
xbuf_i ti_p ti_n lo_i_p lo_i_n vbp vpt vgate vdd vss pcml_buffer
xbuf_q tq_p tq_n lo_q_p lo_q_n vbp vpt vgate vdd vss pcml_buffer

* stand-ins that the band search's device probe looks for: a tail on vtail and a pair device on it, off
xmprobe_tail probe_src vtail vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 ad=0.12 as=0.12 pd=1.4 ps=1.4
xmprobe_pair vdd vss probe_src vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.4 ps=1.4

* wire estimates
cwire_lo_i_p lo_i_p vss 20f
cwire_lo_i_n lo_i_n vss 20f
cwire_lo_q_p lo_q_p vss 20f
cwire_lo_q_n lo_q_n vss 20f
.ends ditphase
