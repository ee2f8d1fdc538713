v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML buffer} 60 -500 0 0 0.5 0.5 {}
T {14x14 um: keeps most of
the tank swing on the gate} 240 -160 0 0 0.2 0.2 {}
T {same as CP} 580 -160 0 0 0.2 0.2 {}
T {L 20 um, far above the
coupling MIM reactance} 920 -160 0 0 0.2 0.2 {}
T {same as RP} 1260 -160 0 0 0.2 0.2 {}
T {W 40 um: switches the whole
tail at 0.45 V of tank swing,
with half the tank load of W 80} 1620 -160 0 0 0.2 0.2 {}
T {same as M1} 1960 -160 0 0 0.2 0.2 {}
T {L 5.3 um, about 370 ohm:
0.93 V of swing per side
from the 2.5 mA tail, low
enough that the pair stays
out of triode at ss} 240 140 0 0 0.2 0.2 {}
T {same as RL1} 580 140 0 0 0.2 0.2 {}
T {2 x W 100 + W 50, L 0.5:
25 tail fingers, 2.5 mA.
No cascode, which would
hold src near 0.9 V} 940 140 0 0 0.2 0.2 {}
T {same as MT1} 1280 140 0 0 0.2 0.2 {}
T {half of MT1} 1620 140 0 0 0.2 0.2 {}
T {16x16 um (about 0.5 pF):
0.87 of the swing reaches
the mixer gates} 240 440 0 0 0.2 0.2 {}
T {same as CO1} 580 440 0 0 0.2 0.2 {}
T {L 1.5 um, about 0.67 kohm:
puts the gates' high-pass
near 400 MHz, so the drains'
supply ripple stays off them} 920 440 0 0 0.2 0.2 {}
T {same as RG1} 1260 440 0 0 0.2 0.2 {}
N 200 -230 200 -250 {lab=in_p}
N 200 -170 200 -150 {lab=gp}
N 540 -230 540 -250 {lab=in_n}
N 540 -170 540 -150 {lab=gn}
N 880 -230 880 -250 {lab=vbuf}
N 880 -170 880 -150 {lab=gp}
N 860 -200 840 -200 {lab=vss}
N 1220 -230 1220 -250 {lab=vbuf}
N 1220 -170 1220 -150 {lab=gn}
N 1200 -200 1180 -200 {lab=vss}
N 1580 -230 1580 -250 {lab=dn}
N 1540 -200 1520 -200 {lab=gp}
N 1580 -170 1580 -150 {lab=src}
N 1580 -200 1610 -200 {lab=vss}
N 1920 -230 1920 -250 {lab=dp}
N 1880 -200 1860 -200 {lab=gn}
N 1920 -170 1920 -150 {lab=src}
N 1920 -200 1950 -200 {lab=vss}
N 200 70 200 50 {lab=vdd}
N 200 130 200 150 {lab=dn}
N 180 100 160 100 {lab=vss}
N 540 70 540 50 {lab=vdd}
N 540 130 540 150 {lab=dp}
N 520 100 500 100 {lab=vss}
N 900 70 900 50 {lab=src}
N 860 100 840 100 {lab=vtail}
N 900 130 900 150 {lab=vss}
N 900 100 930 100 {lab=vss}
N 1240 70 1240 50 {lab=src}
N 1200 100 1180 100 {lab=vtail}
N 1240 130 1240 150 {lab=vss}
N 1240 100 1270 100 {lab=vss}
N 1580 70 1580 50 {lab=src}
N 1540 100 1520 100 {lab=vtail}
N 1580 130 1580 150 {lab=vss}
N 1580 100 1610 100 {lab=vss}
N 200 370 200 350 {lab=out_n}
N 200 430 200 450 {lab=dn}
N 540 370 540 350 {lab=out_p}
N 540 430 540 450 {lab=dp}
N 880 370 880 350 {lab=vgate}
N 880 430 880 450 {lab=out_n}
N 860 400 840 400 {lab=vss}
N 1220 370 1220 350 {lab=vgate}
N 1220 430 1220 450 {lab=out_p}
N 1200 400 1180 400 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -200 0 0 {name=CP model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -250 0 0 {name=l1 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 200 -150 0 0 {name=l2 sig_type=std_logic lab=gp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -200 0 0 {name=CN model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 -250 0 0 {name=l3 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 540 -150 0 0 {name=l4 sig_type=std_logic lab=gn}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 -200 0 0 {name=RP
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l5 sig_type=std_logic lab=vbuf}
C {devices/lab_pin.sym} 880 -150 0 0 {name=l6 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 840 -200 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1220 -200 0 0 {name=RN
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1220 -250 0 0 {name=l8 sig_type=std_logic lab=vbuf}
C {devices/lab_pin.sym} 1220 -150 0 0 {name=l9 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -200 0 0 {name=M1
W=40
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -250 0 0 {name=l11 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1520 -200 0 0 {name=l12 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1580 -150 0 0 {name=l13 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 1610 -200 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -200 0 0 {name=M2
W=40
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -250 0 0 {name=l15 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1860 -200 0 0 {name=l16 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1920 -150 0 0 {name=l17 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 1950 -200 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 100 0 0 {name=RL1
L=5.3
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 50 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 150 0 0 {name=l20 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 160 100 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 540 100 0 0 {name=RL2
L=5.3
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 540 50 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 150 0 0 {name=l23 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 500 100 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 100 0 0 {name=MT1
W=100
L=0.5
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 900 50 0 0 {name=l25 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 840 100 0 0 {name=l26 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 900 150 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 930 100 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1220 100 0 0 {name=MT2
W=100
L=0.5
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 50 0 0 {name=l29 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l30 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 1240 150 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1270 100 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 100 0 0 {name=MT3
W=50
L=0.5
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 50 0 0 {name=l33 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l34 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 1580 150 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1610 100 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=CO1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 350 0 0 {name=l37 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 200 450 0 0 {name=l38 sig_type=std_logic lab=dn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 400 0 0 {name=CO2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 350 0 0 {name=l39 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 540 450 0 0 {name=l40 sig_type=std_logic lab=dp}
C {sky130_fd_pr/res_high_po_1p41.sym} 880 400 0 0 {name=RG1
L=1.5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 880 350 0 0 {name=l41 sig_type=std_logic lab=vgate}
C {devices/lab_pin.sym} 880 450 0 0 {name=l42 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 840 400 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1220 400 0 0 {name=RG2
L=1.5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l44 sig_type=std_logic lab=vgate}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l45 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l46 sig_type=std_logic lab=vss}
T {2.4x2.4 um, about the
pair's Cgd: gp to dp and gn
to dn cancel its Miller load} 1600 440 0 0 0.2 0.2 {}
T {same as CX1} 1940 440 0 0 0.2 0.2 {}
N 1560 370 1560 350 {lab=gp}
N 1560 430 1560 450 {lab=dp}
N 1900 370 1900 350 {lab=gn}
N 1900 430 1900 450 {lab=dn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 400 0 0 {name=CX1 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 350 0 0 {name=l200 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1560 450 0 0 {name=l201 sig_type=std_logic lab=dp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 400 0 0 {name=CX2 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 350 0 0 {name=l202 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1900 450 0 0 {name=l203 sig_type=std_logic lab=dn}
C {devices/ipin.sym} 120 -440 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} 120 -410 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} 120 -380 0 0 {name=p3 lab=out_p}
C {devices/opin.sym} 120 -350 0 0 {name=p4 lab=out_n}
C {devices/ipin.sym} 120 -320 0 0 {name=p5 lab=vbuf}
C {devices/ipin.sym} 120 -290 0 0 {name=p6 lab=vtail}
C {devices/ipin.sym} 120 -260 0 0 {name=p7 lab=vgate}
C {devices/iopin.sym} 120 -230 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} 120 -200 0 0 {name=p9 lab=vss}
