v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 0 -80 0 -60 {}
L 4 0 80 0 100 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=in_p dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=in_n dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=out_p dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=out_n dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=vbuf dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=vtail dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=vgate dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {@symname} 0 -5 0 0 0.25 0.25 {hcenter=true}
T {@name} 65 65 0 0 0.2 0.2 {}
T {in_p} -55 -45 0 0 0.15 0.15 {}
T {in_n} -55 -25 0 0 0.15 0.15 {}
T {out_p} 55 -45 0 1 0.15 0.15 {}
T {out_n} 55 -25 0 1 0.15 0.15 {}
T {vbuf} -55 15 0 0 0.15 0.15 {}
T {vtail} -55 35 0 0 0.15 0.15 {}
T {vgate} -55 55 0 0 0.15 0.15 {}
T {vdd} 5 -55 0 0 0.15 0.15 {}
T {vss} 5 65 0 0 0.15 0.15 {}
