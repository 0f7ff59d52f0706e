* ==============================================================================
* wake.sp  Wake-up from power-down with the sequencer in the loop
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
.param release=0.5m

* ------------------------------------------------------------------------------
* Supplies, clock and pd, through 1 kOhm with 20 ns edges
* ------------------------------------------------------------------------------

vdda  vdda 0 pwl(0 0 10u {vdd})
vddd  vddd 0 pwl(0 0 10u {vddd})
vclk  clkd 0 pulse(0 {vddd} 7.63u 20n 20n 15.239u 30.518u)
rclk  clkd clk 1k
vpdd  pdd  0 dc 0 pwl(0 0 10u {vddd} {release} {vddd} {release + 20n} 0)
rpd   pdd  pd 1k

xseq  pd clk fs ready vddd 0 seq_harness

* ------------------------------------------------------------------------------
* Two channels: the electrode offset is applied in sleep, in both polarities
* ------------------------------------------------------------------------------

* The electrodes meet the channel with no offset; the offset rises over
* 10 us at 100 us, while pd is still high, so fast settle must move the
* offset charge through the electrodes after release.
vcm_e   cm 0 {bench_cm}
vofs    ofs 0 pwl(0 0 100u 0 110u {offset/2})
epp     spp cm  ofs 0  1
epn     snp cm  ofs 0 -1
enp     spn cm  ofs 0 -1
enn     snn cm  ofs 0  1
xepp    spp elpp electrode
xenp    snp elnp electrode
xepn    spn elpn electrode
xenn    snn elnn electrode

xdutp   vdda vddd 0 elpp elnp outp vcmp pd fs ecg_channel
xdutn   vdda vddd 0 elpn elnn outn vcmn pd fs ecg_channel
cloadp  outp 0 2p
cloadn  outn 0 2p

* Starting values for the awake operating point near vcm, and the Newton
* steps that the teraohm input nodes need
.nodeset v(xdutp.xamp.inp)=0.4 v(xdutp.xamp.inn)=0.4 v(outp)=0.4 v(vcmp)=0.4 v(xdutp.vpr)=0.3
+ v(xdutp.xbias.nd)=0.5 v(xdutn.xamp.inp)=0.4 v(xdutn.xamp.inn)=0.4 v(outn)=0.4 v(vcmn)=0.4
+ v(xdutn.vpr)=0.3 v(xdutn.xbias.nd)=0.5
.options itl1=20000

.control

set num_threads=1

* amplifier DC operating point, awake with fs low
op
let dc_p = v(outp) - v(vcmp)
let dc_n = v(outn) - v(vcmn)
set dc_p_value = "$&dc_p"
set dc_n_value = "$&dc_n"
let dc_p_mv = 1e3 * dc_p
let dc_n_mv = 1e3 * dc_n
echo "out_dc_p_mv = $&dc_p_mv"
echo "out_dc_n_mv = $&dc_n_mv"

save v(outp) v(vcmp) v(outn) v(vcmn) v(fs) v(ready) v(pd)
save @n.xdutp.xbias.xmn0.nsg13_lv_nmos[ids] @n.xdutn.xbias.xmn0.nsg13_lv_nmos[ids]
tran 0.2u 15.6m 0 5u

let release_s = 0.5m
let at_wake = release_s + 500u
let at_settled = release_s + 15m
let vop = v(outp) - v(vcmp)
let von = v(outn) - v(vcmn)
let irp = @n.xdutp.xbias.xmn0.nsg13_lv_nmos[ids]
let irn = @n.xdutn.xbias.xmn0.nsg13_lv_nmos[ids]

meas tran out_p_wake find vop at=$&at_wake
meas tran out_p_settled find vop at=$&at_settled
meas tran out_n_wake find von at=$&at_wake
meas tran out_n_settled find von at=$&at_settled
meas tran iref_p_wake find irp at=$&at_wake
meas tran iref_p_settled find irp at=$&at_settled
meas tran iref_n_wake find irn at=$&at_wake
meas tran iref_n_settled find irn at=$&at_settled
meas tran fs_rise when v(fs)=0.6 rise=1
meas tran fs_fall when v(fs)=0.6 fall=1
meas tran ready_rise when v(ready)=0.6 rise=1
meas tran out_p_ready find vop at=ready_rise
meas tran out_n_ready find von at=ready_rise

* largest departure from the DC operating point between 500 us and 15 ms
let dev_p = abs(vop - $dc_p_value)
let dev_n = abs(von - $dc_n_value)
meas tran dev_p_max max dev_p from=$&at_wake to=$&at_settled
meas tran dev_n_max max dev_n from=$&at_wake to=$&at_settled

* worst of the parts; ngspice's max() takes one vector, so each worst is
* the largest element of a vector of the candidates
let errors = vector(4)
let errors[0] = abs(out_p_wake - out_p_settled)
let errors[1] = abs(out_n_wake - out_n_settled)
let errors[2] = dev_p_max
let errors[3] = dev_n_max
let out_error_mv = 1e3 * vecmax(errors)
let steps = vector(2)
let steps[0] = errors[0]
let steps[1] = errors[1]
let step_error_mv = 1e3 * vecmax(steps)
let devs = vector(2)
let devs[0] = dev_p_max
let devs[1] = dev_n_max
let dc_error_mv = 1e3 * vecmax(devs)
let readys = vector(2)
let readys[0] = abs(out_p_ready - out_p_settled)
let readys[1] = abs(out_n_ready - out_n_settled)
let out_error_ready_mv = 1e3 * vecmax(readys)
let irefs = vector(2)
let irefs[0] = abs(iref_p_wake / iref_p_settled - 1)
let irefs[1] = abs(iref_n_wake / iref_n_settled - 1)
let iref_error_pct = 100 * vecmax(irefs)
let t_fs_high_us = 1e6 * (fs_rise - release_s)
let t_fs_low_us = 1e6 * (fs_fall - release_s)
let t_ready_us = 1e6 * (ready_rise - release_s)
let iref_settled_na = 1e9 * iref_p_settled

echo "out_error_mv = $&out_error_mv"
echo "out_error_500us_mv = $&step_error_mv"
echo "out_error_dc_mv = $&dc_error_mv"
echo "out_error_ready_mv = $&out_error_ready_mv"
echo "iref_error_pct = $&iref_error_pct"
echo "iref_settled_na = $&iref_settled_na"
echo "t_fs_high_us = $&t_fs_high_us"
echo "t_fs_low_us = $&t_fs_low_us"
echo "t_ready_us = $&t_ready_us"
.endc
.end
