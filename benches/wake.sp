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
.param bench_cm=0.6 offset=0.3 polarity=1 awake=0
.param release=0.5m

* ------------------------------------------------------------------------------
* Supplies and pd, through 1 kOhm with 20 ns edges, and the clock on its pad
* ------------------------------------------------------------------------------

* With awake = 1 every source starts at its awake value, which the operating
* point takes; the transient runs with awake = 0 and starts from nothing.
vdda  vdda 0 pwl(0 {awake*vdd} 10u {vdd})
vddd  vddd 0 pwl(0 {awake*vddd} 10u {vddd})
vpdd  pdd  0 pwl(0 0 10u {(1-awake)*vddd} {release} {(1-awake)*vddd} {release + 20n} 0)
rpd   pdd  pd 1k

xclk  clk vddd 0 seq_clock_pad
xseq  pd clk fs ready vddd 0 seq_harness

* ------------------------------------------------------------------------------
* Electrodes: the offset is applied in sleep
* ------------------------------------------------------------------------------

* The electrodes meet the channel with no offset; the offset rises over
* 10 us at 100 us, while pd is still high, so fast settle must move the
* offset charge through the electrodes after release. The run is repeated
* with the other polarity.
vcm_e  cm 0 {bench_cm}
vofs   ofs 0 pwl(0 {awake*offset/2} 100u {awake*offset/2} 110u {offset/2})
ep     sp cm ofs 0 {polarity}
en     sn cm ofs 0 {-polarity}
xep    sp elp electrode
xen    sn eln electrode

xdut   vdda vddd 0 elp eln out vcm pd fs ecg_channel
cload  out 0 2p

* Starting values for the awake operating point (the DC point of the whole
* channel at the same corner, make nodeset), and the Newton steps that
* the teraohm input nodes need. The femtoampere tolerance is set for the
* operating point only, since it would stall the transient.
.include channel.nodeset
.options itl1=100000

.control
set num_threads=1
let release_s = 0.5m
let at_wake = release_s + 500u
let at_settled = release_s + 15m

foreach sign 1 -1
  * no figure unless every step below completes
  let working = 0
  set finished_now = 0

  * amplifier DC operating point, awake with fs low and the offset applied
  alterparam polarity = $sign
  alterparam awake = 1
  reset
  option abstol=1e-16 itl1=100000
  op
  option abstol=1e-12
  let dc_out = v(out) - v(vcm)
  set dc_value = "$&dc_out"
  * a true DC point: the currents on each floating input add up to zero
  set pre = "xdut.xamp."
