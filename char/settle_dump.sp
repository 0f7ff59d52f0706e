Whole channel woken and settled, end state written for the nodesets
* ==============================================================================
* settle_dump.sp  Settled state of the awake channel, for nodesets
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
* Wake: release at 50 us, fast settle from 100 to 350 us, then amplifying
* ------------------------------------------------------------------------------

* The awake operating point of these teraohm nodes is hard for Newton's
* method from scratch, so the nodesets start from where a woken channel
* actually settles. The sequencer is left out, since only the end state counts.
vdda  vdda 0 pwl(0 0 10u {vdd})
vddd  vddd 0 pwl(0 0 10u {vddd})
vpdd  pdd  0 pwl(0 0 10u {vddd} 50u {vddd} 50.02u 0)
rpd   pdd  pd 1k
vfsd  fsd  0 pwl(0 0 100u 0 100.02u {vddd} 350u {vddd} 350.02u 0)
rfs   fsd  fs 1k

vsp   sp 0 dc {bench_cm + offset/2}
vsn   sn 0 dc {bench_cm - offset/2}
xep   sp elp electrode
xen   sn eln electrode

xdut  vdda vddd 0 elp eln out vcm pd fs ecg_channel
cload out 0 2p

.control
set num_threads=1
tran 1u 20m 19.99m 5u
set filetype=ascii
write settle_dump.raw
meas tran out_end_v find v(out) at=20m
meas tran vcm_end_v find v(vcm) at=20m
echo "out_end_v = $&out_end_v"
echo "vcm_end_v = $&vcm_end_v"
.endc
.end
