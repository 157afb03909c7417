v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {------------------------------------------------------------
bias.sym   symbol of the bias cell
------------------------------------------------------------} -100 -160 0 0 0.2 0.2 {hide=true}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ibias dir=in}
L 7 -100 0 -80 0 {}
T {ibias} -75 -6 0 0 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=pbias dir=out}
L 7 80 20 100 20 {}
T {pbias} 75 14 0 1 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=avdd dir=inout}
L 7 0 -80 0 -60 {}
T {avdd} 5 -56 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=avss dir=inout}
L 7 0 60 0 80 {}
T {avss} 5 44 0 0 0.2 0.2 {}
T {@symname} -30 20 0 0 0.3 0.3 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
