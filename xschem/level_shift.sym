v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* level_shift.sym  Symbol of the vddd to vdda level shifter
* ==============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -40 -80 -40 -60 {}
L 4 40 -80 40 -60 {}
L 4 0 60 0 80 {}
L 4 -80 0 -60 0 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
B 5 -42.5 -82.5 -37.5 -77.5 {name=vdda dir=inout}
B 5 37.5 -82.5 42.5 -77.5 {name=vddd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=out dir=out}
B 5 77.5 17.5 82.5 22.5 {name=outb dir=out}
T {vdda} -50 -55 0 0 0.2 0.2 {}
T {vddd} 30 -55 0 0 0.2 0.2 {}
T {vss} -10 40 0 0 0.2 0.2 {}
T {in} -55 -7 0 0 0.2 0.2 {}
T {out} 25 -27 0 0 0.2 0.2 {}
T {outb} 20 13 0 0 0.2 0.2 {}
T {@symname} -40 -105 0 0 0.2 0.2 {}
T {@name} 65 -55 0 0 0.2 0.2 {}
