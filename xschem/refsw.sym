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
L 4 -130 480 130 480 {}
L 4 -130 -20 -130 480 {}
L 4 130 -20 130 480 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=vrefp dir=inout}
L 7 -150 0 -130 0 {}
T {vrefp} -125 -6 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=vrefn dir=inout}
L 7 -150 20 -130 20 {}
T {vrefn} -125 14 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=vcm dir=inout}
L 7 -150 40 -130 40 {}
T {vcm} -125 34 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=x1p dir=inout}
L 7 -150 60 -130 60 {}
T {x1p} -125 54 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=x1n dir=inout}
L 7 -150 80 -130 80 {}
T {x1n} -125 74 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=x2p dir=inout}
L 7 -150 100 -130 100 {}
T {x2p} -125 94 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=x2n dir=inout}
L 7 -150 120 -130 120 {}
T {x2n} -125 114 0 0 0.2 0.2 {}
B 5 -152.5 137.5 -147.5 142.5 {name=y2p dir=inout}
L 7 -150 140 -130 140 {}
T {y2p} -125 134 0 0 0.2 0.2 {}
B 5 -152.5 157.5 -147.5 162.5 {name=y2n dir=inout}
L 7 -150 160 -130 160 {}
T {y2n} -125 154 0 0 0.2 0.2 {}
B 5 -152.5 177.5 -147.5 182.5 {name=sump dir=inout}
L 7 -150 180 -130 180 {}
T {sump} -125 174 0 0 0.2 0.2 {}
B 5 -152.5 197.5 -147.5 202.5 {name=sumn dir=inout}
L 7 -150 200 -130 200 {}
T {sumn} -125 194 0 0 0.2 0.2 {}
B 5 -152.5 217.5 -147.5 222.5 {name=sl dir=inout}
L 7 -150 220 -130 220 {}
T {sl} -125 214 0 0 0.2 0.2 {}
B 5 -152.5 237.5 -147.5 242.5 {name=slb dir=inout}
L 7 -150 240 -130 240 {}
T {slb} -125 234 0 0 0.2 0.2 {}
B 5 -152.5 257.5 -147.5 262.5 {name=p1 dir=inout}
L 7 -150 260 -130 260 {}
T {p1} -125 254 0 0 0.2 0.2 {}
B 5 -152.5 277.5 -147.5 282.5 {name=p1b dir=inout}
L 7 -150 280 -130 280 {}
T {p1b} -125 274 0 0 0.2 0.2 {}
B 5 -152.5 297.5 -147.5 302.5 {name=p2 dir=inout}
L 7 -150 300 -130 300 {}
T {p2} -125 294 0 0 0.2 0.2 {}
B 5 -152.5 317.5 -147.5 322.5 {name=p2b dir=inout}
L 7 -150 320 -130 320 {}
T {p2b} -125 314 0 0 0.2 0.2 {}
B 5 -152.5 337.5 -147.5 342.5 {name=p2a dir=inout}
L 7 -150 340 -130 340 {}
T {p2a} -125 334 0 0 0.2 0.2 {}
B 5 -152.5 357.5 -147.5 362.5 {name=p2ab dir=inout}
L 7 -150 360 -130 360 {}
T {p2ab} -125 354 0 0 0.2 0.2 {}
B 5 -152.5 377.5 -147.5 382.5 {name=p2s dir=inout}
L 7 -150 380 -130 380 {}
T {p2s} -125 374 0 0 0.2 0.2 {}
B 5 -152.5 397.5 -147.5 402.5 {name=p2sb dir=inout}
L 7 -150 400 -130 400 {}
T {p2sb} -125 394 0 0 0.2 0.2 {}
B 5 -152.5 417.5 -147.5 422.5 {name=avdd dir=inout}
L 7 -150 420 -130 420 {}
T {avdd} -125 414 0 0 0.2 0.2 {}
B 5 -152.5 437.5 -147.5 442.5 {name=avss dir=inout}
L 7 -150 440 -130 440 {}
T {avss} -125 434 0 0 0.2 0.2 {}
T {@symname} -60 485 0 0 0.3 0.3 {}
T {@name} 135 -20 0 0 0.2 0.2 {}
