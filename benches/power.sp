* ==============================================================================
* power.sp  Analog supply power while amplifying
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

* supplies ramp with pd high; pd falls at 20 us and fast settle stays open
vdda  vdda 0 pwl(0 0 10u {vdd})
vddd  vddd 0 pwl(0 0 10u {vddd})
vpdd  pdd  0 pwl(0 0 10u {vddd} 20u {vddd} 20.02u 0)
rpd   pdd  pd 1k
vfs   fsd  0 0
rfs   fsd  fs 1k

vsp   sp 0 dc {bench_cm + offset/2}
vsn   sn 0 dc {bench_cm - offset/2}
xep   sp elp electrode
xen   sn eln electrode
xdut  vdda vddd 0 elp eln out vcm pd fs ecg_channel
cload out 0 2p

.control
set num_threads=1
tran 1u 3m
meas tran idd_avg avg i(vdda) from=2m to=3m
meas tran vdd_avg avg v(vdda) from=2m to=3m
let active_uw = -1e6 * idd_avg * vdd_avg
let idd_ua = -1e6 * idd_avg
echo "active_uw = $&active_uw"
echo "idd_active_ua = $&idd_ua"
.endc
.end
