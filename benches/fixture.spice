* Bench fixture around ditphase

* Parameters set by each deck: fin_ghz, fine_i, fine_q, ripple_mv. The band search sets search and band.
.param search=1 band=0
.param fin={fin_ghz*1e9}
* carrier_on=0 leaves the carrier off, for the filter AC run
.param carrier_on=1
.param carrier_pk={0.3*(1-search)*carrier_on}
* carrier_delay holds the carrier off at first, for the model fit's free-running part
.param carrier_delay=0

* coupling between the I and Q windings that the datasheet's coils and leads give, one sign
.param coil_k=0.00097

* supply with optional 40 MHz ripple, and a ramp from zero for the power-up run
.param powerup=0 ramp=1n
vvdd vdd vdd_ripple dc 0 pwl(0 {-vdd*powerup} {ramp} 0)
vripple vdd_ripple 0 dc {vdd} sin({vdd} {ripple_mv*1e-3} 40e6)

* the IP's own supply pin, sensed apart from the receiver's bias mirror
vdut_vdd vdd dut_vdd 0

* power-down input from a 1 kohm driver with 100 ps edges: pd_start=1 starts in power-down and leaves
* it at pd_fall, and pd_pulse=1 starts with pd low for one pulse of pd_width ending there instead
.param pd_start=0 pd_pulse=0 pd_fall=10n pd_width=1n
.param pd_first={vdd*pd_start*(1-pd_pulse)}
vpd drv_pd 0 pwl(0 {pd_first} {pd_fall-pd_width} {pd_first} {pd_fall-pd_width+100p} {vdd*pd_start}
+ {pd_fall} {vdd*pd_start} {pd_fall+100p} 0)
rpd drv_pd pd 1k

* 100 uA bias from a pfet_01v8 mirror on vdd, as the receiver feeds it
iref_bias ref_bias 0 100u
xmp_ref ref_bias ref_bias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xmp_out ibias_out ref_bias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
vibias_sense ibias_out ibias 0

* carrier, antiphase sines behind 50 ohm
vcar_p src_p 0 dc 0 sin(0 {carrier_pk} {fin} {carrier_delay})
vcar_n src_n 0 dc 0 sin(0 {-carrier_pk} {fin} {carrier_delay})
rcar_p src_p carrier_p 50
rcar_n src_n carrier_n 50

* carrier frequency as a node, read by the band search
vfin_ref fin_ref 0 {fin_ghz}

* band code: steps 0 to 3 in 8 ns windows after 10 ns while searching, else the chosen band
bband0 drv_band0 0 V = v(vdd) * (search > 0.5 ?
+ (min(max(floor((time-10e-9)/8e-9),0),3) - 2*floor(min(max(floor((time-10e-9)/8e-9),0),3)/2))
+ : (band - 2*floor(band/2)))
bband1 drv_band1 0 V = v(vdd) * (search > 0.5 ?
+ floor(min(max(floor((time-10e-9)/8e-9),0),3)/2) : floor(band/2))
rband0 drv_band0 band0 1k
rband1 drv_band1 band1 1k

* fine codes, each bit from vdd through 1 kohm so supply ripple rides on it
.param fi0={fine_i-2*floor(fine_i/2)} fi1={floor(fine_i/2)-2*floor(fine_i/4)}
.param fi2={floor(fine_i/4)-2*floor(fine_i/8)} fi3={floor(fine_i/8)-2*floor(fine_i/16)}
.param fi4={floor(fine_i/16)-2*floor(fine_i/32)}
.param fq0={fine_q-2*floor(fine_q/2)} fq1={floor(fine_q/2)-2*floor(fine_q/4)}
.param fq2={floor(fine_q/4)-2*floor(fine_q/8)} fq3={floor(fine_q/8)-2*floor(fine_q/16)}
.param fq4={floor(fine_q/16)-2*floor(fine_q/32)}
efi0 drv_fi0 0 vdd 0 {fi0}
efi1 drv_fi1 0 vdd 0 {fi1}
efi2 drv_fi2 0 vdd 0 {fi2}
efi3 drv_fi3 0 vdd 0 {fi3}
efi4 drv_fi4 0 vdd 0 {fi4}
efq0 drv_fq0 0 vdd 0 {fq0}
efq1 drv_fq1 0 vdd 0 {fq1}
efq2 drv_fq2 0 vdd 0 {fq2}
efq3 drv_fq3 0 vdd 0 {fq3}
efq4 drv_fq4 0 vdd 0 {fq4}
rfi0 drv_fi0 fine_i0 1k
rfi1 drv_fi1 fine_i1 1k
rfi2 drv_fi2 fine_i2 1k
rfi3 drv_fi3 fine_i3 1k
rfi4 drv_fi4 fine_i4 1k
rfq0 drv_fq0 fine_q0 1k
rfq1 drv_fq1 fine_q1 1k
rfq2 drv_fq2 fine_q2 1k
rfq3 drv_fq3 fine_q3 1k
rfq4 drv_fq4 fine_q4 1k

