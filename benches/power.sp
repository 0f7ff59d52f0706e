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
.include seq_harness.inc

.param vdd=1.2 vddd=1.2
.param bench_cm=0.6 offset=0.3
.param release=50u

* ------------------------------------------------------------------------------
* Supplies ramp with pd high; the sequencer wakes the channel
* ------------------------------------------------------------------------------

vdda  vdda 0 pwl(0 0 10u {vdd})
vddd  vddd 0 pwl(0 0 10u {vddd})
vpdd  pdd  0 pwl(0 0 10u {vddd} {release} {vddd} {release + 20n} 0)
rpd   pdd  pd 1k

xclk  clk 0 seq_clock_ring
xseq  pd clk fs ready vddd 0 seq_harness

vsp   sp 0 dc {bench_cm + offset/2}
vsn   sn 0 dc {bench_cm - offset/2}
xep   sp elp electrode
xen   sn eln electrode
xdut  vdda vddd 0 elp eln out vcm pd fs ecg_channel
cload out 0 2p

.control
set num_threads=1
save i(vdda) v(vdda) v(out) v(vcm) v(ready)
tran 1u 2.5m 0 5u

* ------------------------------------------------------------------------------
* State: ready high before the window, output within 50 mV of vcm in it
* ------------------------------------------------------------------------------

meas tran ready_rise when v(ready)=0.6 rise=1
let vo = v(out) - v(vcm)
meas tran vo_max max vo from=1.5m to=2.5m
meas tran vo_min min vo from=1.5m to=2.5m
let vo_worst_mv = 1e3 * (abs(vo_max) + abs(vo_min) + abs(abs(vo_max) - abs(vo_min))) / 2
echo "out_from_vcm_mv = $&vo_worst_mv"
let t_ready_us = 1e6 * (ready_rise - 50u)
echo "t_ready_us = $&t_ready_us"

meas tran idd_avg avg i(vdda) from=1.5m to=2.5m
meas tran vdd_avg avg v(vdda) from=1.5m to=2.5m
let idd_ua = -1e6 * idd_avg
let active = -1e6 * idd_avg * vdd_avg
let amplifying = (ready_rise lt 1.5m) * (vo_worst_mv lt 50)
if amplifying > 0.5
  echo "active_uw = $&active"
  echo "idd_active_ua = $&idd_ua"
else
  echo "power: no figure, the channel is not amplifying in the window"
end
.endc
.end
