v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
bias.sch  Bias mirrors, vcm reference and buffer, vpr servo
==============================================================================} -600 -1500 0 0 0.3 0.3 {}
T {Ports} -600 -1300 0 0 0.3 0.3 {}
C {iopin.sym} -560 -1240 0 0 {name=p1 lab=vdda}
C {iopin.sym} -560 -1200 0 0 {name=p2 lab=vss}
C {ipin.sym} -560 -1160 0 0 {name=p3 lab=pd}
C {ipin.sym} -560 -1120 0 0 {name=p4 lab=pdb}
C {iopin.sym} -560 -1080 0 0 {name=p5 lab=iref}
C {opin.sym} -560 -1040 0 0 {name=p6 lab=vcm}
C {opin.sym} -560 -1000 0 0 {name=p7 lab=vbp}
C {opin.sym} -560 -960 0 0 {name=p8 lab=vbpc}
C {opin.sym} -560 -920 0 0 {name=p9 lab=vpr}
C {ipin.sym} -560 -880 0 0 {name=p10 lab=fs}

T {==============================================================================
Input stack and cascoded mirrors
==============================================================================} 0 -1500 0 0 0.3 0.3 {}
T {The cascode gates sit on iref itself, one VGS above n0. No node of the
mirror depends on an output of the cell, so the mirror has no zero-current state
of its own.} 0 -1400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1200 0 0 {name=MN0C l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -1230 0 0 {name=l_mn0c_d lab=iref}
C {lab_pin.sym} -20 -1200 0 0 {name=l_mn0c_g lab=iref}
C {lab_pin.sym} 20 -1170 0 0 {name=l_mn0c_s lab=n0}
C {lab_pin.sym} 20 -1200 0 0 {name=l_mn0c_b lab=vss}
T {cascode diode, one tenth of MN1C so n1c and n2c sit at n0} 60 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1060 0 0 {name=MN0 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -1090 0 0 {name=l_mn0_d lab=n0}
C {lab_pin.sym} -20 -1060 0 0 {name=l_mn0_g lab=n0}
C {lab_pin.sym} 20 -1030 0 0 {name=l_mn0_s lab=vss}
C {lab_pin.sym} 20 -1060 0 0 {name=l_mn0_b lab=vss}
T {unit, i_f near 3 at 10 nA: VGS keeps 4 phi_t at fast_hot} 60 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -920 0 0 {name=MN1C l=2u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -950 0 0 {name=l_mn1c_d lab=vbp}
C {lab_pin.sym} -20 -920 0 0 {name=l_mn1c_g lab=iref}
C {lab_pin.sym} 20 -890 0 0 {name=l_mn1c_s lab=n1c}
C {lab_pin.sym} 20 -920 0 0 {name=l_mn1c_b lab=vss}
T {ten cascode units; two off NMOS under the vbp clamp in power-down} 60 -930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -780 0 0 {name=MN1 l=10u w=1.5u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -810 0 0 {name=l_mn1_d lab=n1c}
C {lab_pin.sym} -20 -780 0 0 {name=l_mn1_g lab=n0}
C {lab_pin.sym} 20 -750 0 0 {name=l_mn1_s lab=vss}
C {lab_pin.sym} 20 -780 0 0 {name=l_mn1_b lab=vss}
T {ten units, 100 nA into the vbp branch} 60 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -640 0 0 {name=MN2C l=2u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -670 0 0 {name=l_mn2c_d lab=vbpc}
C {lab_pin.sym} -20 -640 0 0 {name=l_mn2c_g lab=iref}
C {lab_pin.sym} 20 -610 0 0 {name=l_mn2c_s lab=n2c}
C {lab_pin.sym} 20 -640 0 0 {name=l_mn2c_b lab=vss}
T {five cascode units} 60 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -500 0 0 {name=MN2 l=10u w=0.75u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 0 {name=l_mn2_d lab=n2c}
C {lab_pin.sym} -20 -500 0 0 {name=l_mn2_g lab=n0}
C {lab_pin.sym} 20 -470 0 0 {name=l_mn2_s lab=vss}
C {lab_pin.sym} 20 -500 0 0 {name=l_mn2_b lab=vss}
T {five units, 50 nA into the vbpc diode} 60 -510 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -320 0 0 {name=MP0 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -350 0 0 {name=l_mp0_s lab=vdda}
C {lab_pin.sym} -20 -320 0 0 {name=l_mp0_g lab=vbp}
C {lab_pin.sym} 20 -290 0 0 {name=l_mp0_d lab=np0}
C {lab_pin.sym} 20 -320 0 0 {name=l_mp0_b lab=vdda}
T {the 100 nA unit that the OTA copies, i_f near 3} 60 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=MPC0 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -210 0 0 {name=l_mpc0_s lab=np0}
C {lab_pin.sym} -20 -180 0 0 {name=l_mpc0_g lab=vbpc}
C {lab_pin.sym} 20 -150 0 0 {name=l_mpc0_d lab=vbp}
C {lab_pin.sym} 20 -180 0 0 {name=l_mpc0_b lab=vdda}
T {the OTA's 8/4 um cascode, so the unit VSD matches theirs} 60 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -40 0 0 {name=MP3 l=10u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l_mp3_s lab=vdda}
C {lab_pin.sym} -20 -40 0 0 {name=l_mp3_g lab=vbpc}
C {lab_pin.sym} 20 -10 0 0 {name=l_mp3_d lab=vbpc}
C {lab_pin.sym} 20 -40 0 0 {name=l_mp3_b lab=vdda}
T {narrow and long: vbpc splits the VSG of MP0 between MP0 and MPC0,
about 0.15 V each at fast_hot} 60 -50 0 0 0.2 0.2 {}

T {==============================================================================
vcm reference
==============================================================================} 800 -1500 0 0 0.3 0.3 {}
T {vref is two steps of a PMOS VSG less an NMOS VGS. Process and temperature move
both thresholds alike, so each step holds near 0.26 V at every corner.} 800 -1400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -1200 0 0 {name=MPS1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -1230 0 0 {name=l_mps1_s lab=vdda}
C {lab_pin.sym} 780 -1200 0 0 {name=l_mps1_g lab=vbp}
C {lab_pin.sym} 820 -1170 0 0 {name=l_mps1_d lab=x1}
C {lab_pin.sym} 820 -1200 0 0 {name=l_mps1_b lab=vdda}
T {10 nA} 860 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -1060 0 0 {name=MPA1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -1090 0 0 {name=l_mpa1_s lab=x1}
C {lab_pin.sym} 780 -1060 0 0 {name=l_mpa1_g lab=vss}
C {lab_pin.sym} 820 -1030 0 0 {name=l_mpa1_d lab=vss}
C {lab_pin.sym} 820 -1060 0 0 {name=l_mpa1_b lab=x1}
T {first VSG, body on its source} 860 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -920 0 0 {name=MNB1 l=10u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -950 0 0 {name=l_mnb1_d lab=vdda}
C {lab_pin.sym} 780 -920 0 0 {name=l_mnb1_g lab=x1}
C {lab_pin.sym} 820 -890 0 0 {name=l_mnb1_s lab=y1}
C {lab_pin.sym} 820 -920 0 0 {name=l_mnb1_b lab=vss}
T {first VGS; the width sets the step and its corner drift} 860 -930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -780 0 0 {name=MNS1A l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -810 0 0 {name=l_mns1a_d lab=y1}
C {lab_pin.sym} 780 -780 0 0 {name=l_mns1a_g lab=n0}
C {lab_pin.sym} 820 -750 0 0 {name=l_mns1a_s lab=ny1a}
C {lab_pin.sym} 820 -780 0 0 {name=l_mns1a_b lab=vss}
T {three units in series, 3.3 nA} 860 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -640 0 0 {name=MNS1B l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -670 0 0 {name=l_mns1b_d lab=ny1a}
C {lab_pin.sym} 780 -640 0 0 {name=l_mns1b_g lab=n0}
C {lab_pin.sym} 820 -610 0 0 {name=l_mns1b_s lab=ny1b}
C {lab_pin.sym} 820 -640 0 0 {name=l_mns1b_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -500 0 0 {name=MNS1C l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -530 0 0 {name=l_mns1c_d lab=ny1b}
C {lab_pin.sym} 780 -500 0 0 {name=l_mns1c_g lab=n0}
C {lab_pin.sym} 820 -470 0 0 {name=l_mns1c_s lab=vss}
C {lab_pin.sym} 820 -500 0 0 {name=l_mns1c_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -320 0 0 {name=MPS2 l=10u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -350 0 0 {name=l_mps2_s lab=vdda}
C {lab_pin.sym} 780 -320 0 0 {name=l_mps2_g lab=vbp}
C {lab_pin.sym} 820 -290 0 0 {name=l_mps2_d lab=x2}
C {lab_pin.sym} 820 -320 0 0 {name=l_mps2_b lab=vdda}
T {30 nA} 860 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -180 0 0 {name=MPA2 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -210 0 0 {name=l_mpa2_s lab=x2}
C {lab_pin.sym} 780 -180 0 0 {name=l_mpa2_g lab=y1}
C {lab_pin.sym} 820 -150 0 0 {name=l_mpa2_d lab=vss}
C {lab_pin.sym} 820 -180 0 0 {name=l_mpa2_b lab=x2}
T {second VSG; its drain goes to vss, not to y1, so the 3.3 nA
of MNB1 is not a difference of two mirror currents} 860 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -40 0 0 {name=MNB2 l=10u w=4.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -70 0 0 {name=l_mnb2_d lab=vdda}
C {lab_pin.sym} 780 -40 0 0 {name=l_mnb2_g lab=x2}
C {lab_pin.sym} 820 -10 0 0 {name=l_mnb2_s lab=vref}
C {lab_pin.sym} 820 -40 0 0 {name=l_mnb2_b lab=vss}
T {second VGS at MNB1's density; 10 nA so that the servo replica
on vref moves it by under 1 mV} 860 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MNS2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l_mns2_d lab=vref}
C {lab_pin.sym} 780 100 0 0 {name=l_mns2_g lab=n0}
C {lab_pin.sym} 820 130 0 0 {name=l_mns2_s lab=vss}
C {lab_pin.sym} 820 100 0 0 {name=l_mns2_b lab=vss}
T {one unit, 10 nA} 860 90 0 0 0.2 0.2 {}

T {==============================================================================
vcm buffer
==============================================================================} 1600 -1500 0 0 0.3 0.3 {}
T {While fs is high MNSW adds about 1 uA to the tail, enough to recharge
Cin + Cf + Cp (63 to 83 pF) from vss in about 40 us.} 1600 -1400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -1200 0 0 {name=MPA l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -1230 0 0 {name=l_mpa_s lab=vdda}
C {lab_pin.sym} 1580 -1200 0 0 {name=l_mpa_g lab=na}
C {lab_pin.sym} 1620 -1170 0 0 {name=l_mpa_d lab=na}
C {lab_pin.sym} 1620 -1200 0 0 {name=l_mpa_b lab=vdda}
T {mirror diode, moderate inversion at the 0.5 uA of the boost} 1660 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -1060 0 0 {name=MPB l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -1090 0 0 {name=l_mpb_s lab=vdda}
C {lab_pin.sym} 1580 -1060 0 0 {name=l_mpb_g lab=na}
C {lab_pin.sym} 1620 -1030 0 0 {name=l_mpb_d lab=vcm}
C {lab_pin.sym} 1620 -1060 0 0 {name=l_mpb_b lab=vdda}
T {matched to MPA} 1660 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -920 0 0 {name=MNPA l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -950 0 0 {name=l_mnpa_d lab=na}
C {lab_pin.sym} 1580 -920 0 0 {name=l_mnpa_g lab=vref}
C {lab_pin.sym} 1620 -890 0 0 {name=l_mnpa_s lab=nt}
C {lab_pin.sym} 1620 -920 0 0 {name=l_mnpa_b lab=vss}
T {nMOS pair: vcm near 0.53 V leaves the tail 0.2 V; L 4 um for low DIBL offset} 1660 -930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -780 0 0 {name=MNPB l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -810 0 0 {name=l_mnpb_d lab=vcm}
C {lab_pin.sym} 1580 -780 0 0 {name=l_mnpb_g lab=vcm}
C {lab_pin.sym} 1620 -750 0 0 {name=l_mnpb_s lab=nt}
C {lab_pin.sym} 1620 -780 0 0 {name=l_mnpb_b lab=vss}
T {matched to MNPA} 1660 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -640 0 0 {name=MNT l=10u w=0.75u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -670 0 0 {name=l_mnt_d lab=nt}
C {lab_pin.sym} 1580 -640 0 0 {name=l_mnt_g lab=n0}
C {lab_pin.sym} 1620 -610 0 0 {name=l_mnt_s lab=vss}
C {lab_pin.sym} 1620 -640 0 0 {name=l_mnt_b lab=vss}
T {five units, 50 nA tail} 1660 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -500 0 0 {name=MNSW l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -530 0 0 {name=l_mnsw_d lab=nt}
C {lab_pin.sym} 1580 -500 0 0 {name=l_mnsw_g lab=fs}
C {lab_pin.sym} 1620 -470 0 0 {name=l_mnsw_s lab=nb}
C {lab_pin.sym} 1620 -500 0 0 {name=l_mnsw_b lab=vss}
T {boost switch, closed while fs is high} 1660 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -360 0 0 {name=MNTB l=2u w=9u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -390 0 0 {name=l_mntb_d lab=nb}
C {lab_pin.sym} 1580 -360 0 0 {name=l_mntb_g lab=n0}
C {lab_pin.sym} 1620 -330 0 0 {name=l_mntb_s lab=vss}
C {lab_pin.sym} 1620 -360 0 0 {name=l_mntb_b lab=vss}
T {boost tail, about 0.9 uA. At L = 2 um it runs at a third of the
density of the long n0 diode, hence 100 times its width, not 33} 1660 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -200 0 0 {name=CV model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -230 0 0 {name=l_cv_t lab=vcm}
C {lab_pin.sym} 1600 -170 0 0 {name=l_cv_b lab=vss}
T {1 pF floor on the load, so the output pole stays dominant with the
switches open and only Cf and the converter on vcm} 1640 -210 0 0 0.2 0.2 {}

T {==============================================================================
vpr servo
==============================================================================} 2400 -1640 0 0 0.3 0.3 {}
T {A replica of one pseudo-resistor cell, with 200 fingers of its PMOS in place of
the pair, sits on vref and is held at 125 pA (a 1:80 copy of iref) by the
integrator MNC and CC. Each pseudo-resistor device then carries 0.63 pA in
saturation, and a chain of four cells has I0 near 80 fA.} 2400 -1560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -1200 0 0 {name=MDV1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -1230 0 0 {name=l_mdv1_d lab=ndc}
C {lab_pin.sym} 2380 -1200 0 0 {name=l_mdv1_g lab=n0}
C {lab_pin.sym} 2420 -1170 0 0 {name=l_mdv1_s lab=ndv1}
C {lab_pin.sym} 2420 -1200 0 0 {name=l_mdv1_b lab=vss}
T {eight units in series, 1.25 nA: the same unit as MN0 keeps
the ratio exact in any inversion region} 2460 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -1340 0 0 {name=MDVC l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -1370 0 0 {name=l_mdvc_d lab=np}
C {lab_pin.sym} 2380 -1340 0 0 {name=l_mdvc_g lab=iref}
C {lab_pin.sym} 2420 -1310 0 0 {name=l_mdvc_s lab=ndc}
C {lab_pin.sym} 2420 -1340 0 0 {name=l_mdvc_b lab=vss}
T {cascode near MN0C's density, so the stack's drain sits at n0 like MN0's} 2460 -1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -1100 0 0 {name=MDV2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -1130 0 0 {name=l_mdv2_d lab=ndv1}
C {lab_pin.sym} 2380 -1100 0 0 {name=l_mdv2_g lab=n0}
C {lab_pin.sym} 2420 -1070 0 0 {name=l_mdv2_s lab=ndv2}
C {lab_pin.sym} 2420 -1100 0 0 {name=l_mdv2_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -1000 0 0 {name=MDV3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -1030 0 0 {name=l_mdv3_d lab=ndv2}
C {lab_pin.sym} 2380 -1000 0 0 {name=l_mdv3_g lab=n0}
C {lab_pin.sym} 2420 -970 0 0 {name=l_mdv3_s lab=ndv3}
C {lab_pin.sym} 2420 -1000 0 0 {name=l_mdv3_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -900 0 0 {name=MDV4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -930 0 0 {name=l_mdv4_d lab=ndv3}
C {lab_pin.sym} 2380 -900 0 0 {name=l_mdv4_g lab=n0}
C {lab_pin.sym} 2420 -870 0 0 {name=l_mdv4_s lab=ndv4}
C {lab_pin.sym} 2420 -900 0 0 {name=l_mdv4_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -800 0 0 {name=MDV5 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -830 0 0 {name=l_mdv5_d lab=ndv4}
C {lab_pin.sym} 2380 -800 0 0 {name=l_mdv5_g lab=n0}
C {lab_pin.sym} 2420 -770 0 0 {name=l_mdv5_s lab=ndv5}
C {lab_pin.sym} 2420 -800 0 0 {name=l_mdv5_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -700 0 0 {name=MDV6 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -730 0 0 {name=l_mdv6_d lab=ndv5}
C {lab_pin.sym} 2380 -700 0 0 {name=l_mdv6_g lab=n0}
C {lab_pin.sym} 2420 -670 0 0 {name=l_mdv6_s lab=ndv6}
C {lab_pin.sym} 2420 -700 0 0 {name=l_mdv6_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -600 0 0 {name=MDV7 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -630 0 0 {name=l_mdv7_d lab=ndv6}
C {lab_pin.sym} 2380 -600 0 0 {name=l_mdv7_g lab=n0}
C {lab_pin.sym} 2420 -570 0 0 {name=l_mdv7_s lab=ndv7}
C {lab_pin.sym} 2420 -600 0 0 {name=l_mdv7_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -500 0 0 {name=MDV8 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -530 0 0 {name=l_mdv8_d lab=ndv7}
C {lab_pin.sym} 2380 -500 0 0 {name=l_mdv8_g lab=n0}
C {lab_pin.sym} 2420 -470 0 0 {name=l_mdv8_s lab=vss}
C {lab_pin.sym} 2420 -500 0 0 {name=l_mdv8_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -360 0 0 {name=MPD l=10u w=3u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -390 0 0 {name=l_mpd_s lab=vdda}
C {lab_pin.sym} 2380 -360 0 0 {name=l_mpd_g lab=np}
C {lab_pin.sym} 2420 -330 0 0 {name=l_mpd_d lab=np}
C {lab_pin.sym} 2420 -360 0 0 {name=l_mpd_b lab=vdda}
T {ten parallel MPS units, deep weak inversion} 2460 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -220 0 0 {name=MNQC l=1u w=2.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -250 0 0 {name=l_mnqc_d lab=nqc}
C {lab_pin.sym} 1980 -220 0 0 {name=l_mnqc_g lab=nqc}
C {lab_pin.sym} 2020 -190 0 0 {name=l_mnqc_s lab=nq}
C {lab_pin.sym} 2020 -220 0 0 {name=l_mnqc_b lab=vss}
T {cascode diode: with MNOC it holds MNO's drain at nq, since at
fast_hot the stack runs near zero VGS and a drain 0.2 V higher tripled its copy} 1700 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -220 0 0 {name=MPS l=10u w=1.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -250 0 0 {name=l_mps_s lab=vdda}
C {lab_pin.sym} 2380 -220 0 0 {name=l_mps_g lab=np}
C {lab_pin.sym} 2420 -190 0 0 {name=l_mps_d lab=nqc}
C {lab_pin.sym} 2420 -220 0 0 {name=l_mps_b lab=vdda}
T {four units, 500 pA} 2460 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -80 0 0 {name=MNQ1 l=10u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -110 0 0 {name=l_mnq1_d lab=nq}
C {lab_pin.sym} 2380 -80 0 0 {name=l_mnq1_g lab=nq}
C {lab_pin.sym} 2420 -50 0 0 {name=l_mnq1_s lab=nq1}
C {lab_pin.sym} 2420 -80 0 0 {name=l_mnq1_b lab=vss}
T {four stacks of four in series: a shorter stack runs at zero VGS at
fast_hot. Four times the current of MNO keeps nq fast enough to follow
the reference settling, which it lagged by about 30 us as a single stack} 2460 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 20 0 0 {name=MNQ2 l=10u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -10 0 0 {name=l_mnq2_d lab=nq1}
C {lab_pin.sym} 2380 20 0 0 {name=l_mnq2_g lab=nq}
C {lab_pin.sym} 2420 50 0 0 {name=l_mnq2_s lab=nq2}
C {lab_pin.sym} 2420 20 0 0 {name=l_mnq2_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 120 0 0 {name=MNQ3 l=10u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 90 0 0 {name=l_mnq3_d lab=nq2}
C {lab_pin.sym} 2380 120 0 0 {name=l_mnq3_g lab=nq}
C {lab_pin.sym} 2420 150 0 0 {name=l_mnq3_s lab=nq3}
C {lab_pin.sym} 2420 120 0 0 {name=l_mnq3_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 220 0 0 {name=MNQ4 l=10u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 190 0 0 {name=l_mnq4_d lab=nq3}
C {lab_pin.sym} 2380 220 0 0 {name=l_mnq4_g lab=nq}
C {lab_pin.sym} 2420 250 0 0 {name=l_mnq4_s lab=vss}
C {lab_pin.sym} 2420 220 0 0 {name=l_mnq4_b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2400 340 0 0 {name=CK model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 310 0 0 {name=l_ck_t lab=nqc}
C {lab_pin.sym} 2400 370 0 0 {name=l_ck_b lab=pdb}
T {120 fF kick: the rising pdb lifts nqc, and through MNQC nq, above its
final level, so the sink outpulls MRR while the reference overshoots. With
10 fF nd stayed wound up near 0.57 V for 50 us at slow_cold} 2440 330 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -1200 0 0 {name=MNO1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -1230 0 0 {name=l_mno1_d lab=noc}
C {lab_pin.sym} 2880 -1200 0 0 {name=l_mno1_g lab=nq}
C {lab_pin.sym} 2920 -1170 0 0 {name=l_mno1_s lab=no1}
C {lab_pin.sym} 2920 -1200 0 0 {name=l_mno1_b lab=vss}
T {one of the four MNQ stacks, sinks 125 pA from nd} 2960 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -1340 0 0 {name=MNOC l=1u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -1370 0 0 {name=l_mnoc_d lab=nd}
C {lab_pin.sym} 2880 -1340 0 0 {name=l_mnoc_g lab=nqc}
C {lab_pin.sym} 2920 -1310 0 0 {name=l_mnoc_s lab=noc}
C {lab_pin.sym} 2920 -1340 0 0 {name=l_mnoc_b lab=vss}
T {cascode, as MNQC} 2960 -1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -1100 0 0 {name=MNO2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -1130 0 0 {name=l_mno2_d lab=no1}
C {lab_pin.sym} 2880 -1100 0 0 {name=l_mno2_g lab=nq}
C {lab_pin.sym} 2920 -1070 0 0 {name=l_mno2_s lab=no2}
C {lab_pin.sym} 2920 -1100 0 0 {name=l_mno2_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -1000 0 0 {name=MNO3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -1030 0 0 {name=l_mno3_d lab=no2}
C {lab_pin.sym} 2880 -1000 0 0 {name=l_mno3_g lab=nq}
C {lab_pin.sym} 2920 -970 0 0 {name=l_mno3_s lab=no3}
C {lab_pin.sym} 2920 -1000 0 0 {name=l_mno3_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -900 0 0 {name=MNO4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -930 0 0 {name=l_mno4_d lab=no3}
C {lab_pin.sym} 2880 -900 0 0 {name=l_mno4_g lab=nq}
C {lab_pin.sym} 2920 -870 0 0 {name=l_mno4_s lab=vss}
C {lab_pin.sym} 2920 -900 0 0 {name=l_mno4_b lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -760 0 0 {name=MSR l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -790 0 0 {name=l_msr_s lab=vdda}
C {lab_pin.sym} 2880 -760 0 0 {name=l_msr_g lab=vbp}
C {lab_pin.sym} 2920 -730 0 0 {name=l_msr_d lab=hr}
C {lab_pin.sym} 2920 -760 0 0 {name=l_msr_b lab=vdda}
T {replica of a cell: MS} 2960 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -640 0 0 {name=MFR l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -670 0 0 {name=l_mfr_s lab=hr}
C {lab_pin.sym} 2880 -640 0 0 {name=l_mfr_g lab=vref}
C {lab_pin.sym} 2920 -610 0 0 {name=l_mfr_d lab=vss}
C {lab_pin.sym} 2920 -640 0 0 {name=l_mfr_b lab=hr}
T {MF, its gate on the replica's source} 2960 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -520 0 0 {name=MD1R l=2u w=7.2u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -550 0 0 {name=l_md1r_s lab=hr}
C {lab_pin.sym} 2880 -520 0 0 {name=l_md1r_g lab=kr}
C {lab_pin.sym} 2920 -490 0 0 {name=l_md1r_d lab=kr}
C {lab_pin.sym} 2920 -520 0 0 {name=l_md1r_b lab=hr}
T {MD1} 2960 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -400 0 0 {name=MD2R l=2u w=7.2u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -430 0 0 {name=l_md2r_s lab=kr}
C {lab_pin.sym} 2880 -400 0 0 {name=l_md2r_g lab=gr}
C {lab_pin.sym} 2920 -370 0 0 {name=l_md2r_d lab=gr}
C {lab_pin.sym} 2920 -400 0 0 {name=l_md2r_b lab=kr}
T {MD2} 2960 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -280 0 0 {name=MKR1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -310 0 0 {name=l_mkr1_d lab=gr}
C {lab_pin.sym} 2880 -280 0 0 {name=l_mkr1_g lab=vpr}
C {lab_pin.sym} 2920 -250 0 0 {name=l_mkr1_s lab=kr1}
C {lab_pin.sym} 2920 -280 0 0 {name=l_mkr1_b lab=vss}
T {MK stack} 2960 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -180 0 0 {name=MKR2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -210 0 0 {name=l_mkr2_d lab=kr1}
C {lab_pin.sym} 2880 -180 0 0 {name=l_mkr2_g lab=vpr}
C {lab_pin.sym} 2920 -150 0 0 {name=l_mkr2_s lab=kr2}
C {lab_pin.sym} 2920 -180 0 0 {name=l_mkr2_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -80 0 0 {name=MKR3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -110 0 0 {name=l_mkr3_d lab=kr2}
C {lab_pin.sym} 2880 -80 0 0 {name=l_mkr3_g lab=vpr}
C {lab_pin.sym} 2920 -50 0 0 {name=l_mkr3_s lab=kr3}
C {lab_pin.sym} 2920 -80 0 0 {name=l_mkr3_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 20 0 0 {name=MKR4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -10 0 0 {name=l_mkr4_d lab=kr3}
C {lab_pin.sym} 2880 20 0 0 {name=l_mkr4_g lab=vpr}
C {lab_pin.sym} 2920 50 0 0 {name=l_mkr4_s lab=vss}
C {lab_pin.sym} 2920 20 0 0 {name=l_mkr4_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 140 0 0 {name=MFSR1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 110 0 0 {name=l_mfsr1_d lab=gr}
C {lab_pin.sym} 2880 140 0 0 {name=l_mfsr1_g lab=vss}
C {lab_pin.sym} 2920 170 0 0 {name=l_mfsr1_s lab=nfsr}
C {lab_pin.sym} 2920 140 0 0 {name=l_mfsr1_b lab=vss}
T {the cell's fast-settle pull-down, held off; its leakage
at fast_hot is part of what the servo must match} 2960 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 240 0 0 {name=MFSR2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 210 0 0 {name=l_mfsr2_d lab=nfsr}
C {lab_pin.sym} 2880 240 0 0 {name=l_mfsr2_g lab=vss}
C {lab_pin.sym} 2920 270 0 0 {name=l_mfsr2_s lab=vss}
C {lab_pin.sym} 2920 240 0 0 {name=l_mfsr2_b lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -1200 0 0 {name=MBS l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -1230 0 0 {name=l_mbs_s lab=vdda}
C {lab_pin.sym} 3380 -1200 0 0 {name=l_mbs_g lab=vbp}
C {lab_pin.sym} 3420 -1170 0 0 {name=l_mbs_d lab=hb}
C {lab_pin.sym} 3420 -1200 0 0 {name=l_mbs_b lab=vdda}
T {20 nA for the gate buffer} 3460 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -1060 0 0 {name=MBF l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -1090 0 0 {name=l_mbf_s lab=hb}
C {lab_pin.sym} 3380 -1060 0 0 {name=l_mbf_g lab=gr}
C {lab_pin.sym} 3420 -1030 0 0 {name=l_mbf_d lab=vss}
C {lab_pin.sym} 3420 -1060 0 0 {name=l_mbf_b lab=hb}
T {up one VSG from gr} 3460 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -920 0 0 {name=MBD l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -950 0 0 {name=l_mbd_s lab=hb}
C {lab_pin.sym} 3380 -920 0 0 {name=l_mbd_g lab=gb}
C {lab_pin.sym} 3420 -890 0 0 {name=l_mbd_d lab=gb}
C {lab_pin.sym} 3420 -920 0 0 {name=l_mbd_b lab=hb}
T {and down one at the same 10 nA: gb copies gr and drives the
200 replica gates, whose load on gr alone put a 6 kHz pole in the loop} 3460 -930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -780 0 0 {name=MBK l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -810 0 0 {name=l_mbk_d lab=gb}
C {lab_pin.sym} 3380 -780 0 0 {name=l_mbk_g lab=n0}
C {lab_pin.sym} 3420 -750 0 0 {name=l_mbk_s lab=vss}
C {lab_pin.sym} 3420 -780 0 0 {name=l_mbk_b lab=vss}
T {one unit, 10 nA} 3460 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -640 0 0 {name=MRR l=0.5u w=30u ng=200 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -670 0 0 {name=l_mrr_s lab=vref}
C {lab_pin.sym} 3380 -640 0 0 {name=l_mrr_g lab=gb}
C {lab_pin.sym} 3420 -610 0 0 {name=l_mrr_d lab=nd}
C {lab_pin.sym} 3420 -640 0 0 {name=l_mrr_b lab=vref}
T {200 fingers of the pseudo-resistor device, saturated into nd} 3460 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -500 0 0 {name=MNC l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -530 0 0 {name=l_mnc_d lab=vpr}
C {lab_pin.sym} 3380 -500 0 0 {name=l_mnc_g lab=nd}
C {lab_pin.sym} 3420 -470 0 0 {name=l_mnc_s lab=vss}
C {lab_pin.sym} 3420 -500 0 0 {name=l_mnc_b lab=vss}
T {error amplifier; narrow and long so nd sits 0.2 to 0.33 V up and
the replica and MNOC stay saturated; gate current on nd under 1 pA} 3460 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 40 0 0 {name=MAW l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 10 0 0 {name=l_maw_s lab=nd}
C {lab_pin.sym} 3380 40 0 0 {name=l_maw_g lab=vpr}
C {lab_pin.sym} 3420 70 0 0 {name=l_maw_d lab=vpr}
C {lab_pin.sym} 3420 40 0 0 {name=l_maw_b lab=vdda}
T {anti-windup: off in regulation, where vpr sits 0.09 to 0.13 V under nd
and the body on vdda keeps its leak under 1 pA at fast_hot; after release,
when the kick has driven nd high and vpr to vss, it moves charge from nd to vpr} 3460 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -360 0 0 {name=MPL1 l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -390 0 0 {name=l_mpl1_s lab=vdda}
C {lab_pin.sym} 3380 -360 0 0 {name=l_mpl1_g lab=vbp}
C {lab_pin.sym} 3420 -330 0 0 {name=l_mpl1_d lab=npl}
C {lab_pin.sym} 3420 -360 0 0 {name=l_mpl1_b lab=vdda}
T {20 nA load, two in series} 3460 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -240 0 0 {name=MPL2 l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -270 0 0 {name=l_mpl2_s lab=npl}
C {lab_pin.sym} 3380 -240 0 0 {name=l_mpl2_g lab=vbp}
C {lab_pin.sym} 3420 -210 0 0 {name=l_mpl2_d lab=vpr}
C {lab_pin.sym} 3420 -240 0 0 {name=l_mpl2_b lab=vdda}
C {sg13g2_pr/cap_cmim.sym} 3400 -100 0 0 {name=CC model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 3400 -130 0 0 {name=l_cc_t lab=vpr}
C {lab_pin.sym} 3400 -70 0 0 {name=l_cc_b lab=nd}
T {45 fF Miller capacitor, slewing vpr at 2.8 mV/us. At 30 fF the loop
rang at 38 kHz and lost only half its amplitude a cycle at typ; at 60 fF
the climb after a wound-up start ran past 150 us at slow_cold} 3440 -110 0 0 0.2 0.2 {}

T {==============================================================================
Power-down clamps
==============================================================================} 0 300 0 0 0.3 0.3 {}
T {PMOS gates go to vdda and NMOS gates to vss; all clamps are minimum area
because every clamp gate tunnels from pd or pdb at 1.32 V.} 0 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MC1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l_mc1_s lab=vdda}
C {lab_pin.sym} -20 520 0 0 {name=l_mc1_g lab=pdb}
C {lab_pin.sym} 20 550 0 0 {name=l_mc1_d lab=vbp}
C {lab_pin.sym} 20 520 0 0 {name=l_mc1_b lab=vdda}
T {vbp} 60 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MC2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l_mc2_s lab=vdda}
C {lab_pin.sym} -20 640 0 0 {name=l_mc2_g lab=pdb}
C {lab_pin.sym} 20 670 0 0 {name=l_mc2_d lab=vbpc}
C {lab_pin.sym} 20 640 0 0 {name=l_mc2_b lab=vdda}
T {vbpc} 60 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 760 0 0 {name=MC3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 0 {name=l_mc3_d lab=n0}
C {lab_pin.sym} -20 760 0 0 {name=l_mc3_g lab=pd}
C {lab_pin.sym} 20 790 0 0 {name=l_mc3_s lab=vss}
C {lab_pin.sym} 20 760 0 0 {name=l_mc3_b lab=vss}
T {mirror gate} 60 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MC4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 0 {name=l_mc4_d lab=iref}
C {lab_pin.sym} -20 880 0 0 {name=l_mc4_g lab=pd}
C {lab_pin.sym} 20 910 0 0 {name=l_mc4_s lab=vss}
C {lab_pin.sym} 20 880 0 0 {name=l_mc4_b lab=vss}
T {cascode gates} 60 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MC5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l_mc5_s lab=vdda}
C {lab_pin.sym} -20 1000 0 0 {name=l_mc5_g lab=pdb}
C {lab_pin.sym} 20 1030 0 0 {name=l_mc5_d lab=na}
C {lab_pin.sym} 20 1000 0 0 {name=l_mc5_b lab=vdda}
T {buffer mirror gate} 60 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 520 0 0 {name=MC6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 490 0 0 {name=l_mc6_d lab=vpr}
C {lab_pin.sym} 480 520 0 0 {name=l_mc6_g lab=pd}
C {lab_pin.sym} 520 550 0 0 {name=l_mc6_s lab=nc6}
C {lab_pin.sym} 520 520 0 0 {name=l_mc6_b lab=vss}
T {vpr, two in series so the off pair leaks far less than the 20 nA load} 560 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 640 0 0 {name=MC7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 610 0 0 {name=l_mc7_d lab=nc6}
C {lab_pin.sym} 480 640 0 0 {name=l_mc7_g lab=pd}
C {lab_pin.sym} 520 670 0 0 {name=l_mc7_s lab=vss}
C {lab_pin.sym} 520 640 0 0 {name=l_mc7_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 760 0 0 {name=MC8 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 730 0 0 {name=l_mc8_d lab=vcm}
C {lab_pin.sym} 480 760 0 0 {name=l_mc8_g lab=pd}
C {lab_pin.sym} 520 790 0 0 {name=l_mc8_s lab=vss}
C {lab_pin.sym} 520 760 0 0 {name=l_mc8_b lab=vss}
T {vcm hold, identical to the OTA output hold so the wake recharge is common mode} 560 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 880 0 0 {name=MC9 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 850 0 0 {name=l_mc9_s lab=vdda}
C {lab_pin.sym} 480 880 0 0 {name=l_mc9_g lab=pdb}
C {lab_pin.sym} 520 910 0 0 {name=l_mc9_d lab=np}
C {lab_pin.sym} 520 880 0 0 {name=l_mc9_b lab=vdda}
T {divider gate} 560 870 0 0 0.2 0.2 {}

T {==============================================================================
Estimated wire loads
==============================================================================} 1600 300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1600 480 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1600 450 0 0 {name=l_cw1_t lab=vbp}
C {lab_pin.sym} 1600 510 0 0 {name=l_cw1_b lab=vss}
T {vbp route to the OTA and both pseudo-resistors} 1640 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 600 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l_cw2_t lab=vbpc}
C {lab_pin.sym} 1600 630 0 0 {name=l_cw2_b lab=vss}
T {vbpc route to the OTA} 1640 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 720 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1600 690 0 0 {name=l_cw3_t lab=vpr}
C {lab_pin.sym} 1600 750 0 0 {name=l_cw3_b lab=vss}
T {vpr route to both pseudo-resistors} 1640 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 840 0 0 {name=CW4 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1600 810 0 0 {name=l_cw4_t lab=vcm}
C {lab_pin.sym} 1600 870 0 0 {name=l_cw4_b lab=vss}
T {vcm route to the amplifier and the port} 1640 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 960 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 930 0 0 {name=l_cw5_t lab=nd}
C {lab_pin.sym} 1600 990 0 0 {name=l_cw5_b lab=vss}
T {servo node} 1640 950 0 0 0.2 0.2 {}