* device under test
xdut dut_vdd 0 carrier_p carrier_n ibias mix pd band0 band1
+ fine_i0 fine_i1 fine_i2 fine_i3 fine_i4 fine_q0 fine_q1 fine_q2 fine_q3 fine_q4
+ lo_i_p lo_i_n lo_q_p lo_q_n ditphase kiq={coil_k}

* passive mixer quad of the receiver, four nfet_01v8 switches of W 16 um
.subckt mixer_quad lo_p lo_n rf_p rf_n if_p if_n vss
xm1 rf_p lo_p if_p vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xm2 rf_p lo_n if_n vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xm3 rf_n lo_p if_n vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xm4 rf_n lo_n if_p vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
.ends mixer_quad

* IF load of one quad, the input of the IF amplifier: 1 kohm to the mixer common mode and 0.5 pF
* on each side, which passes the IF
.subckt if_load if_p if_n cm vss
rload_p if_p cm 1k
rload_n if_n cm 1k
cload_p if_p vss 0.5p
cload_n if_n vss 0.5p
.ends if_load

* mixer common mode, the DC level of every RF and IF node, with the receiver's source resistance
* and decoupling when a bench sets them
.param vmix=0.5 vmix_r=1m vmix_c=1f
vmix mix_source 0 {vmix}
rmix mix_source mix {vmix_r}
cmix mix 0 {vmix_c}

* RF test tone at half the carrier plus the carrier over 32, 50 ohm differential
.param rf_hz={fin/2+fin/32} rf_pk=0.02
vrf_p rfs_p mix sin(0 {rf_pk} {rf_hz})
vrf_n rfs_n mix sin(0 {-rf_pk} {rf_hz})
rrf_p rfs_p rf_p 25
rrf_n rfs_n rf_n 25

* I and Q quads on the one RF node, as the receiver has them
xmix_i lo_i_p lo_i_n rf_p rf_n if_ip if_in 0 mixer_quad
xmix_q lo_q_p lo_q_n rf_p rf_n if_qp if_qn 0 mixer_quad
xload_i if_ip if_in mix 0 if_load
xload_q if_qp if_qn mix 0 if_load

* reference pair: ideal 50% square LOs from vmix to vdd, 20 ps edges, 50 ohm, Q ref_angle_deg late
.param lo_period={2/fin} lo_edge=20p ref_angle_deg=90
vref_ip gs_ip 0 pulse({vmix} {vdd} 0 {lo_edge} {lo_edge} {lo_period/2-lo_edge} {lo_period})
vref_in gs_in 0 pulse({vdd} {vmix} 0 {lo_edge} {lo_edge} {lo_period/2-lo_edge} {lo_period})
vref_qp gs_qp 0 pulse({vmix} {vdd} {lo_period*ref_angle_deg/360} {lo_edge} {lo_edge} {lo_period/2-lo_edge} {lo_period})
vref_qn gs_qn 0 pulse({vdd} {vmix} {lo_period*ref_angle_deg/360} {lo_edge} {lo_edge} {lo_period/2-lo_edge} {lo_period})
rref_ip gs_ip ref_lo_ip 50
rref_in gs_in ref_lo_in 50
rref_qp gs_qp ref_lo_qp 50
rref_qn gs_qn ref_lo_qn 50

* the reference pair's own RF source and IF loads, twins of the receiver's
vref_rf_p rrs_p mix sin(0 {rf_pk} {rf_hz})
vref_rf_n rrs_n mix sin(0 {-rf_pk} {rf_hz})
rref_rf_p rrs_p ref_rf_p 25
rref_rf_n rrs_n ref_rf_n 25
xref_i ref_lo_ip ref_lo_in ref_rf_p ref_rf_n ref_ip ref_in 0 mixer_quad
xref_q ref_lo_qp ref_lo_qn ref_rf_p ref_rf_n ref_qp ref_qn 0 mixer_quad
xref_load_i ref_ip ref_in mix 0 if_load
xref_load_q ref_qp ref_qn mix 0 if_load

* differential kick on both tanks, since a symmetric circuit never leaves its balance
.ic v(xdut.ti_p)={vdd+0.025} v(xdut.ti_n)={vdd-0.025}
+ v(xdut.tq_p)={vdd+0.025} v(xdut.tq_n)={vdd-0.025}