.include input_currents.inc
  set residual_$sign = "$&residual_fa"
  let residual_ok = residual_fa lt 50
  set residual_ok_now = "$&residual_ok"

  alterparam awake = 0
  reset

  * The transient starts from the unpowered channel, where the awake
  * nodesets only mislead Newton's method: 300 steps hand over to gmin
  * stepping at once (1 s, against 145 s after the full 100000).
  option itl1=300
  save v(out) v(vcm) v(fs) v(ready) @n.xdut.xbias.xmn0.nsg13_lv_nmos[ids]
  tran 0.2u 15.6m 0 5u
  let finished = time[length(time) - 1] ge at_settled
  set finished_now = "$&finished"

  let vo = v(out) - v(vcm)
  let iref = @n.xdut.xbias.xmn0.nsg13_lv_nmos[ids]
  meas tran out_wake find vo at=$&const.at_wake
  meas tran out_settled find vo at=$&const.at_settled
  meas tran iref_wake find iref at=$&const.at_wake
  meas tran iref_settled find iref at=$&const.at_settled
  meas tran vcm_settled find v(vcm) at=$&const.at_settled
  meas tran fs_rise when v(fs)=0.6 rise=1
  meas tran fs_fall when v(fs)=0.6 fall=1
  meas tran ready_rise when v(ready)=0.6 rise=1
  meas tran out_ready find vo at=ready_rise
  let departure = abs(vo - $dc_value)
  meas tran departure_max max departure from=$&const.at_wake to=$&const.at_settled

  * waveform for the datasheet curves (make plots)
  if $sign > 0
    wrdata wake_wave.txt vo v(fs) v(ready) iref
  end

  * this polarity's figures, kept across the next run in variables
  let step = abs(out_wake - out_settled)
  let ready_error = abs(out_ready - out_settled)
  let iref_error = abs(iref_wake / iref_settled - 1)
  set step_$sign = "$&step"
  set departure_$sign = "$&departure_max"
  set ready_$sign = "$&ready_error"
  set iref_$sign = "$&iref_error"
  set dc_$sign = "$dc_value"
  set fs_rise_$sign = "$&fs_rise"
  set fs_fall_$sign = "$&fs_fall"
  set ready_rise_$sign = "$&ready_rise"
  set iref_settled_$sign = "$&iref_settled"

  * working channel: settled near vcm, vcm inside the swing, reference running
  let working = (abs(out_settled) lt 0.05) * (vcm_settled gt 0.4) * (vcm_settled lt 0.7)
  let working = working * (iref_settled gt 5n) * (iref_settled lt 20n)
  let working = working * (fs_fall gt fs_rise) * (ready_rise gt fs_fall)
  let working = working * $residual_ok_now * $finished_now
  set working_$sign = "$&working"
  set vcm_settled_$sign = "$&vcm_settled"
  set out_settled_$sign = "$&out_settled"
end

let working = $working_1 * $working_-1
if working < 0.5
  echo "wake: no figure, the channel is not working at 15 ms"
  echo "wake: out - vcm $out_settled_1 and $out_settled_-1 V, vcm $vcm_settled_1 and $vcm_settled_-1 V"
  echo "wake: iref $iref_settled_1 and $iref_settled_-1 A"
  echo "wake: input residual at the DC point $residual_1 and $residual_-1 fA"
else

* worst of both polarities; ngspice's max() takes one vector, so each worst
* is the largest element of a vector of the candidates
let errors = vector(4)
let errors[0] = $step_1
let errors[1] = $step_-1
let errors[2] = $departure_1
let errors[3] = $departure_-1
let out_error_mv = 1e3 * vecmax(errors)
let pair = vector(2)
let pair[0] = $step_1
let pair[1] = $step_-1
let out_error_500us_mv = 1e3 * vecmax(pair)
let pair[0] = $departure_1
let pair[1] = $departure_-1
let out_error_dc_mv = 1e3 * vecmax(pair)
let pair[0] = $ready_1
let pair[1] = $ready_-1
let out_error_ready_mv = 1e3 * vecmax(pair)
let pair[0] = $iref_1
let pair[1] = $iref_-1
let iref_error_pct = 100 * vecmax(pair)
let out_dc_pos_mv = 1e3 * $dc_1
let out_dc_neg_mv = 1e3 * $dc_-1
let iref_settled_na = 1e9 * $iref_settled_1
let t_fs_high_us = 1e6 * ($fs_rise_1 - release_s)
let t_fs_low_us = 1e6 * ($fs_fall_1 - release_s)
let t_ready_us = 1e6 * ($ready_rise_1 - release_s)

echo "out_error_mv = $&out_error_mv"
echo "out_error_500us_mv = $&out_error_500us_mv"
echo "out_error_dc_mv = $&out_error_dc_mv"
echo "out_error_ready_mv = $&out_error_ready_mv"
echo "out_dc_pos_mv = $&out_dc_pos_mv"
echo "out_dc_neg_mv = $&out_dc_neg_mv"
echo "iref_error_pct = $&iref_error_pct"
echo "iref_settled_na = $&iref_settled_na"
echo "t_fs_high_us = $&t_fs_high_us"
echo "t_fs_low_us = $&t_fs_low_us"
echo "t_ready_us = $&t_ready_us"
end
.endc
.end
