v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Band bank} 60 -420 0 0 0.5 0.5 {}
T {LSB, one unit} 600 -250 0 0 0.2 0.2 {}
T {MSB, two units for about
equal frequency steps} 600 -110 0 0 0.2 0.2 {}
T {second MSB unit} 600 30 0 0 0.2 0.2 {}
N 120 -320 240 -320 {lab=p}
N 240 -320 240 -240 {lab=p}
N 240 -240 240 -100 {lab=p}
N 240 -100 240 40 {lab=p}
N 240 -240 340 -240 {lab=p}
N 240 -100 340 -100 {lab=p}
N 240 40 340 40 {lab=p}
N 680 -320 560 -320 {lab=n}
N 560 -320 560 -240 {lab=n}
N 560 -240 560 -100 {lab=n}
N 560 -100 560 40 {lab=n}
N 460 -240 560 -240 {lab=n}
N 460 -100 560 -100 {lab=n}
N 460 40 560 40 {lab=n}
C {band_unit.sym} 400 -240 0 0 {name=x0}
C {band_unit.sym} 400 -100 0 0 {name=x1a}
C {band_unit.sym} 400 40 0 0 {name=x1b}
C {devices/lab_pin.sym} 400 -290 0 0 {name=p1 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 400 -150 0 0 {name=p2 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 400 -10 0 0 {name=p3 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 400 -190 0 1 {name=p4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 -50 0 1 {name=p5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 90 0 1 {name=p6 sig_type=std_logic lab=vss}
C {devices/iopin.sym} 120 -320 0 1 {name=p7 lab=p}
C {devices/iopin.sym} 680 -320 0 0 {name=p8 lab=n}
C {devices/ipin.sym} 60 -160 0 0 {name=p9 lab=band0}
C {devices/ipin.sym} 60 -120 0 0 {name=p10 lab=band1}
C {devices/iopin.sym} 60 -40 0 1 {name=p11 lab=vss}
