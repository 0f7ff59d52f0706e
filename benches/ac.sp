* ==============================================================================
* ac.sp  Closed-loop gain, OTA gain and input-node currents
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

* ------------------------------------------------------------------------------
* Supplies and controls: awake, fast settle open
* ------------------------------------------------------------------------------

vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}
vpdin pdin 0 0
vfs   fs   0 0

* pd and pdb come from the shifter, as in the channel. With ideal levels on
* the clamps the operating point at typ fell back to a transient.
xshift_pd  vdda vddd 0 pdin pd pdb  level_shift

* ------------------------------------------------------------------------------
* The amplifier of amp.spice, with an ammeter on every branch of each input
* ------------------------------------------------------------------------------

* The junction part of each input current is the diffusion of the chain's
* input-side device (xm1 of pseudo_res), read from the device itself.

xsbcs  vdda 0 pd pdb iref                      sbcs
xbias  vdda 0 pd pdb iref vcm vbp vbpc vpr fs  bias
xota   vdda 0 pd pdb vbp vbpc inp inn out      ota
xcaps  elp eln inp inn out vcm                 fb_caps
xresn  inn out vpr 0 vdda vbp fs               pseudo_res
xresp  inp vcm vpr 0 vdda vbp fs               pseudo_res
xfast  vdda 0 fs pdb vcm inn out inp           fast_settle


* ------------------------------------------------------------------------------
* Electrodes: 1 V differential AC, 300 mV offset, next stage on out
* ------------------------------------------------------------------------------

vsp   sp 0 dc {bench_cm + offset/2} ac 0.5
vsn   sn 0 dc {bench_cm - offset/2} ac 0.5 180
xep   sp elp electrode
xen   sn eln electrode
cload out 0 2p

* ------------------------------------------------------------------------------
* Replicas, each fed by buffered copies of the amplifier's nodes
* ------------------------------------------------------------------------------

* Zero-bias current of a chain: I0 is phi_t times its conductance at zero
* bias, taken from 1 mV either way about vcm.
ecopyvcm  rvcm   0 vcm 0 1
vzerohigh rhigh  rvcm dc 1m
vzerolow  rlow   rvcm dc -1m
xzerohigh rhigh vcm vpr 0 vdda vbp fs pseudo_res
xzerolow  rlow  vcm vpr 0 vdda vbp fs pseudo_res

* Open switches with their input terminals at vcm and the output terminal
* 0.3 V above and below it, where a plain NMOS switch would leak.
evcmhigh  southigh 0 vcm 0 1
evcmlow   soutlow  0 vcm 0 1
vouthigh  outhigh southigh 0.3
voutlow   outlow  soutlow  -0.3
vswhighn  rvcm sinhn 0
vswhighp  rvcm sinhp 0
vswlown   rvcm sinln 0
vswlowp   rvcm sinlp 0
xswhigh   vdda 0 0 pdb rvcm sinhn outhigh sinhp fast_settle
xswlow    vdda 0 0 pdb rvcm sinln outlow  sinlp fast_settle

bphit phit 0 v=8.617333e-5*(temper+273.15)

* The input nodes sit on teraohms, where Newton's method alone often fails.
* It converges from the awake DC point of the whole channel at the same
* corner (make nodeset).
.include stab.nodeset
.include ac_replicas.nodeset

* Femtoampere input currents need a tight absolute tolerance.
.options itl1=100000 abstol=1e-16

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Operating point of the amplifying state
* ------------------------------------------------------------------------------

op

set pre = ""
.include input_currents.inc
let ip_fa = gate_p_fa + switch_p_fa + junction_p_fa
let in_fa = gate_n_fa + switch_n_fa + junction_n_fa
let i0_fa = 1e15 * v(phit) * (i(vzerolow) - i(vzerohigh)) / 2m
let imbalance_fa = in_fa - ip_fa

let replica_pa = 1e12 * @n.xbias.xmrr.nsg13_lv_pmos[ids]
let replica_gate_pa = 1e12 * abs(@n.xbias.xmnc.nsg13_lv_nmos[ige])

