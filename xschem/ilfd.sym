v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 160 {}
L 4 80 160 -80 160 {}
L 4 -80 160 -80 -140 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 0 -160 0 -140 {}
L 4 -100 -120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 -100 120 -80 120 {}
L 4 -100 140 -80 140 {}
L 4 0 160 0 180 {}
B 5 97.5 -22.5 102.5 -17.5 {name=tank_p dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=tank_n dir=inout}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -102.5 -122.5 -97.5 -117.5 {name=inj_p dir=in}
B 5 -102.5 -102.5 -97.5 -97.5 {name=inj_n dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vtail dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vcasc dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vquad dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=band0 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=band1 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=fine0 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=fine1 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=fine2 dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=fine3 dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=fine4 dir=in}
B 5 -2.5 177.5 2.5 182.5 {name=vss dir=inout}
T {@symname} 0 -5 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 145 0 0 0.2 0.2 {}
T {tank_p} 75 -25 0 1 0.15 0.15 {}
T {tank_n} 75 15 0 1 0.15 0.15 {}
T {vdd} 5 -135 0 0 0.15 0.15 {}
T {inj_p} -75 -125 0 0 0.15 0.15 {}
T {inj_n} -75 -105 0 0 0.15 0.15 {}
T {vtail} -75 -65 0 0 0.15 0.15 {}
T {vcasc} -75 -45 0 0 0.15 0.15 {}
T {vquad} -75 -25 0 0 0.15 0.15 {}
T {band0} -75 15 0 0 0.15 0.15 {}
T {band1} -75 35 0 0 0.15 0.15 {}
T {fine0} -75 55 0 0 0.15 0.15 {}
T {fine1} -75 75 0 0 0.15 0.15 {}
T {fine2} -75 95 0 0 0.15 0.15 {}
T {fine3} -75 115 0 0 0.15 0.15 {}
T {fine4} -75 135 0 0 0.15 0.15 {}
T {vss} 5 145 0 0 0.15 0.15 {}
