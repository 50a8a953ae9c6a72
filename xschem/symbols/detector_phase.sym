v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 120 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ck8 dir=in}
T {ck8} -75 -5 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=ck8b dir=in}
T {ck8b} -75 15 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ck8d dir=in}
T {ck8d} -75 35 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=ck8db dir=in}
T {ck8db} -75 55 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=phase1 dir=in}
T {phase1} -75 75 0 0 0.15 0.15 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=phase0 dir=in}
T {phase0} -75 95 0 0 0.15 0.15 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=sel dir=out}
T {sel} 75 -5 0 1 0.15 0.15 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=selb dir=out}
T {selb} 75 15 0 1 0.15 0.15 {}
L 4 -20 120 -20 140 {}
B 5 -22.5 137.5 -17.5 142.5 {name=vdd dir=inout}
T {vdd} -15 105 0 0 0.15 0.15 {}
L 4 20 120 20 140 {}
B 5 17.5 137.5 22.5 142.5 {name=vss dir=inout}
T {vss} 25 105 0 0 0.15 0.15 {}
T {@symname} -75 -40 0 0 0.2 0.2 {}
T {@name} -75 145 0 0 0.2 0.2 {}
