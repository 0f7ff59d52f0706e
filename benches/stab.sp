* ==============================================================================
* stab.sp  Loop phase margins, amplifying and fast settle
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
.include electrodes.inc

.param vdd=1.2 vddd=1.2
.param bench_cm=0.6 offset=0.3

vdda  vdda 0 {vdd}
vpd   pd   0 0
vpdb  pdb  0 {vdd}
vfs   fs   0 0

* ------------------------------------------------------------------------------
* The amplifier of amp.spice, opened at the OTA output by a probe
* ------------------------------------------------------------------------------

xsbcs  vdda 0 pd pdb iref                   sbcs
xbias  vdda 0 pd pdb iref vcm vbp vbpc vpr  bias
xota   vdda 0 pd pdb vbp vbpc inp inn ox    ota
xcaps  elp eln inp inn out vcm              fb_caps
xresn  inn out vpr 0                        pseudo_res
xresp  inp vcm vpr 0                        pseudo_res
xfast  vdda 0 fs pdb vcm inn out inp        fast_settle

* Loop probe (voltage and current injection at the OTA output)
vprobe ox out dc 0 ac 0
iprobe 0 ox dc 0 ac 0

* Current injection into the vcm buffer's reference node. The buffer is a
* unity-gain follower, so its loop gain is H/(1 - H) with H = vcm/vref.
ivref  0 xbias.vref dc 0 ac 0

* converter load on vcm, 0 to 5 pF
cconv  vcm 0 1f

vsp   sp 0 dc {bench_cm + offset/2}
vsn   sn 0 dc {bench_cm - offset/2}
xep   sp elp electrode
xen   sn eln electrode
cload out 0 2p

* The input nodes sit on teraohms, where Newton's method alone often fails;
* It converges from the typical operating point of the whole channel.
.include stab_typ.nodeset

* Femtoampere input currents need a tight absolute tolerance, and the 202
* capacitor units need far more Newton steps than the default 100.
.options itl1=20000 abstol=1e-16

.control
set num_threads=1
op
let vdd_level = v(vdda)
set vdd_value = "$&vdd_level"

* ------------------------------------------------------------------------------
* OTA loop by double injection (ac1 to ac4), then the vcm buffer (ac5 to ac8)
* ------------------------------------------------------------------------------

alter vprobe ac = 1
ac dec 40 1 100meg
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1 100meg
alter vfs dc = $vdd_value
alter iprobe ac = 0
alter vprobe ac = 1
ac dec 40 1 100meg
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1 100meg
alter iprobe ac = 0

alter ivref ac = 1
alter vfs dc = 0
ac dec 40 1 100meg
alter cconv 5p
ac dec 40 1 100meg
alter vfs dc = $vdd_value
alter cconv 1f
ac dec 40 1 100meg
alter cconv 5p
ac dec 40 1 100meg

* ------------------------------------------------------------------------------
* Phase margins
* ------------------------------------------------------------------------------

setplot ac2
let loop = -1/(1 - 1/(2*(ac1.i(vprobe)*v(ox) - ac1.v(ox)*i(vprobe)) + ac1.v(ox) + i(vprobe)))
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac ugf_amp_hz when loop_db=0 fall=1
set ugf_amp = "$&ugf_amp_hz"
meas ac ph_amp find loop_ph when loop_db=0 fall=1
let pm_ota_amp_deg = 180 + ph_amp
set pm_ota_amp = "$&pm_ota_amp_deg"

setplot ac4
let loop = -1/(1 - 1/(2*(ac3.i(vprobe)*v(ox) - ac3.v(ox)*i(vprobe)) + ac3.v(ox) + i(vprobe)))
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac ugf_settle_hz when loop_db=0 fall=1
set ugf_settle = "$&ugf_settle_hz"
meas ac ph_settle find loop_ph when loop_db=0 fall=1
let pm_ota_settle_deg = 180 + ph_settle
set pm_ota_settle = "$&pm_ota_settle_deg"

setplot ac5
let loop = (v(vcm)/v(xbias.vref)) / (1 - v(vcm)/v(xbias.vref))
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac ugf_vcm_open_0p_hz when loop_db=0 fall=1
meas ac ph_vcm_open_0p find loop_ph when loop_db=0 fall=1
let pm_vcm_open_0p_deg = 180 + ph_vcm_open_0p
set pm_vcm_open_0p = "$&pm_vcm_open_0p_deg"

setplot ac6
let loop = (v(vcm)/v(xbias.vref)) / (1 - v(vcm)/v(xbias.vref))
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac ugf_vcm_open_5p_hz when loop_db=0 fall=1
meas ac ph_vcm_open_5p find loop_ph when loop_db=0 fall=1
let pm_vcm_open_5p_deg = 180 + ph_vcm_open_5p
set pm_vcm_open_5p = "$&pm_vcm_open_5p_deg"

setplot ac7
let loop = (v(vcm)/v(xbias.vref)) / (1 - v(vcm)/v(xbias.vref))
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac ugf_vcm_closed_0p_hz when loop_db=0 fall=1
meas ac ph_vcm_closed_0p find loop_ph when loop_db=0 fall=1
let pm_vcm_closed_0p_deg = 180 + ph_vcm_closed_0p
set pm_vcm_closed_0p = "$&pm_vcm_closed_0p_deg"

setplot ac8
let loop = (v(vcm)/v(xbias.vref)) / (1 - v(vcm)/v(xbias.vref))
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac ugf_vcm_closed_5p_hz when loop_db=0 fall=1
meas ac ph_vcm_closed_5p find loop_ph when loop_db=0 fall=1
let pm_vcm_closed_5p_deg = 180 + ph_vcm_closed_5p
set pm_vcm_closed_5p = "$&pm_vcm_closed_5p_deg"

echo "pm_ota_amp_deg = $pm_ota_amp"
echo "pm_ota_settle_deg = $pm_ota_settle"
echo "pm_vcm_open_0p_deg = $pm_vcm_open_0p"
echo "pm_vcm_open_5p_deg = $pm_vcm_open_5p"
echo "pm_vcm_closed_0p_deg = $pm_vcm_closed_0p"
echo "pm_vcm_closed_5p_deg = $pm_vcm_closed_5p"

* each row takes the worst loop that is closed in its state
let amp = vector(3)
let amp[0] = $pm_ota_amp
let amp[1] = $pm_vcm_open_0p
let amp[2] = $pm_vcm_open_5p
let settle = vector(3)
let settle[0] = $pm_ota_settle
let settle[1] = $pm_vcm_closed_0p
let settle[2] = $pm_vcm_closed_5p
let pm_amp_deg = vecmin(amp)
let pm_settle_deg = vecmin(settle)

* A settle loop that crosses unity below 10 kHz means the switches never
* closed at the operating point, and an amplifying loop below 100 Hz means a
* dead amplifier: the figures are then void and read as zero margin.
let valid_settle = $ugf_settle gt 10e3
let valid_amp = $ugf_amp gt 100
let pm_settle_deg = pm_settle_deg * valid_settle
let pm_amp_deg = pm_amp_deg * valid_amp
echo "pm_amp_deg = $&pm_amp_deg"
echo "pm_settle_deg = $&pm_settle_deg"
.endc
.end
