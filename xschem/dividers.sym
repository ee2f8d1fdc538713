v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -200 80 -200 {}
L 4 80 -200 80 240 {}
L 4 80 240 -80 240 {}
L 4 -80 240 -80 -200 {}
L 4 80 -80 100 -80 {}
L 4 80 -60 100 -60 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 0 -220 0 -200 {}
L 4 0 240 0 260 {}
L 4 -100 -180 -80 -180 {}
L 4 -100 -160 -80 -160 {}
L 4 -100 -120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 -100 140 -80 140 {}
L 4 -100 160 -80 160 {}
L 4 -100 180 -80 180 {}
L 4 -100 200 -80 200 {}
L 4 -100 220 -80 220 {}
B 5 97.5 -82.5 102.5 -77.5 {name=ti_p dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=ti_n dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=tq_p dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=tq_n dir=inout}
B 5 -2.5 -222.5 2.5 -217.5 {name=vdd dir=inout}
B 5 -2.5 257.5 2.5 262.5 {name=vss dir=inout}
B 5 -102.5 -182.5 -97.5 -177.5 {name=carrier_p dir=in}
B 5 -102.5 -162.5 -97.5 -157.5 {name=carrier_n dir=in}
B 5 -102.5 -122.5 -97.5 -117.5 {name=vtail dir=in}
B 5 -102.5 -102.5 -97.5 -97.5 {name=vcasc dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vquad dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=band0 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=band1 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=fine_i0 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=fine_i1 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=fine_i2 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=fine_i3 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=fine_i4 dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=fine_q0 dir=in}
B 5 -102.5 157.5 -97.5 162.5 {name=fine_q1 dir=in}
B 5 -102.5 177.5 -97.5 182.5 {name=fine_q2 dir=in}
B 5 -102.5 197.5 -97.5 202.5 {name=fine_q3 dir=in}
B 5 -102.5 217.5 -97.5 222.5 {name=fine_q4 dir=in}
T {@symname} 0 -240 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 225 0 0 0.2 0.2 {}
T {ti_p} 75 -85 0 1 0.15 0.15 {}
T {ti_n} 75 -65 0 1 0.15 0.15 {}
T {tq_p} 75 -5 0 1 0.15 0.15 {}
T {tq_n} 75 15 0 1 0.15 0.15 {}
T {vdd} 5 -195 0 0 0.15 0.15 {}
T {vss} 5 225 0 0 0.15 0.15 {}
T {carrier_p} -75 -185 0 0 0.15 0.15 {}
T {carrier_n} -75 -165 0 0 0.15 0.15 {}
T {vtail} -75 -125 0 0 0.15 0.15 {}
T {vcasc} -75 -105 0 0 0.15 0.15 {}
T {vquad} -75 -85 0 0 0.15 0.15 {}
T {band0} -75 -45 0 0 0.15 0.15 {}
T {band1} -75 -25 0 0 0.15 0.15 {}
T {fine_i0} -75 15 0 0 0.15 0.15 {}
T {fine_i1} -75 35 0 0 0.15 0.15 {}
T {fine_i2} -75 55 0 0 0.15 0.15 {}
T {fine_i3} -75 75 0 0 0.15 0.15 {}
T {fine_i4} -75 95 0 0 0.15 0.15 {}
T {fine_q0} -75 135 0 0 0.15 0.15 {}
T {fine_q1} -75 155 0 0 0.15 0.15 {}
T {fine_q2} -75 175 0 0 0.15 0.15 {}
T {fine_q3} -75 195 0 0 0.15 0.15 {}
T {fine_q4} -75 215 0 0 0.15 0.15 {}
