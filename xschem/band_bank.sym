v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 60 -30 80 -30 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 0 50 0 70 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=p dir=inout}
B 5 77.5 -32.5 82.5 -27.5 {name=n dir=inout}
B 5 -82.5 7.5 -77.5 12.5 {name=band0 dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=band1 dir=in}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {@symname} 0 -75 0 0 0.25 0.25 {hcenter=true}
T {@name} 65 45 0 0 0.2 0.2 {}
T {p} -55 -35 0 0 0.15 0.15 {}
T {n} 55 -35 0 1 0.15 0.15 {}
T {band0} -55 5 0 0 0.15 0.15 {}
T {band1} -55 25 0 0 0.15 0.15 {}
T {vss} 5 35 0 0 0.15 0.15 {}
