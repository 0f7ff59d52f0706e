* ==============================================================================
* flicker.sp  Input noise and gate current of candidate input devices
* ==============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2 vddd=1.2
.param vgate=0.42 ibias=0.25u

* ------------------------------------------------------------------------------
* Candidates at W/L = 25: 100, 300 and 1000 um2
* ------------------------------------------------------------------------------
* Each device carries 0.25 uA from an ideal source held at AC ground by 1 F,
* so gate and source sit where the pair does (gate at vcm). The drain current
* is read through a 0 V source and a noiseless 1 MOhm transresistance. The nMOS
* drain sits at its gate level, as the cascoded pair does; the pMOS drain sits
* at an nMOS mirror diode.

vsupply vdda 0 {vdd}
vdhi vdhi 0 {vgate}
vdlo vdlo 0 0.25

vgn1 gn1 0 {vgate} ac 1
xmn1 dn1 gn1 sn1 0 sg13_lv_nmos w=50u l=2u ng=5
isn1 sn1 0 {ibias}
csn1 sn1 0 1
vdn1 vdhi dn1 0
hon1 on1 0 vdn1 1meg

vgn2 gn2 0 {vgate} ac 1
xmn2 dn2 gn2 sn2 0 sg13_lv_nmos w=86.6u l=3.46u ng=9
isn2 sn2 0 {ibias}
csn2 sn2 0 1
vdn2 vdhi dn2 0
hon2 on2 0 vdn2 1meg

vgn3 gn3 0 {vgate} ac 1
xmn3 dn3 gn3 sn3 0 sg13_lv_nmos w=158u l=6.32u ng=16
isn3 sn3 0 {ibias}
csn3 sn3 0 1
vdn3 vdhi dn3 0
hon3 on3 0 vdn3 1meg

vgp1 gp1 0 {vgate} ac 1
xmp1 dp1 gp1 sp1 sp1 sg13_lv_pmos w=50u l=2u ng=5
isp1 vdda sp1 {ibias}
csp1 sp1 0 1
vdp1 dp1 vdlo 0
hop1 op1 0 vdp1 1meg

vgp2 gp2 0 {vgate} ac 1
xmp2 dp2 gp2 sp2 sp2 sg13_lv_pmos w=86.6u l=3.46u ng=9
isp2 vdda sp2 {ibias}
csp2 sp2 0 1
vdp2 dp2 vdlo 0
hop2 op2 0 vdp2 1meg

vgp3 gp3 0 {vgate} ac 1
xmp3 dp3 gp3 sp3 sp3 sg13_lv_pmos w=158u l=6.32u ng=16
isp3 vdda sp3 {ibias}
csp3 sp3 0 1
vdp3 dp3 vdlo 0
hop3 op3 0 vdp3 1meg

.control
set num_threads=1
op

* ------------------------------------------------------------------------------
* Gate current at the operating point
* ------------------------------------------------------------------------------
* Summed in magnitude over source and drain sides, because each side makes
* its own shot noise. vshot is that shot noise over 0.5 to 100 Hz at the
* electrodes, for both inputs of a pair on 10 pF input capacitors.
let q = 1.602e-19
let band = 1/0.5 - 1/100
let cin = 10e-12

let ig = abs(@n.xmn1.nsg13_lv_nmos[igs]) + abs(@n.xmn1.nsg13_lv_nmos[igd])
let v = ig * 1e15
echo "ig_fa_n1 = $&v"
let v = sqrt(2 * 2 * q * ig * band) / (2 * pi * cin) * 1e6
echo "vshot_pair_uv_n1 = $&v"
let ig = abs(@n.xmn2.nsg13_lv_nmos[igs]) + abs(@n.xmn2.nsg13_lv_nmos[igd])
let v = ig * 1e15
echo "ig_fa_n2 = $&v"
let v = sqrt(2 * 2 * q * ig * band) / (2 * pi * cin) * 1e6
echo "vshot_pair_uv_n2 = $&v"
let ig = abs(@n.xmn3.nsg13_lv_nmos[igs]) + abs(@n.xmn3.nsg13_lv_nmos[igd])
let v = ig * 1e15
echo "ig_fa_n3 = $&v"
let v = sqrt(2 * 2 * q * ig * band) / (2 * pi * cin) * 1e6
echo "vshot_pair_uv_n3 = $&v"
let ig = abs(@n.xmp1.nsg13_lv_pmos[igs]) + abs(@n.xmp1.nsg13_lv_pmos[igd])
let v = ig * 1e15
echo "ig_fa_p1 = $&v"
let v = sqrt(2 * 2 * q * ig * band) / (2 * pi * cin) * 1e6
echo "vshot_pair_uv_p1 = $&v"
let ig = abs(@n.xmp2.nsg13_lv_pmos[igs]) + abs(@n.xmp2.nsg13_lv_pmos[igd])
let v = ig * 1e15
echo "ig_fa_p2 = $&v"
let v = sqrt(2 * 2 * q * ig * band) / (2 * pi * cin) * 1e6
echo "vshot_pair_uv_p2 = $&v"
let ig = abs(@n.xmp3.nsg13_lv_pmos[igs]) + abs(@n.xmp3.nsg13_lv_pmos[igd])
let v = ig * 1e15
echo "ig_fa_p3 = $&v"
let v = sqrt(2 * 2 * q * ig * band) / (2 * pi * cin) * 1e6
echo "vshot_pair_uv_p3 = $&v"

* ------------------------------------------------------------------------------
* Gate capacitance and operating point
* ------------------------------------------------------------------------------
let v = @n.xmn1.nsg13_lv_nmos[cgg] * 1e15
echo "cgg_ff_n1 = $&v"
let v = @n.xmn2.nsg13_lv_nmos[cgg] * 1e15
echo "cgg_ff_n2 = $&v"
let v = @n.xmn3.nsg13_lv_nmos[cgg] * 1e15
echo "cgg_ff_n3 = $&v"
let v = @n.xmp1.nsg13_lv_pmos[cgg] * 1e15
echo "cgg_ff_p1 = $&v"
let v = @n.xmp2.nsg13_lv_pmos[cgg] * 1e15
echo "cgg_ff_p2 = $&v"
let v = @n.xmp3.nsg13_lv_pmos[cgg] * 1e15
echo "cgg_ff_p3 = $&v"
let v = @n.xmn1.nsg13_lv_nmos[gm] * 1e6
echo "gm_us_n1 = $&v"
let v = @n.xmp1.nsg13_lv_pmos[gm] * 1e6
echo "gm_us_p1 = $&v"
let v = v(gn1) - v(sn1)
echo "vgs_v_n1 = $&v"
let v = v(sp1) - v(gp1)
echo "vsg_v_p1 = $&v"

* ------------------------------------------------------------------------------
* Spot noise at 10 Hz and noise over 0.5 to 100 Hz
* ------------------------------------------------------------------------------
* vint is one device; a pair has twice its power at the amplifier input.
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
