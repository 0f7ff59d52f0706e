v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
pseudo_res.sch  Balanced PMOS pseudo-resistor, four cells
==============================================================================} -600 -900 0 0 0.3 0.3 {}
T {Each cell is two PMOS back to back, sources and n-well on the midpoint m. The
gate g is held a fixed VSG below m by the loop MF (up), MD1 and MD2 (down), all
with their bodies on their sources, so the cell current does not depend on where
the cell sits and the chain conducts alike in both directions. vpr sets the MD
current through MK and with it the saturation current of each device; the replica
in the bias cell holds it at 0.63 pA, so I0 of the chain is near 80 fA. While fs
is high MFS pulls every gate to vss and the chain follows the fast-settle switches.} -600 -800 0 0 0.25 0.25 {}
T {Ports} -600 -500 0 0 0.3 0.3 {}
C {iopin.sym} -560 -440 0 0 {name=p1 lab=a}
C {iopin.sym} -560 -400 0 0 {name=p2 lab=b}
C {ipin.sym} -560 -360 0 0 {name=p3 lab=vpr}
C {iopin.sym} -560 -320 0 0 {name=p4 lab=vss}
C {iopin.sym} -560 -280 0 0 {name=p5 lab=vdda}
C {ipin.sym} -560 -240 0 0 {name=p6 lab=vbp}
C {ipin.sym} -560 -200 0 0 {name=p7 lab=fs}

