v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias reference and filters} 60 -500 0 0 0.5 0.5 {}
T {W/L 8 diode: ibias pin 0.8 V
or more below vdd} 260 -160 0 0 0.2 0.2 {}
T {copy of Mref, 100 uA
into the pfet mirror} 600 -160 0 0 0.2 0.2 {}
T {W/L 80 keeps the pfet
mirror out of triode} 940 -160 0 0 0.2 0.2 {}
T {82/80 of Mpd: trims the
mirror drain-voltage error} 1280 -160 0 0 0.2 0.2 {}
T {1/4 of Mpd: 25 uA into
the ladder, one of three} 1620 -160 0 0 0.2 0.2 {}
T {1/30 of the divider cascode} 1960 -160 0 0 0.2 0.2 {}
T {one finger of a tail
device: 100 uA for 1 mA} 260 140 0 0 0.2 0.2 {}
T {L 15.5 um: puts the quad
sources about 0.35 V above mid at tt} 600 140 0 0 0.2 0.2 {}
T {W/L 0.52: vcasc puts
mid near 0.3 V} 940 140 0 0 0.2 0.2 {}
T {L 26 um with 7.6 pF and
ten tail gates: 0.47 to 0.68 MHz,
235 to 335 ns} 1280 140 0 0 0.2 0.2 {}
T {30x30 um, about 1.9 pF, and
C1_1 to C1_3: 7.6 pF, so the tail
gates' charge at the oscillation's
start moves vtail half as much} 1620 140 0 0 0.2 0.2 {}
T {L 120 um: 0.52 to 0.82 MHz,
195 to 310 ns} 1960 140 0 0 0.2 0.2 {}
T {30x30 um, about 1.9 pF} 260 440 0 0 0.2 0.2 {}
T {L 150 um: 0.26 to 0.39 MHz,
405 to 610 ns} 600 440 0 0 0.2 0.2 {}
T {20x20 um, about 0.85 pF} 940 440 0 0 0.2 0.2 {}
T {L 150 um: 0.32 to 0.47 MHz,
335 to 500 ns} 1280 440 0 0 0.2 0.2 {}
T {20x20 um, about 0.85 pF} 1620 440 0 0 0.2 0.2 {}
N 220 -230 220 -250 {lab=ibias}
N 180 -200 160 -200 {lab=ibias}
N 220 -170 220 -150 {lab=rsrc}
N 220 -200 250 -200 {lab=vss}
N 560 -230 560 -250 {lab=pgate}
N 520 -200 500 -200 {lab=ibias}
N 560 -170 560 -150 {lab=rsrc}
N 560 -200 590 -200 {lab=vss}
N 900 -170 900 -150 {lab=pgate}
N 860 -200 840 -200 {lab=pgate}
N 900 -230 900 -250 {lab=vdd}
N 900 -200 930 -200 {lab=vdd}
N 1240 -170 1240 -150 {lab=tref}
N 1200 -200 1180 -200 {lab=pgate}
N 1240 -230 1240 -250 {lab=vdd}
N 1240 -200 1270 -200 {lab=vdd}
N 1580 -170 1580 -150 {lab=qref}
N 1540 -200 1520 -200 {lab=pgate}
N 1580 -230 1580 -250 {lab=vdd}
N 1580 -200 1610 -200 {lab=vdd}
N 1920 -230 1920 -250 {lab=tref}
N 1880 -200 1860 -200 {lab=tcas}
N 1920 -170 1920 -150 {lab=rmid}
N 1920 -200 1950 -200 {lab=vss}
N 220 70 220 50 {lab=rmid}
N 180 100 160 100 {lab=tref}
N 220 130 220 150 {lab=vss}
N 220 100 250 100 {lab=vss}
N 540 70 540 50 {lab=qref}
N 540 130 540 150 {lab=cref}
N 520 100 500 100 {lab=vss}
N 900 70 900 50 {lab=cref}
N 860 100 840 100 {lab=cref}
N 900 130 900 150 {lab=vss}
N 900 100 930 100 {lab=vss}
N 1220 70 1220 50 {lab=tref}
N 1220 130 1220 150 {lab=vtail}
N 1200 100 1180 100 {lab=vss}
N 1560 70 1560 50 {lab=vtail}
N 1560 130 1560 150 {lab=vss}
N 1900 70 1900 50 {lab=cref}
N 1900 130 1900 150 {lab=vcasc}
N 1880 100 1860 100 {lab=vss}
N 200 370 200 350 {lab=vcasc}
N 200 430 200 450 {lab=vss}
N 540 370 540 350 {lab=qref}
N 540 430 540 450 {lab=vquad}
N 520 400 500 400 {lab=vss}
N 880 370 880 350 {lab=vquad}
N 880 430 880 450 {lab=vss}
N 1220 370 1220 350 {lab=bref}
N 1220 430 1220 450 {lab=vbuf}
N 1200 400 1180 400 {lab=vss}
N 1560 370 1560 350 {lab=vbuf}
N 1560 430 1560 450 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=Mref
W=16
L=2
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
C {devices/lab_pin.sym} 220 -250 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 160 -200 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l3 sig_type=std_logic lab=rsrc}
C {devices/lab_pin.sym} 250 -200 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 -200 0 0 {name=Mfeed
W=16
L=2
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
C {devices/lab_pin.sym} 560 -250 0 0 {name=l5 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 560 -150 0 0 {name=l7 sig_type=std_logic lab=rsrc}
C {devices/lab_pin.sym} 590 -200 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 -200 0 0 {name=Mpd
W=80
L=1
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -150 0 0 {name=l9 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 840 -200 0 0 {name=l10 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 900 -250 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 930 -200 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -200 0 0 {name=Mpt
W=82
L=1
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 -150 0 0 {name=l13 sig_type=std_logic lab=tref}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l14 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1240 -250 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1270 -200 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -200 0 0 {name=Mpl
W=20
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -150 0 0 {name=l17 sig_type=std_logic lab=qref}
C {devices/lab_pin.sym} 1520 -200 0 0 {name=l18 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1580 -250 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1610 -200 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -200 0 0 {name=Mcr
W=2.7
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
C {devices/lab_pin.sym} 1920 -250 0 0 {name=l21 sig_type=std_logic lab=tref}
C {devices/lab_pin.sym} 1860 -200 0 0 {name=l22 sig_type=std_logic lab=tcas}
C {devices/lab_pin.sym} 1920 -150 0 0 {name=l23 sig_type=std_logic lab=rmid}
C {devices/lab_pin.sym} 1950 -200 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=Mr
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
C {devices/lab_pin.sym} 220 50 0 0 {name=l25 sig_type=std_logic lab=rmid}
C {devices/lab_pin.sym} 160 100 0 0 {name=l26 sig_type=std_logic lab=tref}
C {devices/lab_pin.sym} 220 150 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 250 100 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 540 100 0 0 {name=Rladder
L=15.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 540 50 0 0 {name=l29 sig_type=std_logic lab=qref}
C {devices/lab_pin.sym} 540 150 0 0 {name=l30 sig_type=std_logic lab=cref}
C {devices/lab_pin.sym} 500 100 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 100 0 0 {name=Mcd
W=0.52
L=1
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
C {devices/lab_pin.sym} 900 50 0 0 {name=l32 sig_type=std_logic lab=cref}
C {devices/lab_pin.sym} 840 100 0 0 {name=l33 sig_type=std_logic lab=cref}
C {devices/lab_pin.sym} 900 150 0 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 930 100 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1220 100 0 0 {name=F1
L=26
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1220 50 0 0 {name=l36 sig_type=std_logic lab=tref}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l37 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 100 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 50 0 0 {name=l39 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 1560 150 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 100 0 0 {name=F2
L=120
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1900 50 0 0 {name=l41 sig_type=std_logic lab=cref}
C {devices/lab_pin.sym} 1900 150 0 0 {name=l42 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 1860 100 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 350 0 0 {name=l44 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 200 450 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 540 400 0 0 {name=F3
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 540 350 0 0 {name=l46 sig_type=std_logic lab=qref}
C {devices/lab_pin.sym} 540 450 0 0 {name=l47 sig_type=std_logic lab=vquad}
C {devices/lab_pin.sym} 500 400 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 400 0 0 {name=C3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 350 0 0 {name=l49 sig_type=std_logic lab=vquad}
C {devices/lab_pin.sym} 880 450 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1220 400 0 0 {name=F4
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l51 sig_type=std_logic lab=bref}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l52 sig_type=std_logic lab=vbuf}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l53 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 400 0 0 {name=C4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 350 0 0 {name=l54 sig_type=std_logic lab=vbuf}
C {devices/lab_pin.sym} 1560 450 0 0 {name=l55 sig_type=std_logic lab=vss}
T {copy of Mpd: 100 uA into
the switch replica} 260 740 0 0 0.2 0.2 {}
T {one finger of a mixer switch,
source on the mixer common
mode: vgate follows its Vgs} 600 740 0 0 0.2 0.2 {}
T {10 x 30x30 um, about 19 pF,
straight on the replica: about
170 ohm at 40 MHz against the
gates' ripple; settles in about
17 ns running, and is rebuilt in
0.25 to 0.35 us at wake} 1260 740 0 0 0.2 0.2 {}
T {5/4 of Mpd: 125 uA} 1620 740 0 0 0.2 0.2 {}
T {W 4 um: the buffer pair's
current density at 1.25 mA} 1960 740 0 0 0.2 0.2 {}
T {L 1.3 um: puts the buffer
tail near 0.27 V, so the pair
stays out of triode at ss} 240 1040 0 0 0.2 0.2 {}
N 220 730 220 750 {lab=vgate}
N 180 700 160 700 {lab=pgate}
N 220 670 220 650 {lab=vdd}
N 220 700 250 700 {lab=vdd}
N 560 670 560 650 {lab=vgate}
N 520 700 500 700 {lab=vgate}
N 560 730 560 750 {lab=vmix}
N 560 700 590 700 {lab=vss}
N 1220 670 1220 650 {lab=vgate}
N 1220 730 1220 750 {lab=vss}
N 1580 730 1580 750 {lab=bref}
N 1540 700 1520 700 {lab=pgate}
N 1580 670 1580 650 {lab=vdd}
N 1580 700 1610 700 {lab=vdd}
N 1920 670 1920 650 {lab=bref}
N 1880 700 1860 700 {lab=bref}
N 1920 730 1920 750 {lab=bsrc}
N 1920 700 1950 700 {lab=vss}
N 200 970 200 950 {lab=bsrc}
N 200 1030 200 1050 {lab=vss}
N 180 1000 160 1000 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 700 0 0 {name=Mpg
W=80
L=1
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 750 0 0 {name=l100 sig_type=std_logic lab=vgate}
C {devices/lab_pin.sym} 160 700 0 0 {name=l101 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 220 650 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 250 700 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 540 700 0 0 {name=Mrep
W=8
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
C {devices/lab_pin.sym} 560 650 0 0 {name=l104 sig_type=std_logic lab=vgate}
C {devices/lab_pin.sym} 500 700 0 0 {name=l105 sig_type=std_logic lab=vgate}
C {devices/lab_pin.sym} 560 750 0 0 {name=l106 sig_type=std_logic lab=vmix}
C {devices/lab_pin.sym} 590 700 0 1 {name=l107 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 700 0 0 {name=C5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 650 0 0 {name=l111 sig_type=std_logic lab=vgate}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 700 0 0 {name=Mpb
W=100
L=1
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 750 0 0 {name=l113 sig_type=std_logic lab=bref}
C {devices/lab_pin.sym} 1520 700 0 0 {name=l114 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1580 650 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1610 700 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 700 0 0 {name=Mbr
W=4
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
C {devices/lab_pin.sym} 1920 650 0 0 {name=l117 sig_type=std_logic lab=bref}
C {devices/lab_pin.sym} 1860 700 0 0 {name=l118 sig_type=std_logic lab=bref}
C {devices/lab_pin.sym} 1920 750 0 0 {name=l119 sig_type=std_logic lab=bsrc}
C {devices/lab_pin.sym} 1950 700 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 1000 0 0 {name=Rbs
L=1.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 950 0 0 {name=l121 sig_type=std_logic lab=bsrc}
C {devices/lab_pin.sym} 200 1050 0 0 {name=l122 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 160 1000 0 0 {name=l123 sig_type=std_logic lab=vss}
C {devices/ipin.sym} 120 -440 0 0 {name=p1 lab=ibias}
C {devices/ipin.sym} 120 -410 0 0 {name=p2 lab=vmix}
C {devices/opin.sym} 120 -380 0 0 {name=p3 lab=vtail}
C {devices/opin.sym} 120 -350 0 0 {name=p4 lab=vcasc}
C {devices/opin.sym} 120 -320 0 0 {name=p5 lab=vquad}
C {devices/opin.sym} 120 -290 0 0 {name=p6 lab=vbuf}
C {devices/opin.sym} 120 -260 0 0 {name=p7 lab=vgate}
C {devices/iopin.sym} 120 -230 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} 120 -200 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1300 0 0 {name=C5_1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 200 1270 200 1250 {lab=vgate}
N 200 1330 200 1350 {lab=vss}
C {devices/lab_pin.sym} 200 1250 0 0 {name=lg1 sig_type=std_logic lab=vgate}
C {devices/lab_pin.sym} 200 1350 0 0 {name=ls1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1300 0 0 {name=C5_2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 400 1270 400 1250 {lab=vgate}
N 400 1330 400 1350 {lab=vss}
C {devices/lab_pin.sym} 400 1250 0 0 {name=lg2 sig_type=std_logic lab=vgate}
C {devices/lab_pin.sym} 400 1350 0 0 {name=ls2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1300 0 0 {name=C5_3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 600 1270 600 1250 {lab=vgate}
N 600 1330 600 1350 {lab=vss}
C {devices/lab_pin.sym} 600 1250 0 0 {name=lg3 sig_type=std_logic lab=vgate}
C {devices/lab_pin.sym} 600 1350 0 0 {name=ls3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1300 0 0 {name=C5_4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 800 1270 800 1250 {lab=vgate}
N 800 1330 800 1350 {lab=vss}
C {devices/lab_pin.sym} 800 1250 0 0 {name=lg4 sig_type=std_logic lab=vgate}
C {devices/lab_pin.sym} 800 1350 0 0 {name=ls4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1300 0 0 {name=C5_5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 1000 1270 1000 1250 {lab=vgate}
N 1000 1330 1000 1350 {lab=vss}
C {devices/lab_pin.sym} 1000 1250 0 0 {name=lg5 sig_type=std_logic lab=vgate}
C {devices/lab_pin.sym} 1000 1350 0 0 {name=ls5 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1500 0 0 {name=C5_6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 200 1470 200 1450 {lab=vgate}
N 200 1530 200 1550 {lab=vss}
C {devices/lab_pin.sym} 200 1450 0 0 {name=lg6 sig_type=std_logic lab=vgate}
C {devices/lab_pin.sym} 200 1550 0 0 {name=ls6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1500 0 0 {name=C5_7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 400 1470 400 1450 {lab=vgate}
N 400 1530 400 1550 {lab=vss}
C {devices/lab_pin.sym} 400 1450 0 0 {name=lg7 sig_type=std_logic lab=vgate}
C {devices/lab_pin.sym} 400 1550 0 0 {name=ls7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1500 0 0 {name=C5_8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 600 1470 600 1450 {lab=vgate}
N 600 1530 600 1550 {lab=vss}
C {devices/lab_pin.sym} 600 1450 0 0 {name=lg8 sig_type=std_logic lab=vgate}
C {devices/lab_pin.sym} 600 1550 0 0 {name=ls8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1500 0 0 {name=C5_9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 800 1470 800 1450 {lab=vgate}
N 800 1530 800 1550 {lab=vss}
C {devices/lab_pin.sym} 800 1450 0 0 {name=lg9 sig_type=std_logic lab=vgate}
C {devices/lab_pin.sym} 800 1550 0 0 {name=ls9 sig_type=std_logic lab=vss}
T {C5_1 to C5_9: nine more of C5 on vgate} 200 1180 0 0 0.2 0.2 {}
T {C1_1 to C1_3: three more of C1 on vtail} 1400 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1300 0 0 {name=C1_1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 1400 1270 1400 1250 {lab=vtail}
N 1400 1330 1400 1350 {lab=vss}
C {devices/lab_pin.sym} 1400 1250 0 0 {name=lt1 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 1400 1350 0 0 {name=lts1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1300 0 0 {name=C1_2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 1600 1270 1600 1250 {lab=vtail}
N 1600 1330 1600 1350 {lab=vss}
C {devices/lab_pin.sym} 1600 1250 0 0 {name=lt2 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 1600 1350 0 0 {name=lts2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1300 0 0 {name=C1_3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 1800 1270 1800 1250 {lab=vtail}
N 1800 1330 1800 1350 {lab=vss}
C {devices/lab_pin.sym} 1800 1250 0 0 {name=lt3 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 1800 1350 0 0 {name=lts3 sig_type=std_logic lab=vss}
T {Power-down and wake-up} 60 1700 0 0 0.5 0.5 {}
N 220 1820 220 1800 {lab=pdb}
N 180 1850 160 1850 {lab=pd}
N 220 1880 220 1900 {lab=vss}
N 220 1850 250 1850 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1850 0 0 {name=Minv_n
W=1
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
C {devices/lab_pin.sym} 220 1800 0 0 {name=lw1 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 160 1850 0 0 {name=lw2 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 220 1900 0 0 {name=lw3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 250 1850 0 1 {name=lw4 sig_type=std_logic lab=vss}
N 560 1820 560 1800 {lab=vdd}
N 520 1850 500 1850 {lab=pd}
N 560 1880 560 1900 {lab=pdb}
N 560 1850 590 1850 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 540 1850 0 0 {name=Minv_p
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 560 1800 0 0 {name=lw5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 1850 0 0 {name=lw6 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 560 1900 0 0 {name=lw7 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 590 1850 0 1 {name=lw8 sig_type=std_logic lab=vdd}
T {pd inverter} 260 1890 0 0 0.2 0.2 {}
N 900 1820 900 1800 {lab=rsrc}
N 860 1850 840 1850 {lab=pdb}
N 900 1880 900 1900 {lab=vss}
N 900 1850 930 1850 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 1850 0 0 {name=Msrc
W=14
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
C {devices/lab_pin.sym} 900 1800 0 0 {name=lw9 sig_type=std_logic lab=rsrc}
C {devices/lab_pin.sym} 840 1850 0 0 {name=lw10 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 900 1900 0 0 {name=lw11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 930 1850 0 1 {name=lw12 sig_type=std_logic lab=vss}
T {W/L 93, about 35 ohm:
opens the reference at the
joined sources of Mref and
Mfeed, 14 to 17 mV under both} 940 1890 0 0 0.2 0.2 {}
N 1240 1820 1240 1800 {lab=vdd}
N 1200 1850 1180 1850 {lab=pdb}
N 1240 1880 1240 1900 {lab=pgate}
N 1240 1850 1270 1850 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1220 1850 0 0 {name=Mup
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 1800 0 0 {name=lw13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 1850 0 0 {name=lw14 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1240 1900 0 0 {name=lw15 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1270 1850 0 1 {name=lw16 sig_type=std_logic lab=vdd}
T {pulls the pfet mirror
off in power-down} 1280 1890 0 0 0.2 0.2 {}
N 1580 1820 1580 1800 {lab=vgate}
N 1540 1850 1520 1850 {lab=pd}
N 1580 1880 1580 1900 {lab=vmix}
N 1580 1850 1610 1850 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1850 0 0 {name=Mdg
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
C {devices/lab_pin.sym} 1580 1800 0 0 {name=lw17 sig_type=std_logic lab=vgate}
C {devices/lab_pin.sym} 1520 1850 0 0 {name=lw18 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1580 1900 0 0 {name=lw19 sig_type=std_logic lab=vmix}
C {devices/lab_pin.sym} 1610 1850 0 1 {name=lw20 sig_type=std_logic lab=vss}
T {rests the mixer gates
on vmix, switches off} 1620 1890 0 0 0.2 0.2 {}
N 220 2120 220 2100 {lab=vtail}
N 180 2150 160 2150 {lab=pd}
N 220 2180 220 2200 {lab=vss}
N 220 2150 250 2150 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 2150 0 0 {name=Md_vtail
W=1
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
C {devices/lab_pin.sym} 220 2100 0 0 {name=lw21 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 160 2150 0 0 {name=lw22 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 220 2200 0 0 {name=lw23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 250 2150 0 1 {name=lw24 sig_type=std_logic lab=vss}
N 560 2120 560 2100 {lab=vcasc}
N 520 2150 500 2150 {lab=pd}
N 560 2180 560 2200 {lab=vss}
N 560 2150 590 2150 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 2150 0 0 {name=Md_vcasc
W=1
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
C {devices/lab_pin.sym} 560 2100 0 0 {name=lw25 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 500 2150 0 0 {name=lw26 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 560 2200 0 0 {name=lw27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 590 2150 0 1 {name=lw28 sig_type=std_logic lab=vss}
N 900 2120 900 2100 {lab=vquad}
N 860 2150 840 2150 {lab=pd}
N 900 2180 900 2200 {lab=vss}
N 900 2150 930 2150 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 2150 0 0 {name=Md_vquad
W=1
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
C {devices/lab_pin.sym} 900 2100 0 0 {name=lw29 sig_type=std_logic lab=vquad}
C {devices/lab_pin.sym} 840 2150 0 0 {name=lw30 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 900 2200 0 0 {name=lw31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 930 2150 0 1 {name=lw32 sig_type=std_logic lab=vss}
N 1240 2120 1240 2100 {lab=vbuf}
N 1200 2150 1180 2150 {lab=pd}
N 1240 2180 1240 2200 {lab=vss}
N 1240 2150 1270 2150 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1220 2150 0 0 {name=Md_vbuf
W=1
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
C {devices/lab_pin.sym} 1240 2100 0 0 {name=lw33 sig_type=std_logic lab=vbuf}
C {devices/lab_pin.sym} 1180 2150 0 0 {name=lw34 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1240 2200 0 0 {name=lw35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1270 2150 0 1 {name=lw36 sig_type=std_logic lab=vss}
T {L 0.5 um: off leakage
through the filter
resistors moves no line} 260 2190 0 0 0.2 0.2 {}
N 1580 2120 1580 2100 {lab=vdd}
N 1540 2150 1520 2150 {lab=pgate}
N 1580 2180 1580 2200 {lab=tcas}
N 1580 2150 1610 2150 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1560 2150 0 0 {name=Mpc
W=20
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 2100 0 0 {name=lw37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 2150 0 0 {name=lw38 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1580 2200 0 0 {name=lw39 sig_type=std_logic lab=tcas}
C {devices/lab_pin.sym} 1610 2150 0 1 {name=lw40 sig_type=std_logic lab=vdd}
N 1920 2120 1920 2100 {lab=tcas}
N 1880 2150 1860 2150 {lab=tcas}
N 1920 2180 1920 2200 {lab=vss}
N 1920 2150 1950 2150 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 2150 0 0 {name=Mcc
W=0.52
L=1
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
C {devices/lab_pin.sym} 1920 2100 0 0 {name=lw41 sig_type=std_logic lab=tcas}
C {devices/lab_pin.sym} 1860 2150 0 0 {name=lw42 sig_type=std_logic lab=tcas}
C {devices/lab_pin.sym} 1920 2200 0 0 {name=lw43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1950 2150 0 1 {name=lw44 sig_type=std_logic lab=vss}
T {copy of Mpl and Mcd: Mcr
gets its own cascode bias,
so tref cannot run high at
wake while vcasc charges} 1620 2190 0 0 0.2 0.2 {}
N 220 2420 220 2400 {lab=vdd}
N 180 2450 160 2450 {lab=pgate}
N 220 2480 220 2500 {lab=qref}
N 220 2450 250 2450 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 2450 0 0 {name=Mpl_2
W=20
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 2400 0 0 {name=lw45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 160 2450 0 0 {name=lw46 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 220 2500 0 0 {name=lw47 sig_type=std_logic lab=qref}
C {devices/lab_pin.sym} 250 2450 0 1 {name=lw48 sig_type=std_logic lab=vdd}
N 560 2420 560 2400 {lab=vdd}
N 520 2450 500 2450 {lab=pgate}
N 560 2480 560 2500 {lab=qref}
N 560 2450 590 2450 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 540 2450 0 0 {name=Mpl_3
W=20
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 560 2400 0 0 {name=lw49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 2450 0 0 {name=lw50 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 560 2500 0 0 {name=lw51 sig_type=std_logic lab=qref}
C {devices/lab_pin.sym} 590 2450 0 1 {name=lw52 sig_type=std_logic lab=vdd}
N 900 2420 900 2400 {lab=cref}
N 860 2450 840 2450 {lab=cref}
N 900 2480 900 2500 {lab=vss}
N 900 2450 930 2450 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 2450 0 0 {name=Mcd_2
W=0.52
L=1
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
C {devices/lab_pin.sym} 900 2400 0 0 {name=lw53 sig_type=std_logic lab=cref}
C {devices/lab_pin.sym} 840 2450 0 0 {name=lw54 sig_type=std_logic lab=cref}
C {devices/lab_pin.sym} 900 2500 0 0 {name=lw55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 930 2450 0 1 {name=lw56 sig_type=std_logic lab=vss}
N 1240 2420 1240 2400 {lab=cref}
N 1200 2450 1180 2450 {lab=cref}
N 1240 2480 1240 2500 {lab=vss}
N 1240 2450 1270 2450 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1220 2450 0 0 {name=Mcd_3
W=0.52
L=1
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
C {devices/lab_pin.sym} 1240 2400 0 0 {name=lw57 sig_type=std_logic lab=cref}
C {devices/lab_pin.sym} 1180 2450 0 0 {name=lw58 sig_type=std_logic lab=cref}
C {devices/lab_pin.sym} 1240 2500 0 0 {name=lw59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1270 2450 0 1 {name=lw60 sig_type=std_logic lab=vss}
N 1560 2420 1560 2400 {lab=qref}
N 1560 2480 1560 2500 {lab=cref}
N 1540 2450 1520 2450 {lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 2450 0 0 {name=Rladder_2
L=15.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 2400 0 0 {name=lw61 sig_type=std_logic lab=qref}
C {devices/lab_pin.sym} 1560 2500 0 0 {name=lw62 sig_type=std_logic lab=cref}
C {devices/lab_pin.sym} 1520 2450 0 0 {name=lw63 sig_type=std_logic lab=vss}
N 1900 2420 1900 2400 {lab=qref}
N 1900 2480 1900 2500 {lab=cref}
N 1880 2450 1860 2450 {lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 2450 0 0 {name=Rladder_3
L=15.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1900 2400 0 0 {name=lw64 sig_type=std_logic lab=qref}
C {devices/lab_pin.sym} 1900 2500 0 0 {name=lw65 sig_type=std_logic lab=cref}
C {devices/lab_pin.sym} 1860 2450 0 0 {name=lw66 sig_type=std_logic lab=vss}
T {Mpl, Mcd and Rladder three
times over: 75 uA charges
vcasc and vquad at wake
with the same levels} 260 2490 0 0 0.2 0.2 {}
N 200 2720 200 2700 {lab=pdb}
N 200 2780 200 2800 {lab=osx}
N 180 2750 160 2750 {lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 2750 0 0 {name=Ros
L=200
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 2700 0 0 {name=lw67 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 200 2800 0 0 {name=lw68 sig_type=std_logic lab=osx}
C {devices/lab_pin.sym} 160 2750 0 0 {name=lw69 sig_type=std_logic lab=vss}
T {L 200 um, about 190 kohm:
en lasts 390 to 540 ns} 260 2790 0 0 0.2 0.2 {}
N 540 2720 540 2700 {lab=osx}
N 540 2780 540 2800 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 2750 0 0 {name=Cos1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 2700 0 0 {name=lw70 sig_type=std_logic lab=osx}
C {devices/lab_pin.sym} 540 2800 0 0 {name=lw71 sig_type=std_logic lab=vss}
N 880 2720 880 2700 {lab=osx}
N 880 2780 880 2800 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 2750 0 0 {name=Cos2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 2700 0 0 {name=lw72 sig_type=std_logic lab=osx}
C {devices/lab_pin.sym} 880 2800 0 0 {name=lw73 sig_type=std_logic lab=vss}
T {2 x 30x30 um, about 3.8 pF} 600 2790 0 0 0.2 0.2 {}
N 1240 2720 1240 2700 {lab=osx}
N 1200 2750 1180 2750 {lab=pd}
N 1240 2780 1240 2800 {lab=vss}
N 1240 2750 1270 2750 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1220 2750 0 0 {name=Mrst
W=10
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
C {devices/lab_pin.sym} 1240 2700 0 0 {name=lw74 sig_type=std_logic lab=osx}
C {devices/lab_pin.sym} 1180 2750 0 0 {name=lw75 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1240 2800 0 0 {name=lw76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1270 2750 0 1 {name=lw77 sig_type=std_logic lab=vss}
T {W 10 um: empties osx in
a few ns, so a short pd
pulse still rearms the shot} 1280 2790 0 0 0.2 0.2 {}
N 1580 2720 1580 2700 {lab=vdd}
N 1540 2750 1520 2750 {lab=pd}
N 1580 2780 1580 2800 {lab=nor1}
N 1580 2750 1610 2750 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1560 2750 0 0 {name=Mnp1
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 2700 0 0 {name=lw78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 2750 0 0 {name=lw79 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1580 2800 0 0 {name=lw80 sig_type=std_logic lab=nor1}
C {devices/lab_pin.sym} 1610 2750 0 1 {name=lw81 sig_type=std_logic lab=vdd}
N 1920 2720 1920 2700 {lab=nor1}
N 1880 2750 1860 2750 {lab=osx}
N 1920 2780 1920 2800 {lab=en}
N 1920 2750 1950 2750 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1900 2750 0 0 {name=Mnp2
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 2700 0 0 {name=lw82 sig_type=std_logic lab=nor1}
C {devices/lab_pin.sym} 1860 2750 0 0 {name=lw83 sig_type=std_logic lab=osx}
C {devices/lab_pin.sym} 1920 2800 0 0 {name=lw84 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1950 2750 0 1 {name=lw85 sig_type=std_logic lab=vdd}
N 220 3020 220 3000 {lab=en}
N 180 3050 160 3050 {lab=pd}
N 220 3080 220 3100 {lab=vss}
N 220 3050 250 3050 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 3050 0 0 {name=Mnn1
W=1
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
C {devices/lab_pin.sym} 220 3000 0 0 {name=lw86 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 160 3050 0 0 {name=lw87 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 220 3100 0 0 {name=lw88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 250 3050 0 1 {name=lw89 sig_type=std_logic lab=vss}
N 560 3020 560 3000 {lab=en}
N 520 3050 500 3050 {lab=osx}
N 560 3080 560 3100 {lab=vss}
N 560 3050 590 3050 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 3050 0 0 {name=Mnn2
W=1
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
C {devices/lab_pin.sym} 560 3000 0 0 {name=lw90 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 500 3050 0 0 {name=lw91 sig_type=std_logic lab=osx}
C {devices/lab_pin.sym} 560 3100 0 0 {name=lw92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 590 3050 0 1 {name=lw93 sig_type=std_logic lab=vss}
T {en = pd nor osx: high from
pd falling until osx
crosses about 0.45 vdd} 260 3090 0 0 0.2 0.2 {}
N 900 3020 900 3000 {lab=enb}
N 860 3050 840 3050 {lab=en}
N 900 3080 900 3100 {lab=vss}
N 900 3050 930 3050 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 3050 0 0 {name=Men_n
W=1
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
C {devices/lab_pin.sym} 900 3000 0 0 {name=lw94 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 840 3050 0 0 {name=lw95 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 900 3100 0 0 {name=lw96 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 930 3050 0 1 {name=lw97 sig_type=std_logic lab=vss}
N 1240 3020 1240 3000 {lab=vdd}
N 1200 3050 1180 3050 {lab=en}
N 1240 3080 1240 3100 {lab=enb}
N 1240 3050 1270 3050 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1220 3050 0 0 {name=Men_p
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 3000 0 0 {name=lw98 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 3050 0 0 {name=lw99 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1240 3100 0 0 {name=lw100 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1270 3050 0 1 {name=lw101 sig_type=std_logic lab=vdd}
T {en inverter} 940 3090 0 0 0.2 0.2 {}
N 220 3320 220 3300 {lab=tref}
N 180 3350 160 3350 {lab=en}
N 220 3380 220 3400 {lab=vtail}
N 220 3350 250 3350 {lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 3350 0 0 {name=Mbn_vtail
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 3300 0 0 {name=lw102 sig_type=std_logic lab=tref}
C {devices/lab_pin.sym} 160 3350 0 0 {name=lw103 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 220 3400 0 0 {name=lw104 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 250 3350 0 1 {name=lw105 sig_type=std_logic lab=vss}
N 560 3320 560 3300 {lab=vtail}
N 520 3350 500 3350 {lab=enb}
N 560 3380 560 3400 {lab=tref}
N 560 3350 590 3350 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 3350 0 0 {name=Mbp_vtail
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 560 3300 0 0 {name=lw106 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 500 3350 0 0 {name=lw107 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 560 3400 0 0 {name=lw108 sig_type=std_logic lab=tref}
C {devices/lab_pin.sym} 590 3350 0 1 {name=lw109 sig_type=std_logic lab=vdd}
N 900 3320 900 3300 {lab=cref}
N 860 3350 840 3350 {lab=en}
N 900 3380 900 3400 {lab=vcasc}
N 900 3350 930 3350 {lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 3350 0 0 {name=Mbn_vcasc
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 900 3300 0 0 {name=lw110 sig_type=std_logic lab=cref}
C {devices/lab_pin.sym} 840 3350 0 0 {name=lw111 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 900 3400 0 0 {name=lw112 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 930 3350 0 1 {name=lw113 sig_type=std_logic lab=vss}
N 1240 3320 1240 3300 {lab=vcasc}
N 1200 3350 1180 3350 {lab=enb}
N 1240 3380 1240 3400 {lab=cref}
N 1240 3350 1270 3350 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 3350 0 0 {name=Mbp_vcasc
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 3300 0 0 {name=lw114 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 1180 3350 0 0 {name=lw115 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1240 3400 0 0 {name=lw116 sig_type=std_logic lab=cref}
C {devices/lab_pin.sym} 1270 3350 0 1 {name=lw117 sig_type=std_logic lab=vdd}
N 1580 3320 1580 3300 {lab=qref}
N 1540 3350 1520 3350 {lab=en}
N 1580 3380 1580 3400 {lab=vquad}
N 1580 3350 1610 3350 {lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 3350 0 0 {name=Mbn_vquad
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 3300 0 0 {name=lw118 sig_type=std_logic lab=qref}
C {devices/lab_pin.sym} 1520 3350 0 0 {name=lw119 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1580 3400 0 0 {name=lw120 sig_type=std_logic lab=vquad}
C {devices/lab_pin.sym} 1610 3350 0 1 {name=lw121 sig_type=std_logic lab=vss}
N 1920 3320 1920 3300 {lab=vquad}
N 1880 3350 1860 3350 {lab=enb}
N 1920 3380 1920 3400 {lab=qref}
N 1920 3350 1950 3350 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 3350 0 0 {name=Mbp_vquad
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 3300 0 0 {name=lw122 sig_type=std_logic lab=vquad}
C {devices/lab_pin.sym} 1860 3350 0 0 {name=lw123 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1920 3400 0 0 {name=lw124 sig_type=std_logic lab=qref}
C {devices/lab_pin.sym} 1950 3350 0 1 {name=lw125 sig_type=std_logic lab=vdd}
T {lvt gates at L 0.35 um: under
10 kohm from 0.3 to 1.7 V at ss,
where standard devices leave a
320 kohm gap near 0.9 V} 260 3390 0 0 0.2 0.2 {}
N 220 3620 220 3600 {lab=bref}
N 180 3650 160 3650 {lab=en}
N 220 3680 220 3700 {lab=vbuf}
N 220 3650 250 3650 {lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 3650 0 0 {name=Mbn_vbuf
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 3600 0 0 {name=lw126 sig_type=std_logic lab=bref}
C {devices/lab_pin.sym} 160 3650 0 0 {name=lw127 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 220 3700 0 0 {name=lw128 sig_type=std_logic lab=vbuf}
C {devices/lab_pin.sym} 250 3650 0 1 {name=lw129 sig_type=std_logic lab=vss}
N 560 3620 560 3600 {lab=vbuf}
N 520 3650 500 3650 {lab=enb}
N 560 3680 560 3700 {lab=bref}
N 560 3650 590 3650 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 3650 0 0 {name=Mbp_vbuf
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 560 3600 0 0 {name=lw130 sig_type=std_logic lab=vbuf}
C {devices/lab_pin.sym} 500 3650 0 0 {name=lw131 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 560 3700 0 0 {name=lw132 sig_type=std_logic lab=bref}
C {devices/lab_pin.sym} 590 3650 0 1 {name=lw133 sig_type=std_logic lab=vdd}
T {each line charges straight
from its diode node while
en is high} 260 3690 0 0 0.2 0.2 {}
C {devices/ipin.sym} 120 -170 0 0 {name=p10 lab=pd}
