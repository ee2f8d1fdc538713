v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML buffer} 60 -500 0 0 0.5 0.5 {}
T {14x14 um: keeps most of
the tank swing on the gate} 260 -160 0 0 0.2 0.2 {}
T {same as CP} 600 -160 0 0 0.2 0.2 {}
T {L 20 um, far above the
coupling MIM reactance} 940 -160 0 0 0.2 0.2 {}
T {same as RP} 1280 -160 0 0 0.2 0.2 {}
T {W 40 um: switches the whole
tail at 0.45 V of tank swing,
with half the tank load of W 80} 1620 -160 0 0 0.2 0.2 {}
T {same as M1} 1960 -160 0 0 0.2 0.2 {}
T {L 2.3 um, about 200 ohm:
0.4 V peak differential} 260 140 0 0 0.2 0.2 {}
T {same as RL1} 600 140 0 0 0.2 0.2 {}
T {W 54 um: the current density
of the divider cascode} 940 140 0 0 0.2 0.2 {}
T {2 x W 100 L 0.5: ten times
the Mr finger, 2 mA} 1280 140 0 0 0.2 0.2 {}
T {same as MT1} 1620 140 0 0 0.2 0.2 {}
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
N 1580 -230 1580 -250 {lab=out_n}
N 1540 -200 1520 -200 {lab=gp}
N 1580 -170 1580 -150 {lab=src}
N 1580 -200 1610 -200 {lab=vss}
N 1920 -230 1920 -250 {lab=out_p}
N 1880 -200 1860 -200 {lab=gn}
N 1920 -170 1920 -150 {lab=src}
N 1920 -200 1950 -200 {lab=vss}
N 200 70 200 50 {lab=vdd}
N 200 130 200 150 {lab=out_n}
N 180 100 160 100 {lab=vss}
N 540 70 540 50 {lab=vdd}
N 540 130 540 150 {lab=out_p}
N 520 100 500 100 {lab=vss}
N 900 70 900 50 {lab=src}
N 860 100 840 100 {lab=vcasc}
N 900 130 900 150 {lab=mid}
N 900 100 930 100 {lab=vss}
N 1240 70 1240 50 {lab=mid}
N 1200 100 1180 100 {lab=vtail}
N 1240 130 1240 150 {lab=vss}
N 1240 100 1270 100 {lab=vss}
N 1580 70 1580 50 {lab=mid}
N 1540 100 1520 100 {lab=vtail}
N 1580 130 1580 150 {lab=vss}
N 1580 100 1610 100 {lab=vss}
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
C {devices/lab_pin.sym} 1580 -250 0 0 {name=l11 sig_type=std_logic lab=out_n}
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
C {devices/lab_pin.sym} 1920 -250 0 0 {name=l15 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 1860 -200 0 0 {name=l16 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1920 -150 0 0 {name=l17 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 1950 -200 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 100 0 0 {name=RL1
L=2.3
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 50 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 150 0 0 {name=l20 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 160 100 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 540 100 0 0 {name=RL2
L=2.3
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 540 50 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 150 0 0 {name=l23 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 500 100 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 100 0 0 {name=MC
W=54
L=0.15
nf=6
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
C {devices/lab_pin.sym} 840 100 0 0 {name=l26 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 900 150 0 0 {name=l27 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 930 100 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1220 100 0 0 {name=MT1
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
C {devices/lab_pin.sym} 1240 50 0 0 {name=l29 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l30 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 1240 150 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1270 100 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 100 0 0 {name=MT2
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
C {devices/lab_pin.sym} 1580 50 0 0 {name=l33 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l34 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 1580 150 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1610 100 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/ipin.sym} 120 -440 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} 120 -410 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} 120 -380 0 0 {name=p3 lab=out_p}
C {devices/opin.sym} 120 -350 0 0 {name=p4 lab=out_n}
C {devices/ipin.sym} 120 -320 0 0 {name=p5 lab=vbuf}
C {devices/ipin.sym} 120 -290 0 0 {name=p6 lab=vtail}
C {devices/ipin.sym} 120 -260 0 0 {name=p7 lab=vcasc}
C {devices/iopin.sym} 120 -230 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} 120 -200 0 0 {name=p9 lab=vss}
