v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sbcs.sch  Resistorless self-biased current source, symmetric topology} -800 -560 0 0 0.6 0.6 {}
T {Topology of "Design of an Ultra-Low-Power Current Source", Sections 4 and 5.
Sizes of M1 to M11 come from build/sizing/sbcs.txt (sizing/sbcs_sizes.tcl).
One nMOS unit and one pMOS unit, W 1 um L 10 um; arrays are series units with
index 0 at the source end. Junction areas are left to the kit's subcircuits.} -800 -500 0 0 0.35 0.35 {}
T {M8c is not in the paper. In weak inversion the kit's long nMOS gains about
30 % of current from 0.3 to 1.1 V of VDS, and a series association of M8
alone still gave 13 %/V of line sensitivity, so M8c holds the drain of M8
near the gate of M9 and the vdda swing falls on M8c.} -800 -380 0 0 0.35 0.35 {}

C {iopin.sym} -800 -200 0 0 {name=p1 lab=vdda}
C {iopin.sym} -800 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -800 -120 0 0 {name=p3 lab=pd}
C {ipin.sym} -800 -80 0 0 {name=p4 lab=pdb}
C {opin.sym} -800 -40 0 0 {name=p5 lab=iref}

T {pMOS mirror} 0 -150 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M7A l=10u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_m7a_s lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l_m7a_g lab=vbp}
C {lab_pin.sym} 20 30 0 0 {name=l_m7a_d lab=m7n[0]}
C {lab_pin.sym} 20 0 0 0 {name=l_m7a_b lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=M7B[3:0] l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l_m7b_s lab=m7n[3:0]}
C {lab_pin.sym} -20 120 0 0 {name=l_m7b_g lab=vbp}
C {lab_pin.sym} 20 150 0 0 {name=l_m7b_d lab=vbp,m7n[3:1]}
C {lab_pin.sym} 20 120 0 0 {name=l_m7b_b lab=vdda}
T {M7: 2 1 1 1 1 units, S 0.022, i_f 8; the long
series halves gm/I for matching and raises the Early voltage} 40 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M5A l=10u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l_m5a_s lab=vdda}
C {lab_pin.sym} 280 0 0 0 {name=l_m5a_g lab=vbp}
C {lab_pin.sym} 320 30 0 0 {name=l_m5a_d lab=m5n[0]}
C {lab_pin.sym} 320 0 0 0 {name=l_m5a_b lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 120 0 0 {name=M5B[3:0] l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 90 0 0 {name=l_m5b_s lab=m5n[3:0]}
C {lab_pin.sym} 280 120 0 0 {name=l_m5b_g lab=vbp}
C {lab_pin.sym} 320 150 0 0 {name=l_m5b_d lab=vg1,m5n[3:1]}
C {lab_pin.sym} 320 120 0 0 {name=l_m5b_b lab=vdda}
T {M5: as M7, N = 1} 340 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M6A l=10u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l_m6a_s lab=vdda}
C {lab_pin.sym} 580 0 0 0 {name=l_m6a_g lab=vbp}
C {lab_pin.sym} 620 30 0 0 {name=l_m6a_d lab=m6n[0]}
C {lab_pin.sym} 620 0 0 0 {name=l_m6a_b lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 120 0 0 {name=M6B[3:0] l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 90 0 0 {name=l_m6b_s lab=m6n[3:0]}
C {lab_pin.sym} 580 120 0 0 {name=l_m6b_g lab=vbp}
C {lab_pin.sym} 620 150 0 0 {name=l_m6b_d lab=vbn,m6n[3:1]}
C {lab_pin.sym} 620 120 0 0 {name=l_m6b_b lab=vdda}
T {M6: as M7} 640 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M10A l=10u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l_m10a_s lab=vdda}
C {lab_pin.sym} 880 0 0 0 {name=l_m10a_g lab=vbp}
C {lab_pin.sym} 920 30 0 0 {name=l_m10a_d lab=m10n[0]}
C {lab_pin.sym} 920 0 0 0 {name=l_m10a_b lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 120 0 0 {name=M10B[3:0] l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 90 0 0 {name=l_m10b_s lab=m10n[3:0]}
C {lab_pin.sym} 880 120 0 0 {name=l_m10b_g lab=vbp}
C {lab_pin.sym} 920 150 0 0 {name=l_m10b_d lab=vg3,m10n[3:1]}
C {lab_pin.sym} 920 120 0 0 {name=l_m10b_b lab=vdda}
T {M10: as M7} 940 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M11A l=10u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l_m11a_s lab=vdda}
C {lab_pin.sym} 1180 0 0 0 {name=l_m11a_g lab=vbp}
C {lab_pin.sym} 1220 30 0 0 {name=l_m11a_d lab=m11n[0]}
C {lab_pin.sym} 1220 0 0 0 {name=l_m11a_b lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 120 0 0 {name=M11B[3:0] l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 90 0 0 {name=l_m11b_s lab=m11n[3:0]}
C {lab_pin.sym} 1180 120 0 0 {name=l_m11b_g lab=vbp}
C {lab_pin.sym} 1220 150 0 0 {name=l_m11b_d lab=iref,m11n[3:1]}
C {lab_pin.sym} 1220 120 0 0 {name=l_m11b_b lab=vdda}
T {M11: as M7, output copy} 1240 160 0 0 0.25 0.25 {}

T {Moderate-inversion self-cascode} 0 170 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M2[5:0] l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l_m2_d lab=vg1,m2n[4:0]}
C {lab_pin.sym} -20 300 0 0 {name=l_m2_g lab=vg1}
C {lab_pin.sym} 20 330 0 0 {name=l_m2_s lab=m2n[4:0],vx}
C {lab_pin.sym} 20 300 0 0 {name=l_m2_b lab=vss}
T {M2: 6 units in series, S2 = N Iref / (3 I_SQ), i_f2 = 3} 40 340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 460 0 0 {name=M1C[15:0] l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l_m1c_d lab=vx,m1n[16:2]}
C {lab_pin.sym} -20 460 0 0 {name=l_m1c_g lab=vg1}
C {lab_pin.sym} 20 490 0 0 {name=l_m1c_s lab=m1n[16:1]}
C {lab_pin.sym} 20 460 0 0 {name=l_m1c_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 520 0 0 {name=M1B l=10u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 490 0 0 {name=l_m1b_d lab=m1n[1]}
C {lab_pin.sym} 130 520 0 0 {name=l_m1b_g lab=vg1}
C {lab_pin.sym} 170 550 0 0 {name=l_m1b_s lab=m1n[0]}
C {lab_pin.sym} 170 520 0 0 {name=l_m1b_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 580 0 0 {name=M1A l=10u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l_m1a_d lab=m1n[0]}
C {lab_pin.sym} -20 580 0 0 {name=l_m1a_g lab=vg1}
C {lab_pin.sym} 20 610 0 0 {name=l_m1a_s lab=vss}
C {lab_pin.sym} 20 580 0 0 {name=l_m1a_b lab=vss}
T {M1: 3, 2 and 16 single units, S2/S1 = 2.81 from (7) to (9)} 40 620 0 0 0.25 0.25 {}

T {Weak-inversion self-cascode} 400 170 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M4 l=10u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l_m4_d lab=vg3}
C {lab_pin.sym} 380 300 0 0 {name=l_m4_g lab=vg3}
C {lab_pin.sym} 420 330 0 0 {name=l_m4_s lab=vw}
C {lab_pin.sym} 420 300 0 0 {name=l_m4_b lab=vss}
T {M4: 10 units in parallel, S4 = 1, i_f4 0.05} 440 340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 460 0 0 {name=M3[7:0] l=10u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l_m3_d lab=vw,m3n[6:0]}
C {lab_pin.sym} 380 460 0 0 {name=l_m3_g lab=vg3}
C {lab_pin.sym} 420 490 0 0 {name=l_m3_s lab=m3n[6:0],vss}
C {lab_pin.sym} 420 460 0 0 {name=l_m3_b lab=vss}
T {M3: eight columns of 5 units, S4/S3 = 16 for V_x = phi_t ln 33} 440 500 0 0 0.25 0.25 {}

T {K pair and cascode} 800 170 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M9 l=10u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l_m9_d lab=vbn}
C {lab_pin.sym} 780 300 0 0 {name=l_m9_g lab=vbn}
C {lab_pin.sym} 820 330 0 0 {name=l_m9_s lab=vw}
C {lab_pin.sym} 820 300 0 0 {name=l_m9_b lab=vss}
T {M9: 10 units in parallel, S9 = 1 keeps weak inversion} 840 340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 460 0 0 {name=M8 l=10u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l_m8_d lab=y}
C {lab_pin.sym} 780 460 0 0 {name=l_m8_g lab=vbn}
C {lab_pin.sym} 820 490 0 0 {name=l_m8_s lab=vx}
C {lab_pin.sym} 820 460 0 0 {name=l_m8_b lab=vss}
T {M8: as M9, K = 1} 840 500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 620 0 0 {name=M8CB l=10u w=7u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 590 0 0 {name=l_m8cb_d lab=vbp}
C {lab_pin.sym} 780 620 0 0 {name=l_m8cb_g lab=vg1}
C {lab_pin.sym} 820 650 0 0 {name=l_m8cb_s lab=m8cn}
C {lab_pin.sym} 820 620 0 0 {name=l_m8cb_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 740 0 0 {name=M8CA l=10u w=9u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 710 0 0 {name=l_m8ca_d lab=m8cn}
C {lab_pin.sym} 780 740 0 0 {name=l_m8ca_g lab=vg1}
C {lab_pin.sym} 820 770 0 0 {name=l_m8ca_s lab=y}
C {lab_pin.sym} 820 740 0 0 {name=l_m8ca_b lab=vss}
T {M8c: 9 7 units, S 0.39, i_f 0.13 puts y at vbn} 840 780 0 0 0.25 0.25 {}

T {Start-up} 1300 170 0 0 0.5 0.5 {}
T {kick is high while pd is low and sense is low. sense is charged by MS, a
copy of the M7 current, and discharged through ME and MT, a copy of the M3
forward current. That copy exceeds the M7 copy only while V_x is collapsed
(below about 0.8 phi_t), so the kick holds until the core runs and then lets
go; ME then opens the path and the start-up draws leakage only.} 1300 -350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 300 0 0 {name=MS l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 270 0 0 {name=l_ms_s lab=vdda}
C {lab_pin.sym} 1280 300 0 0 {name=l_ms_g lab=vbp}
C {lab_pin.sym} 1320 330 0 0 {name=l_ms_d lab=sense}
C {lab_pin.sym} 1320 300 0 0 {name=l_ms_b lab=vdda}
T {MS: one unit, 4.5 times the M7 current} 1340 340 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1500 300 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 270 0 0 {name=l_c1_a lab=sense}
C {lab_pin.sym} 1500 330 0 0 {name=l_c1_b lab=vss}
T {C1: 150 fF holds sense low against coupling on a fast ramp} 1520 340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 460 0 0 {name=ME l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 430 0 0 {name=l_me_d lab=sense}
C {lab_pin.sym} 1280 460 0 0 {name=l_me_g lab=kick}
C {lab_pin.sym} 1320 490 0 0 {name=l_me_s lab=tsen}
C {lab_pin.sym} 1320 460 0 0 {name=l_me_b lab=vss}
T {ME: minimum switch} 1340 500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 620 0 0 {name=MTB l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 590 0 0 {name=l_mtb_d lab=tsen}
C {lab_pin.sym} 1280 620 0 0 {name=l_mtb_g lab=vg3}
C {lab_pin.sym} 1320 650 0 0 {name=l_mtb_s lab=mtn}
C {lab_pin.sym} 1320 620 0 0 {name=l_mtb_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 740 0 0 {name=MTA l=10u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 710 0 0 {name=l_mta_d lab=mtn}
C {lab_pin.sym} 1280 740 0 0 {name=l_mta_g lab=vg3}
C {lab_pin.sym} 1320 770 0 0 {name=l_mta_s lab=vss}
C {lab_pin.sym} 1320 740 0 0 {name=l_mta_b lab=vss}
T {MT: 3 1 units, 1.2 S3, scaled with MS; MS wins
once V_x exceeds 0.8 phi_t} 1340 780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=MN1 l=0.6u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l_mn1_s lab=vdda}
C {lab_pin.sym} 1780 300 0 0 {name=l_mn1_g lab=pd}
C {lab_pin.sym} 1820 330 0 0 {name=l_mn1_d lab=norn}
C {lab_pin.sym} 1820 300 0 0 {name=l_mn1_b lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 420 0 0 {name=MN2 l=0.6u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 390 0 0 {name=l_mn2_s lab=norn}
C {lab_pin.sym} 1780 420 0 0 {name=l_mn2_g lab=sense}
C {lab_pin.sym} 1820 450 0 0 {name=l_mn2_d lab=kick}
C {lab_pin.sym} 1820 420 0 0 {name=l_mn2_b lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 560 0 0 {name=MN3 l=0.6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 530 0 0 {name=l_mn3_d lab=kick}
C {lab_pin.sym} 1780 560 0 0 {name=l_mn3_g lab=sense}
C {lab_pin.sym} 1820 590 0 0 {name=l_mn3_s lab=vss}
C {lab_pin.sym} 1820 560 0 0 {name=l_mn3_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 560 0 0 {name=MN4 l=0.6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 530 0 0 {name=l_mn4_d lab=kick}
C {lab_pin.sym} 1980 560 0 0 {name=l_mn4_g lab=pd}
C {lab_pin.sym} 2020 590 0 0 {name=l_mn4_s lab=vss}
C {lab_pin.sym} 2020 560 0 0 {name=l_mn4_b lab=vss}
T {MN1 to MN4: NOR of sense and pd, 0.3 um wide and 0.6 um long. With
shorter devices ngspice stopped on the pd node (timestep too small) as the
kick let go, on a 1 us ramp at slow_cold and in some mismatch samples.} 1840 620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 300 0 0 {name=MK[1:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 270 0 0 {name=l_mk_d lab=vbp,kn}
C {lab_pin.sym} 2180 300 0 0 {name=l_mk_g lab=kick}
C {lab_pin.sym} 2220 330 0 0 {name=l_mk_s lab=kn,vss}
C {lab_pin.sym} 2220 300 0 0 {name=l_mk_b lab=vss}
T {MK: kick, two minimum devices in series so that
the clamped vbp sees two off nMOS in power-down} 2240 340 0 0 0.25 0.25 {}

T {Power-down clamps} 0 880 0 0 0.5 0.5 {}
T {Minimum-length devices in pairs: at fast_hot a long nMOS at VGS = 0 leaks
about 1 nA per um of width, which would unbalance M8 and M9.} 0 820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MC1[1:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l_mc1_d lab=vg1,c1n}
C {lab_pin.sym} -20 1000 0 0 {name=l_mc1_g lab=pd}
C {lab_pin.sym} 20 1030 0 0 {name=l_mc1_s lab=c1n,vss}
C {lab_pin.sym} 20 1000 0 0 {name=l_mc1_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=MC2[1:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l_mc2_d lab=vg3,c2n}
C {lab_pin.sym} 280 1000 0 0 {name=l_mc2_g lab=pd}
C {lab_pin.sym} 320 1030 0 0 {name=l_mc2_s lab=c2n,vss}
C {lab_pin.sym} 320 1000 0 0 {name=l_mc2_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MC3[1:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l_mc3_d lab=vbn,c3n}
C {lab_pin.sym} 580 1000 0 0 {name=l_mc3_g lab=pd}
C {lab_pin.sym} 620 1030 0 0 {name=l_mc3_s lab=c3n,vss}
C {lab_pin.sym} 620 1000 0 0 {name=l_mc3_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=MC4[1:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=l_mc4_d lab=sense,c4n}
C {lab_pin.sym} 880 1000 0 0 {name=l_mc4_g lab=pd}
C {lab_pin.sym} 920 1030 0 0 {name=l_mc4_s lab=c4n,vss}
C {lab_pin.sym} 920 1000 0 0 {name=l_mc4_b lab=vss}
T {MC1 to MC4: vg1, vg3, vbn and sense to vss} 40 1040 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MC5 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l_mc5_s lab=vdda}
C {lab_pin.sym} 1180 1000 0 0 {name=l_mc5_g lab=pdb}
C {lab_pin.sym} 1220 1030 0 0 {name=l_mc5_d lab=vbp}
C {lab_pin.sym} 1220 1000 0 0 {name=l_mc5_b lab=vdda}
T {MC5: vbp to vdda, 1 um long for low leakage} 1240 1040 0 0 0.25 0.25 {}

