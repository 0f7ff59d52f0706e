v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {sbcs.sym  Symbol of the self-biased current source} -120 -170 0 0 0.2 0.2 {}
L 4 -100 -80 100 -80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 100 -80 100 80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 100 0 120 0 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdda dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=pd dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=pdb dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=iref dir=out}
T {vdda} 5 -75 0 0 0.2 0.2 {}
T {vss} 5 55 0 0 0.2 0.2 {}
T {pd} -95 -27 0 0 0.2 0.2 {}
T {pdb} -95 13 0 0 0.2 0.2 {}
T {iref} 65 -7 0 0 0.2 0.2 {}
T {@symname} -30 -30 0 0 0.3 0.3 {}
T {@name} 105 -100 0 0 0.2 0.2 {}
