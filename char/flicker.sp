* ==============================================================================
* flicker.sp  Input noise and gate current of candidate input devices
* ==============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2 vddd=1.2
.param vgate=0.42 ibias=0.25u

* ------------------------------------------------------------------------------
* Candidates, W/L = 75 at 100, 300 and 1000 um2
* ------------------------------------------------------------------------------
* Each device carries 0.25 uA from an ideal source whose node is held at AC
* ground by 1 F, so the gate sees the pair's operating point (gate at vcm,
* source at vcm - vgs). The drain current is read through a 0 V source and
* turned into a voltage by a noiseless 1 MOhm transresistance.

vsupply vdda 0 {vdd}

vgn1 gn1 0 {vgate} ac 1
xmn1 dn1 gn1 sn1 0 sg13_lv_nmos w=86.6u l=1.15u ng=9
isn1 sn1 0 {ibias}
csn1 sn1 0 1
vdn1 vdhi dn1 0
hon1 on1 0 vdn1 1meg

vgn2 gn2 0 {vgate} ac 1
xmn2 dn2 gn2 sn2 0 sg13_lv_nmos w=150u l=2u ng=15
isn2 sn2 0 {ibias}
csn2 sn2 0 1
vdn2 vdhi dn2 0
hon2 on2 0 vdn2 1meg

vgn3 gn3 0 {vgate} ac 1
xmn3 dn3 gn3 sn3 0 sg13_lv_nmos w=274u l=3.65u ng=28
isn3 sn3 0 {ibias}
csn3 sn3 0 1
vdn3 vdhi dn3 0
hon3 on3 0 vdn3 1meg

vgp1 gp1 0 {vgate} ac 1
xmp1 dp1 gp1 sp1 sp1 sg13_lv_pmos w=86.6u l=1.15u ng=9
isp1 vdda sp1 {ibias}
csp1 sp1 0 1
vdp1 dp1 vdlo 0
hop1 op1 0 vdp1 1meg

vgp2 gp2 0 {vgate} ac 1
xmp2 dp2 gp2 sp2 sp2 sg13_lv_pmos w=150u l=2u ng=15
isp2 vdda sp2 {ibias}
csp2 sp2 0 1
vdp2 dp2 vdlo 0
hop2 op2 0 vdp2 1meg

vgp3 gp3 0 {vgate} ac 1
xmp3 dp3 gp3 sp3 sp3 sg13_lv_pmos w=274u l=3.65u ng=28
isp3 vdda sp3 {ibias}
csp3 sp3 0 1
vdp3 dp3 vdlo 0
hop3 op3 0 vdp3 1meg

* Drain levels of the pair in the amplifier: mirror diode for each type
vdhi vdhi 0 0.6
vdlo vdlo 0 0.25

.control
set num_threads=1
op

* Gate current, summed in magnitude over channel and overlaps (shot noise)
let ig = abs(@n.xmn1.nsg13_lv_nmos[igs]) + abs(@n.xmn1.nsg13_lv_nmos[igd])
let v = ig * 1e15
echo "ig_nmos_100_fa = $&v"
let ig = abs(@n.xmn2.nsg13_lv_nmos[igs]) + abs(@n.xmn2.nsg13_lv_nmos[igd])
let v = ig * 1e15
echo "ig_nmos_300_fa = $&v"
let ig = abs(@n.xmn3.nsg13_lv_nmos[igs]) + abs(@n.xmn3.nsg13_lv_nmos[igd])
let v = ig * 1e15
echo "ig_nmos_1000_fa = $&v"
let ig = abs(@n.xmp1.nsg13_lv_pmos[igs]) + abs(@n.xmp1.nsg13_lv_pmos[igd])
let v = ig * 1e15
echo "ig_pmos_100_fa = $&v"
let ig = abs(@n.xmp2.nsg13_lv_pmos[igs]) + abs(@n.xmp2.nsg13_lv_pmos[igd])
let v = ig * 1e15
echo "ig_pmos_300_fa = $&v"
let ig = abs(@n.xmp3.nsg13_lv_pmos[igs]) + abs(@n.xmp3.nsg13_lv_pmos[igd])
let v = ig * 1e15
echo "ig_pmos_1000_fa = $&v"

* Gate capacitance and transconductance
let v = @n.xmn1.nsg13_lv_nmos[cgg] * 1e15
echo "cgg_nmos_100_ff = $&v"
let v = @n.xmn2.nsg13_lv_nmos[cgg] * 1e15
echo "cgg_nmos_300_ff = $&v"
let v = @n.xmn3.nsg13_lv_nmos[cgg] * 1e15
echo "cgg_nmos_1000_ff = $&v"
let v = @n.xmp1.nsg13_lv_pmos[cgg] * 1e15
echo "cgg_pmos_100_ff = $&v"
let v = @n.xmp2.nsg13_lv_pmos[cgg] * 1e15
echo "cgg_pmos_300_ff = $&v"
let v = @n.xmp3.nsg13_lv_pmos[cgg] * 1e15
echo "cgg_pmos_1000_ff = $&v"
let v = @n.xmn2.nsg13_lv_nmos[gm] * 1e6
echo "gm_nmos_300_us = $&v"
let v = @n.xmp2.nsg13_lv_pmos[gm] * 1e6
echo "gm_pmos_300_us = $&v"
let v = 0.42 - v(sn2)
echo "vgs_nmos_300_v = $&v"
let v = v(sp2) - 0.42
echo "vsg_pmos_300_v = $&v"

* Spot noise at 10 Hz and noise over 0.5 to 100 Hz, one device each
foreach dev n1 n2 n3 p1 p2 p3
  noise v(o$dev) vg$dev lin 1 10 10
  let v = inoise_spectrum * 1e9
  echo "vn10_nv_$dev = $&v"
  noise v(o$dev) vg$dev dec 50 0.5 100
  let v = inoise_total * 1e6
  echo "vint_uv_$dev = $&v"
  let v = inoise_total * 1e6 * sqrt(2)
  echo "vpair_uv_$dev = $&v"
end
.endc
.end
