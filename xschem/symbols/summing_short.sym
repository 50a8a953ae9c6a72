v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 100 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=padp dir=in}
T {padp} -75 -5 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=padn dir=in}
T {padn} -75 15 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=repp dir=in}
T {repp} -75 35 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=repn dir=in}
T {repn} -75 55 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=short dir=in}
T {short} -75 75 0 0 0.15 0.15 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=sinp dir=out}
T {sinp} 75 -5 0 1 0.15 0.15 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=sinn dir=out}
T {sinn} 75 15 0 1 0.15 0.15 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=rinp dir=out}
T {rinp} 75 35 0 1 0.15 0.15 {}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=rinn dir=out}
T {rinn} 75 55 0 1 0.15 0.15 {}
L 4 -20 100 -20 120 {}
B 5 -22.5 117.5 -17.5 122.5 {name=vdd dir=inout}
T {vdd} -15 85 0 0 0.15 0.15 {}
L 4 20 100 20 120 {}
B 5 17.5 117.5 22.5 122.5 {name=vss dir=inout}
T {vss} 25 85 0 0 0.15 0.15 {}
T {@symname} -75 -40 0 0 0.2 0.2 {}
T {@name} -75 125 0 0 0.2 0.2 {}
