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
.include ../build/netlist/level_shift.spice
.include electrodes.inc

.param vdd=1.2 vddd=1.2
.param bench_cm=0.6 offset=0.3

vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}
vpdin pdin 0 0
vfs   fs   0 0

* pd and pdb come from the shifter, as in the channel. With ideal levels on
* the clamps the operating point at typ fell back to a transient.
xshift_pd  vdda vddd 0 pdin pd pdb  level_shift

* ------------------------------------------------------------------------------
* The amplifier of amp.spice, opened at the OTA output by a probe
* ------------------------------------------------------------------------------

xsbcs  vdda 0 pd pdb iref                     sbcs
xbias  vdda 0 pd pdb iref vcm vbp vbpc vpr fs bias
xota   vdda 0 pd pdb vbp vbpc inp inn ox  ota
xcaps  elp eln inp inn out vcm                fb_caps
xresn  inn out vpr 0 vdda vbp fs            pseudo_res
xresp  inp vcm vpr 0 vdda vbp fs            pseudo_res
xfast  vdda 0 fs pdb vcm inn out inp      fast_settle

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

* The input nodes sit on teraohms, where Newton's method alone often fails.
* It converges from the awake DC point of the whole channel at the same
* corner (make nodeset).
.include stab.nodeset

* Femtoampere input currents need a tight absolute tolerance.
.options itl1=100000 abstol=1e-16

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Amplifying state: a true DC point with the output at vcm
* ------------------------------------------------------------------------------

* The three branches of each floating input add up to zero only at a true
* DC point; a transient fallback leaves the input capacitors charging. The
* branch currents come out of the solver in steps of 2 fA and more, while a
* fallback leaves hundreds of picoamperes.
op
set vdd_value = "$&v(vdda)"
set pre = ""
.include input_currents.inc
let amp_ok = (residual_fa lt 50) * (abs(v(out) - v(vcm)) lt 0.1) * (v(out) gt 0.1) * (v(out) lt v(vdda) - 0.1)
set amp_ok = "$&amp_ok"
echo "amplifying state: residual $&residual_fa fA, out $&v(out), vcm $&v(vcm), valid $amp_ok"
if $amp_ok = 0
  echo "no figures"
  quit
end

* OTA loop by double injection, then the vcm buffer with 0 and 5 pF
alter vprobe ac = 1
ac dec 40 1 100meg
set amp_v = "$curplot"
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1 100meg
set amp_i = "$curplot"
alter iprobe ac = 0

alter ivref ac = 1
ac dec 40 1 100meg
set vcm_open_0p = "$curplot"
alter cconv 5p
ac dec 40 1 100meg
set vcm_open_5p = "$curplot"
alter cconv 1f
alter ivref ac = 0

* ------------------------------------------------------------------------------
* Fast-settle state
* ------------------------------------------------------------------------------

* The switches drive the inputs here, so no node floats. PSP reports a
* conducting switch's current in its own source-drain frame, so the input
* currents do not add up from the device outputs. The state is checked
* instead by each input sitting on the node that its switch ties it to.
* From the amplifying nodeset Newton's method alone wanders for its whole
* 100000 steps (130 s a point) before gmin stepping reaches this state; 300
* steps hand over to gmin stepping at once, which lands on the same point
* (to 1 uV at typ) in under 2 s. Each ac analysis below repeats the point.
alter vfs dc = $vdd_value
option itl1=300
op
let settle_ok = (abs(v(out) - v(vcm)) lt 0.02) * (abs(v(inp) - v(vcm)) lt 0.005) * (abs(v(inn) - v(out)) lt 0.005)
set settle_ok = "$&settle_ok"
echo "settle state: inp $&v(inp), inn $&v(inn), out $&v(out), vcm $&v(vcm), valid $settle_ok"
if $settle_ok = 0
  echo "no figures"
  quit
end

alter vprobe ac = 1
ac dec 40 1 100meg
set settle_v = "$curplot"
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1 100meg
set settle_i = "$curplot"
alter iprobe ac = 0

alter ivref ac = 1
ac dec 40 1 100meg
set vcm_closed_0p = "$curplot"
alter cconv 5p
ac dec 40 1 100meg
set vcm_closed_5p = "$curplot"

* ------------------------------------------------------------------------------
* Phase margins
* ------------------------------------------------------------------------------

setplot $amp_i
let loop = -1/(1 - 1/(2*({$amp_v}.i(vprobe)*v(ox) - {$amp_v}.v(ox)*i(vprobe)) + {$amp_v}.v(ox) + i(vprobe)))
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac ugf_amp_hz when loop_db=0 fall=1
set ugf_amp = "$&ugf_amp_hz"
meas ac ph_amp find loop_ph when loop_db=0 fall=1
let pm_ota_amp_deg = 180 + ph_amp
set pm_ota_amp = "$&pm_ota_amp_deg"

setplot $settle_i
let loop = -1/(1 - 1/(2*({$settle_v}.i(vprobe)*v(ox) - {$settle_v}.v(ox)*i(vprobe)) + {$settle_v}.v(ox) + i(vprobe)))
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac ugf_settle_hz when loop_db=0 fall=1
set ugf_settle = "$&ugf_settle_hz"
meas ac ph_settle find loop_ph when loop_db=0 fall=1
let pm_ota_settle_deg = 180 + ph_settle
set pm_ota_settle = "$&pm_ota_settle_deg"

setplot $vcm_open_0p
let loop = (v(vcm)/v(xbias.vref)) / (1 - v(vcm)/v(xbias.vref))
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac ugf_vcm_open_0p_hz when loop_db=0 fall=1
meas ac ph_vcm_open_0p find loop_ph when loop_db=0 fall=1
let pm_vcm_open_0p_deg = 180 + ph_vcm_open_0p
set pm_vcm_open_0p = "$&pm_vcm_open_0p_deg"

setplot $vcm_open_5p
let loop = (v(vcm)/v(xbias.vref)) / (1 - v(vcm)/v(xbias.vref))
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac ugf_vcm_open_5p_hz when loop_db=0 fall=1
meas ac ph_vcm_open_5p find loop_ph when loop_db=0 fall=1
let pm_vcm_open_5p_deg = 180 + ph_vcm_open_5p
set pm_vcm_open_5p = "$&pm_vcm_open_5p_deg"

setplot $vcm_closed_0p
let loop = (v(vcm)/v(xbias.vref)) / (1 - v(vcm)/v(xbias.vref))
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac ugf_vcm_closed_0p_hz when loop_db=0 fall=1
meas ac ph_vcm_closed_0p find loop_ph when loop_db=0 fall=1
let pm_vcm_closed_0p_deg = 180 + ph_vcm_closed_0p
set pm_vcm_closed_0p = "$&pm_vcm_closed_0p_deg"

setplot $vcm_closed_5p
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
