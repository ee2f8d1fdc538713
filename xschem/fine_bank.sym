v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 60 -60 80 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 0 80 0 100 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=p dir=inout}
B 5 77.5 -62.5 82.5 -57.5 {name=n dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=fine0 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=fine1 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=fine2 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=fine3 dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=fine4 dir=in}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {@symname} 0 -105 0 0 0.25 0.25 {hcenter=true}
T {@name} 65 75 0 0 0.2 0.2 {}
T {p} -55 -65 0 0 0.15 0.15 {}
T {n} 55 -65 0 1 0.15 0.15 {}
T {fine0} -55 -25 0 0 0.15 0.15 {}
T {fine1} -55 -5 0 0 0.15 0.15 {}
T {fine2} -55 15 0 0 0.15 0.15 {}
T {fine3} -55 35 0 0 0.15 0.15 {}
T {fine4} -55 55 0 0 0.15 0.15 {}
T {vss} 5 65 0 0 0.15 0.15 {}
