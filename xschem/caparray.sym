v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -20 130 -20 {}
L 4 -130 300 130 300 {}
L 4 -130 -20 -130 300 {}
L 4 130 -20 130 300 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=x1p dir=inout}
L 7 -150 0 -130 0 {}
T {x1p} -125 -6 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=x1n dir=inout}
L 7 -150 20 -130 20 {}
T {x1n} -125 14 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=x2p dir=inout}
L 7 -150 40 -130 40 {}
T {x2p} -125 34 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=x2n dir=inout}
L 7 -150 60 -130 60 {}
T {x2n} -125 54 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=y2p dir=inout}
L 7 -150 80 -130 80 {}
T {y2p} -125 74 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=y2n dir=inout}
L 7 -150 100 -130 100 {}
T {y2n} -125 94 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=sump dir=inout}
L 7 -150 120 -130 120 {}
T {sump} -125 114 0 0 0.2 0.2 {}
B 5 -152.5 137.5 -147.5 142.5 {name=sumn dir=inout}
L 7 -150 140 -130 140 {}
T {sumn} -125 134 0 0 0.2 0.2 {}
B 5 -152.5 157.5 -147.5 162.5 {name=zp dir=inout}
L 7 -150 160 -130 160 {}
T {zp} -125 154 0 0 0.2 0.2 {}
B 5 -152.5 177.5 -147.5 182.5 {name=zn dir=inout}
L 7 -150 180 -130 180 {}
T {zn} -125 174 0 0 0.2 0.2 {}
B 5 -152.5 197.5 -147.5 202.5 {name=ginp dir=inout}
L 7 -150 200 -130 200 {}
T {ginp} -125 194 0 0 0.2 0.2 {}
B 5 -152.5 217.5 -147.5 222.5 {name=ginn dir=inout}
L 7 -150 220 -130 220 {}
T {ginn} -125 214 0 0 0.2 0.2 {}
B 5 -152.5 237.5 -147.5 242.5 {name=vcm dir=inout}
L 7 -150 240 -130 240 {}
T {vcm} -125 234 0 0 0.2 0.2 {}
B 5 -152.5 257.5 -147.5 262.5 {name=avss dir=inout}
L 7 -150 260 -130 260 {}
T {avss} -125 254 0 0 0.2 0.2 {}
T {@symname} -60 305 0 0 0.3 0.3 {}
T {@name} 135 -20 0 0 0.2 0.2 {}