let out_vcm_mv = 1e3 * (v(out) - v(vcm))
let tail_vds_v = v(xota.tail)
let pair_vds_v = min(v(xota.d1), v(xota.d2)) - v(xota.tail)
let cascode_vds_v = min(v(xota.mir) - v(xota.d1), v(xota.x) - v(xota.d2))
let mirror_vsd_v = v(vdda) - v(xota.x)
let drain_gate_p_mv = 1e3 * (v(xota.d2) - v(inp))
let drain_gate_n_mv = 1e3 * (v(xota.d1) - v(inn))
let satmin_v = 4 * v(phit)

let sw_high_n_fa = 1e15 * i(vswhighn)
let sw_high_p_fa = 1e15 * i(vswhighp)
let sw_low_n_fa  = 1e15 * i(vswlown)
let sw_low_p_fa  = 1e15 * i(vswlowp)
let sw_diff_fa = max(abs(sw_high_n_fa - sw_high_p_fa), abs(sw_low_n_fa - sw_low_p_fa))

* ------------------------------------------------------------------------------
* Is this the amplifying state?
* ------------------------------------------------------------------------------

* The branches of each floating input add up to zero only at a true DC
* point (input_currents.inc).
let dc_ok = (residual_p_fa lt 50) * (residual_n_fa lt 50)
let out_ok = (abs(out_vcm_mv) lt 100) * (v(out) gt 0.1) * (v(out) lt v(vdda) - 0.1)
let servo_ok = replica_pa gt 10 * replica_gate_pa
let buffer_ok = abs(v(vcm) - v(xbias.vref)) lt 0.05
let tail_ok = (tail_vds_v gt satmin_v) * (pair_vds_v gt 0)
let valid = dc_ok * out_ok * servo_ok * buffer_ok * tail_ok

echo "state: dc $&dc_ok, output $&out_ok, servo $&servo_ok, vcm buffer $&buffer_ok, tail $&tail_ok"
echo "residuals (fA): $&residual_p_fa $&residual_n_fa"

if valid eq 0
  echo "not the amplifying state; no figures"
  quit
end

echo "vcm_v = $&v(vcm)"
echo "vpr_v = $&v(vpr)"
echo "replica_pa = $&replica_pa"
echo "replica_gate_pa = $&replica_gate_pa"
echo "out_vcm_mv = $&out_vcm_mv"
echo "ip_gate_fa = $&gate_p_fa"
echo "ip_switch_fa = $&switch_p_fa"
echo "ip_junction_fa = $&junction_p_fa"
echo "ip_fa = $&ip_fa"
echo "in_gate_fa = $&gate_n_fa"
echo "in_switch_fa = $&switch_n_fa"
echo "in_junction_fa = $&junction_n_fa"
echo "in_fa = $&in_fa"
echo "imbalance_fa = $&imbalance_fa"
echo "i0_fa = $&i0_fa"
echo "sw_high_n_fa = $&sw_high_n_fa"
echo "sw_high_p_fa = $&sw_high_p_fa"
echo "sw_low_n_fa = $&sw_low_n_fa"
echo "sw_low_p_fa = $&sw_low_p_fa"
echo "sw_diff_fa = $&sw_diff_fa"
echo "drain_n_v = $&v(xota.d1)"
echo "drain_p_v = $&v(xota.d2)"
echo "drain_gate_n_mv = $&drain_gate_n_mv"
echo "drain_gate_p_mv = $&drain_gate_p_mv"
echo "tail_vds_v = $&tail_vds_v"
echo "pair_vds_v = $&pair_vds_v"
echo "cascode_vds_v = $&cascode_vds_v"
echo "mirror_vsd_v = $&mirror_vsd_v"
echo "satmin_v = $&satmin_v"

* ------------------------------------------------------------------------------
* Closed-loop and open-loop response
* ------------------------------------------------------------------------------

ac dec 20 0.01 1meg
let gain = v(out) / (v(sp) - v(sn))
let gain_db = db(gain)
let ota = v(out) / (v(inp) - v(inn))
let ota_db = db(ota)
meas ac gain_10hz_db find gain_db at=10
meas ac gain_mid_db max gain_db from=1 to=1k
meas ac ota_gain_db find ota_db at=0.1
meas ac ota_gain_10hz_db find ota_db at=10
let corner_level = gain_mid_db - 3
meas ac hp_corner_hz when gain_db=corner_level rise=1
meas ac lp_corner_hz when gain_db=corner_level fall=last

* response for the datasheet curves (make plots)
wrdata ac_response.txt gain_db ota_db
.endc
.end
