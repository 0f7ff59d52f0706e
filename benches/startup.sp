Start-up of the reference and the bias nodes from four supply and power-down sequences
* ==============================================================================
* startup.sp  Reference and bias start-up with the whole channel attached
* ==============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2 vddd=1.2
.param bench_cm=0.6 offset=0.3

.include ../build/netlist/sbcs.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/ota.spice
.include ../build/netlist/fb_caps.spice
.include ../build/netlist/pseudo_res.spice
.include ../build/netlist/fast_settle.spice
.include ../build/netlist/level_shift.spice
.include electrodes.inc

* ------------------------------------------------------------------------------
* Sequence of one case
* ------------------------------------------------------------------------------
* Both supplies rise over tramp. pd sits at pd0 (in units of vddd) until tpd1,
* then at pd1 until tpd2, then low. The channel is released at trel. fs, as the
* sequencer drives it, is high from 61 to 305 us after trel, the latest edges
* it can give; the first pulse (fs1, fa, fb) repeats that for the wake before
* a pd pulse.
.param tramp=1u pd0=0 pd1=0 tpd1=2u tpd2=3u trel=1u
.param fs1=0 fa=10u fb=20u

vdda  vdda  0 pwl(0 0 {tramp} {vdd})
vddd  vddd  0 pwl(0 0 {tramp} {vddd})
vpdd  pdd   0 pwl(0 0 {tramp} {pd0*vddd} {tpd1} {pd0*vddd} {tpd1 + 20n} {pd1*vddd}
+                 {tpd2} {pd1*vddd} {tpd2 + 20n} 0)
rpd   pdd   pd  1k

* Pin and wire load on pd. With 100 fF the release edge stalled ngspice
* (timestep too small on pd) on the extracted core at fast_hot, and with 1 pF
* the 10 ms ramp stalled at slow_cold unless its steps stay under 1 us.
cpd   pd    0   300f
vfsd  fsd   0 pwl(0 0 {fa} 0 {fa + 20n} {fs1*vddd} {fb} {fs1*vddd} {fb + 20n} 0
+                 {trel + 61u} 0 {trel + 61.02u} {vddd} {trel + 305u} {vddd} {trel + 305.02u} 0)
rfs   fsd   fs  1k
cfs   fs    0   10f

* ------------------------------------------------------------------------------
* Channel, with an ammeter at the reference current
* ------------------------------------------------------------------------------
* The blocks are those of ecg_channel and amp, repeated here so that the
* reference current can be read at the bias cell's input.
xshpd vdda vddd 0 pd pd_a pdb_a               level_shift
xshfs vdda vddd 0 fs fs_a fsb_a               level_shift
xsbcs vdda 0 pd_a pdb_a irefs                 sbcs
viref irefs iref 0
xbias vdda 0 pd_a pdb_a iref vcm vbp vbpc vpr fs_a bias
xota  vdda 0 pd_a pdb_a vbp vbpc inp inn out  ota
xcaps elp eln inp inn out vcm                 fb_caps
xresn inn out vpr 0 vdda vbp fs_a             pseudo_res
xresp inp vcm vpr 0 vdda vbp fs_a             pseudo_res
xfast vdda 0 fs_a pdb_a vcm inn out inp       fast_settle
cload out 0 2p

* ------------------------------------------------------------------------------
* Electrodes at the bench common mode, 300 mV of offset
* ------------------------------------------------------------------------------
vsp   sp    0   {bench_cm + offset/2}
vsn   sn    0   {bench_cm - offset/2}
xep   sp elp electrode
xen   sn eln electrode

.control
set num_threads=1

* case list: name, tramp, pd0, pd1, tpd1, tpd2, trel, fs1, fa, fb, tstop, tmax
* A 10 ms ramp stalls at 0 C with steps of 10 us or more, so it runs at 2 us.
set names = ( ramp10m ramp1u release pulse )
set list_tramp = ( 10m 1u 1u 1u )
set list_pd0 = ( 0 0 1 0 )
set list_pd1 = ( 0 0 0 1 )
set list_tpd1 = ( 10.1m 2u 200u 1m )
set list_tpd2 = ( 10.2m 3u 201u 1.001m )
set list_trel = ( 10m 1u 200.02u 1.00102m )
set list_fs1 = ( 0 0 0 1 )
set list_fa = ( 5m 0.5u 100u 62u )
set list_fb = ( 6m 0.7u 150u 306u )
set list_tstop = ( 11.2m 1.2m 1.4m 2.2m )
set list_tmax = ( 1u 1u 1u 1u )

let worst_iref_na = 10
let worst_iref_ratio = 0
let settle_iref_us = 0
let settle_vbp_us = 0
let settle_vbpc_us = 0
let settle_vcm_us = 0
let settle_vpr_us = 0
let regulated = 1

