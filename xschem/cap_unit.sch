v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Fine MIM unit} 60 -340 0 0 0.5 0.5 {}
T {2.1 um square: with the
2 um pad gives the fine step (about 2 fF differential)} 420 -200 0 0 0.2 0.2 {}
T {same as CP, keeps the unit symmetric} 420 170 0 0 0.2 0.2 {}
T {2 um pad across the switch: sets the off-state
capacitance, so the step is a MIM ratio} 420 -20 0 0 0.2 0.2 {}
N 60 -240 300 -240 {lab=p}
N 300 -240 300 -210 {lab=p}
N 300 -150 300 -60 {lab=d}
N 300 -60 700 -60 {lab=d}
N 300 -60 300 -30 {lab=d}
N 300 30 300 60 {lab=s}
N 300 60 700 60 {lab=s}
N 300 60 300 150 {lab=s}
N 60 240 300 240 {lab=n}
N 300 240 300 210 {lab=n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -180 0 0 {name=CP model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CD model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 180 2 0 {name=CN model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {devices/iopin.sym} 60 -240 0 1 {name=p1 lab=p}
C {devices/iopin.sym} 60 240 0 1 {name=p2 lab=n}
C {devices/iopin.sym} 700 -60 0 0 {name=p3 lab=d}
C {devices/iopin.sym} 700 60 0 0 {name=p4 lab=s}
