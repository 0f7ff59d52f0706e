* ==============================================================================
* seq.sp  Co-simulated sequencer around the channel model
* ==============================================================================
.include header.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/seq_harness.inc
.include $ROOT/benches/electrodes.inc
.include seq_stimulus.inc

.param bench_cm=0.6 offset=0.3

* ------------------------------------------------------------------------------
* Supplies, with pd high while they ramp
* ------------------------------------------------------------------------------

vdda  vdda 0 pwl(0 0 10u {vdd})
vddd  vddd 0 pwl(0 0 10u {vddd})
rpd   pdd  pd 1k

* ------------------------------------------------------------------------------
* Clock: 32.768 kHz pad through 1 kOhm, gated low or held high for the stops
* ------------------------------------------------------------------------------

vclk     clk_src 0 pulse(0 {vddd} {clock_start} 20n 20n {clock_period/2 - 20n} {clock_period})
rclk     clk_src clk_pad 1k
xcclk    clk_pad 0 cparasitic C=5f
aclk_in  [%vd(clk_pad 0)] [clk_free] seq_pad
agate_in [%vd(gate 0)] [clk_run] seq_pad
ahold_in [%vd(hold 0)] [clk_held] seq_pad
.model seq_pad adc_bridge in_low=0.45 in_high=0.65 rise_delay=1p fall_delay=1p

aclk_and [clk_free clk_run] clk_gated seq_and
aclk_or  [clk_gated clk_held] clk seq_or
.model seq_and d_and(rise_delay=1p fall_delay=1p)
.model seq_or d_or(rise_delay=1p fall_delay=1p)

* The clock that the sequencer sees, for the checks. Its 10 ps edges put the
* middle of each edge well ahead of the sequencer's own 200 ps delay.
aclk_seen [clk] [clk_seen] seq_seen
.model seq_seen dac_bridge out_low=0 out_high={vddd} t_rise=10p t_fall=10p

* ------------------------------------------------------------------------------
* Sequencer and channel model
* ------------------------------------------------------------------------------

xseq   pd clk fs ready vddd 0 seq_harness
cready ready 0 10f

vsp    sp 0 {bench_cm + offset/2}
vsn    sn 0 {bench_cm - offset/2}
xep    sp elp electrode
xen    sn eln electrode

* imon reads the model's reference current as 1 V at 10 nA, and is left open
nchan  vdda 0 elp eln out vcm pd fs imon ecg_channel
.model ecg_channel ecg_channel_model
cload  out 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata seq_wave.txt v(pd) v(clk_seen) v(fs) v(ready) v(out) v(vcm) v(vdda) v(vddd) v(imon)
.endc
.end