T {==============================================================================
Cell 1, a side
==============================================================================} 0 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MA1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l_ma1_s lab=m1}
C {lab_pin.sym} -20 -300 0 0 {name=l_ma1_g lab=g1}
C {lab_pin.sym} 20 -270 0 0 {name=l_ma1_d lab=a}
C {lab_pin.sym} 20 -300 0 0 {name=l_ma1_b lab=m1}
T {minimum width: 0.63 pA near zero VSG at typ, little gate and junction area} 60 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=MB1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -210 0 0 {name=l_mb1_s lab=m1}
C {lab_pin.sym} -20 -180 0 0 {name=l_mb1_g lab=g1}
C {lab_pin.sym} 20 -150 0 0 {name=l_mb1_d lab=n1}
C {lab_pin.sym} 20 -180 0 0 {name=l_mb1_b lab=m1}
T {matched to MA1} 60 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MS1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l_ms1_s lab=vdda}
C {lab_pin.sym} -20 -60 0 0 {name=l_ms1_g lab=vbp}
C {lab_pin.sym} 20 -30 0 0 {name=l_ms1_d lab=h1}
C {lab_pin.sym} 20 -60 0 0 {name=l_ms1_b lab=vdda}
T {3 nA from vbp; long, so its current hardly moves with h} 60 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=MF1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l_mf1_s lab=h1}
C {lab_pin.sym} -20 60 0 0 {name=l_mf1_g lab=m1}
C {lab_pin.sym} 20 90 0 0 {name=l_mf1_d lab=vss}
C {lab_pin.sym} 20 60 0 0 {name=l_mf1_b lab=h1}
T {follower on m; its gate tunnels into m (50 fA at fast_hot for 0.3 um2),
so it is kept small} 60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 180 0 0 {name=MD11 l=2u w=7.2u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 0 {name=l_md11_s lab=h1}
C {lab_pin.sym} -20 180 0 0 {name=l_md11_g lab=j1}
C {lab_pin.sym} 20 210 0 0 {name=l_md11_d lab=j1}
C {lab_pin.sym} 20 180 0 0 {name=l_md11_b lab=h1}
T {48 fingers of the 0.15/2 unit: the two diodes less MF give a VSG for
MA and MB that follows the PMOS threshold, so I0 moves little over the corners} 60 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MD21 l=2u w=7.2u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l_md21_s lab=j1}
C {lab_pin.sym} -20 300 0 0 {name=l_md21_g lab=g1}
C {lab_pin.sym} 20 330 0 0 {name=l_md21_d lab=g1}
C {lab_pin.sym} 20 300 0 0 {name=l_md21_b lab=j1}
T {as MD11} 60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=MK11 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 0 {name=l_mk11_d lab=g1}
C {lab_pin.sym} -20 420 0 0 {name=l_mk11_g lab=vpr}
C {lab_pin.sym} 20 450 0 0 {name=l_mk11_s lab=e11}
C {lab_pin.sym} 20 420 0 0 {name=l_mk11_b lab=vss}
T {four in series: little DIBL as g follows the chain, and at fast_hot
the stack still needs a positive vpr for its 0.3 nA} 60 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MK21 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l_mk21_d lab=e11}
C {lab_pin.sym} -20 520 0 0 {name=l_mk21_g lab=vpr}
C {lab_pin.sym} 20 550 0 0 {name=l_mk21_s lab=e21}
C {lab_pin.sym} 20 520 0 0 {name=l_mk21_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 620 0 0 {name=MK31 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 590 0 0 {name=l_mk31_d lab=e21}
C {lab_pin.sym} -20 620 0 0 {name=l_mk31_g lab=vpr}
C {lab_pin.sym} 20 650 0 0 {name=l_mk31_s lab=e31}
C {lab_pin.sym} 20 620 0 0 {name=l_mk31_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MK41 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l_mk41_d lab=e31}
C {lab_pin.sym} -20 720 0 0 {name=l_mk41_g lab=vpr}
C {lab_pin.sym} 20 750 0 0 {name=l_mk41_s lab=vss}
C {lab_pin.sym} 20 720 0 0 {name=l_mk41_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=MFS11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l_mfs11_d lab=g1}
C {lab_pin.sym} -20 840 0 0 {name=l_mfs11_g lab=fs}
C {lab_pin.sym} 20 870 0 0 {name=l_mfs11_s lab=f1}
C {lab_pin.sym} 20 840 0 0 {name=l_mfs11_b lab=vss}
T {fast-settle pull-down; a stacked pair leaks little into g at fast_hot} 60 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 940 0 0 {name=MFS21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 910 0 0 {name=l_mfs21_d lab=f1}
C {lab_pin.sym} -20 940 0 0 {name=l_mfs21_g lab=fs}
C {lab_pin.sym} 20 970 0 0 {name=l_mfs21_s lab=vss}
C {lab_pin.sym} 20 940 0 0 {name=l_mfs21_b lab=vss}

T {==============================================================================
Cell 2
==============================================================================} 700 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=MA2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -330 0 0 {name=l_ma2_s lab=m2}
C {lab_pin.sym} 680 -300 0 0 {name=l_ma2_g lab=g2}
C {lab_pin.sym} 720 -270 0 0 {name=l_ma2_d lab=n1}
C {lab_pin.sym} 720 -300 0 0 {name=l_ma2_b lab=m2}
T {each device as in cell 1} 760 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -180 0 0 {name=MB2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -210 0 0 {name=l_mb2_s lab=m2}
C {lab_pin.sym} 680 -180 0 0 {name=l_mb2_g lab=g2}
C {lab_pin.sym} 720 -150 0 0 {name=l_mb2_d lab=n2}
C {lab_pin.sym} 720 -180 0 0 {name=l_mb2_b lab=m2}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -60 0 0 {name=MS2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -90 0 0 {name=l_ms2_s lab=vdda}
C {lab_pin.sym} 680 -60 0 0 {name=l_ms2_g lab=vbp}
C {lab_pin.sym} 720 -30 0 0 {name=l_ms2_d lab=h2}
C {lab_pin.sym} 720 -60 0 0 {name=l_ms2_b lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 60 0 0 {name=MF2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 0 {name=l_mf2_s lab=h2}
C {lab_pin.sym} 680 60 0 0 {name=l_mf2_g lab=m2}
C {lab_pin.sym} 720 90 0 0 {name=l_mf2_d lab=vss}
C {lab_pin.sym} 720 60 0 0 {name=l_mf2_b lab=h2}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 180 0 0 {name=MD12 l=2u w=7.2u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 150 0 0 {name=l_md12_s lab=h2}
C {lab_pin.sym} 680 180 0 0 {name=l_md12_g lab=j2}
C {lab_pin.sym} 720 210 0 0 {name=l_md12_d lab=j2}
C {lab_pin.sym} 720 180 0 0 {name=l_md12_b lab=h2}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 300 0 0 {name=MD22 l=2u w=7.2u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 0 {name=l_md22_s lab=j2}
C {lab_pin.sym} 680 300 0 0 {name=l_md22_g lab=g2}
C {lab_pin.sym} 720 330 0 0 {name=l_md22_d lab=g2}
C {lab_pin.sym} 720 300 0 0 {name=l_md22_b lab=j2}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 420 0 0 {name=MK12 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 390 0 0 {name=l_mk12_d lab=g2}
C {lab_pin.sym} 680 420 0 0 {name=l_mk12_g lab=vpr}
C {lab_pin.sym} 720 450 0 0 {name=l_mk12_s lab=e12}
C {lab_pin.sym} 720 420 0 0 {name=l_mk12_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 520 0 0 {name=MK22 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 490 0 0 {name=l_mk22_d lab=e12}
C {lab_pin.sym} 680 520 0 0 {name=l_mk22_g lab=vpr}
C {lab_pin.sym} 720 550 0 0 {name=l_mk22_s lab=e22}
C {lab_pin.sym} 720 520 0 0 {name=l_mk22_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 620 0 0 {name=MK32 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 590 0 0 {name=l_mk32_d lab=e22}
C {lab_pin.sym} 680 620 0 0 {name=l_mk32_g lab=vpr}
C {lab_pin.sym} 720 650 0 0 {name=l_mk32_s lab=e32}
C {lab_pin.sym} 720 620 0 0 {name=l_mk32_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 720 0 0 {name=MK42 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 690 0 0 {name=l_mk42_d lab=e32}
C {lab_pin.sym} 680 720 0 0 {name=l_mk42_g lab=vpr}
C {lab_pin.sym} 720 750 0 0 {name=l_mk42_s lab=vss}
C {lab_pin.sym} 720 720 0 0 {name=l_mk42_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 840 0 0 {name=MFS12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 810 0 0 {name=l_mfs12_d lab=g2}
C {lab_pin.sym} 680 840 0 0 {name=l_mfs12_g lab=fs}
C {lab_pin.sym} 720 870 0 0 {name=l_mfs12_s lab=f2}
C {lab_pin.sym} 720 840 0 0 {name=l_mfs12_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 940 0 0 {name=MFS22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 910 0 0 {name=l_mfs22_d lab=f2}
C {lab_pin.sym} 680 940 0 0 {name=l_mfs22_g lab=fs}
C {lab_pin.sym} 720 970 0 0 {name=l_mfs22_s lab=vss}
C {lab_pin.sym} 720 940 0 0 {name=l_mfs22_b lab=vss}

T {==============================================================================
Cell 3
==============================================================================} 1400 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=MA3 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 0 {name=l_ma3_s lab=m3}
C {lab_pin.sym} 1380 -300 0 0 {name=l_ma3_g lab=g3}
C {lab_pin.sym} 1420 -270 0 0 {name=l_ma3_d lab=n2}
C {lab_pin.sym} 1420 -300 0 0 {name=l_ma3_b lab=m3}
T {each device as in cell 1} 1460 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -180 0 0 {name=MB3 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -210 0 0 {name=l_mb3_s lab=m3}
C {lab_pin.sym} 1380 -180 0 0 {name=l_mb3_g lab=g3}
C {lab_pin.sym} 1420 -150 0 0 {name=l_mb3_d lab=n3}
C {lab_pin.sym} 1420 -180 0 0 {name=l_mb3_b lab=m3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -60 0 0 {name=MS3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -90 0 0 {name=l_ms3_s lab=vdda}
C {lab_pin.sym} 1380 -60 0 0 {name=l_ms3_g lab=vbp}
C {lab_pin.sym} 1420 -30 0 0 {name=l_ms3_d lab=h3}
C {lab_pin.sym} 1420 -60 0 0 {name=l_ms3_b lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 60 0 0 {name=MF3 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l_mf3_s lab=h3}
C {lab_pin.sym} 1380 60 0 0 {name=l_mf3_g lab=m3}
C {lab_pin.sym} 1420 90 0 0 {name=l_mf3_d lab=vss}
C {lab_pin.sym} 1420 60 0 0 {name=l_mf3_b lab=h3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 180 0 0 {name=MD13 l=2u w=7.2u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 150 0 0 {name=l_md13_s lab=h3}
C {lab_pin.sym} 1380 180 0 0 {name=l_md13_g lab=j3}
C {lab_pin.sym} 1420 210 0 0 {name=l_md13_d lab=j3}
C {lab_pin.sym} 1420 180 0 0 {name=l_md13_b lab=h3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=MD23 l=2u w=7.2u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l_md23_s lab=j3}
C {lab_pin.sym} 1380 300 0 0 {name=l_md23_g lab=g3}
C {lab_pin.sym} 1420 330 0 0 {name=l_md23_d lab=g3}
C {lab_pin.sym} 1420 300 0 0 {name=l_md23_b lab=j3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 420 0 0 {name=MK13 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 390 0 0 {name=l_mk13_d lab=g3}
C {lab_pin.sym} 1380 420 0 0 {name=l_mk13_g lab=vpr}
C {lab_pin.sym} 1420 450 0 0 {name=l_mk13_s lab=e13}
C {lab_pin.sym} 1420 420 0 0 {name=l_mk13_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 520 0 0 {name=MK23 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 490 0 0 {name=l_mk23_d lab=e13}
C {lab_pin.sym} 1380 520 0 0 {name=l_mk23_g lab=vpr}
C {lab_pin.sym} 1420 550 0 0 {name=l_mk23_s lab=e23}
C {lab_pin.sym} 1420 520 0 0 {name=l_mk23_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 620 0 0 {name=MK33 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 590 0 0 {name=l_mk33_d lab=e23}
C {lab_pin.sym} 1380 620 0 0 {name=l_mk33_g lab=vpr}
C {lab_pin.sym} 1420 650 0 0 {name=l_mk33_s lab=e33}
C {lab_pin.sym} 1420 620 0 0 {name=l_mk33_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 720 0 0 {name=MK43 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 690 0 0 {name=l_mk43_d lab=e33}
C {lab_pin.sym} 1380 720 0 0 {name=l_mk43_g lab=vpr}
C {lab_pin.sym} 1420 750 0 0 {name=l_mk43_s lab=vss}
C {lab_pin.sym} 1420 720 0 0 {name=l_mk43_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 840 0 0 {name=MFS13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 810 0 0 {name=l_mfs13_d lab=g3}
C {lab_pin.sym} 1380 840 0 0 {name=l_mfs13_g lab=fs}
C {lab_pin.sym} 1420 870 0 0 {name=l_mfs13_s lab=f3}
C {lab_pin.sym} 1420 840 0 0 {name=l_mfs13_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 940 0 0 {name=MFS23 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 910 0 0 {name=l_mfs23_d lab=f3}
C {lab_pin.sym} 1380 940 0 0 {name=l_mfs23_g lab=fs}
C {lab_pin.sym} 1420 970 0 0 {name=l_mfs23_s lab=vss}
C {lab_pin.sym} 1420 940 0 0 {name=l_mfs23_b lab=vss}

T {==============================================================================
Cell 4, b side
==============================================================================} 2100 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -300 0 0 {name=MA4 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -330 0 0 {name=l_ma4_s lab=m4}
C {lab_pin.sym} 2080 -300 0 0 {name=l_ma4_g lab=g4}
C {lab_pin.sym} 2120 -270 0 0 {name=l_ma4_d lab=n3}
C {lab_pin.sym} 2120 -300 0 0 {name=l_ma4_b lab=m4}
T {each device as in cell 1} 2160 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -180 0 0 {name=MB4 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -210 0 0 {name=l_mb4_s lab=m4}
C {lab_pin.sym} 2080 -180 0 0 {name=l_mb4_g lab=g4}
C {lab_pin.sym} 2120 -150 0 0 {name=l_mb4_d lab=b}
C {lab_pin.sym} 2120 -180 0 0 {name=l_mb4_b lab=m4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -60 0 0 {name=MS4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -90 0 0 {name=l_ms4_s lab=vdda}
C {lab_pin.sym} 2080 -60 0 0 {name=l_ms4_g lab=vbp}
C {lab_pin.sym} 2120 -30 0 0 {name=l_ms4_d lab=h4}
C {lab_pin.sym} 2120 -60 0 0 {name=l_ms4_b lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 60 0 0 {name=MF4 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l_mf4_s lab=h4}
C {lab_pin.sym} 2080 60 0 0 {name=l_mf4_g lab=m4}
C {lab_pin.sym} 2120 90 0 0 {name=l_mf4_d lab=vss}
C {lab_pin.sym} 2120 60 0 0 {name=l_mf4_b lab=h4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 180 0 0 {name=MD14 l=2u w=7.2u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 150 0 0 {name=l_md14_s lab=h4}
C {lab_pin.sym} 2080 180 0 0 {name=l_md14_g lab=j4}
C {lab_pin.sym} 2120 210 0 0 {name=l_md14_d lab=j4}
C {lab_pin.sym} 2120 180 0 0 {name=l_md14_b lab=h4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 300 0 0 {name=MD24 l=2u w=7.2u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l_md24_s lab=j4}
C {lab_pin.sym} 2080 300 0 0 {name=l_md24_g lab=g4}
C {lab_pin.sym} 2120 330 0 0 {name=l_md24_d lab=g4}
C {lab_pin.sym} 2120 300 0 0 {name=l_md24_b lab=j4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 420 0 0 {name=MK14 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 390 0 0 {name=l_mk14_d lab=g4}
C {lab_pin.sym} 2080 420 0 0 {name=l_mk14_g lab=vpr}
C {lab_pin.sym} 2120 450 0 0 {name=l_mk14_s lab=e14}
C {lab_pin.sym} 2120 420 0 0 {name=l_mk14_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 520 0 0 {name=MK24 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 490 0 0 {name=l_mk24_d lab=e14}
C {lab_pin.sym} 2080 520 0 0 {name=l_mk24_g lab=vpr}
C {lab_pin.sym} 2120 550 0 0 {name=l_mk24_s lab=e24}
C {lab_pin.sym} 2120 520 0 0 {name=l_mk24_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 620 0 0 {name=MK34 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 590 0 0 {name=l_mk34_d lab=e24}
C {lab_pin.sym} 2080 620 0 0 {name=l_mk34_g lab=vpr}
C {lab_pin.sym} 2120 650 0 0 {name=l_mk34_s lab=e34}
C {lab_pin.sym} 2120 620 0 0 {name=l_mk34_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 720 0 0 {name=MK44 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 690 0 0 {name=l_mk44_d lab=e34}
C {lab_pin.sym} 2080 720 0 0 {name=l_mk44_g lab=vpr}
C {lab_pin.sym} 2120 750 0 0 {name=l_mk44_s lab=vss}
C {lab_pin.sym} 2120 720 0 0 {name=l_mk44_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 840 0 0 {name=MFS14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 810 0 0 {name=l_mfs14_d lab=g4}
C {lab_pin.sym} 2080 840 0 0 {name=l_mfs14_g lab=fs}
C {lab_pin.sym} 2120 870 0 0 {name=l_mfs14_s lab=f4}
C {lab_pin.sym} 2120 840 0 0 {name=l_mfs14_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 940 0 0 {name=MFS24 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 910 0 0 {name=l_mfs24_d lab=f4}
C {lab_pin.sym} 2080 940 0 0 {name=l_mfs24_g lab=fs}
C {lab_pin.sym} 2120 970 0 0 {name=l_mfs24_s lab=vss}
C {lab_pin.sym} 2120 940 0 0 {name=l_mfs24_b lab=vss}
