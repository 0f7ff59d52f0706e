v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
ota.sch  Two-stage Miller OTA with a cascoded nMOS pair
==============================================================================} -500 -1400 0 0 0.3 0.3 {}
T {The pair's drains are cascoded on one gate bias, nbc, from a replica stack
on the tail. MDP runs at the pair's current density and MDC at 1.3 times the
cascodes' density, so the drains sit 10 to 20 mV above the inputs at typ
and slow_cold and 23 to 30 mV above them at fast_hot. A drain further above its
gate reverses the overlap tunnelling, and at fast_hot the gate current would
then flow into the floating inputs. At fast_hot the pair runs at only 35 to
40 mV of VGS, so it is left at about 2 phi_t of VDS, short of full saturation,
to keep its gate current leaving both inputs.} -500 -1300 0 0 0.25 0.25 {}
T {Ports} -500 -1100 0 0 0.3 0.3 {}
T {Bias branches, three copies of the 100 nA unit} 0 -1160 0 0 0.3 0.3 {}
T {First stage, second stage and compensation} 1300 -1220 0 0 0.3 0.3 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1000 0 0 {name=MPB1 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -970 0 1 {name=l_MPB1_d lab=pcb1}
C {lab_pin.sym} -20 -1000 0 0 {name=l_MPB1_g lab=vbp}
C {lab_pin.sym} 20 -1030 0 1 {name=l_MPB1_s lab=vdda}
C {lab_pin.sym} 20 -1000 0 1 {name=l_MPB1_b lab=vdda}
T {unit copy of the bias cell} 100 -1025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -850 0 0 {name=MPC1 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -820 0 1 {name=l_MPC1_d lab=nbias}
C {lab_pin.sym} -20 -850 0 0 {name=l_MPC1_g lab=vbpc}
C {lab_pin.sym} 20 -880 0 1 {name=l_MPC1_s lab=pcb1}
C {lab_pin.sym} 20 -850 0 1 {name=l_MPC1_b lab=vdda}
T {4x the unit width, 0.1 V of VSD for the unit} 100 -875 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -700 0 0 {name=MNBA l=10u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -730 0 1 {name=l_MNBA_d lab=nbias}
C {lab_pin.sym} -20 -700 0 0 {name=l_MNBA_g lab=nbias}
C {lab_pin.sym} 20 -670 0 1 {name=l_MNBA_s lab=nb1}
C {lab_pin.sym} 20 -700 0 1 {name=l_MNBA_b lab=vss}
T {sink diode, series pair like M7} 100 -725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -550 0 0 {name=MNBB l=10u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -580 0 1 {name=l_MNBB_d lab=nb1}
C {lab_pin.sym} -20 -550 0 0 {name=l_MNBB_g lab=nbias}
C {lab_pin.sym} 20 -520 0 1 {name=l_MNBB_s lab=vss}
C {lab_pin.sym} 20 -550 0 1 {name=l_MNBB_b lab=vss}
T {as MNBA} 100 -575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -1000 0 0 {name=MPB2 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -970 0 1 {name=l_MPB2_d lab=pcb2}
C {lab_pin.sym} 380 -1000 0 0 {name=l_MPB2_g lab=vbp}
C {lab_pin.sym} 420 -1030 0 1 {name=l_MPB2_s lab=vdda}
C {lab_pin.sym} 420 -1000 0 1 {name=l_MPB2_b lab=vdda}
T {unit copy of the bias cell} 500 -1025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -850 0 0 {name=MPC2 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -820 0 1 {name=l_MPC2_d lab=nbc}
C {lab_pin.sym} 380 -850 0 0 {name=l_MPC2_g lab=vbpc}
C {lab_pin.sym} 420 -880 0 1 {name=l_MPC2_s lab=pcb2}
C {lab_pin.sym} 420 -850 0 1 {name=l_MPC2_b lab=vdda}
T {as MPC1} 500 -875 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -700 0 0 {name=MDC l=10u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
as=7.2p ad=7.2p ps=41.44u pd=41.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -730 0 1 {name=l_MDC_d lab=nbc}
C {lab_pin.sym} 380 -700 0 0 {name=l_MDC_g lab=nbc}
C {lab_pin.sym} 420 -670 0 1 {name=l_MDC_s lab=nmid}
C {lab_pin.sym} 420 -700 0 1 {name=l_MDC_b lab=vss}
T {W/L 3 at 0.1 uA against the cascodes' 10
at 0.25 uA; sets the drain offset above} 500 -725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -550 0 0 {name=MDP l=2.8u w=56u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X
as=11.84p ad=11.84p ps=66.96u pd=66.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -580 0 1 {name=l_MDP_d lab=nmid}
C {lab_pin.sym} 380 -550 0 0 {name=l_MDP_g lab=nmid}
C {lab_pin.sym} 420 -520 0 1 {name=l_MDP_s lab=nrep}
C {lab_pin.sym} 420 -550 0 1 {name=l_MDP_b lab=vss}
T {pair replica at the pair's density, so nmid
sits near the inputs at every corner} 500 -575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -400 0 0 {name=MDS l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -430 0 1 {name=l_MDS_d lab=nrep}
C {lab_pin.sym} 380 -400 0 0 {name=l_MDS_g lab=pdb}
C {lab_pin.sym} 420 -370 0 1 {name=l_MDS_s lab=tail}
C {lab_pin.sym} 420 -400 0 1 {name=l_MDS_b lab=vss}
T {opens the replica in power-down. With nbc
clamped, MDP and MDC conduct backwards at zero
VGS and the pair leaked 54 nA at fast_hot} 500 -425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -1000 0 0 {name=MPB3 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -970 0 1 {name=l_MPB3_d lab=pcb3}
C {lab_pin.sym} 780 -1000 0 0 {name=l_MPB3_g lab=vbp}
C {lab_pin.sym} 820 -1030 0 1 {name=l_MPB3_s lab=vdda}
C {lab_pin.sym} 820 -1000 0 1 {name=l_MPB3_b lab=vdda}
T {unit copy of the bias cell} 900 -1025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -850 0 0 {name=MPC3 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -820 0 1 {name=l_MPC3_d lab=ntail}
C {lab_pin.sym} 780 -850 0 0 {name=l_MPC3_g lab=vbpc}
C {lab_pin.sym} 820 -880 0 1 {name=l_MPC3_s lab=pcb3}
C {lab_pin.sym} 820 -850 0 1 {name=l_MPC3_b lab=vdda}
T {as MPC1} 900 -875 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -700 0 0 {name=MNT l=9u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -730 0 1 {name=l_MNT_d lab=ntail}
C {lab_pin.sym} 780 -700 0 0 {name=l_MNT_g lab=ntail}
C {lab_pin.sym} 820 -670 0 1 {name=l_MNT_s lab=vss}
C {lab_pin.sym} 820 -700 0 1 {name=l_MNT_b lab=vss}
T {strong inversion, so the tail stays off
in power-down at fast_hot} 900 -725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -550 0 0 {name=MT l=9u w=3u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.216p ad=0.171p ps=4.08u pd=3.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -580 0 1 {name=l_MT_d lab=tail}
C {lab_pin.sym} 780 -550 0 0 {name=l_MT_g lab=ntail}
C {lab_pin.sym} 820 -520 0 1 {name=l_MT_s lab=vss}
C {lab_pin.sym} 820 -550 0 1 {name=l_MT_b lab=vss}
T {six units, 0.6 uA: 0.5 uA for the pair
and 0.1 uA from the replica stack} 900 -575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -600 0 0 {name=M1 l=2.8u w=140u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X
as=29.6p ad=26.6p ps=165.92u pd=145.32u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 -630 0 1 {name=l_M1_d lab=d1}
C {lab_pin.sym} 1280 -600 0 0 {name=l_M1_g lab=inn}
C {lab_pin.sym} 1320 -570 0 1 {name=l_M1_s lab=tail}
C {lab_pin.sym} 1320 -600 0 1 {name=l_M1_b lab=vss}
T {392 um2 against flicker. At L 1 um the
VGS at fast_hot is 10 to 16 mV, too little
for any drain headroom; L 2.8 um gives 35 to 40 mV} 1400 -625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -600 0 0 {name=M2 l=2.8u w=140u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X
as=29.6p ad=26.6p ps=165.92u pd=145.32u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1720 -630 0 1 {name=l_M2_d lab=d2}
C {lab_pin.sym} 1680 -600 0 0 {name=l_M2_g lab=inp}
C {lab_pin.sym} 1720 -570 0 1 {name=l_M2_s lab=tail}
C {lab_pin.sym} 1720 -600 0 1 {name=l_M2_b lab=vss}
T {matches M1} 1800 -625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -800 0 0 {name=M1C l=10u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
as=22p ad=19p ps=124.4u pd=103.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 -830 0 1 {name=l_M1C_d lab=mir}
C {lab_pin.sym} 1280 -800 0 0 {name=l_M1C_g lab=nbc}
C {lab_pin.sym} 1320 -770 0 1 {name=l_M1C_s lab=d1}
C {lab_pin.sym} 1320 -800 0 1 {name=l_M1C_b lab=vss}
T {weak inversion for headroom; L 10 um
for output resistance while the pair runs
near triode at fast_hot} 1400 -825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -800 0 0 {name=M2C l=10u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
as=22p ad=19p ps=124.4u pd=103.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1720 -830 0 1 {name=l_M2C_d lab=x}
C {lab_pin.sym} 1680 -800 0 0 {name=l_M2C_g lab=nbc}
C {lab_pin.sym} 1720 -770 0 1 {name=l_M2C_s lab=d2}
C {lab_pin.sym} 1720 -800 0 1 {name=l_M2C_b lab=vss}
T {matches M1C} 1800 -825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -1100 0 0 {name=M3A l=10u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
as=14.4p ad=11.4p ps=82.88u pd=62.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 -1070 0 1 {name=l_M3A_d lab=m3}
C {lab_pin.sym} 1280 -1100 0 0 {name=l_M3A_g lab=mir}
C {lab_pin.sym} 1320 -1130 0 1 {name=l_M3A_s lab=vdda}
C {lab_pin.sym} 1320 -1100 0 1 {name=l_M3A_b lab=vdda}
T {mirror load, two 60/10 um in series per side:
W/L 3 keeps mir 0.67 V up at slow_cold, and
1200 um2 halves the load flicker of 300 um2} 1400 -1125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -1000 0 0 {name=M3B l=10u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
as=14.4p ad=11.4p ps=82.88u pd=62.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 -970 0 1 {name=l_M3B_d lab=mir}
C {lab_pin.sym} 1280 -1000 0 0 {name=l_M3B_g lab=mir}
C {lab_pin.sym} 1320 -1030 0 1 {name=l_M3B_s lab=m3}
C {lab_pin.sym} 1320 -1000 0 1 {name=l_M3B_b lab=vdda}
T {as M3A} 1400 -1025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -1100 0 0 {name=M4A l=10u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
as=14.4p ad=11.4p ps=82.88u pd=62.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1720 -1070 0 1 {name=l_M4A_d lab=m4}
C {lab_pin.sym} 1680 -1100 0 0 {name=l_M4A_g lab=mir}
C {lab_pin.sym} 1720 -1130 0 1 {name=l_M4A_s lab=vdda}
C {lab_pin.sym} 1720 -1100 0 1 {name=l_M4A_b lab=vdda}
T {matches M3A} 1800 -1125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -1000 0 0 {name=M4B l=10u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
as=14.4p ad=11.4p ps=82.88u pd=62.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1720 -970 0 1 {name=l_M4B_d lab=x}
C {lab_pin.sym} 1680 -1000 0 0 {name=l_M4B_g lab=mir}
C {lab_pin.sym} 1720 -1030 0 1 {name=l_M4B_s lab=m4}
C {lab_pin.sym} 1720 -1000 0 1 {name=l_M4B_b lab=vdda}
T {matches M3B} 1800 -1025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -1000 0 0 {name=M6 l=2u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
as=6.36p ad=4.56p ps=38.12u pd=25.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 -970 0 1 {name=l_M6_d lab=out}
C {lab_pin.sym} 2080 -1000 0 0 {name=l_M6_g lab=x}
C {lab_pin.sym} 2120 -1030 0 1 {name=l_M6_s lab=vdda}
C {lab_pin.sym} 2120 -1000 0 1 {name=l_M6_b lab=vdda}
T {VSG within 5 mV of the load's at 1 uA,
so x sits at mir; gm2 27 uS} 2200 -1025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -800 0 0 {name=M7A l=10u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
as=11p ad=9.5p ps=64.4u pd=53.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 -830 0 1 {name=l_M7A_d lab=out}
C {lab_pin.sym} 2080 -800 0 0 {name=l_M7A_g lab=nbias}
C {lab_pin.sym} 2120 -770 0 1 {name=l_M7A_s lab=n7}
C {lab_pin.sym} 2120 -800 0 1 {name=l_M7A_b lab=vss}
T {ten sink units, 1.0 uA; two in series
halve the output conductance} 2200 -825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -600 0 0 {name=M7B l=10u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
as=11p ad=9.5p ps=64.4u pd=53.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 -630 0 1 {name=l_M7B_d lab=n7}
C {lab_pin.sym} 2080 -600 0 0 {name=l_M7B_g lab=nbias}
C {lab_pin.sym} 2120 -570 0 1 {name=l_M7B_s lab=vss}
C {lab_pin.sym} 2120 -600 0 1 {name=l_M7B_b lab=vss}
T {as M7A} 2200 -625 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 -1000 0 0 {name=RZ w=0.5e-6 l=135e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 -1030 0 1 {name=l_rz_p lab=x}
C {lab_pin.sym} 2500 -970 0 1 {name=l_rz_m lab=cz}
T {69 kOhm, above 1/gm2, so the Miller zero
sits in the left half-plane near 130 kHz} 2600 -1025 0 0 0.2 0.2 {}
T {Cc 32 pF in four 8 pF cap_cmim, unity gain
33 to 39 kHz; bottom plates on out} 2600 -865 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 -800 0 0 {name=CC1 model=cap_cmim w=72.9e-6 l=72.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 -830 0 1 {name=l_cc1_p lab=cz}
C {lab_pin.sym} 2500 -770 0 1 {name=l_cc1_m lab=out}
C {sg13g2_pr/cap_cmim.sym} 2600 -800 0 0 {name=CC2 model=cap_cmim w=72.9e-6 l=72.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2600 -830 0 1 {name=l_cc2_p lab=cz}
C {lab_pin.sym} 2600 -770 0 1 {name=l_cc2_m lab=out}
C {sg13g2_pr/cap_cmim.sym} 2700 -800 0 0 {name=CC3 model=cap_cmim w=72.9e-6 l=72.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 -830 0 1 {name=l_cc3_p lab=cz}
C {lab_pin.sym} 2700 -770 0 1 {name=l_cc3_m lab=out}
C {sg13g2_pr/cap_cmim.sym} 2800 -800 0 0 {name=CC4 model=cap_cmim w=72.9e-6 l=72.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 -830 0 1 {name=l_cc4_p lab=cz}
C {lab_pin.sym} 2800 -770 0 1 {name=l_cc4_m lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -300 0 0 {name=MPCM l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 -270 0 1 {name=l_MPCM_d lab=mir}
C {lab_pin.sym} 1280 -300 0 0 {name=l_MPCM_g lab=pdb}
C {lab_pin.sym} 1320 -330 0 1 {name=l_MPCM_s lab=vdda}
C {lab_pin.sym} 1320 -300 0 1 {name=l_MPCM_b lab=vdda}
T {small gate area, little gate
current in power-down} 1400 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -300 0 0 {name=MPCX l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1720 -270 0 1 {name=l_MPCX_d lab=x}
C {lab_pin.sym} 1680 -300 0 0 {name=l_MPCX_g lab=pdb}
C {lab_pin.sym} 1720 -330 0 1 {name=l_MPCX_s lab=vdda}
C {lab_pin.sym} 1720 -300 0 1 {name=l_MPCX_b lab=vdda}
T {as MPCM} 1800 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -300 0 0 {name=MNCB l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 -330 0 1 {name=l_MNCB_d lab=nbias}
C {lab_pin.sym} 2080 -300 0 0 {name=l_MNCB_g lab=pd}
C {lab_pin.sym} 2120 -270 0 1 {name=l_MNCB_s lab=vss}
C {lab_pin.sym} 2120 -300 0 1 {name=l_MNCB_b lab=vss}
T {as MPCM} 2200 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -300 0 0 {name=MNCC l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2520 -330 0 1 {name=l_MNCC_d lab=nbc}
C {lab_pin.sym} 2480 -300 0 0 {name=l_MNCC_g lab=pd}
C {lab_pin.sym} 2520 -270 0 1 {name=l_MNCC_s lab=vss}
C {lab_pin.sym} 2520 -300 0 1 {name=l_MNCC_b lab=vss}
T {as MPCM} 2600 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -100 0 0 {name=MNCT l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 -130 0 1 {name=l_MNCT_d lab=ntail}
C {lab_pin.sym} 1280 -100 0 0 {name=l_MNCT_g lab=pd}
C {lab_pin.sym} 1320 -70 0 1 {name=l_MNCT_s lab=vss}
C {lab_pin.sym} 1320 -100 0 1 {name=l_MNCT_b lab=vss}
T {as MPCM} 1400 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -100 0 0 {name=MNOUT l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1720 -130 0 1 {name=l_MNOUT_d lab=out}
C {lab_pin.sym} 1680 -100 0 0 {name=l_MNOUT_g lab=pd}
C {lab_pin.sym} 1720 -70 0 1 {name=l_MNOUT_s lab=vss}
C {lab_pin.sym} 1720 -100 0 1 {name=l_MNOUT_b lab=vss}
T {holds out at vss; 0.15 x 1 um keeps
its gate current under 1 nA in power-down} 1800 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 -100 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2100 -130 0 1 {name=l_CW1_t lab=out}
C {lab_pin.sym} 2100 -70 0 1 {name=l_CW1_b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2250 -100 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2250 -130 0 1 {name=l_CW2_t lab=x}
C {lab_pin.sym} 2250 -70 0 1 {name=l_CW2_b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 -100 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2400 -130 0 1 {name=l_CW3_t lab=mir}
C {lab_pin.sym} 2400 -70 0 1 {name=l_CW3_b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2550 -100 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2550 -130 0 1 {name=l_CW4_t lab=tail}
C {lab_pin.sym} 2550 -70 0 1 {name=l_CW4_b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2700 -100 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2700 -130 0 1 {name=l_CW5_t lab=inp}
C {lab_pin.sym} 2700 -70 0 1 {name=l_CW5_b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2850 -100 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2850 -130 0 1 {name=l_CW6_t lab=inn}
C {lab_pin.sym} 2850 -70 0 1 {name=l_CW6_b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3000 -100 0 0 {name=CW7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3000 -130 0 1 {name=l_CW7_t lab=cz}
C {lab_pin.sym} 3000 -70 0 1 {name=l_CW7_b lab=vss}
