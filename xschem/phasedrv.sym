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
L 4 -130 680 130 680 {}
L 4 -130 -20 -130 680 {}
L 4 130 -20 130 680 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=c_pre dir=inout}
L 7 -150 0 -130 0 {}
T {c_pre} -125 -6 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=c_s dir=inout}
L 7 -150 20 -130 20 {}
T {c_s} -125 14 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=c_az dir=inout}
L 7 -150 40 -130 40 {}
T {c_az} -125 34 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=c_ug dir=inout}
L 7 -150 60 -130 60 {}
T {c_ug} -125 54 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=c_conv dir=inout}
L 7 -150 80 -130 80 {}
T {c_conv} -125 74 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=c_p1 dir=inout}
L 7 -150 100 -130 100 {}
T {c_p1} -125 94 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=c_p2 dir=inout}
L 7 -150 120 -130 120 {}
T {c_p2} -125 114 0 0 0.2 0.2 {}
B 5 -152.5 137.5 -147.5 142.5 {name=c_p2a dir=inout}
L 7 -150 140 -130 140 {}
T {c_p2a} -125 134 0 0 0.2 0.2 {}
B 5 -152.5 157.5 -147.5 162.5 {name=c_p2s dir=inout}
L 7 -150 160 -130 160 {}
T {c_p2s} -125 154 0 0 0.2 0.2 {}
B 5 -152.5 177.5 -147.5 182.5 {name=c_strb dir=inout}
L 7 -150 180 -130 180 {}
T {c_strb} -125 174 0 0 0.2 0.2 {}
B 5 -152.5 197.5 -147.5 202.5 {name=pre dir=inout}
L 7 -150 200 -130 200 {}
T {pre} -125 194 0 0 0.2 0.2 {}
B 5 -152.5 217.5 -147.5 222.5 {name=preb dir=inout}
L 7 -150 220 -130 220 {}
T {preb} -125 214 0 0 0.2 0.2 {}
B 5 -152.5 237.5 -147.5 242.5 {name=se dir=inout}
L 7 -150 240 -130 240 {}
T {se} -125 234 0 0 0.2 0.2 {}
B 5 -152.5 257.5 -147.5 262.5 {name=seb dir=inout}
L 7 -150 260 -130 260 {}
T {seb} -125 254 0 0 0.2 0.2 {}
B 5 -152.5 277.5 -147.5 282.5 {name=sl dir=inout}
L 7 -150 280 -130 280 {}
T {sl} -125 274 0 0 0.2 0.2 {}
B 5 -152.5 297.5 -147.5 302.5 {name=slb dir=inout}
L 7 -150 300 -130 300 {}
T {slb} -125 294 0 0 0.2 0.2 {}
B 5 -152.5 317.5 -147.5 322.5 {name=az dir=inout}
L 7 -150 320 -130 320 {}
T {az} -125 314 0 0 0.2 0.2 {}
B 5 -152.5 337.5 -147.5 342.5 {name=azb dir=inout}
L 7 -150 340 -130 340 {}
T {azb} -125 334 0 0 0.2 0.2 {}
B 5 -152.5 357.5 -147.5 362.5 {name=ug dir=inout}
L 7 -150 360 -130 360 {}
T {ug} -125 354 0 0 0.2 0.2 {}
B 5 -152.5 377.5 -147.5 382.5 {name=ugb dir=inout}
L 7 -150 380 -130 380 {}
T {ugb} -125 374 0 0 0.2 0.2 {}
B 5 -152.5 397.5 -147.5 402.5 {name=conv dir=inout}
L 7 -150 400 -130 400 {}
T {conv} -125 394 0 0 0.2 0.2 {}
B 5 -152.5 417.5 -147.5 422.5 {name=convb dir=inout}
L 7 -150 420 -130 420 {}
T {convb} -125 414 0 0 0.2 0.2 {}
B 5 -152.5 437.5 -147.5 442.5 {name=p1 dir=inout}
L 7 -150 440 -130 440 {}
T {p1} -125 434 0 0 0.2 0.2 {}
B 5 -152.5 457.5 -147.5 462.5 {name=p1b dir=inout}
L 7 -150 460 -130 460 {}
T {p1b} -125 454 0 0 0.2 0.2 {}
B 5 -152.5 477.5 -147.5 482.5 {name=p2 dir=inout}
L 7 -150 480 -130 480 {}
T {p2} -125 474 0 0 0.2 0.2 {}
B 5 -152.5 497.5 -147.5 502.5 {name=p2b dir=inout}
L 7 -150 500 -130 500 {}
T {p2b} -125 494 0 0 0.2 0.2 {}
B 5 -152.5 517.5 -147.5 522.5 {name=p2a dir=inout}
L 7 -150 520 -130 520 {}
T {p2a} -125 514 0 0 0.2 0.2 {}
B 5 -152.5 537.5 -147.5 542.5 {name=p2ab dir=inout}
L 7 -150 540 -130 540 {}
T {p2ab} -125 534 0 0 0.2 0.2 {}
B 5 -152.5 557.5 -147.5 562.5 {name=p2s dir=inout}
L 7 -150 560 -130 560 {}
T {p2s} -125 554 0 0 0.2 0.2 {}
B 5 -152.5 577.5 -147.5 582.5 {name=p2sb dir=inout}
L 7 -150 580 -130 580 {}
T {p2sb} -125 574 0 0 0.2 0.2 {}
B 5 -152.5 597.5 -147.5 602.5 {name=strb dir=inout}
L 7 -150 600 -130 600 {}
T {strb} -125 594 0 0 0.2 0.2 {}
B 5 -152.5 617.5 -147.5 622.5 {name=dvdd dir=inout}
L 7 -150 620 -130 620 {}
T {dvdd} -125 614 0 0 0.2 0.2 {}
B 5 -152.5 637.5 -147.5 642.5 {name=dvss dir=inout}
L 7 -150 640 -130 640 {}
T {dvss} -125 634 0 0 0.2 0.2 {}
T {@symname} -60 685 0 0 0.3 0.3 {}
T {@name} 135 -20 0 0 0.2 0.2 {}
