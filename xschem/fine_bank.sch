v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Fine bank, binary weighted} 60 -520 0 0 0.5 0.5 {}
T {each bit shares one switch with 2 um of width per unit, so that code 31
loads the tank about as little as code 0} 60 -460 0 0 0.2 0.2 {}
T {L 40 um (about 37k) holds d and s at vss, far above the unit reactance} 60 -400 0 0 0.2 0.2 {}
T {bit 0: 1 unit} 200 -340 0 0 0.2 0.2 {}
T {bit 1: 2 units} 200 -180 0 0 0.2 0.2 {}
T {bit 2: 4 units} 200 -20 0 0 0.2 0.2 {}
T {bit 3: 8 units} 200 140 0 0 0.2 0.2 {}
T {bit 4: 16 units} 200 300 0 0 0.2 0.2 {}
C {cap_unit.sym} 400 -300 0 0 {name=x0}
C {sky130_fd_pr/nfet_01v8.sym} 700 -300 0 0 {name=S0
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
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -300 0 0 {name=RD0
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 -300 0 0 {name=RS0
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {cap_unit.sym} 400 -140 0 0 {name=x1[1:0]}
C {sky130_fd_pr/nfet_01v8.sym} 700 -140 0 0 {name=S1
W=4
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
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -140 0 0 {name=RD1
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 -140 0 0 {name=RS1
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {cap_unit.sym} 400 20 0 0 {name=x2[3:0]}
C {sky130_fd_pr/nfet_01v8.sym} 700 20 0 0 {name=S2
W=8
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
C {sky130_fd_pr/res_high_po_0p35.sym} 900 20 0 0 {name=RD2
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 20 0 0 {name=RS2
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {cap_unit.sym} 400 180 0 0 {name=x3[7:0]}
C {sky130_fd_pr/nfet_01v8.sym} 700 180 0 0 {name=S3
W=16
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
C {sky130_fd_pr/res_high_po_0p35.sym} 900 180 0 0 {name=RD3
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 180 0 0 {name=RS3
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {cap_unit.sym} 400 340 0 0 {name=x4[15:0]}
C {sky130_fd_pr/nfet_01v8.sym} 700 340 0 0 {name=S4
W=32
L=0.15
nf=16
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
C {sky130_fd_pr/res_high_po_0p35.sym} 900 340 0 0 {name=RD4
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 340 0 0 {name=RS4
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 340 -300 0 0 {name=p1 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 460 -300 0 1 {name=p2 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 380 -250 0 0 {name=p3 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 420 -250 0 1 {name=p4 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 720 -330 0 1 {name=p5 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 680 -300 0 0 {name=p6 sig_type=std_logic lab=fine0}
C {devices/lab_pin.sym} 720 -270 0 1 {name=p7 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 720 -300 0 1 {name=p8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 -330 0 0 {name=p9 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 900 -270 0 0 {name=p10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 -300 0 0 {name=p11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 -330 0 0 {name=p12 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 1000 -270 0 0 {name=p13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 -300 0 0 {name=p14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 -140 0 0 {name=p15 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 460 -140 0 1 {name=p16 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 380 -90 0 0 {name=p17 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 420 -90 0 1 {name=p18 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 720 -170 0 1 {name=p19 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 680 -140 0 0 {name=p20 sig_type=std_logic lab=fine1}
C {devices/lab_pin.sym} 720 -110 0 1 {name=p21 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 720 -140 0 1 {name=p22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 -170 0 0 {name=p23 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 900 -110 0 0 {name=p24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 -140 0 0 {name=p25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 -170 0 0 {name=p26 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1000 -110 0 0 {name=p27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 -140 0 0 {name=p28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 20 0 0 {name=p29 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 460 20 0 1 {name=p30 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 380 70 0 0 {name=p31 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 420 70 0 1 {name=p32 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 720 -10 0 1 {name=p33 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 680 20 0 0 {name=p34 sig_type=std_logic lab=fine2}
C {devices/lab_pin.sym} 720 50 0 1 {name=p35 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 720 20 0 1 {name=p36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 -10 0 0 {name=p37 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 900 50 0 0 {name=p38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 20 0 0 {name=p39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 -10 0 0 {name=p40 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1000 50 0 0 {name=p41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 20 0 0 {name=p42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 180 0 0 {name=p43 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 460 180 0 1 {name=p44 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 380 230 0 0 {name=p45 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 420 230 0 1 {name=p46 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 720 150 0 1 {name=p47 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 680 180 0 0 {name=p48 sig_type=std_logic lab=fine3}
C {devices/lab_pin.sym} 720 210 0 1 {name=p49 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 720 180 0 1 {name=p50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 150 0 0 {name=p51 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 900 210 0 0 {name=p52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 180 0 0 {name=p53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 150 0 0 {name=p54 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 1000 210 0 0 {name=p55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 180 0 0 {name=p56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 340 0 0 {name=p57 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 460 340 0 1 {name=p58 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 380 390 0 0 {name=p59 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 420 390 0 1 {name=p60 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 720 310 0 1 {name=p61 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 680 340 0 0 {name=p62 sig_type=std_logic lab=fine4}
C {devices/lab_pin.sym} 720 370 0 1 {name=p63 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 720 340 0 1 {name=p64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 310 0 0 {name=p65 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 900 370 0 0 {name=p66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 340 0 0 {name=p67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 310 0 0 {name=p68 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 1000 370 0 0 {name=p69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 340 0 0 {name=p70 sig_type=std_logic lab=vss}
C {devices/iopin.sym} 60 -200 0 1 {name=p71 lab=p}
C {devices/iopin.sym} 60 -160 0 0 {name=p72 lab=n}
C {devices/ipin.sym} 60 -120 0 0 {name=p73 lab=fine0}
C {devices/ipin.sym} 60 -80 0 0 {name=p74 lab=fine1}
C {devices/ipin.sym} 60 -40 0 0 {name=p75 lab=fine2}
C {devices/ipin.sym} 60 0 0 0 {name=p76 lab=fine3}
C {devices/ipin.sym} 60 40 0 0 {name=p77 lab=fine4}
C {devices/iopin.sym} 60 80 0 1 {name=p78 lab=vss}
