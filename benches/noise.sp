* ==============================================================================
* noise.sp  Input-referred noise over 0.5 to 100 Hz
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

vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}
vpd   pd   0 0
vfs   fs   0 0

* the test source sits in series with the positive electrode
vsp   sp0 0 dc {bench_cm + offset/2}
vsig  sp sp0 dc 0 ac 1
vsn   sn 0 dc {bench_cm - offset/2}
xep   sp elp electrode
xen   sn eln electrode

xdut  vdda vddd 0 elp eln out vcm pd fs ecg_channel
cload out 0 2p

* The input nodes sit on teraohms, where Newton's method alone often fails.
* It converges from the typical operating point of the whole channel.
.include channel_typ.nodeset

* Femtoampere input currents need a tight absolute tolerance, and the 202
* capacitor units need far more Newton steps than the default 100.
.options itl1=20000 abstol=1e-16

.control
set num_threads=1
* the default solver: KLU gives wrong .noise results
noise v(out) vsig dec 50 0.5 100
setplot noise2
let vin_uvrms = 1e6 * inoise_total
let vout_uvrms = 1e6 * onoise_total
echo "vin_uvrms = $&vin_uvrms"
echo "vout_uvrms = $&vout_uvrms"
.endc
.end
