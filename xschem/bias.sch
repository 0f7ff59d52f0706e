v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch  Bias mirrors, vcm buffer and pseudo-resistor gate bias} -600 -400 0 0 0.6 0.6 {}
T {In power-down the PMOS gates are clamped to vdda and the NMOS gates to vss.
vpr drives NMOS gates, so it is clamped to vss with the others. After
release the servo node nd charges from the 36 pA divider, which takes
milliseconds. Until then the pseudo-resistors are off and the inputs
simply hold the charge that fast settle left on them.} -600 -360 0 0 0.4 0.4 {}
C {iopin.sym} -560 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -560 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -560 80 0 0 {name=p3 lab=pd}
C {ipin.sym} -560 120 0 0 {name=p4 lab=pdb}
C {iopin.sym} -560 160 0 0 {name=p5 lab=iref}
C {opin.sym} -560 200 0 0 {name=p6 lab=vcm}
C {opin.sym} -560 240 0 0 {name=p7 lab=vbp}
C {opin.sym} -560 280 0 0 {name=p8 lab=vbpc}
C {opin.sym} -560 320 0 0 {name=p9 lab=vpr}

T {NMOS mirror, 10 nA in} 0 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_mn0_d lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l_mn0_g lab=iref}
C {lab_pin.sym} 20 30 0 0 {name=l_mn0_s lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l_mn0_b lab=vss}
T {mirror unit, i_f near 0.6 at 10 nA} 60 -10 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MN1 l=10u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l_mn1_d lab=n1c}
C {lab_pin.sym} -20 120 0 0 {name=l_mn1_g lab=iref}
C {lab_pin.sym} 20 150 0 0 {name=l_mn1_s lab=vss}
C {lab_pin.sym} 20 120 0 0 {name=l_mn1_b lab=vss}
T {ten units, 100 nA into the vbp branch} 60 110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MN2 l=10u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l_mn2_d lab=n2c}
C {lab_pin.sym} -20 240 0 0 {name=l_mn2_g lab=iref}
C {lab_pin.sym} 20 270 0 0 {name=l_mn2_s lab=vss}
C {lab_pin.sym} 20 240 0 0 {name=l_mn2_b lab=vss}
T {ten units, 100 nA into the vbpc diode} 60 230 0 0 0.3 0.3 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 250 120 0 0 {name=MN1C l=2u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 90 0 0 {name=l_mn1c_d lab=vbp}
C {lab_pin.sym} 230 120 0 0 {name=l_mn1c_g lab=vref}
C {lab_pin.sym} 270 150 0 0 {name=l_mn1c_s lab=n1c}
C {lab_pin.sym} 270 120 0 0 {name=l_mn1c_b lab=vss}
T {cascode from vref. In power-down it stacks a second off NMOS under vbp,
which the clamp holds at vdda; a lone 10 um mirror device leaked 17 nA there at fast_hot} 310 110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 240 0 0 {name=MN2C l=2u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 210 0 0 {name=l_mn2c_d lab=vbpc}
C {lab_pin.sym} 230 240 0 0 {name=l_mn2c_g lab=vref}
C {lab_pin.sym} 270 270 0 0 {name=l_mn2c_s lab=n2c}
C {lab_pin.sym} 270 240 0 0 {name=l_mn2c_b lab=vss}
T {cascode, as MN1C} 310 230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1560 0 0 {name=MC10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1530 0 0 {name=l_mc10_d lab=vref}
C {lab_pin.sym} 480 1560 0 0 {name=l_mc10_g lab=pd}
C {lab_pin.sym} 520 1590 0 0 {name=l_mc10_s lab=vss}
C {lab_pin.sym} 520 1560 0 0 {name=l_mc10_b lab=vss}
T {cascode gate to vss} 560 1550 0 0 0.3 0.3 {}
T {PMOS wide-swing cascode} 500 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MP0 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l_mp0_s lab=vdda}
C {lab_pin.sym} 480 0 0 0 {name=l_mp0_g lab=vbp}
C {lab_pin.sym} 520 30 0 0 {name=l_mp0_d lab=np0}
C {lab_pin.sym} 520 0 0 0 {name=l_mp0_b lab=vdda}
T {current-source unit, 100 nA at i_f near 3; the OTA copies it} 560 -10 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 120 0 0 {name=MPC0 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 90 0 0 {name=l_mpc0_s lab=np0}
C {lab_pin.sym} 480 120 0 0 {name=l_mpc0_g lab=vbpc}
C {lab_pin.sym} 520 150 0 0 {name=l_mpc0_d lab=vbp}
C {lab_pin.sym} 520 120 0 0 {name=l_mpc0_b lab=vdda}
T {cascode, the same 8/4 um device as the OTA cascodes so the unit VSD matches theirs} 560 110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 240 0 0 {name=MP3 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 210 0 0 {name=l_mp3_s lab=vdda}
C {lab_pin.sym} 480 240 0 0 {name=l_mp3_g lab=vbpc}
C {lab_pin.sym} 520 270 0 0 {name=l_mp3_d lab=vbpc}
C {lab_pin.sym} 520 240 0 0 {name=l_mp3_b lab=vdda}
T {S ten times below the unit, so MP0 keeps about 4 phi_t of VSD in weak inversion} 560 230 0 0 0.3 0.3 {}

T {vcm buffer, PMOS pair for a low vcm} 1000 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPT l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l_mpt_s lab=vdda}
C {lab_pin.sym} 980 0 0 0 {name=l_mpt_g lab=vbp}
C {lab_pin.sym} 1020 30 0 0 {name=l_mpt_d lab=nt}
C {lab_pin.sym} 1020 0 0 0 {name=l_mpt_b lab=vdda}
T {one unit, 100 nA tail; slews 12.6 pF at 8 mV/us} 1060 -10 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 120 0 0 {name=MPA l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 90 0 0 {name=l_mpa_s lab=nt}
C {lab_pin.sym} 980 120 0 0 {name=l_mpa_g lab=vref}
C {lab_pin.sym} 1020 150 0 0 {name=l_mpa_d lab=nma}
C {lab_pin.sym} 1020 120 0 0 {name=l_mpa_b lab=vdda}
T {weak inversion at 50 nA, small offset per mV of VSG} 1060 110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 240 0 0 {name=MPB l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 210 0 0 {name=l_mpb_s lab=nt}
C {lab_pin.sym} 980 240 0 0 {name=l_mpb_g lab=vcm}
C {lab_pin.sym} 1020 270 0 0 {name=l_mpb_d lab=vcm}
C {lab_pin.sym} 1020 240 0 0 {name=l_mpb_b lab=vdda}
T {matched to MPA} 1060 230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 360 0 0 {name=MNA l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 330 0 0 {name=l_mna_d lab=nma}
C {lab_pin.sym} 980 360 0 0 {name=l_mna_g lab=nma}
C {lab_pin.sym} 1020 390 0 0 {name=l_mna_s lab=vss}
C {lab_pin.sym} 1020 360 0 0 {name=l_mna_b lab=vss}
T {mirror load, moderate inversion for a high pole} 1060 350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 480 0 0 {name=MNB l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 450 0 0 {name=l_mnb_d lab=vcm}
C {lab_pin.sym} 980 480 0 0 {name=l_mnb_g lab=nma}
C {lab_pin.sym} 1020 510 0 0 {name=l_mnb_s lab=vss}
C {lab_pin.sym} 1020 480 0 0 {name=l_mnb_b lab=vss}
T {matched to MNA} 1060 470 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1300 200 0 0 {name=CV model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 170 0 0 {name=l_cv_t lab=vcm}
C {lab_pin.sym} 1300 230 0 0 {name=l_cv_b lab=vss}
T {1 pF floor on the buffer load, so the single pole stays dominant
when the fast-settle switches open and vcm sees only Cf and the converter} 1340 190 0 0 0.3 0.3 {}

T {pseudo-resistor gate bias} 0 600 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=MPR1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l_mpr1_s lab=vdda}
C {lab_pin.sym} -20 720 0 0 {name=l_mpr1_g lab=vbp}
C {lab_pin.sym} 20 750 0 0 {name=l_mpr1_d lab=nr0}
C {lab_pin.sym} 20 720 0 0 {name=l_mpr1_b lab=vdda}
T {with MPR2, S 0.0075 against the 0.5 unit, about 2.5 nA} 60 710 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 720 0 0 {name=MPR2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 690 0 0 {name=l_mpr2_s lab=nr0}
C {lab_pin.sym} 230 720 0 0 {name=l_mpr2_g lab=vbp}
C {lab_pin.sym} 270 750 0 0 {name=l_mpr2_d lab=nr1}
C {lab_pin.sym} 270 720 0 0 {name=l_mpr2_b lab=vdda}
T {series unit of MPR1} 310 710 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=MNR1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l_mnr1_d lab=nr1}
C {lab_pin.sym} -20 840 0 0 {name=l_mnr1_g lab=nr1}
C {lab_pin.sym} 20 870 0 0 {name=l_mnr1_s lab=vss}
C {lab_pin.sym} 20 840 0 0 {name=l_mnr1_b lab=vss}
T {diode of the 1:1 sink mirror; a small S keeps its VGS above zero at fast_hot} 60 830 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MNR2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l_mnr2_d lab=np}
C {lab_pin.sym} -20 960 0 0 {name=l_mnr2_g lab=nr1}
C {lab_pin.sym} 20 990 0 0 {name=l_mnr2_s lab=vss}
C {lab_pin.sym} 20 960 0 0 {name=l_mnr2_b lab=vss}
T {same unit as MNR1, 2.4 nA out of the PMOS divider diode} 60 950 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 720 0 0 {name=MPD l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 690 0 0 {name=l_mpd_s lab=vdda}
C {lab_pin.sym} 480 720 0 0 {name=l_mpd_g lab=np}
C {lab_pin.sym} 520 750 0 0 {name=l_mpd_d lab=np}
C {lab_pin.sym} 520 720 0 0 {name=l_mpd_b lab=vdda}
T {S 1 diode of the 1:67 PMOS divider; PMOS keeps picoampere copies above its leakage floor} 560 710 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 840 0 0 {name=MPS l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 810 0 0 {name=l_mps_s lab=vdda}
C {lab_pin.sym} 480 840 0 0 {name=l_mps_g lab=np}
C {lab_pin.sym} 520 870 0 0 {name=l_mps_d lab=nd}
C {lab_pin.sym} 520 840 0 0 {name=l_mps_b lab=vdda}
T {S 0.015, about 36 pA into the replica drain, far above the gate currents on nd} 560 830 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 960 0 0 {name=MNRR l=10u w=27u ng=180 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 930 0 0 {name=l_mnrr_d lab=nd}
C {lab_pin.sym} 480 960 0 0 {name=l_mnrr_g lab=vpr}
C {lab_pin.sym} 520 990 0 0 {name=l_mnrr_s lab=vcm}
C {lab_pin.sym} 520 960 0 0 {name=l_mnrr_b lab=vss}
T {replica with its source on vcm, 180 fingers of the 0.15 um pseudo-resistor
unit, so each device carries about 0.2 pA at zero VDS. Its gate is servoed, not diode-connected: at zero VGS one finger already
passes about 4 pA, so a diode could never bring the per-device current down to
the 50 fA wanted. Equal finger widths matter, since a 1 um replica read four
times the current, not 67, through the narrow-width threshold shift.} 560 950 0 0 0.3 0.3 {} 560 830 0 0 0.3 0.3 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 500 1080 0 0 {name=MNF1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1050 0 0 {name=l_mnf1_d lab=vcm}
C {lab_pin.sym} 480 1080 0 0 {name=l_mnf1_g lab=nd}
C {lab_pin.sym} 520 1110 0 0 {name=l_mnf1_s lab=nf1}
C {lab_pin.sym} 520 1080 0 0 {name=l_mnf1_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 1080 0 0 {name=MNF2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 1050 0 0 {name=l_mnf2_d lab=nf1}
C {lab_pin.sym} 630 1080 0 0 {name=l_mnf2_g lab=nd}
C {lab_pin.sym} 670 1110 0 0 {name=l_mnf2_s lab=vpr}
C {lab_pin.sym} 670 1080 0 0 {name=l_mnf2_b lab=vss}
T {follower closing the replica loop, two series units so that its VGS keeps
the replica drain above vcm. Its drain on vcm leaves no path from vdda in
power-down.} 500 1130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 960 0 0 {name=MNFS l=10u w=1.5u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 930 0 0 {name=l_mnfs_d lab=vpr}
C {lab_pin.sym} 230 960 0 0 {name=l_mnfs_g lab=nr1}
C {lab_pin.sym} 270 990 0 0 {name=l_mnfs_s lab=vss}
C {lab_pin.sym} 270 960 0 0 {name=l_mnfs_b lab=vss}
T {ten units, 24 nA of follower bias: at fast_hot less left the replica drain at vcm and out of regulation} 310 950 0 0 0.3 0.3 {}
T {power-down clamps} 0 1100 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MC1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l_mc1_s lab=vdda}
C {lab_pin.sym} -20 1200 0 0 {name=l_mc1_g lab=pdb}
C {lab_pin.sym} 20 1230 0 0 {name=l_mc1_d lab=vbp}
C {lab_pin.sym} 20 1200 0 0 {name=l_mc1_b lab=vdda}
T {vbp to vdda} 60 1190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=MC2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 0 {name=l_mc2_s lab=vdda}
C {lab_pin.sym} -20 1320 0 0 {name=l_mc2_g lab=pdb}
C {lab_pin.sym} 20 1350 0 0 {name=l_mc2_d lab=vbpc}
C {lab_pin.sym} 20 1320 0 0 {name=l_mc2_b lab=vdda}
T {vbpc to vdda} 60 1310 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=MC3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 0 {name=l_mc3_d lab=iref}
C {lab_pin.sym} -20 1440 0 0 {name=l_mc3_g lab=pd}
C {lab_pin.sym} 20 1470 0 0 {name=l_mc3_s lab=vss}
C {lab_pin.sym} 20 1440 0 0 {name=l_mc3_b lab=vss}
T {mirror gate to vss; minimum area, since every clamp gate tunnels from pd at 1.32 V} 60 1430 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=MC4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l_mc4_d lab=nma}
C {lab_pin.sym} -20 1560 0 0 {name=l_mc4_g lab=pd}
C {lab_pin.sym} 20 1590 0 0 {name=l_mc4_s lab=vss}
C {lab_pin.sym} 20 1560 0 0 {name=l_mc4_b lab=vss}
T {buffer mirror gate to vss} 60 1550 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1680 0 0 {name=MC5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1650 0 0 {name=l_mc5_d lab=nr1}
C {lab_pin.sym} -20 1680 0 0 {name=l_mc5_g lab=pd}
C {lab_pin.sym} 20 1710 0 0 {name=l_mc5_s lab=vss}
C {lab_pin.sym} 20 1680 0 0 {name=l_mc5_b lab=vss}
T {2.4 nA diode gate to vss, minimum area} 60 1670 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1200 0 0 {name=MC6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1170 0 0 {name=l_mc6_d lab=vpr}
C {lab_pin.sym} 480 1200 0 0 {name=l_mc6_g lab=pd}
C {lab_pin.sym} 520 1230 0 0 {name=l_mc6_s lab=nc6}
C {lab_pin.sym} 520 1200 0 0 {name=l_mc6_b lab=vss}
T {stacked: its off leakage must stay far below the 24 nA follower bias;
minimum length, since a 10 um clamp pair drew 13 nA of gate current from pd at fast_hot} 560 1190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1320 0 0 {name=MC7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1290 0 0 {name=l_mc7_d lab=nc6}
C {lab_pin.sym} 480 1320 0 0 {name=l_mc7_g lab=pd}
C {lab_pin.sym} 520 1350 0 0 {name=l_mc7_s lab=vss}
C {lab_pin.sym} 520 1320 0 0 {name=l_mc7_b lab=vss}
T {second of the stack} 560 1310 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MC9 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l_mc9_s lab=vdda}
C {lab_pin.sym} -20 1800 0 0 {name=l_mc9_g lab=pdb}
C {lab_pin.sym} 20 1830 0 0 {name=l_mc9_d lab=np}
C {lab_pin.sym} 20 1800 0 0 {name=l_mc9_b lab=vdda}
T {divider gate to vdda} 60 1790 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1440 0 0 {name=MC8 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1410 0 0 {name=l_mc8_d lab=vcm}
C {lab_pin.sym} 480 1440 0 0 {name=l_mc8_g lab=pd}
C {lab_pin.sym} 520 1470 0 0 {name=l_mc8_s lab=vss}
C {lab_pin.sym} 520 1440 0 0 {name=l_mc8_b lab=vss}
T {vcm hold, identical to the OTA output hold so the wake recharge is common mode} 560 1430 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1300 600 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1300 570 0 0 {name=l_cw1_t lab=vbp}
C {lab_pin.sym} 1300 630 0 0 {name=l_cw1_b lab=vss}
T {vbp route to the OTA} 1340 590 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1300 720 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1300 690 0 0 {name=l_cw2_t lab=vbpc}
C {lab_pin.sym} 1300 750 0 0 {name=l_cw2_b lab=vss}
T {vbpc route to the OTA} 1340 710 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1300 840 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1300 810 0 0 {name=l_cw3_t lab=vpr}
C {lab_pin.sym} 1300 870 0 0 {name=l_cw3_b lab=vss}
T {vpr route to both pseudo-resistors} 1340 830 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1300 960 0 0 {name=CW4 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1300 930 0 0 {name=l_cw4_t lab=vcm}
C {lab_pin.sym} 1300 990 0 0 {name=l_cw4_b lab=vss}
T {vcm route to the amplifier and the port} 1340 950 0 0 0.3 0.3 {}
T {vcm reference} 1000 600 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 720 0 0 {name=MPVS l=4u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 690 0 0 {name=l_mpvs_s lab=vdda}
C {lab_pin.sym} 980 720 0 0 {name=l_mpvs_g lab=vbp}
C {lab_pin.sym} 1020 750 0 0 {name=l_mpvs_d lab=vref}
C {lab_pin.sym} 1020 720 0 0 {name=l_mpvs_b lab=vdda}
T {S a tenth of the unit, about 10 nA} 1060 710 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 840 0 0 {name=MPV l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 810 0 0 {name=l_mpv_s lab=vref}
C {lab_pin.sym} 980 840 0 0 {name=l_mpv_g lab=vss}
C {lab_pin.sym} 1020 870 0 0 {name=l_mpv_d lab=vss}
C {lab_pin.sym} 1020 840 0 0 {name=l_mpv_b lab=vref}
T {PMOS VSG sets vcm, since the nMOS threshold is too low for 0.40 V at slow_cold;
body on its own source in its own n-well} 1060 830 0 0 0.3 0.3 {}
