v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
fb_caps.sch  Input and feedback capacitors of both sides
==============================================================================} -400 -360 0 0 0.4 0.4 {}
T {Written by scripts/gen_fb_caps.tcl.} -400 -220 0 0 0.3 0.3 {}
T {Each capacitor is one cap_cmim, or the fewest that the 8 pF PCell allows.
Arrays of small units put the femtoampere balance of the floating inputs at
the solver's limit, so units are left to the layout, where LVS merges them.
Top plate (PLUS) on the OTA input, bottom plate on the low-impedance side.} -400 -180 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p_elp lab=elp}
C {ipin.sym} -300 40 0 0 {name=p_eln lab=eln}
C {iopin.sym} -300 80 0 0 {name=p_inp lab=inp}
C {iopin.sym} -300 120 0 0 {name=p_inn lab=inn}
C {iopin.sym} -300 160 0 0 {name=p_out lab=out}
C {iopin.sym} -300 200 0 0 {name=p_vcm lab=vcm}
T {Cin 8 x 7.50 pF, Cf 0.600 pF} 0 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cinp_0 model=cap_cmim w=70.660u l=70.660u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l_Cinp_0_t lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l_Cinp_0_b lab=elp}
C {sg13g2_pr/cap_cmim.sym} 120 0 0 0 {name=Cinp_1 model=cap_cmim w=70.660u l=70.660u m=1 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l_Cinp_1_t lab=inp}
C {lab_pin.sym} 120 30 0 0 {name=l_Cinp_1_b lab=elp}
C {sg13g2_pr/cap_cmim.sym} 240 0 0 0 {name=Cinp_2 model=cap_cmim w=70.660u l=70.660u m=1 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l_Cinp_2_t lab=inp}
C {lab_pin.sym} 240 30 0 0 {name=l_Cinp_2_b lab=elp}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=Cinp_3 model=cap_cmim w=70.660u l=70.660u m=1 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l_Cinp_3_t lab=inp}
C {lab_pin.sym} 360 30 0 0 {name=l_Cinp_3_b lab=elp}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=Cinp_4 model=cap_cmim w=70.660u l=70.660u m=1 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l_Cinp_4_t lab=inp}
C {lab_pin.sym} 480 30 0 0 {name=l_Cinp_4_b lab=elp}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=Cinp_5 model=cap_cmim w=70.660u l=70.660u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l_Cinp_5_t lab=inp}
C {lab_pin.sym} 600 30 0 0 {name=l_Cinp_5_b lab=elp}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=Cinp_6 model=cap_cmim w=70.660u l=70.660u m=1 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l_Cinp_6_t lab=inp}
C {lab_pin.sym} 720 30 0 0 {name=l_Cinp_6_b lab=elp}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=Cinp_7 model=cap_cmim w=70.660u l=70.660u m=1 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l_Cinp_7_t lab=inp}
C {lab_pin.sym} 840 30 0 0 {name=l_Cinp_7_b lab=elp}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=Cfp model=cap_cmim w=19.945u l=19.945u m=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l_Cfp_t lab=inp}
C {lab_pin.sym} 960 30 0 0 {name=l_Cfp_b lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=Cinn_0 model=cap_cmim w=70.660u l=70.660u m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l_Cinn_0_t lab=inn}
C {lab_pin.sym} 0 230 0 0 {name=l_Cinn_0_b lab=eln}
C {sg13g2_pr/cap_cmim.sym} 120 200 0 0 {name=Cinn_1 model=cap_cmim w=70.660u l=70.660u m=1 spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l_Cinn_1_t lab=inn}
C {lab_pin.sym} 120 230 0 0 {name=l_Cinn_1_b lab=eln}
C {sg13g2_pr/cap_cmim.sym} 240 200 0 0 {name=Cinn_2 model=cap_cmim w=70.660u l=70.660u m=1 spiceprefix=X}
C {lab_pin.sym} 240 170 0 0 {name=l_Cinn_2_t lab=inn}
C {lab_pin.sym} 240 230 0 0 {name=l_Cinn_2_b lab=eln}
C {sg13g2_pr/cap_cmim.sym} 360 200 0 0 {name=Cinn_3 model=cap_cmim w=70.660u l=70.660u m=1 spiceprefix=X}
C {lab_pin.sym} 360 170 0 0 {name=l_Cinn_3_t lab=inn}
C {lab_pin.sym} 360 230 0 0 {name=l_Cinn_3_b lab=eln}
C {sg13g2_pr/cap_cmim.sym} 480 200 0 0 {name=Cinn_4 model=cap_cmim w=70.660u l=70.660u m=1 spiceprefix=X}
C {lab_pin.sym} 480 170 0 0 {name=l_Cinn_4_t lab=inn}
C {lab_pin.sym} 480 230 0 0 {name=l_Cinn_4_b lab=eln}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=Cinn_5 model=cap_cmim w=70.660u l=70.660u m=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l_Cinn_5_t lab=inn}
C {lab_pin.sym} 600 230 0 0 {name=l_Cinn_5_b lab=eln}
C {sg13g2_pr/cap_cmim.sym} 720 200 0 0 {name=Cinn_6 model=cap_cmim w=70.660u l=70.660u m=1 spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l_Cinn_6_t lab=inn}
C {lab_pin.sym} 720 230 0 0 {name=l_Cinn_6_b lab=eln}
C {sg13g2_pr/cap_cmim.sym} 840 200 0 0 {name=Cinn_7 model=cap_cmim w=70.660u l=70.660u m=1 spiceprefix=X}
C {lab_pin.sym} 840 170 0 0 {name=l_Cinn_7_t lab=inn}
C {lab_pin.sym} 840 230 0 0 {name=l_Cinn_7_b lab=eln}
C {sg13g2_pr/cap_cmim.sym} 960 200 0 0 {name=Cfn model=cap_cmim w=19.945u l=19.945u m=1 spiceprefix=X}
C {lab_pin.sym} 960 170 0 0 {name=l_Cfn_t lab=inn}
C {lab_pin.sym} 960 230 0 0 {name=l_Cfn_b lab=out}
C {sg13g2_pr/cap_cpara.sym} -200 400 0 0 {name=Cwp model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} -200 370 0 0 {name=l_cwp_t lab=inp}
C {lab_pin.sym} -200 430 0 0 {name=l_cwp_b lab=elp}
C {sg13g2_pr/cap_cpara.sym} -200 600 0 0 {name=Cwn model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} -200 570 0 0 {name=l_cwn_t lab=inn}
C {lab_pin.sym} -200 630 0 0 {name=l_cwn_b lab=eln}
