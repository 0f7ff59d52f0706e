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
* Input-node current fixture
* ------------------------------------------------------------------------------

* The OTA input, the switch and the pseudo-resistor ends that touch one input
* node are copied here with the node held by a source at vcm, so the DC
* current into a floating input can be read. The switch's far end sits 0.3 V
* above or below vcm, the output extremes at which an NMOS switch would leak.
xfsb    vdda 0 pdf pdbf ifref sbcs
xfbias  vdda 0 pdf pdbf ifref fvcm fvbp fvbpc fvpr bias
vpdf    pdf  0 0
vpdbf   pdbf 0 {vdd}
xfota   vdda 0 pdf pdbf fvbp fvbpc fin fout fout ota
xfsw    vdda 0 pdf pdbf fvcm fsw fswout fswp fast_settle
xfres   fres fvcm fvpr vdda pseudo_res
vfin    fin   fvcm 0
vfsw    fsw   fvcm 0
vfres   fres  fvcm 0
vfswout fswout fvcm 0
vfswp   fswp  fvcm 0
cfout   fout 0 2p

.control
set num_threads=1
save all

* operating point of the amplifying state
op
let vcm_v = v(vcm)
let out_v = v(out)
echo "vcm_v = $&vcm_v"
echo "out_dc_v = $&out_v"

* input-node current: gate, switch at +/-0.3 V and pseudo-resistor end
let igate = abs(i(vfin))
let ires = abs(i(vfres))
alter vfswout dc = 0.3
op
let isw_high = abs(i(vfsw))
let igate2 = abs(i(vfin))
alter vfswout dc = -0.3
op
let isw_low = abs(i(vfsw))
let isw = max(isw_high, isw_low)
let iin_fa = 1e15 * (igate + isw + ires)
let igate_fa = 1e15 * igate
let isw_fa = 1e15 * isw
let ires_fa = 1e15 * ires
echo "iin_fa = $&iin_fa"
echo "igate_fa = $&igate_fa"
echo "iswitch_fa = $&isw_fa"
echo "ipseudo_fa = $&ires_fa"
alter vfswout dc = 0

* closed-loop response
ac dec 20 0.01 1meg
let gain = v(out) / (v(sp) - v(sn))
let gain_db = db(gain)
let ota = v(out) / (v(xdut.xamp.inp) - v(xdut.xamp.inn))
let ota_db = db(ota)
meas ac gain_10hz_db find gain_db at=10
meas ac gain_mid_db max gain_db from=1 to=100
meas ac ota_gain_db find ota_db at=1
meas ac ota_gain_10hz_db find ota_db at=10
let corner_level = gain_mid_db - 3
meas ac hp_corner_hz when gain_db=corner_level rise=1
meas ac lp_corner_hz when gain_db=corner_level fall=last
.endc
.end
