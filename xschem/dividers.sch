v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Quadrature divider pair} 60 -640 0 0 0.5 0.5 {}
T {I core} 720 -140 0 0 0.2 0.2 {}
T {Q core, carrier polarity swapped} 720 340 0 0 0.2 0.2 {}
N 700 -280 780 -280 {lab=ti_p}
N 700 -240 780 -240 {lab=ti_n}
N 700 200 780 200 {lab=tq_p}
N 700 240 780 240 {lab=tq_n}
N 600 -420 600 -440 {lab=vdd}
N 600 -80 600 -60 {lab=vss}
N 600 60 600 40 {lab=vdd}
N 600 400 600 420 {lab=vss}
N 500 -380 460 -380 {lab=carrier_p}
N 500 -360 460 -360 {lab=carrier_n}
N 500 -320 460 -320 {lab=vtail}
N 500 -300 460 -300 {lab=vcasc}
N 500 -280 460 -280 {lab=vquad}
N 500 -240 460 -240 {lab=band0}
N 500 -220 460 -220 {lab=band1}
N 500 -200 460 -200 {lab=fine_i0}
N 500 -180 460 -180 {lab=fine_i1}
N 500 -160 460 -160 {lab=fine_i2}
N 500 -140 460 -140 {lab=fine_i3}
N 500 -120 460 -120 {lab=fine_i4}
N 500 100 460 100 {lab=carrier_n}
N 500 120 460 120 {lab=carrier_p}
N 500 160 460 160 {lab=vtail}
N 500 180 460 180 {lab=vcasc}
N 500 200 460 200 {lab=vquad}
N 500 240 460 240 {lab=band0}
N 500 260 460 260 {lab=band1}
N 500 280 460 280 {lab=fine_q0}
N 500 300 460 300 {lab=fine_q1}
N 500 320 460 320 {lab=fine_q2}
N 500 340 460 340 {lab=fine_q3}
N 500 360 460 360 {lab=fine_q4}
C {ilfd.sym} 600 -260 0 0 {name=xi}
C {ilfd.sym} 600 220 0 0 {name=xq}
C {devices/lab_pin.sym} 600 -440 0 1 {name=p1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 -60 0 1 {name=p2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 40 0 1 {name=p3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 420 0 1 {name=p4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 -380 0 0 {name=p5 sig_type=std_logic lab=carrier_p}
C {devices/lab_pin.sym} 460 -360 0 0 {name=p6 sig_type=std_logic lab=carrier_n}
C {devices/lab_pin.sym} 460 -320 0 0 {name=p7 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 460 -300 0 0 {name=p8 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 460 -280 0 0 {name=p9 sig_type=std_logic lab=vquad}
C {devices/lab_pin.sym} 460 -240 0 0 {name=p10 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 460 -220 0 0 {name=p11 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 460 -200 0 0 {name=p12 sig_type=std_logic lab=fine_i0}
C {devices/lab_pin.sym} 460 -180 0 0 {name=p13 sig_type=std_logic lab=fine_i1}
C {devices/lab_pin.sym} 460 -160 0 0 {name=p14 sig_type=std_logic lab=fine_i2}
C {devices/lab_pin.sym} 460 -140 0 0 {name=p15 sig_type=std_logic lab=fine_i3}
C {devices/lab_pin.sym} 460 -120 0 0 {name=p16 sig_type=std_logic lab=fine_i4}
C {devices/lab_pin.sym} 460 100 0 0 {name=p17 sig_type=std_logic lab=carrier_n}
C {devices/lab_pin.sym} 460 120 0 0 {name=p18 sig_type=std_logic lab=carrier_p}
C {devices/lab_pin.sym} 460 160 0 0 {name=p19 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 460 180 0 0 {name=p20 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 460 200 0 0 {name=p21 sig_type=std_logic lab=vquad}
C {devices/lab_pin.sym} 460 240 0 0 {name=p22 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 460 260 0 0 {name=p23 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 460 280 0 0 {name=p24 sig_type=std_logic lab=fine_q0}
C {devices/lab_pin.sym} 460 300 0 0 {name=p25 sig_type=std_logic lab=fine_q1}
C {devices/lab_pin.sym} 460 320 0 0 {name=p26 sig_type=std_logic lab=fine_q2}
C {devices/lab_pin.sym} 460 340 0 0 {name=p27 sig_type=std_logic lab=fine_q3}
C {devices/lab_pin.sym} 460 360 0 0 {name=p28 sig_type=std_logic lab=fine_q4}
C {devices/iopin.sym} 780 -280 0 0 {name=p31 lab=ti_p}
C {devices/iopin.sym} 780 -240 0 0 {name=p32 lab=ti_n}
C {devices/iopin.sym} 780 200 0 0 {name=p33 lab=tq_p}
C {devices/iopin.sym} 780 240 0 0 {name=p34 lab=tq_n}
C {devices/iopin.sym} 100 -520 0 1 {name=p35 lab=vdd}
C {devices/iopin.sym} 100 -490 0 1 {name=p36 lab=vss}
C {devices/ipin.sym} 100 520 0 0 {name=p37 lab=carrier_p}
C {devices/ipin.sym} 100 640 0 0 {name=p38 lab=carrier_n}
C {devices/ipin.sym} 100 -460 0 0 {name=p39 lab=vtail}
C {devices/ipin.sym} 100 -430 0 0 {name=p40 lab=vcasc}
C {devices/ipin.sym} 100 -400 0 0 {name=p41 lab=vquad}
C {devices/ipin.sym} 100 -370 0 0 {name=p42 lab=band0}
C {devices/ipin.sym} 100 -340 0 0 {name=p43 lab=band1}
C {devices/ipin.sym} 100 -310 0 0 {name=p44 lab=fine_i0}
C {devices/ipin.sym} 100 -280 0 0 {name=p45 lab=fine_i1}
C {devices/ipin.sym} 100 -250 0 0 {name=p46 lab=fine_i2}
C {devices/ipin.sym} 100 -220 0 0 {name=p47 lab=fine_i3}
C {devices/ipin.sym} 100 -190 0 0 {name=p48 lab=fine_i4}
C {devices/ipin.sym} 100 -160 0 0 {name=p49 lab=fine_q0}
C {devices/ipin.sym} 100 -130 0 0 {name=p50 lab=fine_q1}
C {devices/ipin.sym} 100 -100 0 0 {name=p51 lab=fine_q2}
C {devices/ipin.sym} 100 -70 0 0 {name=p52 lab=fine_q3}
C {devices/ipin.sym} 100 -40 0 0 {name=p53 lab=fine_q4}