foreach k 1 2 3 4
  set case = $names[$k]
  alterparam tramp = $list_tramp[$k]
  alterparam pd0 = $list_pd0[$k]
  alterparam pd1 = $list_pd1[$k]
  alterparam tpd1 = $list_tpd1[$k]
  alterparam tpd2 = $list_tpd2[$k]
  alterparam trel = $list_trel[$k]
  alterparam fs1 = $list_fs1[$k]
  alterparam fa = $list_fa[$k]
  alterparam fb = $list_fb[$k]
  reset
  save i(viref) v(vbp) v(vbpc) v(vcm) v(vpr) v(out) v(xbias.nd) v(vdda)
  tran 0.5u $list_tstop[$k] 0 $list_tmax[$k]

  * --------------------------------------------------------------------------
  * Final state at the end of the case, and its regulation
  * --------------------------------------------------------------------------
  let release = $list_trel[$k]
  let last = length(time) - 1
  let current = i(viref) * 1e9
  let fin_iref = current[last]
  let fin_vbp = v(vbp)[last]
  let fin_vbpc = v(vbpc)[last]
  let fin_vcm = v(vcm)[last]
  let fin_vpr = v(vpr)[last]
  let fin_out = v(out)[last]
  let fin_nd = v(xbias.nd)[last]
  let fin_vdda = v(vdda)[last]
  let running = (fin_iref gt 5) * (fin_iref lt 20)
  let centred = (fin_vcm gt 0.45) * (fin_vcm lt 0.6) * (abs(fin_out - fin_vcm) lt 0.1)
  let mirrors = (fin_vbp gt 0.3) * (fin_vbp lt fin_vdda - 0.15) * (fin_vbpc gt 0.2) * (fin_vbpc lt fin_vbp)
  let servo = (fin_vpr gt 0.005) * (fin_vpr lt fin_vcm) * (fin_nd gt 0.08) * (fin_nd lt fin_vcm - 0.1)
  let regulated = regulated * running * centred * mirrors * servo
  echo "$case: iref $&fin_iref nA, vbp $&fin_vbp, vbpc $&fin_vbpc, vcm $&fin_vcm, vpr $&fin_vpr, nd $&fin_nd, out $&fin_out"

  * --------------------------------------------------------------------------
  * Time from release to the last excursion outside the band
  * --------------------------------------------------------------------------
  * Each node is judged up to 270 us after release, before the earliest fall
  * of fs, whose edge couples into the ammeter: the bias nodes against 1 % of
  * their final value, the reference current against 2 %. A node that never
  * leaves its band reads zero, one that never enters it 270.
  let window = (time ge release) * (time le release + 270u)
  let out_iref = (abs(current / fin_iref - 1) gt 0.02) * window * time
  let out_vbp = (abs(v(vbp) / fin_vbp - 1) gt 0.01) * window * time
  let out_vbpc = (abs(v(vbpc) / fin_vbpc - 1) gt 0.01) * window * time
  let out_vcm = (abs(v(vcm) / fin_vcm - 1) gt 0.01) * window * time
  let out_vpr = (abs(v(vpr) / fin_vpr - 1) gt 0.01) * window * time
  let t_iref = (vecmax(out_iref) - release) * 1e6
  let t_vbp = (vecmax(out_vbp) - release) * 1e6
  let t_vbpc = (vecmax(out_vbpc) - release) * 1e6
  let t_vcm = (vecmax(out_vcm) - release) * 1e6
  let t_vpr = (vecmax(out_vpr) - release) * 1e6
  let t_iref = t_iref * (t_iref gt 0)
  let t_vbp = t_vbp * (t_vbp gt 0)
  let t_vbpc = t_vbpc * (t_vbpc gt 0)
  let t_vcm = t_vcm * (t_vcm gt 0)
  let t_vpr = t_vpr * (t_vpr gt 0)
  echo "$case: settles iref $&t_iref us, vbp $&t_vbp us, vbpc $&t_vbpc us, vcm $&t_vcm us, vpr $&t_vpr us"

  * --------------------------------------------------------------------------
  * Worst case over the four, iref the farthest from 10 nA in ratio
  * --------------------------------------------------------------------------
  let ratio = abs(ln(abs(fin_iref) / 10 + 1e-9))
  if ratio gt worst_iref_ratio
    let worst_iref_ratio = ratio
    let worst_iref_na = fin_iref
  end
  if t_iref gt settle_iref_us
    let settle_iref_us = t_iref
  end
  if t_vbp gt settle_vbp_us
    let settle_vbp_us = t_vbp
  end
  if t_vbpc gt settle_vbpc_us
    let settle_vbpc_us = t_vbpc
  end
  if t_vcm gt settle_vcm_us
    let settle_vcm_us = t_vcm
  end
  if t_vpr gt settle_vpr_us
    let settle_vpr_us = t_vpr
  end
end

* ------------------------------------------------------------------------------
* Figures, only when every case ended with all loops in regulation
* ------------------------------------------------------------------------------
if regulated gt 0.5
  echo "iref_na = $&worst_iref_na"
  echo "settle_iref_us = $&settle_iref_us"
  echo "settle_vbp_us = $&settle_vbp_us"
  echo "settle_vbpc_us = $&settle_vbpc_us"
  echo "settle_vcm_us = $&settle_vcm_us"
  echo "settle_vpr_us = $&settle_vpr_us"
else
  echo "startup: no figure, a case ended with a bias loop out of regulation"
end
.endc
.end
