v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
fast_settle.sch  T switches across both pseudo-resistors
==============================================================================} -600 -400 0 0 0.4 0.4 {}
T {Each switch is two series NMOS whose midpoint is held at vcm while open,
so the device on the floating input sees almost no drain-source voltage at
any output level, and both inputs see the same off current. That current is
the gate-drain overlap tunnelling of the input-side device, so that device
is kept at W/L 1. The switches are 1 um long because the halo implant raises
the threshold of short devices: at slow_cold with vcm at 0.55 V a 0.13 um
switch conducts about ninety times less than a 1 um one of the same W/L. fs is
gated with pdb, so a missing vddd (pd asserted) leaves them open. Both sides
are identical, so their charge injection at release is common mode.} -600 -260 0 0 0.4 0.4 {}
C {iopin.sym} -560 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -560 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -560 80 0 0 {name=p3 lab=fs}
C {ipin.sym} -560 120 0 0 {name=p4 lab=pdb}
C {iopin.sym} -560 160 0 0 {name=p5 lab=vcm}
C {iopin.sym} -560 200 0 0 {name=p6 lab=inn}
C {iopin.sym} -560 240 0 0 {name=p7 lab=out}
C {iopin.sym} -560 280 0 0 {name=p8 lab=inp}

T {gate drivers} 0 -100 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPG1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 0 {name=l_mpg1_s lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l_mpg1_g lab=fs}
C {lab_pin.sym} 20 30 0 0 {name=l_mpg1_d lab=fsoff}
C {lab_pin.sym} 20 0 0 0 {name=l_mpg1_b lab=vdda}
T {NAND of fs and pdb; L 0.5 um cuts the off leakage at fast_hot} 60 -10 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=MPG2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 90 0 0 {name=l_mpg2_s lab=vdda}
C {lab_pin.sym} -20 120 0 0 {name=l_mpg2_g lab=pdb}
C {lab_pin.sym} 20 150 0 0 {name=l_mpg2_d lab=fsoff}
C {lab_pin.sym} 20 120 0 0 {name=l_mpg2_b lab=vdda}
T {NAND, pdb input} 60 110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MNG1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 210 0 0 {name=l_mng1_d lab=fsoff}
C {lab_pin.sym} -20 240 0 0 {name=l_mng1_g lab=fs}
C {lab_pin.sym} 20 270 0 0 {name=l_mng1_s lab=ng1}
C {lab_pin.sym} 20 240 0 0 {name=l_mng1_b lab=vss}
T {NAND pull-down, fs} 60 230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=MNG2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 330 0 0 {name=l_mng2_d lab=ng1}
C {lab_pin.sym} -20 360 0 0 {name=l_mng2_g lab=pdb}
C {lab_pin.sym} 20 390 0 0 {name=l_mng2_s lab=vss}
C {lab_pin.sym} 20 360 0 0 {name=l_mng2_b lab=vss}
T {NAND pull-down, pdb} 60 350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MPG3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 450 0 0 {name=l_mpg3_s lab=vdda}
C {lab_pin.sym} -20 480 0 0 {name=l_mpg3_g lab=fsoff}
C {lab_pin.sym} 20 510 0 0 {name=l_mpg3_d lab=fson}
C {lab_pin.sym} 20 480 0 0 {name=l_mpg3_b lab=vdda}
T {inverter to fson} 60 470 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNG3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 570 0 0 {name=l_mng3_d lab=fson}
C {lab_pin.sym} -20 600 0 0 {name=l_mng3_g lab=fsoff}
C {lab_pin.sym} 20 630 0 0 {name=l_mng3_s lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l_mng3_b lab=vss}
T {inverter to fson} 60 590 0 0 0.3 0.3 {}

T {inverting side, inn to out} 600 -100 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MS1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -30 0 0 {name=l_ms1_d lab=inn}
C {lab_pin.sym} 580 0 0 0 {name=l_ms1_g lab=fson}
C {lab_pin.sym} 620 30 0 0 {name=l_ms1_s lab=tn}
C {lab_pin.sym} 620 0 0 0 {name=l_ms1_b lab=vss}
T {input side, 15 kOhm at slow_cold and vcm 0.55 V} 660 -10 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=MS2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 90 0 0 {name=l_ms2_d lab=tn}
C {lab_pin.sym} 580 120 0 0 {name=l_ms2_g lab=fson}
C {lab_pin.sym} 620 150 0 0 {name=l_ms2_s lab=out}
C {lab_pin.sym} 620 120 0 0 {name=l_ms2_b lab=vss}
T {output side, 4 kOhm there} 660 110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 240 0 0 {name=MS3 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 210 0 0 {name=l_ms3_d lab=tn}
C {lab_pin.sym} 580 240 0 0 {name=l_ms3_g lab=fsoff}
C {lab_pin.sym} 620 270 0 0 {name=l_ms3_s lab=vcm}
C {lab_pin.sym} 620 240 0 0 {name=l_ms3_b lab=vss}
T {midpoint hold to vcm while open} 660 230 0 0 0.3 0.3 {}

T {non-inverting side, inp to vcm} 600 400 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MS4 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 470 0 0 {name=l_ms4_d lab=inp}
C {lab_pin.sym} 580 500 0 0 {name=l_ms4_g lab=fson}
C {lab_pin.sym} 620 530 0 0 {name=l_ms4_s lab=tp}
C {lab_pin.sym} 620 500 0 0 {name=l_ms4_b lab=vss}
T {matched to MS1} 660 490 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 620 0 0 {name=MS5 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 590 0 0 {name=l_ms5_d lab=tp}
C {lab_pin.sym} 580 620 0 0 {name=l_ms5_g lab=fson}
C {lab_pin.sym} 620 650 0 0 {name=l_ms5_s lab=vcm}
C {lab_pin.sym} 620 620 0 0 {name=l_ms5_b lab=vss}
T {matched to MS2} 660 610 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 740 0 0 {name=MS6 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 710 0 0 {name=l_ms6_d lab=tp}
C {lab_pin.sym} 580 740 0 0 {name=l_ms6_g lab=fsoff}
C {lab_pin.sym} 620 770 0 0 {name=l_ms6_s lab=vcm}
C {lab_pin.sym} 620 740 0 0 {name=l_ms6_b lab=vss}
T {matched to MS3} 660 730 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1100 0 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l_cw1_t lab=fson}
C {lab_pin.sym} 1100 30 0 0 {name=l_cw1_b lab=vss}
T {gate route to four switches} 1140 -10 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1100 120 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1100 90 0 0 {name=l_cw2_t lab=fsoff}
C {lab_pin.sym} 1100 150 0 0 {name=l_cw2_b lab=vss}
T {gate route to two holds} 1140 110 0 0 0.3 0.3 {}
