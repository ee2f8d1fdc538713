v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Band bank} 60 -520 0 0 0.5 0.5 {}
T {MSB units are 8.45 um long against the LSB's 8.17 um, so that the MSB step is about
2.1 LSB steps} 60 -460 0 0 0.2 0.2 {}
T {W 20 um switch: on-resistance well below the MIM reactance; L 80 um holds (about 73k)} 60 -400 0 0 0.2 0.2 {}
T {LSB unit} 200 -380 0 0 0.2 0.2 {}
T {MSB, first unit} 200 -180 0 0 0.2 0.2 {}
T {MSB, second unit} 200 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -340 0 0 {name=CP0 model=cap_mim_m3_1 W=8.17 L=8.17 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -340 0 0 {name=CN0 model=cap_mim_m3_1 W=8.17 L=8.17 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=S0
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
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -300 0 0 {name=RD0
L=80
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -300 0 0 {name=RS0
L=80
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -140 0 0 {name=CP1 model=cap_mim_m3_1 W=8.17 L=8.45 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -140 0 0 {name=CN1 model=cap_mim_m3_1 W=8.17 L=8.45 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=S1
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
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -100 0 0 {name=RD1
L=80
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -100 0 0 {name=RS1
L=80
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 60 0 0 {name=CP2 model=cap_mim_m3_1 W=8.17 L=8.45 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 60 0 0 {name=CN2 model=cap_mim_m3_1 W=8.17 L=8.45 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=S2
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
C {sky130_fd_pr/res_high_po_0p35.sym} 800 100 0 0 {name=RD2
L=80
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 100 0 0 {name=RS2
L=80
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -370 0 0 {name=p1 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 300 -310 0 1 {name=p2 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 400 -370 0 0 {name=p3 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 400 -310 0 1 {name=p4 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 620 -330 0 1 {name=p5 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 580 -300 0 0 {name=p6 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 620 -270 0 1 {name=p7 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 620 -300 0 1 {name=p8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 -330 0 0 {name=p9 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 800 -270 0 0 {name=p10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 -300 0 0 {name=p11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 -330 0 0 {name=p12 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 900 -270 0 0 {name=p13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 -300 0 0 {name=p14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 -170 0 0 {name=p15 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 300 -110 0 1 {name=p16 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 400 -170 0 0 {name=p17 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 400 -110 0 1 {name=p18 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 620 -130 0 1 {name=p19 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 580 -100 0 0 {name=p20 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 620 -70 0 1 {name=p21 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 620 -100 0 1 {name=p22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 -130 0 0 {name=p23 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 800 -70 0 0 {name=p24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 -100 0 0 {name=p25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 -130 0 0 {name=p26 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 900 -70 0 0 {name=p27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 -100 0 0 {name=p28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 30 0 0 {name=p29 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 300 90 0 1 {name=p30 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 400 30 0 0 {name=p31 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 400 90 0 1 {name=p32 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 620 70 0 1 {name=p33 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 580 100 0 0 {name=p34 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 620 130 0 1 {name=p35 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 620 100 0 1 {name=p36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 70 0 0 {name=p37 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 800 130 0 0 {name=p38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 100 0 0 {name=p39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 70 0 0 {name=p40 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 900 130 0 0 {name=p41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 100 0 0 {name=p42 sig_type=std_logic lab=vss}
C {devices/iopin.sym} 60 -200 0 1 {name=p43 lab=p}
C {devices/iopin.sym} 60 -160 0 0 {name=p44 lab=n}
C {devices/ipin.sym} 60 -120 0 0 {name=p45 lab=band0}
C {devices/ipin.sym} 60 -80 0 0 {name=p46 lab=band1}
C {devices/iopin.sym} 60 -40 0 1 {name=p47 lab=vss}
