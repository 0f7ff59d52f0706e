* ==============================================================================
* gate_leak.sp  Gate current density of the sg13_lv input devices
* ==============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2 vddd=1.2
.param wdev=20u ldev=10u

* ------------------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------------------
* Drain, source and bulk are grounded, so the gate voltage is the whole gate to
* channel voltage (negative for the pMOS). Each device is 200 um2.
vgn gn 0 0
xmn 0 gn 0 0 sg13_lv_nmos w={wdev} l={ldev} ng=1

vgp gp 0 0
xmp 0 gp 0 0 sg13_lv_pmos w={wdev} l={ldev} ng=1

vsupply vdda 0 {vdd}

.control
set num_threads=1

* nMOS, gate 0 to 0.6 V
dc vgn 0 0.6 0.1
let jn = abs(i(vgn)) / 200 * 1e15
let v = jn[1]
echo "jg_nmos_100mv_fa_um2 = $&v"
let v = jn[2]
echo "jg_nmos_200mv_fa_um2 = $&v"
let v = jn[3]
echo "jg_nmos_300mv_fa_um2 = $&v"
let v = jn[4]
echo "jg_nmos_400mv_fa_um2 = $&v"
let v = jn[5]
echo "jg_nmos_500mv_fa_um2 = $&v"
let v = jn[6]
echo "jg_nmos_600mv_fa_um2 = $&v"

* pMOS, gate 0 to -0.6 V
dc vgp 0 -0.6 -0.1
let jp = abs(i(vgp)) / 200 * 1e15
let v = jp[1]
echo "jg_pmos_100mv_fa_um2 = $&v"
let v = jp[2]
echo "jg_pmos_200mv_fa_um2 = $&v"
let v = jp[3]
echo "jg_pmos_300mv_fa_um2 = $&v"
let v = jp[4]
echo "jg_pmos_400mv_fa_um2 = $&v"
let v = jp[5]
echo "jg_pmos_500mv_fa_um2 = $&v"
let v = jp[6]
echo "jg_pmos_600mv_fa_um2 = $&v"
.endc
.end
