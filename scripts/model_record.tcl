# ==============================================================================
# model_record.tcl  Long records of the channel on the model
# ==============================================================================

# Usage: tclsh model_record.tcl swing|ecg, under signoff at one corner.

source [file join [file dirname [info script]] model_lib.tcl]
source [file join [file dirname [info script]] model_ecg.tcl]
model::setup

set mode [lindex $argv 0]
if {$argc != 1 || $mode ni {swing ecg}} {
    model::fail "usage: tclsh model_record.tcl swing|ecg"
}

# ------------------------------------------------------------------------------
# Parameters from the blocks, chain shape included
# ------------------------------------------------------------------------------

lassign [model::parameters] card settle response
if {![dict get $card complete]} {
    model::fail "the blocks are not all in regulation, so the model has no card"
}

# The full-scale output swing is 100 times the 3 mV input.
set swing 0.3
set chain [model::chain_sweep $swing]
if {[model::value $chain chain_running] < 0.5} {
    model::fail "the chain sweep ran without a working bias"
}
set g0       [model::value $chain chain_g0]
set positive [model::value $chain chain_pos]
set negative [model::value $chain chain_neg]
if {$g0 <= 0 || $positive <= 0 || $negative >= 0} {
    model::fail "the chain current does not rise with voltage"
}
# The sweep runs b - a, the model a - b, so its forward side is the
# sweep's negative one.
lassign [model::chain_shape $g0 $negative $positive $swing] forward reverse
dict set card v_fwd $forward
dict set card v_rev $reverse

set channel [open [file join $model::dir model_card.spice] w]
puts $channel [model::card $card]
close $channel

# fs from the sequencer's edges in the block run
set fs_rise [model::value $settle t_fs_rise]
set fs_fall [model::value $settle t_fs_fall]

# ------------------------------------------------------------------------------
# Model deck: woken as in the wake bench, then driven from its electrodes
# ------------------------------------------------------------------------------

proc record {name source stop step measures} {
    global card fs_rise fs_fall
    set text [string map [list @CARD@ [model::card $card] @SOURCE@ $source \
        @STOP@ $stop @STEP@ $step @MEASURES@ $measures \
        @FS_RISE@ $fs_rise @FS_FALL@ $fs_fall @RELEASE@ $model::release] {* Model record
.include "@HEADER@"
.include "@CELLS@"
.include "@ROOT@/benches/electrodes.inc"
.param release=@RELEASE@ bench_cm=0.6 offset=0.3

vdda  vdda 0 pwl(0 0 10u {vdd})
vpdd  pdd  0 pwl(0 0 10u {vddd} {release} {vddd} {release + 20n} 0)
rpd   pdd  pd 1k
vfsd  fsd  0 pwl(0 0 @FS_RISE@ 0 {@FS_RISE@ + 20n} {vddd} @FS_FALL@ {vddd} {@FS_FALL@ + 20n} 0)
rfs   fsd  fs 1k

* electrode offset applied in sleep, signal split across the electrodes
vcm_e cm  0 {bench_cm}
vofs  ofs 0 pwl(0 0 100u 0 110u {offset/2})
@SOURCE@
bsp   sp cm v = v(ofs) + 0.5 * v(sig)
bsn   sn cm v = -v(ofs) - 0.5 * v(sig)
xep   sp elp electrode
xen   sn eln electrode

nmodel vdda 0 elp eln out vcm pd fs imon ecg_model
@CARD@
cload out 0 2p

.control
set num_threads=1
save v(out) v(vcm) v(sig)
tran @STEP@ @STOP@ 0 @STEP@
let vo = v(out) - v(vcm)
@MEASURES@
.endc
.end
}]
    return [model::run $name $text]
}

# ------------------------------------------------------------------------------
# Full-scale 1 Hz swing for 10 s
# ------------------------------------------------------------------------------

