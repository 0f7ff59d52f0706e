v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
level_shift.sch  Level shifter from vddd to vdda
==============================================================================} -980 -520 0 0 0.3 0.3 {}
T {Latch node a follows in, ab is its complement. MN3A and MN3B pull ab low
once a rises, and nothing pulls a low while in and inb are both low, so with
vddd absent the latch powers up with out high and outb low.
Junction areas are left to the kit's subcircuits, which compute them from w and ng.} -980 -400 0 0 0.25 0.25 {}

T {vddd inverter} -940 -290 0 0 0.3 0.3 {}
T {latch} -540 -290 0 0 0.3 0.3 {}
T {output buffers} 460 -290 0 0 0.3 0.3 {}

C {iopin.sym} -1000 420 0 1 {name=p1 lab=vdda}
C {iopin.sym} -1000 460 0 1 {name=p2 lab=vddd}
C {iopin.sym} -1000 500 0 1 {name=p3 lab=vss}
C {ipin.sym} -980 540 0 0 {name=p4 lab=in}
C {opin.sym} -900 420 0 0 {name=p5 lab=out}
C {opin.sym} -900 460 0 0 {name=p6 lab=outb}

C {sg13g2_pr/sg13_lv_pmos.sym} -900 -200 0 0 {name=MP5
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -880 -230 0 1 {name=l1 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -920 -200 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} -880 -170 0 1 {name=l3 sig_type=std_logic lab=inb}
C {lab_pin.sym} -880 -200 0 1 {name=l4 sig_type=std_logic lab=vddd}
T {0.15/0.5: drives only the MN2 gates,
L cuts its vddd leakage} -840 -230 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -900 0 0 0 {name=MN5A
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -880 -30 0 1 {name=l5 sig_type=std_logic lab=inb}
C {lab_pin.sym} -920 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} -880 30 0 1 {name=l7 sig_type=std_logic lab=n5}
C {lab_pin.sym} -880 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {0.15/0.13 twice: minimum,
stacked for leakage} -840 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -900 160 0 0 {name=MN5B
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -880 130 0 1 {name=l9 sig_type=std_logic lab=n5}
C {lab_pin.sym} -920 160 0 0 {name=l10 sig_type=std_logic lab=in}
C {lab_pin.sym} -880 190 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -880 160 0 1 {name=l12 sig_type=std_logic lab=vss}
T {as MN5A} -840 150 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -500 -200 0 0 {name=MP1
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -480 -230 0 1 {name=l13 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -520 -200 0 0 {name=l14 sig_type=std_logic lab=a}
C {lab_pin.sym} -480 -170 0 1 {name=l15 sig_type=std_logic lab=ab}
C {lab_pin.sym} -480 -200 0 1 {name=l16 sig_type=std_logic lab=vdda}
T {0.15/1: weak load, a fifth of the
MN1 stack current at vdda 1.32 V
with vddd 1.08 V; long for leakage} -440 -240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -500 0 0 0 {name=MN1A
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -480 -30 0 1 {name=l17 sig_type=std_logic lab=ab}
C {lab_pin.sym} -520 0 0 0 {name=l18 sig_type=std_logic lab=in}
C {lab_pin.sym} -480 30 0 1 {name=l19 sig_type=std_logic lab=n1}
C {lab_pin.sym} -480 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {0.3/0.13 twice: beats MP1 five
to one at vddd 1.08 V, stacked
for leakage} -440 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -500 160 0 0 {name=MN1B
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -480 130 0 1 {name=l21 sig_type=std_logic lab=n1}
C {lab_pin.sym} -520 160 0 0 {name=l22 sig_type=std_logic lab=in}
C {lab_pin.sym} -480 190 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} -480 160 0 1 {name=l24 sig_type=std_logic lab=vss}
T {as MN1A} -440 150 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=MN3A
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -180 -30 0 1 {name=l25 sig_type=std_logic lab=ab}
C {lab_pin.sym} -220 0 0 0 {name=l26 sig_type=std_logic lab=a}
C {lab_pin.sym} -180 30 0 1 {name=l27 sig_type=std_logic lab=n3}
C {lab_pin.sym} -180 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {0.15/0.13 twice: power-up
skew keeper, minimum and
stacked for leakage} -140 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -200 160 0 0 {name=MN3B
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -180 130 0 1 {name=l29 sig_type=std_logic lab=n3}
C {lab_pin.sym} -220 160 0 0 {name=l30 sig_type=std_logic lab=a}
C {lab_pin.sym} -180 190 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 160 0 1 {name=l32 sig_type=std_logic lab=vss}
T {as MN3A} -140 150 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MP2
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -230 0 1 {name=l33 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 80 -200 0 0 {name=l34 sig_type=std_logic lab=ab}
C {lab_pin.sym} 120 -170 0 1 {name=l35 sig_type=std_logic lab=a}
C {lab_pin.sym} 120 -200 0 1 {name=l36 sig_type=std_logic lab=vdda}
T {as MP1} 160 -210 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MN2A
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -30 0 1 {name=l37 sig_type=std_logic lab=a}
C {lab_pin.sym} 80 0 0 0 {name=l38 sig_type=std_logic lab=inb}
C {lab_pin.sym} 120 30 0 1 {name=l39 sig_type=std_logic lab=n2}
C {lab_pin.sym} 120 0 0 1 {name=l40 sig_type=std_logic lab=vss}
T {as MN1A, against MP2} 160 -10 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 100 160 0 0 {name=MN2B
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 130 0 1 {name=l41 sig_type=std_logic lab=n2}
C {lab_pin.sym} 80 160 0 0 {name=l42 sig_type=std_logic lab=inb}
C {lab_pin.sym} 120 190 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 160 0 1 {name=l44 sig_type=std_logic lab=vss}
T {as MN1A} 160 150 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=MP4
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 -230 0 1 {name=l45 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 480 -200 0 0 {name=l46 sig_type=std_logic lab=ab}
C {lab_pin.sym} 520 -170 0 1 {name=l47 sig_type=std_logic lab=out}
C {lab_pin.sym} 520 -200 0 1 {name=l48 sig_type=std_logic lab=vdda}
T {0.3/0.5: charges 100 fF of clamp
gates in about 10 ns at slow_cold,
L cuts leakage} 560 -240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MN4A
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -30 0 1 {name=l49 sig_type=std_logic lab=out}
C {lab_pin.sym} 480 0 0 0 {name=l50 sig_type=std_logic lab=ab}
C {lab_pin.sym} 520 30 0 1 {name=l51 sig_type=std_logic lab=n4}
C {lab_pin.sym} 520 0 0 1 {name=l52 sig_type=std_logic lab=vss}
T {0.3/0.13 twice: stronger than
MP4, stacked for leakage} 560 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 500 160 0 0 {name=MN4B
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 130 0 1 {name=l53 sig_type=std_logic lab=n4}
C {lab_pin.sym} 480 160 0 0 {name=l54 sig_type=std_logic lab=ab}
C {lab_pin.sym} 520 190 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 160 0 1 {name=l56 sig_type=std_logic lab=vss}
T {as MN4A} 560 150 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MP6
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -230 0 1 {name=l57 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 880 -200 0 0 {name=l58 sig_type=std_logic lab=a}
C {lab_pin.sym} 920 -170 0 1 {name=l59 sig_type=std_logic lab=outb}
C {lab_pin.sym} 920 -200 0 1 {name=l60 sig_type=std_logic lab=vdda}
T {as MP4} 960 -210 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MN6A
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -30 0 1 {name=l61 sig_type=std_logic lab=outb}
C {lab_pin.sym} 880 0 0 0 {name=l62 sig_type=std_logic lab=a}
C {lab_pin.sym} 920 30 0 1 {name=l63 sig_type=std_logic lab=n6}
C {lab_pin.sym} 920 0 0 1 {name=l64 sig_type=std_logic lab=vss}
T {as MN4A} 960 -10 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 160 0 0 {name=MN6B
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 130 0 1 {name=l65 sig_type=std_logic lab=n6}
C {lab_pin.sym} 880 160 0 0 {name=l66 sig_type=std_logic lab=a}
C {lab_pin.sym} 920 190 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 160 0 1 {name=l68 sig_type=std_logic lab=vss}
T {as MN4A} 960 150 0 0 0.2 0.2 {}
