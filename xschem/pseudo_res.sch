v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pseudo_res.sch  Four series PMOS pseudo-resistor} -300 -260 0 0 0.6 0.6 {}
T {Four NMOS share the output swing, about 75 mV each at full scale.
The OTA input gates draw 0.1 to 0.3 pA through the thin oxide, and that
current must flow into the floating input through these devices. An NMOS
whose source is the floating node conducts it exponentially, so the node
settles a little below vcm at about 4 n phi_t / I of resistance. A PMOS
with a fixed gate would saturate in this direction at its forward current.
vpr holds each device near 50 fA at zero VDS, below the gate current.} -300 -220 0 0 0.4 0.4 {}
C {iopin.sym} -260 0 0 0 {name=p1 lab=a}
C {iopin.sym} -260 40 0 0 {name=p2 lab=b}
C {ipin.sym} -260 80 0 0 {name=p3 lab=vpr}
C {iopin.sym} -260 120 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1s lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l1g lab=vpr}
C {lab_pin.sym} 20 30 0 0 {name=l1d lab=n1}
C {lab_pin.sym} 20 0 0 0 {name=l1b lab=vss}
T {narrowest, longest unit: least current per volt of vpr, least junction area} 60 -10 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l2s lab=n1}
C {lab_pin.sym} -20 120 0 0 {name=l2g lab=vpr}
C {lab_pin.sym} 20 150 0 0 {name=l2d lab=n2}
C {lab_pin.sym} 20 120 0 0 {name=l2b lab=vss}
T {same unit as M1} 60 110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l3s lab=n2}
C {lab_pin.sym} -20 240 0 0 {name=l3g lab=vpr}
C {lab_pin.sym} 20 270 0 0 {name=l3d lab=n3}
C {lab_pin.sym} 20 240 0 0 {name=l3b lab=vss}
T {same unit as M1} 60 230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=M4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l4s lab=n3}
C {lab_pin.sym} -20 360 0 0 {name=l4g lab=vpr}
C {lab_pin.sym} 20 390 0 0 {name=l4d lab=b}
C {lab_pin.sym} 20 360 0 0 {name=l4b lab=vss}
T {same unit as M1} 60 350 0 0 0.3 0.3 {}
