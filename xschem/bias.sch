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
T {1/4 of Mpd: 25 uA
into the cascode ladder} 1620 -160 0 0 0.2 0.2 {}
T {1/30 of the divider cascode} 1960 -160 0 0 0.2 0.2 {}
T {one finger of a tail
device: 100 uA for 1 mA} 260 140 0 0 0.2 0.2 {}
T {L 15.5 um: puts the quad
sources about 0.35 V above mid at tt} 600 140 0 0 0.2 0.2 {}
T {W/L 0.52: vcasc puts
mid near 0.3 V} 940 140 0 0 0.2 0.2 {}
T {L 48 um with 1.9 pF and
ten tail gates: 0.5 to 0.9 MHz} 1280 140 0 0 0.2 0.2 {}
T {30x30 um, about 1.9 pF} 1620 140 0 0 0.2 0.2 {}
T {L 120 um: 0.45 to 0.9 MHz} 1960 140 0 0 0.2 0.2 {}
T {30x30 um, about 1.9 pF} 260 440 0 0 0.2 0.2 {}
T {L 150 um: 0.25 to 0.5 MHz} 600 440 0 0 0.2 0.2 {}
T {20x20 um, about 0.85 pF} 940 440 0 0 0.2 0.2 {}
T {L 150 um: 0.3 to 0.6 MHz} 1280 440 0 0 0.2 0.2 {}
T {20x20 um, about 0.85 pF} 1620 440 0 0 0.2 0.2 {}
N 220 -230 220 -250 {lab=ibias}
N 180 -200 160 -200 {lab=ibias}
N 220 -170 220 -150 {lab=vss}
N 220 -200 250 -200 {lab=vss}
N 560 -230 560 -250 {lab=pgate}
N 520 -200 500 -200 {lab=ibias}
N 560 -170 560 -150 {lab=vss}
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
N 1880 -200 1860 -200 {lab=cref}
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
C {devices/lab_pin.sym} 220 -150 0 0 {name=l3 sig_type=std_logic lab=vss}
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
C {devices/lab_pin.sym} 560 -150 0 0 {name=l7 sig_type=std_logic lab=vss}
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
C {devices/lab_pin.sym} 1860 -200 0 0 {name=l22 sig_type=std_logic lab=cref}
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
L=48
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
T {11 x 30x30 um, about 21 pF,
straight on the replica: holds
vgate within about 150 ohm at
40 MHz against the gates' ripple,
and settles in about 14 ns} 1260 740 0 0 0.2 0.2 {}
T {5/4 of Mpd: 125 uA} 1620 740 0 0 0.2 0.2 {}
T {W 4 um: the buffer pair's
current density at 1.25 mA} 1960 740 0 0 0.2 0.2 {}
T {L 1.2 um, about 2.2 kohm:
puts the buffer tail near
0.27 V, so the pair stays
out of triode at ss} 240 1040 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1500 0 0 {name=C5_10 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 1000 1470 1000 1450 {lab=vgate}
N 1000 1530 1000 1550 {lab=vss}
C {devices/lab_pin.sym} 1000 1450 0 0 {name=lg10 sig_type=std_logic lab=vgate}
C {devices/lab_pin.sym} 1000 1550 0 0 {name=ls10 sig_type=std_logic lab=vss}
T {C5_1 to C5_10: ten more of C5 on vgate} 200 1180 0 0 0.2 0.2 {}
