v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Fine bank, binary weighted} 60 -420 0 0 0.5 0.5 {}
T {LSB, one unit} 600 -250 0 0 0.2 0.2 {}
T {2 units} 600 -110 0 0 0.2 0.2 {}
T {4 units} 600 30 0 0 0.2 0.2 {}
T {8 units} 600 170 0 0 0.2 0.2 {}
T {MSB, 16 units} 600 310 0 0 0.2 0.2 {}
N 120 -320 240 -320 {lab=p}
N 240 -320 240 -240 {lab=p}
N 240 -240 240 -100 {lab=p}
N 240 -100 240 40 {lab=p}
N 240 40 240 180 {lab=p}
N 240 180 240 320 {lab=p}
N 240 -240 340 -240 {lab=p}
N 240 -100 340 -100 {lab=p}
N 240 40 340 40 {lab=p}
N 240 180 340 180 {lab=p}
N 240 320 340 320 {lab=p}
N 680 -320 560 -320 {lab=n}
N 560 -320 560 -240 {lab=n}
N 560 -240 560 -100 {lab=n}
N 560 -100 560 40 {lab=n}
N 560 40 560 180 {lab=n}
N 560 180 560 320 {lab=n}
N 460 -240 560 -240 {lab=n}
N 460 -100 560 -100 {lab=n}
N 460 40 560 40 {lab=n}
N 460 180 560 180 {lab=n}
N 460 320 560 320 {lab=n}
C {cap_unit.sym} 400 -240 0 0 {name=x0}
C {cap_unit.sym} 400 -100 0 0 {name=x1[1:0]}
C {cap_unit.sym} 400 40 0 0 {name=x2[3:0]}
C {cap_unit.sym} 400 180 0 0 {name=x3[7:0]}
C {cap_unit.sym} 400 320 0 0 {name=x4[15:0]}
C {devices/lab_pin.sym} 400 -290 0 0 {name=p1 sig_type=std_logic lab=fine0}
C {devices/lab_pin.sym} 400 -150 0 0 {name=p2 sig_type=std_logic lab=fine1}
C {devices/lab_pin.sym} 400 -10 0 0 {name=p3 sig_type=std_logic lab=fine2}
C {devices/lab_pin.sym} 400 130 0 0 {name=p4 sig_type=std_logic lab=fine3}
C {devices/lab_pin.sym} 400 270 0 0 {name=p5 sig_type=std_logic lab=fine4}
C {devices/lab_pin.sym} 400 -190 0 1 {name=p6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 -50 0 1 {name=p7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 90 0 1 {name=p8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 230 0 1 {name=p9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 370 0 1 {name=p10 sig_type=std_logic lab=vss}
C {devices/iopin.sym} 120 -320 0 1 {name=p11 lab=p}
C {devices/iopin.sym} 680 -320 0 0 {name=p12 lab=n}
C {devices/ipin.sym} 60 -160 0 0 {name=p13 lab=fine0}
C {devices/ipin.sym} 60 -120 0 0 {name=p14 lab=fine1}
C {devices/ipin.sym} 60 -80 0 0 {name=p15 lab=fine2}
C {devices/ipin.sym} 60 -40 0 0 {name=p16 lab=fine3}
C {devices/ipin.sym} 60 0 0 0 {name=p17 lab=fine4}
C {devices/iopin.sym} 60 80 0 1 {name=p18 lab=vss}
