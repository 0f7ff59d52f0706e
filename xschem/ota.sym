v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* ota.sym  Symbol of the two-stage Miller OTA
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
L 4 -120 -100 120 -100 {}
L 4 -120 100 120 100 {}
L 4 -120 -100 -120 100 {}
L 4 120 -100 120 100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 0 -120 0 {}
L 4 -140 40 -120 40 {}
L 4 -140 60 -120 60 {}
L 4 120 0 140 0 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdda dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -142.5 37.5 -137.5 42.5 {name=pd dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=pdb dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=vbp dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=vbpc dir=in}
B 5 -142.5 -82.5 -137.5 -77.5 {name=inp dir=in}
B 5 -142.5 -62.5 -137.5 -57.5 {name=inn dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=out dir=out}
T {vdda} 5 -115 0 0 0.2 0.2 {}
T {vss} 5 85 0 0 0.2 0.2 {}
T {inp} -115 -87 0 0 0.2 0.2 {}
T {inn} -115 -67 0 0 0.2 0.2 {}
T {vbp} -115 -27 0 0 0.2 0.2 {}
T {vbpc} -115 -7 0 0 0.2 0.2 {}
T {pd} -115 33 0 0 0.2 0.2 {}
T {pdb} -115 53 0 0 0.2 0.2 {}
T {out} 90 -7 0 0 0.2 0.2 {}
T {@symname} -30 -30 0 0 0.3 0.3 {}
T {@name} 125 -120 0 0 0.2 0.2 {}
