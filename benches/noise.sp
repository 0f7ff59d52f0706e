* ==============================================================================
* noise.sp  Input-referred noise over 0.5 to 100 Hz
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
xshift_pd  vdda vddd 0 pdin pd pdb  level_shift

* ------------------------------------------------------------------------------
* The amplifier of amp.spice
* ------------------------------------------------------------------------------

xsbcs  vdda 0 pd pdb iref                      sbcs
xbias  vdda 0 pd pdb iref vcm vbp vbpc vpr fs  bias
xota   vdda 0 pd pdb vbp vbpc inp inn out  ota
xcaps  elp eln inp inn out vcm                 fb_caps
xresn  inn out vpr 0 vdda vbp fs             pseudo_res
xresp  inp vcm vpr 0 vdda vbp fs             pseudo_res
xfast  vdda 0 fs pdb vcm inn out inp       fast_settle


* ------------------------------------------------------------------------------
* Electrodes, with the test source in series with the positive one
* ------------------------------------------------------------------------------

vsp   sp0 0 dc {bench_cm + offset/2}
vsig  sp sp0 dc 0 ac 1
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
set pre = ""
.include input_currents.inc
let valid = (residual_fa lt 50) * (abs(v(out) - v(vcm)) lt 0.1) * (v(out) gt 0.1) * (v(out) lt v(vdda) - 0.1)
echo "amplifying state: residual $&residual_fa fA, out $&v(out), vcm $&v(vcm), valid $&valid"
if valid eq 0
  echo "no figures"
  quit
end

* ------------------------------------------------------------------------------
* Noise, and its main terms referred to the electrodes
* ------------------------------------------------------------------------------

* the default solver: KLU gives wrong .noise results
noise v(out) vsig dec 50 0.5 100 1

* density for the datasheet curves (make plots)
setplot noise1
wrdata noise_density.txt inoise_spectrum onoise_spectrum
setplot noise2
let vin_uvrms = 1e6 * inoise_total
let vout_uvrms = 1e6 * onoise_total
echo "vin_uvrms = $&vin_uvrms"
echo "vout_uvrms = $&vout_uvrms"

* Each term is its output noise over the band gain, which holds for sources
* whose path to the output has the signal's shape: the OTA input stage.
let band_gain = onoise_total / inoise_total
let pair_flicker = onoise_total_n.xota.xm1.nsg13_lv_nmos_flicker^2 + onoise_total_n.xota.xm2.nsg13_lv_nmos_flicker^2
let load_flicker = onoise_total_n.xota.xm3a.nsg13_lv_pmos_flicker^2 + onoise_total_n.xota.xm3b.nsg13_lv_pmos_flicker^2
let load_flicker = load_flicker + onoise_total_n.xota.xm4a.nsg13_lv_pmos_flicker^2 + onoise_total_n.xota.xm4b.nsg13_lv_pmos_flicker^2
let gate_shot = onoise_total_n.xota.xm1.nsg13_lv_nmos_igs^2 + onoise_total_n.xota.xm1.nsg13_lv_nmos_igd^2
let gate_shot = gate_shot + onoise_total_n.xota.xm2.nsg13_lv_nmos_igs^2 + onoise_total_n.xota.xm2.nsg13_lv_nmos_igd^2
let pair_flicker_uvrms = 1e6 * sqrt(pair_flicker) / band_gain
let load_flicker_uvrms = 1e6 * sqrt(load_flicker) / band_gain
let gate_shot_uvrms = 1e6 * sqrt(gate_shot) / band_gain
let rest_uvrms = sqrt(vin_uvrms^2 - pair_flicker_uvrms^2 - load_flicker_uvrms^2 - gate_shot_uvrms^2)
echo "pair_flicker_uvrms = $&pair_flicker_uvrms"
echo "load_flicker_uvrms = $&load_flicker_uvrms"
echo "gate_shot_uvrms = $&gate_shot_uvrms"
echo "rest_uvrms = $&rest_uvrms"
.endc
.end
