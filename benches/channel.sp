* ==============================================================================
* channel.sp  Whole channel woken by the sequencer, then amplifying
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
.include seq_harness.inc

.param vdd=1.2 vddd=1.2
.param bench_cm=0.6 offset=0.3
.param release=50u

vdda  vdda 0 pwl(0 0 10u {vdd})
vddd  vddd 0 pwl(0 0 10u {vddd})
vpdd  pdd  0 pwl(0 0 10u {vddd} {release} {vddd} {release + 20n} 0)
rpd   pdd  pd 1k

xclk  clk 0 seq_clock_ring
xseq  pd clk fs ready vddd 0 seq_harness

* 1 mVpp differential at 40 Hz from 15 ms, on the 300 mV electrode offset,
* then full scale (+/-3 mV) for one period from 65 ms, in phase with it
vsp   sp1 0 sin({bench_cm + offset/2} 0.25m 40 15m)
vsn   sn1 0 sin({bench_cm - offset/2} -0.25m 40 15m)
vfsp  sp sp1 sin(0 1.25m 40 65m)
vfsn  sn sn1 sin(0 -1.25m 40 65m)
xep   sp elp electrode
xen   sn eln electrode

xdut  vdda vddd 0 elp eln out vcm pd fs ecg_channel
cload out 0 2p

.control
set num_threads=1
save v(sp) v(sn) v(out) v(vcm) v(ready) v(vdda)
tran 1u 90m 0 10u
meas tran ready_rise when v(ready)=0.6 rise=1
let t_ready_us = 1e6 * (ready_rise - 50u)
echo "t_ready_us = $&t_ready_us"

* vcm and the output range under full scale
meas tran vcm_v avg v(vcm) from=65m to=90m
meas tran out_max_v max v(out) from=65m to=90m
meas tran out_min_v min v(out) from=65m to=90m
let out_swing_up_mv = 1e3 * (out_max_v - vcm_v)
let out_swing_down_mv = 1e3 * (vcm_v - out_min_v)
echo "vcm_v = $&vcm_v"
echo "out_max_v = $&out_max_v"
echo "out_min_v = $&out_min_v"
echo "out_swing_up_mv = $&out_swing_up_mv"
echo "out_swing_down_mv = $&out_swing_down_mv"

* waveform for the sine fit, up to the full-scale segment
let vin = v(sp) - v(sn)
let vout = v(out) - v(vcm)
let level = v(out)
let supply = v(vdda)
set wr_singlescale
set wr_vecnames
wrdata channel_wave.txt vin vout level supply
.endc
.end
