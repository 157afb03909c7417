v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 500 100 500 {}
L 4 -100 -20 -100 500 {}
L 4 100 -20 100 500 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=c_pre dir=in}
L 7 -120 0 -100 0 {}
T {c_pre} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=c_s dir=in}
L 7 -120 20 -100 20 {}
T {c_s} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=c_az dir=in}
L 7 -120 40 -100 40 {}
T {c_az} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=c_ug dir=in}
L 7 -120 60 -100 60 {}
T {c_ug} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=c_att dir=in}
L 7 -120 80 -100 80 {}
T {c_att} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=c_conv dir=in}
L 7 -120 100 -100 100 {}
T {c_conv} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=c_p1 dir=in}
L 7 -120 120 -100 120 {}
T {c_p1} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=c_p2 dir=in}
L 7 -120 140 -100 140 {}
T {c_p2} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=c_p2a dir=in}
L 7 -120 160 -100 160 {}
T {c_p2a} -95 154 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=c_p2s dir=in}
L 7 -120 180 -100 180 {}
T {c_p2s} -95 174 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=c_strb dir=in}
L 7 -120 200 -100 200 {}
T {c_strb} -95 194 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=pre dir=out}
L 7 100 0 120 0 {}
T {pre} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=preb dir=out}
L 7 100 20 120 20 {}
T {preb} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=se dir=out}
L 7 100 40 120 40 {}
T {se} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=seb dir=out}
L 7 100 60 120 60 {}
T {seb} 95 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=sl dir=out}
L 7 100 80 120 80 {}
T {sl} 95 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=slb dir=out}
L 7 100 100 120 100 {}
T {slb} 95 94 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=az dir=out}
L 7 100 120 120 120 {}
T {az} 95 114 0 1 0.2 0.2 {}
B 5 117.5 137.5 122.5 142.5 {name=azb dir=out}
L 7 100 140 120 140 {}
T {azb} 95 134 0 1 0.2 0.2 {}
B 5 117.5 157.5 122.5 162.5 {name=ug dir=out}
L 7 100 160 120 160 {}
T {ug} 95 154 0 1 0.2 0.2 {}
B 5 117.5 177.5 122.5 182.5 {name=ugb dir=out}
L 7 100 180 120 180 {}
T {ugb} 95 174 0 1 0.2 0.2 {}
B 5 117.5 197.5 122.5 202.5 {name=att dir=out}
L 7 100 200 120 200 {}
T {att} 95 194 0 1 0.2 0.2 {}
B 5 117.5 217.5 122.5 222.5 {name=attb dir=out}
L 7 100 220 120 220 {}
T {attb} 95 214 0 1 0.2 0.2 {}
B 5 117.5 237.5 122.5 242.5 {name=conv dir=out}
L 7 100 240 120 240 {}
T {conv} 95 234 0 1 0.2 0.2 {}
B 5 117.5 257.5 122.5 262.5 {name=convb dir=out}
L 7 100 260 120 260 {}
T {convb} 95 254 0 1 0.2 0.2 {}
B 5 117.5 277.5 122.5 282.5 {name=p1 dir=out}
L 7 100 280 120 280 {}
T {p1} 95 274 0 1 0.2 0.2 {}
B 5 117.5 297.5 122.5 302.5 {name=p1b dir=out}
L 7 100 300 120 300 {}
T {p1b} 95 294 0 1 0.2 0.2 {}
B 5 117.5 317.5 122.5 322.5 {name=p2 dir=out}
L 7 100 320 120 320 {}
T {p2} 95 314 0 1 0.2 0.2 {}
B 5 117.5 337.5 122.5 342.5 {name=p2b dir=out}
L 7 100 340 120 340 {}
T {p2b} 95 334 0 1 0.2 0.2 {}
B 5 117.5 357.5 122.5 362.5 {name=p2a dir=out}
L 7 100 360 120 360 {}
T {p2a} 95 354 0 1 0.2 0.2 {}
B 5 117.5 377.5 122.5 382.5 {name=p2ab dir=out}
L 7 100 380 120 380 {}
T {p2ab} 95 374 0 1 0.2 0.2 {}
B 5 117.5 397.5 122.5 402.5 {name=p2s dir=out}
L 7 100 400 120 400 {}
T {p2s} 95 394 0 1 0.2 0.2 {}
B 5 117.5 417.5 122.5 422.5 {name=p2sb dir=out}
L 7 100 420 120 420 {}
T {p2sb} 95 414 0 1 0.2 0.2 {}
B 5 117.5 437.5 122.5 442.5 {name=strb dir=out}
L 7 100 440 120 440 {}
T {strb} 95 434 0 1 0.2 0.2 {}
B 5 117.5 457.5 122.5 462.5 {name=p1l dir=out}
L 7 100 460 120 460 {}
T {p1l} 95 454 0 1 0.2 0.2 {}
B 5 117.5 477.5 122.5 482.5 {name=p1lb dir=out}
L 7 100 480 120 480 {}
T {p1lb} 95 474 0 1 0.2 0.2 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=dvdd dir=inout}
L 7 0 -40 0 -20 {}
T {dvdd} 4 -18 0 0 0.2 0.2 {}
B 5 -2.5 517.5 2.5 522.5 {name=dvss dir=inout}
L 7 0 500 0 520 {}
T {dvss} 4 484 0 0 0.2 0.2 {}
T {@symname} -60 505 0 0 0.3 0.3 {}
T {@name} 105 -35 0 0 0.2 0.2 {}
