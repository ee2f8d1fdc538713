* Lumped centre-tapped coils with their leads

* I and Q coils side by side. Each coil is a differential inductance ldiff from two coupled halves,
* with series loss for a Q of q at fq, the substrate capacitance of each half as cself on its end, and
* a met5 lead of loop inductance lead_l, resistance lead_r and capacitance lead_c per line from the
* core's tank port.
* Each half of one coil couples to both halves of the other by kiq*(1+k)/2, which gives kiq between
* the two differential inductances and leaves the centre-tap current uncoupled.
.subckt coil_pair ti_p ti_n tq_p tq_n tap vss kiq=0 ldiff=4.71n k=0.5 q=8 fq=2.44e9 cself=64f
+ lead_l=0.32n lead_r=0.65 lead_c=92f
.param lhalf={ldiff/(2*(1+k))}
.param rhalf={3.14159265*fq*ldiff/q}
.param kcross={kiq*(1+k)/2}

* leads
llead_ip ti_p lead_ip {lead_l/2}
llead_in ti_n lead_in {lead_l/2}
llead_qp tq_p lead_qp {lead_l/2}
llead_qn tq_n lead_qn {lead_l/2}
rlead_ip lead_ip end_ip {lead_r}
rlead_in lead_in end_in {lead_r}
rlead_qp lead_qp end_qp {lead_r}
rlead_qn lead_qn end_qn {lead_r}
clead_ipc ti_p vss {lead_c/2}
clead_inc ti_n vss {lead_c/2}
clead_qpc tq_p vss {lead_c/2}
clead_qnc tq_n vss {lead_c/2}
clead_ipe end_ip vss {lead_c/2}
clead_ine end_in vss {lead_c/2}
clead_qpe end_qp vss {lead_c/2}
clead_qne end_qn vss {lead_c/2}

* centre-tap current senses
vtap_i tap centre_i 0
vtap_q tap centre_q 0

* halves of each coil
l1i side_ip centre_i {lhalf}
l2i centre_i side_in {lhalf}
l1q side_qp centre_q {lhalf}
l2q centre_q side_qn {lhalf}
k12i l1i l2i {k}
k12q l1q l2q {k}

* coupling between the coils
kiq11 l1i l1q {kcross}
kiq12 l1i l2q {kcross}
kiq21 l2i l1q {kcross}
kiq22 l2i l2q {kcross}

* winding loss
r1i end_ip side_ip {rhalf}
r2i side_in end_in {rhalf}
r1q end_qp side_qp {rhalf}
r2q side_qn end_qn {rhalf}

* winding capacitance
cself_ip end_ip vss {cself}
cself_in end_in vss {cself}
cself_qp end_qp vss {cself}
cself_qn end_qn vss {cself}
.ends coil_pair
