v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* refsw.sym   reference divider and polarity switches
* ----------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 -100 270 100 270 {}
L 4 -100 -140 -100 270 {}
L 4 100 -140 100 270 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=vrefp dir=in}
L 7 -120 -120 -100 -120 {}
T {vrefp} -95 -126 0 0 0.2 0.2 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=vrefn dir=in}
L 7 -120 -100 -100 -100 {}
T {vrefn} -95 -106 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=vcm dir=in}
L 7 -120 -80 -100 -80 {}
T {vcm} -95 -86 0 0 0.2 0.2 {}
B 5 117.5 -122.5 122.5 -117.5 {name=x1p dir=inout}
L 7 100 -120 120 -120 {}
T {x1p} 95 -126 0 1 0.2 0.2 {}
B 5 117.5 -102.5 122.5 -97.5 {name=x1n dir=inout}
L 7 100 -100 120 -100 {}
T {x1n} 95 -106 0 1 0.2 0.2 {}
B 5 117.5 -82.5 122.5 -77.5 {name=x2p dir=inout}
L 7 100 -80 120 -80 {}
T {x2p} 95 -86 0 1 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=x2n dir=inout}
L 7 100 -60 120 -60 {}
T {x2n} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=y2p dir=inout}
L 7 100 -40 120 -40 {}
T {y2p} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=y2n dir=inout}
L 7 100 -20 120 -20 {}
T {y2n} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=sump dir=inout}
L 7 100 20 120 20 {}
T {sump} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=sumn dir=inout}
L 7 100 40 120 40 {}
T {sumn} 95 34 0 1 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=sl dir=in}
L 7 -120 -40 -100 -40 {}
T {sl} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=slb dir=in}
L 7 -120 -20 -100 -20 {}
T {slb} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=p1 dir=in}
L 7 -120 20 -100 20 {}
T {p1} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=p1b dir=in}
L 7 -120 40 -100 40 {}
T {p1b} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=p2 dir=in}
L 7 -120 80 -100 80 {}
T {p2} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=p2b dir=in}
L 7 -120 100 -100 100 {}
T {p2b} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=p2a dir=in}
L 7 -120 140 -100 140 {}
T {p2a} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=p2ab dir=in}
L 7 -120 160 -100 160 {}
T {p2ab} -95 154 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=p2s dir=in}
L 7 -120 200 -100 200 {}
T {p2s} -95 194 0 0 0.2 0.2 {}
B 5 -122.5 217.5 -117.5 222.5 {name=p2sb dir=in}
L 7 -120 220 -100 220 {}
T {p2sb} -95 214 0 0 0.2 0.2 {}
B 5 -122.5 237.5 -117.5 242.5 {name=p1l dir=in}
L 7 -120 240 -100 240 {}
T {p1l} -95 234 0 0 0.2 0.2 {}
B 5 -122.5 257.5 -117.5 262.5 {name=p1lb dir=in}
L 7 -120 260 -100 260 {}
T {p1lb} -95 254 0 0 0.2 0.2 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=avdd dir=inout}
L 7 0 -160 0 -140 {}
T {avdd} 5 -136 0 0 0.2 0.2 {}
B 5 -2.5 277.5 2.5 282.5 {name=avss dir=inout}
L 7 0 270 0 280 {}
T {avss} 5 244 0 0 0.2 0.2 {}
T {@symname} -10 235 0 0 0.25 0.25 {}
T {@name} 105 -155 0 0 0.2 0.2 {}
