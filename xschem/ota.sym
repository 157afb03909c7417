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
L 4 -130 200 130 200 {}
L 4 -130 -20 -130 200 {}
L 4 130 -20 130 200 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=inp dir=inout}
L 7 -150 0 -130 0 {}
T {inp} -125 -6 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=inn dir=inout}
L 7 -150 20 -130 20 {}
T {inn} -125 14 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=outp dir=inout}
L 7 -150 40 -130 40 {}
T {outp} -125 34 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=outn dir=inout}
L 7 -150 60 -130 60 {}
T {outn} -125 54 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=vcmfb dir=inout}
L 7 -150 80 -130 80 {}
T {vcmfb} -125 74 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=nbias dir=inout}
L 7 -150 100 -130 100 {}
T {nbias} -125 94 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=pbias dir=inout}
L 7 -150 120 -130 120 {}
T {pbias} -125 114 0 0 0.2 0.2 {}
B 5 -152.5 137.5 -147.5 142.5 {name=avdd dir=inout}
L 7 -150 140 -130 140 {}
T {avdd} -125 134 0 0 0.2 0.2 {}
B 5 -152.5 157.5 -147.5 162.5 {name=avss dir=inout}
L 7 -150 160 -130 160 {}
T {avss} -125 154 0 0 0.2 0.2 {}
T {@symname} -60 205 0 0 0.3 0.3 {}
T {@name} 135 -20 0 0 0.2 0.2 {}
