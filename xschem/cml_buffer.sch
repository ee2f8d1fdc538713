v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML buffer} 60 -500 0 0 0.5 0.5 {}
T {10x10 um (about 0.2 pF) coupling,
well above the pair gate load} 100 -220 0 0 0.2 0.2 {}
T {same as CP} 1200 -190 0 0 0.2 0.2 {}
T {L 20 um (about 23k): far above
the coupling MIM reactance} 80 150 0 0 0.2 0.2 {}
T {same as RP} 1200 150 0 0 0.2 0.2 {}
T {W 20 um switches the 2 mA tail} 470 40 0 0 0.2 0.2 {}
T {same as M1} 880 40 0 0 0.2 0.2 {}
T {5p73, L 2.3 um (about 200 ohm): about 400 mV
peak differential into the mixer quad} 860 -250 0 0 0.2 0.2 {}
T {same as RL1} 440 -170 0 0 0.2 0.2 {}
T {W 40 um: 20x the bias cascode Mcr} 820 150 0 0 0.2 0.2 {}
T {tail, 2 x W 100 L 0.5: 20x
the reference, 2 mA} 560 410 0 0 0.2 0.2 {}
T {tail, same as MT1} 800 410 0 0 0.2 0.2 {}
N 160 -140 240 -140 {lab=in_p}
N 240 -140 240 -110 {lab=in_p}
N 240 -50 240 0 {lab=gp}
N 240 0 540 0 {lab=gp}
N 240 0 240 30 {lab=gp}
N 240 90 240 120 {lab=vbuf}
N 1260 -140 1180 -140 {lab=in_n}
N 1180 -140 1180 -110 {lab=in_n}
N 1180 -50 1180 0 {lab=gn}
N 1180 0 880 0 {lab=gn}
N 1180 0 1180 30 {lab=gn}
N 1180 90 1180 120 {lab=vbuf}
N 580 -180 710 -180 {lab=vdd}
N 710 -180 840 -180 {lab=vdd}
N 710 -180 710 -210 {lab=vdd}
N 580 -180 580 -150 {lab=vdd}
N 840 -180 840 -150 {lab=vdd}
N 580 -90 580 -60 {lab=out_n}
N 580 -60 580 -30 {lab=out_n}
N 580 -60 440 -60 {lab=out_n}
N 840 -90 840 -60 {lab=out_p}
N 840 -60 840 -30 {lab=out_p}
N 840 -60 1000 -60 {lab=out_p}
N 580 0 610 0 {lab=vss}
N 840 0 810 0 {lab=vss}
N 580 30 580 80 {lab=src}
N 840 30 840 80 {lab=src}
N 580 80 710 80 {lab=src}
N 710 80 840 80 {lab=src}
N 710 80 710 110 {lab=src}
N 710 110 710 130 {lab=src}
N 670 160 650 160 {lab=vcasc}
N 710 160 740 160 {lab=vss}
N 710 190 710 220 {lab=mid}
N 710 220 710 240 {lab=mid}
N 610 240 710 240 {lab=mid}
N 710 240 830 240 {lab=mid}
N 610 240 610 290 {lab=mid}
N 830 240 830 290 {lab=mid}
N 570 320 550 320 {lab=vtail}
N 790 320 770 320 {lab=vtail}
N 610 320 640 320 {lab=vss}
N 830 320 860 320 {lab=vss}
N 610 350 610 380 {lab=vss}
N 830 350 830 380 {lab=vss}
N 610 380 830 380 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -80 0 0 {name=CP model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 -80 0 0 {name=CN model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 60 2 1 {name=RP
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1180 60 2 1 {name=RN
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=M1
W=20
L=0.15
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} 860 0 0 1 {name=M2
W=20
L=0.15
nf=2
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
C {sky130_fd_pr/res_high_po_5p73.sym} 840 -120 2 1 {name=RL1
L=2.3
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 580 -120 2 1 {name=RL2
L=2.3
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 690 160 0 0 {name=MC
W=40
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 590 320 0 0 {name=MT1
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
C {sky130_fd_pr/nfet_01v8.sym} 810 320 0 0 {name=MT2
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
C {devices/lab_pin.sym} 240 0 0 0 {name=p1 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 240 120 0 0 {name=p2 sig_type=std_logic lab=vbuf}
C {devices/lab_pin.sym} 220 60 0 0 {name=p3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 0 0 1 {name=p4 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1180 120 0 1 {name=p5 sig_type=std_logic lab=vbuf}
C {devices/lab_pin.sym} 1160 60 0 0 {name=p6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 710 -210 0 1 {name=p7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 560 -120 0 0 {name=p8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -120 0 0 {name=p9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 610 0 0 1 {name=p10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 810 0 0 0 {name=p11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 710 110 0 1 {name=p12 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 650 160 0 0 {name=p13 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 740 160 0 1 {name=p14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 710 220 0 1 {name=p15 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 550 320 0 0 {name=p16 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 770 320 0 0 {name=p17 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 640 320 0 1 {name=p18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 320 0 1 {name=p19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 830 380 0 1 {name=p20 sig_type=std_logic lab=vss}
C {devices/ipin.sym} 160 -140 0 0 {name=p21 lab=in_p}
C {devices/ipin.sym} 1260 -140 0 1 {name=p22 lab=in_n}
C {devices/opin.sym} 1000 -60 0 0 {name=p23 lab=out_p}
C {devices/opin.sym} 440 -60 0 1 {name=p24 lab=out_n}
C {devices/ipin.sym} 120 -420 0 0 {name=p25 lab=vbuf}
C {devices/ipin.sym} 120 -390 0 0 {name=p26 lab=vtail}
C {devices/ipin.sym} 120 -360 0 0 {name=p27 lab=vcasc}
C {devices/iopin.sym} 120 -330 0 1 {name=p28 lab=vdd}
C {devices/iopin.sym} 120 -300 0 1 {name=p29 lab=vss}
