v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Injection-locked divider core} 60 -680 0 0 0.5 0.5 {}
T {W 40 um: about 3x the loop gain
needed with 1.5 mA average} 380 -340 0 0 0.2 0.2 {}
T {same as M1} 1040 -330 0 0 0.2 0.2 {}
T {quad, 4 x W 24 um: switches the whole
3 mA tail with the 0.6 V differential carrier,
also at ss and 85 C, where W 15 um did not.
Q3 and Q4 dump into sd, which the replica holds
at the potential of s, so switching alone sets the split} 480 110 0 0 0.2 0.2 {}
T {quad, same as Q1} 720 -60 0 0 0.2 0.2 {}
T {quad, same as Q1} 860 -60 0 0 0.2 0.2 {}
T {quad, same as Q1} 1080 -60 0 0 0.2 0.2 {}
T {16x16 um (about 0.5 pF):
ten times the quad gate load} 340 -210 0 0 0.2 0.2 {}
T {same as CP} 1380 -180 0 0 0.2 0.2 {}
T {L 20 um (about 23k): far above
the coupling MIM reactance} 140 160 0 0 0.2 0.2 {}
T {same as RP} 1380 150 0 0 0.2 0.2 {}
T {W 80 um: vdsat near 0.16 V at 3 mA, ss hot} 960 210 0 0 0.2 0.2 {}
T {tail, 3 x W 100 L 0.5: 30x the
100 uA reference, 3 mA} 560 470 0 0 0.2 0.2 {}
T {tail, same as MT1} 800 470 0 0 0.2 0.2 {}
T {tail, same as MT1} 1020 470 0 0 0.2 0.2 {}
T {2 x 9.2x9.2 um anti-parallel: set the band-0
frequency with the coils' own capacitance,
keep the plates symmetric} 1040 -600 0 0 0.2 0.2 {}
T {anti-parallel with CF1} 1300 -560 0 0 0.2 0.2 {}
T {2-bit band bank, steps near 4.0%, 4.0% and 3.4%} 1620 -110 0 0 0.2 0.2 {}
T {5-bit fine bank, range about 3.2% at tt as drawn} 1620 200 0 0 0.2 0.2 {}
N 700 -290 700 -520 {lab=tank_p}
N 700 -520 1100 -520 {lab=tank_p}
N 1100 -520 1380 -520 {lab=tank_p}
N 1380 -520 1560 -520 {lab=tank_p}
N 960 -290 960 -400 {lab=tank_n}
N 960 -400 1100 -400 {lab=tank_n}
N 1100 -400 1380 -400 {lab=tank_n}
N 1380 -400 1560 -400 {lab=tank_n}
N 1100 -520 1100 -490 {lab=tank_p}
N 1100 -430 1100 -400 {lab=tank_n}
N 1380 -520 1380 -490 {lab=tank_p}
N 1380 -430 1380 -400 {lab=tank_n}
N 660 -260 640 -260 {lab=tank_n}
N 1000 -260 1020 -260 {lab=tank_p}
N 700 -260 730 -260 {lab=vss}
N 960 -260 930 -260 {lab=vss}
N 700 -230 700 -180 {lab=s}
N 960 -230 960 -180 {lab=s}
N 700 -180 830 -180 {lab=s}
N 830 -180 960 -180 {lab=s}
N 830 -180 830 -150 {lab=s}
N 830 -150 830 -130 {lab=s}
N 830 -130 590 -130 {lab=s}
N 590 -130 590 -80 {lab=s}
N 480 -30 480 -80 {lab=s}
N 700 -30 700 -80 {lab=s}
N 480 -80 590 -80 {lab=s}
N 590 -80 700 -80 {lab=s}
N 960 -30 960 -80 {lab=sd}
N 1180 -30 1180 -80 {lab=sd}
N 960 -80 1070 -80 {lab=sd}
N 1070 -80 1180 -80 {lab=sd}
N 1070 -80 1070 -110 {lab=sd}
N 320 0 440 0 {lab=gp}
N 660 0 640 0 {lab=gp}
N 1000 0 1020 0 {lab=gn}
N 1220 0 1360 0 {lab=gn}
N 480 0 510 0 {lab=vss}
N 700 0 730 0 {lab=vss}
N 960 0 930 0 {lab=vss}
N 1180 0 1150 0 {lab=vss}
N 480 30 480 80 {lab=tail}
N 700 30 700 80 {lab=tail}
N 960 30 960 80 {lab=tail}
N 1180 30 1180 80 {lab=tail}
N 480 80 700 80 {lab=tail}
N 700 80 830 80 {lab=tail}
N 830 80 960 80 {lab=tail}
N 960 80 1180 80 {lab=tail}
N 830 80 830 120 {lab=tail}
N 830 120 830 190 {lab=tail}
N 790 220 770 220 {lab=vcasc}
N 830 220 860 220 {lab=vss}
N 830 250 830 280 {lab=mid}
N 830 280 830 300 {lab=mid}
N 610 300 830 300 {lab=mid}
N 830 300 1050 300 {lab=mid}
N 610 300 610 350 {lab=mid}
N 830 300 830 350 {lab=mid}
N 1050 300 1050 350 {lab=mid}
N 570 380 550 380 {lab=vtail}
N 790 380 770 380 {lab=vtail}
N 1010 380 990 380 {lab=vtail}
N 610 380 640 380 {lab=vss}
N 830 380 860 380 {lab=vss}
N 1050 380 1080 380 {lab=vss}
N 610 410 610 440 {lab=vss}
N 830 410 830 440 {lab=vss}
N 1050 410 1050 440 {lab=vss}
N 610 440 830 440 {lab=vss}
N 830 440 1050 440 {lab=vss}
N 240 -140 320 -140 {lab=inj_p}
N 320 -140 320 -110 {lab=inj_p}
N 320 -50 320 0 {lab=gp}
N 320 0 320 30 {lab=gp}
N 320 90 320 120 {lab=vquad}
N 1440 -140 1360 -140 {lab=inj_n}
N 1360 -140 1360 -110 {lab=inj_n}
N 1360 -50 1360 0 {lab=gn}
N 1360 0 1360 30 {lab=gn}
N 1360 90 1360 120 {lab=vquad}
N 1620 -250 1600 -250 {lab=tank_p}
N 1620 -210 1600 -210 {lab=band0}
N 1620 -190 1600 -190 {lab=band1}
N 1780 -250 1800 -250 {lab=tank_n}
N 1700 -150 1700 -130 {lab=vss}
N 1620 0 1600 0 {lab=tank_p}
N 1620 40 1600 40 {lab=fine0}
N 1620 60 1600 60 {lab=fine1}
N 1620 80 1600 80 {lab=fine2}
N 1620 100 1600 100 {lab=fine3}
N 1620 120 1600 120 {lab=fine4}
N 1780 0 1800 0 {lab=tank_n}
N 1700 160 1700 180 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 680 -260 0 0 {name=M1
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
C {sky130_fd_pr/nfet_01v8.sym} 980 -260 0 1 {name=M2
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
C {sky130_fd_pr/nfet_01v8.sym} 460 0 0 0 {name=Q1
W=24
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
C {sky130_fd_pr/nfet_01v8.sym} 680 0 0 0 {name=Q2
W=24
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
C {sky130_fd_pr/nfet_01v8.sym} 980 0 0 1 {name=Q3
W=24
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
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 1 {name=Q4
W=24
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -80 0 0 {name=CP model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 -80 0 0 {name=CN model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 60 2 1 {name=RP
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1360 60 2 1 {name=RN
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 810 220 0 0 {name=MC
W=80
L=0.15
nf=8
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
C {sky130_fd_pr/nfet_01v8.sym} 590 380 0 0 {name=MT1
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
C {sky130_fd_pr/nfet_01v8.sym} 810 380 0 0 {name=MT2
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
C {sky130_fd_pr/nfet_01v8.sym} 1030 380 0 0 {name=MT3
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -460 0 0 {name=CF1 model=cap_mim_m3_1 W=9.2 L=9.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 -460 2 0 {name=CF2 model=cap_mim_m3_1 W=9.2 L=9.2 MF=1 spiceprefix=X}
C {band_bank.sym} 1700 -220 0 0 {name=xband}
C {fine_bank.sym} 1700 60 0 0 {name=xfine}
C {devices/lab_pin.sym} 640 -260 0 0 {name=p1 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 1020 -260 0 1 {name=p2 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 730 -260 0 1 {name=p3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 930 -260 0 0 {name=p4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 830 -150 0 1 {name=p5 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1070 -110 0 1 {name=p6 sig_type=std_logic lab=sd}
C {devices/lab_pin.sym} 320 0 0 0 {name=p7 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 640 0 0 0 {name=p8 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1020 0 0 1 {name=p9 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1360 0 0 1 {name=p10 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 510 0 0 1 {name=p11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 730 0 0 1 {name=p12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 930 0 0 0 {name=p13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1150 0 0 0 {name=p14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 830 120 0 1 {name=p15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 770 220 0 0 {name=p16 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 860 220 0 1 {name=p17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 830 280 0 1 {name=p18 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 550 380 0 0 {name=p19 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 770 380 0 0 {name=p20 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 990 380 0 0 {name=p21 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 640 380 0 1 {name=p22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 380 0 1 {name=p23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 380 0 1 {name=p24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1050 440 0 1 {name=p25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 120 0 0 {name=p26 sig_type=std_logic lab=vquad}
C {devices/lab_pin.sym} 300 60 0 0 {name=p27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1360 120 0 1 {name=p28 sig_type=std_logic lab=vquad}
C {devices/lab_pin.sym} 1340 60 0 0 {name=p29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1600 -250 0 0 {name=p30 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 1600 -210 0 0 {name=p31 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 1600 -190 0 0 {name=p32 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 1800 -250 0 1 {name=p33 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 1700 -130 0 1 {name=p34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1600 0 0 0 {name=p35 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 1600 40 0 0 {name=p36 sig_type=std_logic lab=fine0}
C {devices/lab_pin.sym} 1600 60 0 0 {name=p37 sig_type=std_logic lab=fine1}
C {devices/lab_pin.sym} 1600 80 0 0 {name=p38 sig_type=std_logic lab=fine2}
C {devices/lab_pin.sym} 1600 100 0 0 {name=p39 sig_type=std_logic lab=fine3}
C {devices/lab_pin.sym} 1600 120 0 0 {name=p40 sig_type=std_logic lab=fine4}
C {devices/lab_pin.sym} 1800 0 0 1 {name=p41 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 1700 180 0 1 {name=p42 sig_type=std_logic lab=vss}
C {devices/iopin.sym} 1560 -520 0 0 {name=p43 lab=tank_p}
C {devices/iopin.sym} 1560 -400 0 0 {name=p44 lab=tank_n}
C {devices/iopin.sym} 120 -560 0 1 {name=p45 lab=vdd}
C {devices/ipin.sym} 240 -140 0 0 {name=p46 lab=inj_p}
C {devices/ipin.sym} 1440 -140 0 1 {name=p47 lab=inj_n}
C {devices/ipin.sym} 120 -530 0 0 {name=p48 lab=vtail}
C {devices/ipin.sym} 120 -500 0 0 {name=p49 lab=vcasc}
C {devices/ipin.sym} 120 -470 0 0 {name=p50 lab=vquad}
C {devices/ipin.sym} 120 -440 0 0 {name=p51 lab=band0}
C {devices/ipin.sym} 120 -410 0 0 {name=p52 lab=band1}
C {devices/ipin.sym} 120 -380 0 0 {name=p53 lab=fine0}
C {devices/ipin.sym} 120 -350 0 0 {name=p54 lab=fine1}
C {devices/ipin.sym} 120 -320 0 0 {name=p55 lab=fine2}
C {devices/ipin.sym} 120 -290 0 0 {name=p56 lab=fine3}
C {devices/ipin.sym} 120 -260 0 0 {name=p57 lab=fine4}
C {devices/iopin.sym} 120 -230 0 1 {name=p58 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -260 0 0 {name=MR1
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
C {sky130_fd_pr/nfet_01v8.sym} 1700 -260 0 0 {name=MR2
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
C {devices/lab_pin.sym} 1520 -290 0 1 {name=p59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -260 0 0 {name=p60 sig_type=std_logic lab=tank_n}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=p61 sig_type=std_logic lab=sd}
C {devices/lab_pin.sym} 1520 -260 0 1 {name=p62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 -290 0 1 {name=p63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 -260 0 0 {name=p64 sig_type=std_logic lab=tank_p}
C {devices/lab_pin.sym} 1720 -230 0 1 {name=p65 sig_type=std_logic lab=sd}
C {devices/lab_pin.sym} 1720 -260 0 1 {name=p66 sig_type=std_logic lab=vss}
T {replica of M1 and M2 with drains on the centre tap:
its gates follow the tank, so sd follows s at DC and on average} 1480 -350 0 0 0.2 0.2 {}
