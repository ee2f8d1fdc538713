v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 40 -30 40 30 {}
L 4 40 30 -40 30 {}
L 4 -40 30 -40 -30 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 -20 30 -20 50 {}
L 4 20 30 20 50 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=p dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=n dir=inout}
B 5 -22.5 47.5 -17.5 52.5 {name=d dir=inout}
B 5 17.5 47.5 22.5 52.5 {name=s dir=inout}
T {@symname} 0 -10 0 0 0.25 0.25 {hcenter=true}
T {@name} 45 -45 0 0 0.2 0.2 {}
T {p} -35 -5 0 0 0.15 0.15 {}
T {n} 35 -5 0 1 0.15 0.15 {}
T {d} -25 17 0 0 0.15 0.15 {}
T {s} 15 17 0 0 0.15 0.15 {}
