* ==============================================================================
* pd.sp  Analog supply current in power-down, whole and by block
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
.include ../build/flow/wake_seq.spice
.include electrodes.inc

.param vdd=1.2 vddd=1.2
.param bench_cm=0.6 offset=0.3

* ------------------------------------------------------------------------------
* Whole channel: supplies ramp in 10 us with pd high, and pd stays high
* ------------------------------------------------------------------------------

vdda  vdda 0 pwl(0 0 10u {vdd})
vddd  vddd 0 pwl(0 0 10u {vddd})
vpdd  pdd  0 pwl(0 0 10u {vddd})
rpd   pdd  pd 1k
vfs   fsd  0 0
rfs   fsd  fs 1k

vsp   sp 0 dc {bench_cm + offset/2}
vsn   sn 0 dc {bench_cm - offset/2}
xep   sp elp electrode
xen   sn eln electrode
xdut  vdda vddd 0 elp eln out vcm pd fs ecg_channel
cload out 0 2p

* ------------------------------------------------------------------------------
* Routed sequencer as kit cells on a vddd source of its own, pd high, clk low
* ------------------------------------------------------------------------------

* The sequencer is powered in a second run of its own, with its supply and
* pd at their values from the operating point on. Powered in the channel's
* run, it moved the channel's figures at typ by 6 %, and any ramp of its
* supply stopped the run at slow_cold on a time step too small near 0.2 V.
.param seq_on=0
vddd_seq  vdds 0 {seq_on * vddd}
vpd_seq   pdds 0 {seq_on * vddd}
rpd_seq   pdds pd_seq 1k
xcpd_seq  pd_seq 0 cparasitic C=5f
vclk      clk 0 0
xseq      clk fs_seq pd_seq ready_seq vdds 0 wake_seq
cfs_seq   fs_seq 0 5f
cready    ready_seq 0 10f

* ------------------------------------------------------------------------------
* The same blocks on supplies of their own, for the breakdown. The clamp
* gates tunnel from pd at full vdda, so that current appears under the shifters.
* ------------------------------------------------------------------------------

vdda_sbcs   vs  0 pwl(0 0 10u {vdd})
vdda_bias   vb  0 pwl(0 0 10u {vdd})
vdda_amp    va  0 pwl(0 0 10u {vdd})
vdda_shift  vl  0 pwl(0 0 10u {vdd})
xlpd   vl vddd 0 pd pda pdba                     level_shift
xlfs   vl vddd 0 fs fsx fsbx                     level_shift
xsbcs  vs 0 pda pdba irefx                       sbcs
xbias  vb 0 pda pdba irefb vcmb vbpb vbpcb vprb 0 bias
xamp   va 0 pda pdba 0 va va vprb vcmb elpb elnb outb   amp
vbref  irefb 0 0
vbelp  elpb 0 {bench_cm}
vbeln  elnb 0 {bench_cm}
coutb  outb 0 2p

.control
set num_threads=1
tran 1u 3m
meas tran idd_avg avg i(vdda) from=2m to=3m
meas tran sbcs_avg avg i(vdda_sbcs) from=2m to=3m
meas tran bias_avg avg i(vdda_bias) from=2m to=3m
meas tran amp_avg avg i(vdda_amp) from=2m to=3m
meas tran shift_avg avg i(vdda_shift) from=2m to=3m
let idd_na = -1e9 * idd_avg
let sbcs_na = -1e9 * sbcs_avg
let bias_na = -1e9 * bias_avg
let amp_na = -1e9 * amp_avg
let shift_na = -1e9 * shift_avg

* powered down: clamps asserted, out and vcm held at vss
meas tran pd_level avg v(xdut.pd_a) from=2m to=3m
meas tran supply_level avg v(vdda) from=2m to=3m
meas tran out_level max v(out) from=2m to=3m
meas tran vcm_level max v(vcm) from=2m to=3m
let down = (pd_level gt supply_level - 0.05) * (out_level lt 0.05) * (vcm_level lt 0.05)
if down > 0.5
  echo "idd_na = $&idd_na"
  echo "idd_sbcs_na = $&sbcs_na"
  echo "idd_bias_na = $&bias_na"
  echo "idd_amp_na = $&amp_na"
  echo "idd_shifters_na = $&shift_na"
else
  echo "pd: no figure, the channel is not held in power-down"
  echo "pd: pd_a $&pd_level V, out $&out_level V, vcm $&vcm_level V"
end

* sequencer leakage: the routed cells, held in reset
alterparam seq_on = 1
reset
tran 1u 0.5m
meas tran seq_avg avg i(vddd_seq) from=0.4m to=0.5m
meas tran pd_pin avg v(pd_seq) from=0.4m to=0.5m
meas tran seq_supply avg v(vdds) from=0.4m to=0.5m
meas tran fs_level max v(fs_seq) from=0.4m to=0.5m
meas tran ready_level max v(ready_seq) from=0.4m to=0.5m
let seq_leak_na = -1e9 * seq_avg
let held = (pd_pin gt seq_supply - 0.05) * (fs_level lt 0.05) * (ready_level lt 0.05)
if held > 0.5
  echo "vddd_leak_na = $&seq_leak_na"
else
  echo "pd: no sequencer figure, its outputs are not held low"
  echo "pd: pd $&pd_pin V, fs $&fs_level V, ready $&ready_level V"
end
.endc
.end
