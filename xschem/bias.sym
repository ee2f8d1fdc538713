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
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
L 4 60 40 80 40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 0 -80 0 -60 {}
L 4 0 80 0 100 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=ibias dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vmix dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=pd dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=vtail dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=vcasc dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=vquad dir=out}
B 5 77.5 17.5 82.5 22.5 {name=vbuf dir=out}
B 5 77.5 37.5 82.5 42.5 {name=vgate dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {@symname} -40 20 0 0 0.3 0.3 {}
T {@name} 65 65 0 0 0.2 0.2 {}
T {ibias} -55 -45 0 0 0.15 0.15 {}
T {vmix} -55 -25 0 0 0.15 0.15 {}
T {pd} -55 -5 0 0 0.15 0.15 {}
T {vtail} 55 -45 0 1 0.15 0.15 {}
T {vcasc} 55 -25 0 1 0.15 0.15 {}
T {vquad} 55 -5 0 1 0.15 0.15 {}
T {vbuf} 55 15 0 1 0.15 0.15 {}
T {vgate} 55 35 0 1 0.15 0.15 {}
T {vdd} 5 -55 0 0 0.15 0.15 {}
T {vss} 5 65 0 0 0.15 0.15 {}