# The sine starts 3 s after release, ten high-pass time constants, so that
# the rest level is not still carrying the wake-up.
if {$mode eq "swing"} {
    set values [record swing {vsig  sig 0 sin(0 3m 1 3)} 13 1m {
meas tran rest avg vo from=2.5 to=3
meas tran top max vo from=12 to=13
meas tran bottom min vo from=12 to=13
meas tran first_top max vo from=3 to=4
meas tran first_bottom min vo from=3 to=4
let centre = (top + bottom) / 2 - rest
let first_centre = (first_top + first_bottom) / 2 - rest
echo "@rest = $&rest"
echo "@centre = $&centre"
echo "@first_centre = $&first_centre"
echo "@top = $&top"
echo "@bottom = $&bottom"
}]
    puts "centre_shift_mv = [format %.4g [expr {1e3 * abs([model::value $values centre])}]]"
    puts "centre_offset_mv = [format %.4g [expr {1e3 * [model::value $values centre]}]]"
    puts "centre_first_cycle_mv = [format %.4g [expr {1e3 * [model::value $values first_centre]}]]"
    puts "swing_up_mv = [format %.4g [expr {1e3 * ([model::value $values top] - [model::value $values rest])}]]"
    puts "swing_down_mv = [format %.4g [expr {1e3 * ([model::value $values rest] - [model::value $values bottom])}]]"
    puts "v_fwd_v = [format %.4g $forward]"
    puts "v_rev_v = [format %.4g $reverse]"
    exit 0
}

# ------------------------------------------------------------------------------
# 60 s ECG-like record
# ------------------------------------------------------------------------------

# The signal starts 1 s after release, once the model has woken.
set file [file join $model::dir ecg.txt]
set peaks [ecg::write $file 60 1000]
set values [record ecg [subst {asig \[%v(sig)\] ecgsource
.model ecgsource filesource (file="$file" timeoffset=1 amploffset=\[0\] amplscale=\[1\])}] 61 0.5m {
wrdata ecg_out.txt vo v(sig)
meas tran top max vo from=1 to=61
meas tran bottom min vo from=1 to=61
echo "@top = $&top"
echo "@bottom = $&bottom"
}]

# Gain from the QRS: the output's rise from 40 ms before each R peak to the
# peak, over the input's rise, for every beat after the first 5 s.
set channel [open [file join $model::dir ecg_out.txt]]
set times {}
set outputs {}
set inputs {}
while {[gets $channel line] >= 0} {
    if {[scan $line "%g %g %g %g" time output - input] == 4} {
        lappend times $time
        lappend outputs $output
        lappend inputs $input
    }
}
close $channel

proc sample {times values at} {
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $at} { set low $middle } else { set high $middle }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set fraction [expr {$t1 > $t0 ? ($at - $t0) / ($t1 - $t0) : 0.0}]
    return [expr {[lindex $values $low] + $fraction * ([lindex $values $high] - [lindex $values $low])}]
}

set ratios {}
foreach peak $peaks {
    set at [expr {$peak + 1.0}]
    if {$at < 6.0 || $at > 60.5} continue
    set input [expr {[sample $times $inputs $at] - [sample $times $inputs [expr {$at - 0.04}]]}]
    set output [expr {[sample $times $outputs $at] - [sample $times $outputs [expr {$at - 0.04}]]}]
    lappend ratios [expr {abs($output / $input)}]
}
if {[llength $ratios] < 10} {
    model::fail "too few beats in the record"
}
set ratios [lsort -real $ratios]
set median [lindex $ratios [expr {[llength $ratios] / 2}]]
puts "beats = [llength $ratios]"
puts "qrs_gain_db = [format %.4g [expr {20.0 * log10($median)}]]"
puts "qrs_gain_min_db = [format %.4g [expr {20.0 * log10([lindex $ratios 0])}]]"
puts "qrs_gain_max_db = [format %.4g [expr {20.0 * log10([lindex $ratios end])}]]"
puts "out_max_mv = [format %.4g [expr {1e3 * [model::value $values top]}]]"
puts "out_min_mv = [format %.4g [expr {1e3 * [model::value $values bottom]}]]"
