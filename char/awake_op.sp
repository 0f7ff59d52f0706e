Whole channel awake at its DC point, written for the nodesets
* ==============================================================================
* awake_op.sp  DC point of the awake channel, for nodesets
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
* Awake, fast settle open, electrode offset applied
* ------------------------------------------------------------------------------

* The settled state of a woken channel (settle_dump.sp) leaves the inputs at
* vcm, while at DC the inputs' gate current through the chains holds them
* some 150 mV lower. This point, reached from the settled state, gives the
* benches starting values at their own DC point, so that Newton's method
* reaches it at every corner.
vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}
vpd   pd   0 0
vfs   fs   0 0
vsp   sp 0 dc {bench_cm + offset/2}
vsn   sn 0 dc {bench_cm - offset/2}
xep   sp elp electrode
xen   sn eln electrode

xdut  vdda vddd 0 elp eln out vcm pd fs ecg_channel
cload out 0 2p

.include ../build/nodeset/settle.nodeset
.options itl1=100000 abstol=1e-16

.control
set num_threads=1
op
set pre = "xdut.xamp."
.include ../benches/input_currents.inc
let valid = (residual_fa lt 50) * (abs(v(out) - v(vcm)) lt 0.1) * (v(out) gt 0.1) * (v(out) lt v(vdda) - 0.1)
echo "awake point: residual $&residual_fa fA, out $&v(out), vcm $&v(vcm), inp $&v(xdut.xamp.inp), inn $&v(xdut.xamp.inn)"
if valid eq 0
  echo "not the amplifying state; no figures"
  quit
end
set filetype=ascii
write awake_op.raw
echo "out_v = $&v(out)"
echo "vcm_v = $&v(vcm)"
.endc
.end
