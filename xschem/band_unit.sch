v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Band MIM unit} 60 -340 0 0 0.5 0.5 {}
T {8x8 um gives a 3.6% frequency step} 420 -200 0 0 0.2 0.2 {}
T {same as C1, keeps the unit symmetric} 420 170 0 0 0.2 0.2 {}
T {W 20 um: Ron about 30 ohm, far below
the 490 ohm of the 8x8 MIM at 2.44 GHz} 420 30 0 0 0.2 0.2 {}
T {L 80 um (about 90k) holds the drain
at vss, little tank loss} 680 -150 0 0 0.2 0.2 {}
T {L 80 um (about 90k) holds the source
at vss, little tank loss} 680 200 0 0 0.2 0.2 {}
N 60 -240 300 -240 {lab=p}
N 300 -240 300 -210 {lab=p}
N 300 -150 300 -90 {lab=d}
N 300 -90 300 -30 {lab=d}
N 300 -90 700 -90 {lab=d}
N 300 30 300 90 {lab=s}
N 300 90 300 150 {lab=s}
N 300 90 700 90 {lab=s}
N 60 240 300 240 {lab=n}
N 300 240 300 210 {lab=n}
N 60 0 260 0 {lab=en}
N 300 0 330 0 {lab=vss}
N 700 -30 700 -10 {lab=vss}
N 700 150 700 170 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -180 0 0 {name=C1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 180 2 0 {name=C2 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 0 0 0 {name=M1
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
C {sky130_fd_pr/res_high_po_0p35.sym} 700 -60 2 1 {name=R1
L=80
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 120 2 1 {name=R2
L=80
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -90 0 0 {name=p1 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 300 90 0 0 {name=p2 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 330 0 0 1 {name=p3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 -10 0 0 {name=p4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 -60 0 0 {name=p5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 170 0 0 {name=p6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 120 0 0 {name=p7 sig_type=std_logic lab=vss}
C {devices/iopin.sym} 60 -240 0 1 {name=p8 lab=p}
C {devices/iopin.sym} 60 240 0 1 {name=p9 lab=n}
C {devices/ipin.sym} 60 0 0 0 {name=p10 lab=en}
C {devices/iopin.sym} 60 320 0 1 {name=p11 lab=vss}
