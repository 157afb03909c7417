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
L 4 -130 120 130 120 {}
L 4 -130 -20 -130 120 {}
L 4 130 -20 130 120 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=ibias dir=inout}
L 7 -150 0 -130 0 {}
T {ibias} -125 -6 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=nbias dir=inout}
L 7 -150 20 -130 20 {}
T {nbias} -125 14 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=pbias dir=inout}
L 7 -150 40 -130 40 {}
T {pbias} -125 34 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=avdd dir=inout}
L 7 -150 60 -130 60 {}
T {avdd} -125 54 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=avss dir=inout}
L 7 -150 80 -130 80 {}
T {avss} -125 74 0 0 0.2 0.2 {}
T {@symname} -60 125 0 0 0.3 0.3 {}
T {@name} 135 -20 0 0 0.2 0.2 {}
