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
L 4 -130 400 130 400 {}
L 4 -130 -20 -130 400 {}
L 4 130 -20 130 400 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=ginp dir=inout}
L 7 -150 0 -130 0 {}
T {ginp} -125 -6 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=ginn dir=inout}
L 7 -150 20 -130 20 {}
T {ginn} -125 14 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=sump dir=inout}
L 7 -150 40 -130 40 {}
T {sump} -125 34 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=sumn dir=inout}
L 7 -150 60 -130 60 {}
T {sumn} -125 54 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=zp dir=inout}
L 7 -150 80 -130 80 {}
T {zp} -125 74 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=zn dir=inout}
L 7 -150 100 -130 100 {}
T {zn} -125 94 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=outp dir=inout}
L 7 -150 120 -130 120 {}
T {outp} -125 114 0 0 0.2 0.2 {}
B 5 -152.5 137.5 -147.5 142.5 {name=outn dir=inout}
L 7 -150 140 -130 140 {}
T {outn} -125 134 0 0 0.2 0.2 {}
B 5 -152.5 157.5 -147.5 162.5 {name=vcm dir=inout}
L 7 -150 160 -130 160 {}
T {vcm} -125 154 0 0 0.2 0.2 {}
B 5 -152.5 177.5 -147.5 182.5 {name=pre dir=inout}
L 7 -150 180 -130 180 {}
T {pre} -125 174 0 0 0.2 0.2 {}
B 5 -152.5 197.5 -147.5 202.5 {name=preb dir=inout}
L 7 -150 200 -130 200 {}
T {preb} -125 194 0 0 0.2 0.2 {}
B 5 -152.5 217.5 -147.5 222.5 {name=se dir=inout}
L 7 -150 220 -130 220 {}
T {se} -125 214 0 0 0.2 0.2 {}
B 5 -152.5 237.5 -147.5 242.5 {name=seb dir=inout}
L 7 -150 240 -130 240 {}
T {seb} -125 234 0 0 0.2 0.2 {}
B 5 -152.5 257.5 -147.5 262.5 {name=ug dir=inout}
L 7 -150 260 -130 260 {}
T {ug} -125 254 0 0 0.2 0.2 {}
B 5 -152.5 277.5 -147.5 282.5 {name=ugb dir=inout}
L 7 -150 280 -130 280 {}
T {ugb} -125 274 0 0 0.2 0.2 {}
B 5 -152.5 297.5 -147.5 302.5 {name=conv dir=inout}
L 7 -150 300 -130 300 {}
T {conv} -125 294 0 0 0.2 0.2 {}
B 5 -152.5 317.5 -147.5 322.5 {name=convb dir=inout}
L 7 -150 320 -130 320 {}
T {convb} -125 314 0 0 0.2 0.2 {}
B 5 -152.5 337.5 -147.5 342.5 {name=avdd dir=inout}
L 7 -150 340 -130 340 {}
T {avdd} -125 334 0 0 0.2 0.2 {}
B 5 -152.5 357.5 -147.5 362.5 {name=avss dir=inout}
L 7 -150 360 -130 360 {}
T {avss} -125 354 0 0 0.2 0.2 {}
T {@symname} -60 405 0 0 0.3 0.3 {}
T {@name} 135 -20 0 0 0.2 0.2 {}
