v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
ota.sch  Two-stage Miller OTA with an nMOS input pair
==============================================================================} -500 -1300 0 0 0.3 0.3 {}
T {Ports} -500 -1100 0 0 0.3 0.3 {}
T {Bias branches, three copies of the 100 nA unit} 0 -1160 0 0 0.3 0.3 {}
T {First stage, second stage and compensation} 1300 -1160 0 0 0.3 0.3 {}
T {Power-down clamps} 1300 -420 0 0 0.3 0.3 {}
T {Estimated wire loads} 2100 -220 0 0 0.3 0.3 {}
C {iopin.sym} -500 -1040 0 0 {name=p1 lab=vdda}
C {iopin.sym} -500 -1000 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 -960 0 0 {name=p3 lab=pd}
C {ipin.sym} -500 -920 0 0 {name=p4 lab=pdb}
C {ipin.sym} -500 -880 0 0 {name=p5 lab=vbp}
C {ipin.sym} -500 -840 0 0 {name=p6 lab=vbpc}
C {ipin.sym} -500 -800 0 0 {name=p7 lab=inp}
C {ipin.sym} -500 -760 0 0 {name=p8 lab=inn}
C {opin.sym} -500 -720 0 0 {name=p9 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1000 0 0 {name=MPB1 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -1030 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} -20 -1000 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -970 0 1 {name=l3 lab=pcb1}
C {lab_pin.sym} 20 -1000 0 1 {name=l4 lab=vdda}
T {unit copy of the bias cell} 100 -1025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -800 0 0 {name=MPC1 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -830 0 1 {name=l5 lab=pcb1}
C {lab_pin.sym} -20 -800 0 0 {name=l6 lab=vbpc}
C {lab_pin.sym} 20 -770 0 1 {name=l7 lab=nbias}
C {lab_pin.sym} 20 -800 0 1 {name=l8 lab=vdda}
T {4x the unit width so that
the unit keeps 0.1 V of Vsd} 100 -825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=MNB l=10u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l9 lab=nbias}
C {lab_pin.sym} -20 -600 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 20 -570 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 -600 0 1 {name=l12 lab=vss}
T {sink unit in weak inversion
so M7 holds out down to 0.12 V} 100 -625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -1000 0 0 {name=MPB2 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -1030 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} 380 -1000 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 420 -970 0 1 {name=l15 lab=pcb2}
C {lab_pin.sym} 420 -1000 0 1 {name=l16 lab=vdda}
T {unit copy of the bias cell} 500 -1025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -800 0 0 {name=MPC2 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -830 0 1 {name=l17 lab=pcb2}
C {lab_pin.sym} 380 -800 0 0 {name=l18 lab=vbpc}
C {lab_pin.sym} 420 -770 0 1 {name=l19 lab=nbc}
C {lab_pin.sym} 420 -800 0 1 {name=l20 lab=vdda}
T {as MPC1} 500 -825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -600 0 0 {name=MD l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -630 0 1 {name=l21 lab=nbc}
C {lab_pin.sym} 380 -600 0 0 {name=l22 lab=nbc}
C {lab_pin.sym} 420 -570 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 420 -600 0 1 {name=l24 lab=vss}
T {narrow and long, so its Vgs
puts the pair drains about
0.1 V above the tail} 500 -625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -1000 0 0 {name=MPB3 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -1030 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} 780 -1000 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} 820 -970 0 1 {name=l27 lab=pcb3}
C {lab_pin.sym} 820 -1000 0 1 {name=l28 lab=vdda}
T {unit copy of the bias cell} 900 -1025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -800 0 0 {name=MPC3 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -830 0 1 {name=l29 lab=pcb3}
C {lab_pin.sym} 780 -800 0 0 {name=l30 lab=vbpc}
C {lab_pin.sym} 820 -770 0 1 {name=l31 lab=ntail}
C {lab_pin.sym} 820 -800 0 1 {name=l32 lab=vdda}
T {as MPC1} 900 -825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -600 0 0 {name=MNT l=9u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -630 0 1 {name=l33 lab=ntail}
C {lab_pin.sym} 780 -600 0 0 {name=l34 lab=ntail}
C {lab_pin.sym} 820 -570 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 820 -600 0 1 {name=l36 lab=vss}
T {tail unit in strong inversion,
so the tail stays off in
power-down at fast_hot} 900 -625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -400 0 0 {name=MT l=9u w=3u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l37 lab=tail}
C {lab_pin.sym} 780 -400 0 0 {name=l38 lab=ntail}
C {lab_pin.sym} 820 -370 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 820 -400 0 1 {name=l40 lab=vss}
T {six units, 0.6 uA: 0.5 uA for
the pair and 0.1 uA from MD} 900 -425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -1000 0 0 {name=M3 l=10u w=50u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -1030 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} 1280 -1000 0 0 {name=l42 lab=mir}
C {lab_pin.sym} 1320 -970 0 1 {name=l43 lab=mir}
C {lab_pin.sym} 1320 -1000 0 1 {name=l44 lab=vdda}
T {mirror load, 500 um2 against
flicker; its pole stays at
270 kHz, over 4x unity gain} 1400 -1025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -1000 0 0 {name=M4 l=10u w=50u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -1030 0 1 {name=l45 lab=vdda}
C {lab_pin.sym} 1680 -1000 0 0 {name=l46 lab=mir}
C {lab_pin.sym} 1720 -970 0 1 {name=l47 lab=x}
C {lab_pin.sym} 1720 -1000 0 1 {name=l48 lab=vdda}
T {matches M3} 1800 -1025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -1000 0 0 {name=M6 l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -1030 0 1 {name=l49 lab=vdda}
C {lab_pin.sym} 2080 -1000 0 0 {name=l50 lab=x}
C {lab_pin.sym} 2120 -970 0 1 {name=l51 lab=out}
C {lab_pin.sym} 2120 -1000 0 1 {name=l52 lab=vdda}
T {near weak inversion, gm2 of
30 uS at 1 uA; W/L 40 keeps its
off current in power-down near
3 nA at fast_hot} 2200 -1025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -800 0 0 {name=M1C l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -830 0 1 {name=l53 lab=mir}
C {lab_pin.sym} 1280 -800 0 0 {name=l54 lab=nbc}
C {lab_pin.sym} 1320 -770 0 1 {name=l55 lab=d1}
C {lab_pin.sym} 1320 -800 0 1 {name=l56 lab=vss}
T {holds the pair drain at its
gate level to cut the overlap
gate current; W/L 5 limits
power-down leakage} 1400 -825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -800 0 0 {name=M2C l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -830 0 1 {name=l57 lab=x}
C {lab_pin.sym} 1680 -800 0 0 {name=l58 lab=nbc}
C {lab_pin.sym} 1720 -770 0 1 {name=l59 lab=d2}
C {lab_pin.sym} 1720 -800 0 1 {name=l60 lab=vss}
T {matches M1C} 1800 -825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -600 0 0 {name=M1 l=2u w=50u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -630 0 1 {name=l61 lab=d1}
C {lab_pin.sym} 1280 -600 0 0 {name=l62 lab=inn}
C {lab_pin.sym} 1320 -570 0 1 {name=l63 lab=tail}
C {lab_pin.sym} 1320 -600 0 1 {name=l64 lab=vss}
T {input pair, 100 um2 at W/L 25 in
weak inversion: gm1 7.8 uS; the area
balances flicker against gate
current and its shot noise} 1400 -625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -600 0 0 {name=M2 l=2u w=50u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -630 0 1 {name=l65 lab=d2}
C {lab_pin.sym} 1680 -600 0 0 {name=l66 lab=inp}
C {lab_pin.sym} 1720 -570 0 1 {name=l67 lab=tail}
C {lab_pin.sym} 1720 -600 0 1 {name=l68 lab=vss}
T {matches M1} 1800 -625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -600 0 0 {name=M7 l=10u w=25u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -630 0 1 {name=l69 lab=out}
C {lab_pin.sym} 2080 -600 0 0 {name=l70 lab=nbias}
C {lab_pin.sym} 2120 -570 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2120 -600 0 1 {name=l72 lab=vss}
T {ten sink units, 1.0 uA} 2200 -625 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 -1000 0 0 {name=RZ w=0.5e-6 l=115e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 -1030 0 1 {name=l73 lab=x}
C {lab_pin.sym} 2500 -970 0 1 {name=l74 lab=cz}
T {59 kOhm, puts the Miller zero
in the left half-plane} 2600 -1025 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 -800 0 0 {name=CC model=cap_cmim w=109.5e-6 l=109.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 -830 0 1 {name=l75 lab=cz}
C {lab_pin.sym} 2500 -770 0 1 {name=l76 lab=out}
T {18 pF, unity gain near 60 kHz;
bottom plate on out} 2600 -825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -300 0 0 {name=MPCM l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 1 {name=l77 lab=vdda}
C {lab_pin.sym} 1280 -300 0 0 {name=l78 lab=pdb}
C {lab_pin.sym} 1320 -270 0 1 {name=l79 lab=mir}
C {lab_pin.sym} 1320 -300 0 1 {name=l80 lab=vdda}
T {small gate area, so little
gate current in power-down} 1400 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -300 0 0 {name=MPCX l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -330 0 1 {name=l81 lab=vdda}
C {lab_pin.sym} 1680 -300 0 0 {name=l82 lab=pdb}
C {lab_pin.sym} 1720 -270 0 1 {name=l83 lab=x}
C {lab_pin.sym} 1720 -300 0 1 {name=l84 lab=vdda}
T {as MPCM} 1800 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -300 0 0 {name=MNCB l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -330 0 1 {name=l85 lab=nbias}
C {lab_pin.sym} 2080 -300 0 0 {name=l86 lab=pd}
C {lab_pin.sym} 2120 -270 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2120 -300 0 1 {name=l88 lab=vss}
T {as MPCM} 2200 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -300 0 0 {name=MNCC l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -330 0 1 {name=l89 lab=nbc}
C {lab_pin.sym} 2480 -300 0 0 {name=l90 lab=pd}
C {lab_pin.sym} 2520 -270 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2520 -300 0 1 {name=l92 lab=vss}
T {as MPCM} 2600 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -100 0 0 {name=MNCT l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 1 {name=l93 lab=ntail}
C {lab_pin.sym} 1280 -100 0 0 {name=l94 lab=pd}
C {lab_pin.sym} 1320 -70 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1320 -100 0 1 {name=l96 lab=vss}
T {as MPCM} 1400 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -100 0 0 {name=MNOUT l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -130 0 1 {name=l97 lab=out}
C {lab_pin.sym} 1680 -100 0 0 {name=l98 lab=pd}
C {lab_pin.sym} 1720 -70 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1720 -100 0 1 {name=l100 lab=vss}
T {holds out at vss; 0.15 x 1 um
keeps its gate current under
1 nA in power-down (0.5 x 5 um
draws 11 nA at fast_hot)} 1800 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 -100 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2100 -130 0 1 {name=l101 lab=out}
C {lab_pin.sym} 2100 -70 0 1 {name=l102 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2250 -100 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2250 -130 0 1 {name=l103 lab=x}
C {lab_pin.sym} 2250 -70 0 1 {name=l104 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 -100 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2400 -130 0 1 {name=l105 lab=mir}
C {lab_pin.sym} 2400 -70 0 1 {name=l106 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2550 -100 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2550 -130 0 1 {name=l107 lab=tail}
C {lab_pin.sym} 2550 -70 0 1 {name=l108 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2700 -100 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2700 -130 0 1 {name=l109 lab=inp}
C {lab_pin.sym} 2700 -70 0 1 {name=l110 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2850 -100 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2850 -130 0 1 {name=l111 lab=inn}
C {lab_pin.sym} 2850 -70 0 1 {name=l112 lab=vss}
