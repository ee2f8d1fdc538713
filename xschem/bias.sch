v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias reference and filters} 60 -440 0 0 0.5 0.5 {}
T {L 0.5 um (about 1.7k): puts vquad
0.17 V above vcasc at 100 uA} 560 -270 0 0 0.2 0.2 {}
T {L 3 um (about 4.1k): drops 0.41 V, leaving
the tail about 0.22 V of drain headroom} 560 -160 0 0 0.2 0.2 {}
T {W 2 um: 1/30 of the
core cascode} 120 -40 0 0 0.2 0.2 {}
T {W 10 L 0.5 um: mirror
reference, 1/30 of the
core tail} 120 70 0 0 0.2 0.2 {}
T {F1, C1: L 36 um (about 41k) with 1.8 pF
and 4 pF of tail gates: corner near 0.65 MHz,
settles within 1 us of power-up} 560 110 0 0 0.2 0.2 {}
T {F2, C2: L 105 um (about 118k),
corner near 0.65 MHz} 800 30 0 0 0.2 0.2 {}
T {F3, C3: L 120 um (about 134k),
corner near 0.65 MHz} 1040 -90 0 0 0.2 0.2 {}
T {F4, C4: as F3, C3} 1280 -90 0 0 0.2 0.2 {}
N 300 -340 400 -340 {lab=ibias}
N 400 -340 400 -300 {lab=ibias}
N 400 -300 400 -270 {lab=ibias}
N 400 -300 1080 -300 {lab=ibias}
N 1080 -300 1320 -300 {lab=ibias}
N 400 -210 400 -180 {lab=a}
N 400 -180 840 -180 {lab=a}
N 400 -180 300 -180 {lab=a}
N 300 -180 300 -120 {lab=a}
N 300 -120 300 -60 {lab=a}
N 300 -60 360 -60 {lab=a}
N 400 -120 400 -100 {lab=b}
N 400 -100 400 -90 {lab=b}
N 400 -100 500 -100 {lab=b}
N 500 -100 600 -100 {lab=b}
N 400 -60 430 -60 {lab=vss}
N 400 -30 400 0 {lab=c}
N 400 0 400 10 {lab=c}
N 360 40 340 40 {lab=b}
N 400 40 430 40 {lab=vss}
N 400 70 400 100 {lab=vss}
N 600 -40 600 -20 {lab=vtail}
N 600 -20 600 -10 {lab=vtail}
N 600 50 600 70 {lab=vss}
N 840 -120 840 -100 {lab=vcasc}
N 840 -100 840 -90 {lab=vcasc}
N 840 -30 840 -10 {lab=vss}
N 1080 -240 1080 -220 {lab=vquad}
N 1080 -220 1080 -210 {lab=vquad}
N 1080 -150 1080 -130 {lab=vss}
N 1320 -240 1320 -220 {lab=vbuf}
N 1320 -220 1320 -210 {lab=vbuf}
N 1320 -150 1320 -130 {lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -240 2 1 {name=Rq
L=0.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -150 2 1 {name=Rc
L=3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 380 -60 0 0 {name=Mcr
W=2
L=0.15
nf=1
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
C {sky130_fd_pr/nfet_01v8.sym} 380 40 0 0 {name=Mr
W=10
L=0.5
nf=1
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
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -70 2 1 {name=F1
L=36
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 -150 2 1 {name=F2
L=105
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 -270 2 1 {name=F3
L=120
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1320 -270 2 1 {name=F4
L=120
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 20 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -60 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 -180 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 -180 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 380 -240 0 0 {name=p1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 -150 0 0 {name=p2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 -120 0 0 {name=p3 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 430 -60 0 1 {name=p4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 0 0 1 {name=p5 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 340 40 0 0 {name=p6 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 500 -100 0 1 {name=p28 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 430 40 0 1 {name=p7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 100 0 0 {name=p8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 -70 0 0 {name=p9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 -20 0 0 {name=p10 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 600 70 0 0 {name=p11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -150 0 0 {name=p12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 840 -100 0 0 {name=p13 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 840 -10 0 0 {name=p14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 -270 0 0 {name=p15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 -220 0 0 {name=p16 sig_type=std_logic lab=vquad}
C {devices/lab_pin.sym} 1080 -130 0 0 {name=p17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 -270 0 0 {name=p18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 -220 0 0 {name=p19 sig_type=std_logic lab=vbuf}
C {devices/lab_pin.sym} 1320 -130 0 0 {name=p20 sig_type=std_logic lab=vss}
C {devices/ipin.sym} 300 -340 0 0 {name=p21 lab=ibias}
C {devices/opin.sym} 1520 -300 0 0 {name=p22 lab=vtail}
C {devices/opin.sym} 1520 -260 0 0 {name=p23 lab=vcasc}
C {devices/opin.sym} 1520 -220 0 0 {name=p24 lab=vquad}
C {devices/opin.sym} 1520 -180 0 0 {name=p25 lab=vbuf}
C {devices/iopin.sym} 1520 -140 0 0 {name=p26 lab=vdd}
C {devices/iopin.sym} 1520 -100 0 0 {name=p27 lab=vss}
