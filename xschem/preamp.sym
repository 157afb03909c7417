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
L 4 -130 280 130 280 {}
L 4 -130 -20 -130 280 {}
L 4 130 -20 130 280 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=inp dir=inout}
L 7 -150 0 -130 0 {}
T {inp} -125 -6 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=inn dir=inout}
L 7 -150 20 -130 20 {}
T {inn} -125 14 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=vcm dir=inout}
L 7 -150 40 -130 40 {}
T {vcm} -125 34 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=az dir=inout}
L 7 -150 60 -130 60 {}
T {az} -125 54 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=azb dir=inout}
L 7 -150 80 -130 80 {}
T {azb} -125 74 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=conv dir=inout}
L 7 -150 100 -130 100 {}
T {conv} -125 94 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=convb dir=inout}
L 7 -150 120 -130 120 {}
T {convb} -125 114 0 0 0.2 0.2 {}
B 5 -152.5 137.5 -147.5 142.5 {name=pre_p dir=inout}
L 7 -150 140 -130 140 {}
T {pre_p} -125 134 0 0 0.2 0.2 {}
B 5 -152.5 157.5 -147.5 162.5 {name=pre_n dir=inout}
L 7 -150 160 -130 160 {}
T {pre_n} -125 154 0 0 0.2 0.2 {}
B 5 -152.5 177.5 -147.5 182.5 {name=nbias dir=inout}
L 7 -150 180 -130 180 {}
T {nbias} -125 174 0 0 0.2 0.2 {}
B 5 -152.5 197.5 -147.5 202.5 {name=pbias dir=inout}
L 7 -150 200 -130 200 {}
T {pbias} -125 194 0 0 0.2 0.2 {}
B 5 -152.5 217.5 -147.5 222.5 {name=avdd dir=inout}
L 7 -150 220 -130 220 {}
T {avdd} -125 214 0 0 0.2 0.2 {}
B 5 -152.5 237.5 -147.5 242.5 {name=avss dir=inout}
L 7 -150 240 -130 240 {}
T {avss} -125 234 0 0 0.2 0.2 {}
T {@symname} -60 285 0 0 0.3 0.3 {}
T {@name} 135 -20 0 0 0.2 0.2 {}
