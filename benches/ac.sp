* ==============================================================================
* ac.sp  Closed-loop gain, OTA gain, high-pass corner and input current
* ==============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../build/netlist/sbcs.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/ota.spice
.include ../build/netlist/fb_caps.spice
.include ../build/netlist/pseudo_res.spice
.include ../build/netlist/fast_settle.spice
.include ../build/netlist/level_shift.spice
.include ../spice/ecg_channel.spice
.include electrodes.inc

.param vdd=1.2 vddd=1.2
.param bench_cm=0.6 offset=0.3

* ------------------------------------------------------------------------------
* Supplies and controls: awake, fast settle open
* ------------------------------------------------------------------------------

vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}
vpd   pd   0 0
vfs   fs   0 0

* ------------------------------------------------------------------------------
* Electrodes: 1 V differential AC, 300 mV offset
* ------------------------------------------------------------------------------

vsp   sp 0 dc {bench_cm + offset/2} ac 0.5
vsn   sn 0 dc {bench_cm - offset/2} ac 0.5 180
xep   sp elp electrode
xen   sn eln electrode

xdut  vdda vddd 0 elp eln out vcm pd fs ecg_channel
cload out 0 2p

* ------------------------------------------------------------------------------
* Switch fixture
* ------------------------------------------------------------------------------

* A copy of the fast-settle cell, open, with its input terminals held at vcm
* (a buffered copy of vcm) and its output terminal 0.3 V above or below, the output extremes at which
* a plain NMOS switch would leak into the floating input.
efvcm   fvcm   0 vcm 0 1
xfsw    vdda 0 0 vdda fvcm fsw fswout fswp fast_settle
vfsw    fsw    fvcm 0
vfswp   fswp   fvcm 0
vfswout fswout fvcm 0

* The input nodes sit on teraohms, where Newton's method alone often fails.
* It converges from the typical operating point of the whole channel.
.include channel_typ.nodeset

* Femtoampere input currents need a tight absolute tolerance, and the 202
* capacitor units need far more Newton steps than the default 100.
.options itl1=20000 abstol=1e-16

.control
set num_threads=1

* operating point of the amplifying state
op
echo "vcm_v = $&v(vcm)"
echo "out_dc_v = $&v(out)"
echo "inp_dc_v = $&v(xdut.xamp.inp)"
echo "inn_dc_v = $&v(xdut.xamp.inn)"
echo "vpr_v = $&v(xdut.vpr)"

* headroom: tail device, and the second-stage PMOS gate below vdda
let tail_headroom_v = v(xdut.xamp.xota.tail)
let gate2_headroom_v = v(vdda) - v(xdut.xamp.xota.x)
echo "tail_headroom_v = $&tail_headroom_v"
echo "gate2_headroom_v = $&gate2_headroom_v"

* Input-node current: at DC the pseudo-resistor carries everything that
* flows into the floating node (gate, switch and junction currents)
let iin_p_fa = 1e15 * abs(@n.xdut.xamp.xresp.xm1.nsg13_lv_nmos[ids])
let iin_n_fa = 1e15 * abs(@n.xdut.xamp.xresn.xm1.nsg13_lv_nmos[ids])
let iin_fa = (iin_p_fa + iin_n_fa + abs(iin_p_fa - iin_n_fa)) / 2
echo "iin_p_fa = $&iin_p_fa"
echo "iin_n_fa = $&iin_n_fa"
echo "iin_fa = $&iin_fa"

* switch leakage with the output at vcm +/- 0.3 V
alter vfswout dc = 0.3
op
let iswitch_high_fa = 1e15 * abs(i(vfsw))
alter vfswout dc = -0.3
op
let iswitch_low_fa = 1e15 * abs(i(vfsw))
let iswitch_fa = (op2.iswitch_high_fa + iswitch_low_fa + abs(op2.iswitch_high_fa - iswitch_low_fa)) / 2
echo "iswitch_fa = $&iswitch_fa"
alter vfswout dc = 0

* closed-loop response
ac dec 20 0.01 1meg
let gain = v(out) / (v(sp) - v(sn))
let gain_db = db(gain)
let ota = v(out) / (v(xdut.xamp.inp) - v(xdut.xamp.inn))
let ota_db = db(ota)
meas ac gain_10hz_db find gain_db at=10
meas ac gain_mid_db max gain_db from=1 to=1k
meas ac ota_gain_db find ota_db at=1
meas ac ota_gain_10hz_db find ota_db at=10
let corner_level = gain_mid_db - 3
meas ac hp_corner_hz when gain_db=corner_level rise=1
meas ac lp_corner_hz when gain_db=corner_level fall=last
.endc
.end
