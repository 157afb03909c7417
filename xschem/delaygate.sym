v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 -40 30 40 30 {}
L 4 -40 -30 -40 30 {}
L 4 40 -30 40 30 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 -60 20 -40 20 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=in dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=out}
B 5 -62.5 17.5 -57.5 22.5 {name=en dir=in}
B 5 -2.5 -52.5 2.5 -47.5 {name=dvdd dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=dvss dir=inout}
T {in} -35 -10 0 0 0.2 0.2 {}
T {en} -35 12 0 0 0.2 0.2 {}
T {out} 35 -6 0 1 0.2 0.2 {}
T {D&} -8 -16 0 0 0.3 0.3 {}
T {@name} 45 -45 0 0 0.2 0.2 {}
T {@symname} -40 55 0 0 0.2 0.2 {}
