* ==============================================================================
* op_dump.sp  Awake operating point of the channel, every node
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
.include ../benches/electrodes.inc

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

* The input nodes sit on teraohms, where Newton's method alone often fails;
* these starting values, from settled transients, let it converge.
.nodeset v(xdut.xamp.inp)=0.4 v(xdut.xamp.inn)=0.4 v(out)=0.4 v(vcm)=0.38 v(xdut.vpr)=0.28
+ v(xdut.xsbcs.vbp)=0.85 v(xdut.xsbcs.vg1)=0.3 v(xdut.xsbcs.vg3)=0.15 v(xdut.xsbcs.vbn)=0.15
+ v(xdut.xsbcs.vw)=0.06 v(xdut.xsbcs.vx)=0.06 v(xdut.xsbcs.y)=0.16 v(xdut.xsbcs.sense)=1.1
+ v(xdut.xbias.vbp)=0.8 v(xdut.xbias.vbpc)=0.65 v(xdut.xbias.vref)=0.38 v(xdut.xbias.nd)=0.5

* Femtoampere input currents need a tight absolute tolerance, and the 202
* capacitor units need far more Newton steps than the default 100.
.options itl1=20000 abstol=1e-16

.control
set num_threads=1
op
print all
.endc
.end
