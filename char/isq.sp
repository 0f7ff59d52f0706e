* ==============================================================================
* isq.sp  Sheet specific current of the sg13_lv devices
* ==============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2 vddd=1.2
.param wdev=1u ldev=10u vds=0.6

* ------------------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------------------
* Source and bulk at ground, drain held in saturation. The pMOS is biased with
* negative gate and drain voltages so that one sweep serves both devices.
vdn dn 0 {vds}
vgn gn 0 0
xmn dn gn 0 0 sg13_lv_nmos w={wdev} l={ldev} ng=1

vdp dp 0 {-vds}
vgp gp 0 0
xmp dp gp 0 0 sg13_lv_pmos w={wdev} l={ldev} ng=1

vsupply vdda 0 {vdd}
rsupply vdda 0 1meg

* Temperature as a node voltage, for phi_t
btemp ntemp 0 v=temper
rtemp ntemp 0 1meg

.control
set num_threads=1

* ------------------------------------------------------------------------------
* ACM extraction
* ------------------------------------------------------------------------------
* In saturation gm/I_D = 2/(n phi_t (1 + sqrt(1 + i_f))). The weak-inversion
* plateau gives 1/(n phi_t), and the current at two thirds of it is 3 I_S.
let aspect = 1/10

dc vgn 0 0.9 1m
let idn = abs(i(vdn))
let gmidn = deriv(idn) / idn
let peakn = vecmax(gmidn)
let ration = gmidn / peakn
meas dc vpn find v(gn) when ration=0.6666667 fall=1
meas dc idsn find idn when ration=0.6666667 fall=1
let isqn = idsn / 3 / aspect * 1e9
let phitn = 8.617333e-5 * (v(ntemp)[0] + 273.15)
let slopen = 1 / (peakn * phitn)
echo "isq_nmos_na = $&isqn"
echo "n_nmos = $&slopen"
echo "vg_if3_nmos_v = $&vpn"

dc vgp 0 -0.9 -1m
let idp = abs(i(vdp))
let gmidp = -deriv(idp) / idp
let peakp = vecmax(gmidp)
let ratiop = gmidp / peakp
meas dc vpp find v(gp) when ratiop=0.6666667 fall=1
meas dc idsp find idp when ratiop=0.6666667 fall=1
let isqp = idsp / 3 / aspect * 1e9
let phitp = 8.617333e-5 * (v(ntemp)[0] + 273.15)
let slopep = 1 / (peakp * phitp)
let vgp3 = abs(vpp)
echo "isq_pmos_na = $&isqp"
echo "n_pmos = $&slopep"
echo "vg_if3_pmos_v = $&vgp3"
.endc
.end
