# ==============================================================================
# model_lib.tcl  Block runs and parameters of the channel model
# ==============================================================================

namespace eval model {
    variable root   [pwd]
    variable dir    ""
    variable header ""
    variable cells  ""
}

# ------------------------------------------------------------------------------
# Environment given by signoff
# ------------------------------------------------------------------------------

proc model::setup {} {
    variable dir
    variable header
    variable cells
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VDDD} {
        if {![info exists ::env($name)]} {
            model::fail "$name is not set; run through signoff"
        }
    }
    set dir    $::env(SIGNOFF_DIR)
    set header $::env(SIGNOFF_HEADER)
    set cells  $::env(SIGNOFF_NETLIST)
}

proc model::fail {message} {
    puts stderr "model: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# One ngspice run
# ------------------------------------------------------------------------------

# Writes NAME.sp in the run folder, runs it in batch mode and returns the
# values that its control block echoes as "name = number". Any ngspice error,
# a stalled step or an operating point reached by the transient fallback
# stops the bench with a non-zero exit.
proc model::run {name body} {
    variable dir
    variable header
    variable cells
    variable root
    set deck [file join $dir $name.sp]
    set log  [file join $dir $name.log]
    variable supplies
    set text [string map [list @HEADER@ $header @CELLS@ $cells @ROOT@ $root @DIR@ $dir @KIT@ $::env(PDK_ROOT)/ihp-sg13g2 @SUPPLIES@ $supplies] $body]
    set channel [open $deck w]
    puts $channel $text
    close $channel

    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    set channel [open $log]
    set output [read $channel]
    close $channel
    if {$status && ![string match "*child process exited abnormally*" $message] && [string trim $message] ne ""} {
        model::fail "$name: ngspice did not run ($message)"
    }
    foreach pattern {
        {(?n)^\s*(Error|ERROR|Fatal|FATAL)\y}
        {(?n)^\s*error:}
        {simulation\(s\) aborted}
        {[Tt]imestep too small}
        {Transient op finished}
        {no such vector}
        {Cannot open shared library}
        {Message: .*(failed to|cannot open|mismatched)}
        {Unable to open input file}
        {(?n)^Undefined parameter}
        {(?n)^Too (few|many) parameters for subcircuit}
    } {
        if {[regexp -- $pattern $output found]} {
            model::fail "$name: \"$found\" in $log"
        }
    }
    if {$status} {
        model::fail "$name: ngspice exited with an error, see $log"
    }

    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^@(\w+) = (\S+)\s*$} $line -> key value]} {
            if {![string is double -strict $value]} {
                model::fail "$name: $key reads \"$value\""
            }
            dict set values $key $value
        }
    }
    return $values
}

# Copies a bench include into the run folder with $ROOT filled in, as signoff
# does for its own decks; d_cosim takes the library path literally.
proc model::localise {path} {
    variable dir
    variable root
    set channel [open [file join $root $path]]
    set text [read $channel]
    close $channel
    set target [file join $dir [file tail $path]]
    set channel [open $target w]
    puts -nonewline $channel [string map [list {$ROOT} $root] $text]
    close $channel
    return $target
}

# Returns the named value, and stops when the deck did not print it.
proc model::value {values key} {
    if {![dict exists $values $key]} {
        model::fail "no value $key"
    }
    return [dict get $values $key]
}

# ------------------------------------------------------------------------------
# Block runs at the current corner
# ------------------------------------------------------------------------------

# Shared stimulus of the wake runs. The clock phase at release must match the
# wake bench, so every run releases pd at the same time.
namespace eval model {
    variable release 0.5m
    variable load    2p
    variable supplies {vdda  vdda 0 pwl(0 0 10u {vdd})
vddd  vddd 0 pwl(0 0 10u {vddd})
vpdd  pdd  0 pwl(0 0 10u {vddd} {release} {vddd} {release + 20n} 0)
rpd   pdd  pd 1k
xclk  clk vddd 0 seq_clock_pad
xseq  pd clk fs ready vddd 0 seq_harness}
}

# Input and feedback capacitors from fb_caps, and the fast-settle switch
# resistance from fast_settle closed with 10 mV across it at vcm.
proc model::capacitors {vcm} {
    set values [model::run caps [string map [list @VCM@ $vcm] {* Capacitors and switch resistance
.include "@HEADER@"
.include "@CELLS@"

* ------------------------------------------------------------------------------
* Capacitors at 1 kHz
* ------------------------------------------------------------------------------
vel   elp  0 dc 0 ac 1
ven   eln  0 0
vout  out  0 dc 0 ac 1
vcmc  vcmn 0 0
vinp  inp  0 0
vinn  inn  0 0
xcaps elp eln inp inn out vcmn fb_caps

* ------------------------------------------------------------------------------
* Switch closed at vcm
* ------------------------------------------------------------------------------
vdda  vdda 0 {vdd}
vsw   swcm 0 @VCM@
vswp  swp  0 {@VCM@ + 10m}
vswn  swn  0 {@VCM@ + 10m}
xfast vdda 0 vdda vdda swcm swn swcm swp fast_settle

.control
set num_threads=1
op
let r_switch_p = 10m / abs(i(vswp))
let r_switch_n = 10m / abs(i(vswn))
echo "@r_switch_p = $&r_switch_p"
echo "@r_switch_n = $&r_switch_n"
ac lin 1 1k 1k
let c_in = abs(i(vinp)) / (2 * pi * 1k)
let c_f = abs(i(vinn)) / (2 * pi * 1k)
echo "@c_in = $&c_in"
echo "@c_f = $&c_f"
.endc
.end
}]]
    dict set values r_switch [expr {0.5 * ([model::value $values r_switch_p] + [model::value $values r_switch_n])}]
    return $values
}

# Wake of the blocks with the sequencer in the loop and no electrode offset:
# the reference, vcm and the output through fast settle and its release.
proc model::settling {} {
    variable release
    variable load
    model::localise benches/seq_harness.inc
    set values [model::run settle [string map [list @RELEASE@ $release @LOAD@ $load] {* Settling of the blocks after pd release
.include "@HEADER@"
.include "@CELLS@"
.include "@ROOT@/spice/amp.spice"
.include "@ROOT@/benches/electrodes.inc"
.include "@DIR@/seq_harness.inc"
.include "@KIT@/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.param release=@RELEASE@

@SUPPLIES@

* blocks of ecg_channel, with an ammeter at the reference
xshpd vdda vddd 0 pd pd_a pdb_a level_shift
xshfs vdda vddd 0 fs fs_a fsb_a level_shift
xsbcs vdda 0 pd_a pdb_a irefs sbcs
viref irefs iref 0
xbias vdda 0 pd_a pdb_a iref vcm vbp vbpc vpr fs_a bias
xamp  vdda 0 pd_a pdb_a fs_a vbp vbpc vpr vcm elp eln out amp
cload out 0 @LOAD@

vcme  cm 0 0.6
xep   cm elp electrode
xen   cm eln electrode

* a third chain on the same gate bias, 20 mV above vcm, for its conductance
erep  repa 0 vcm 0 1
vrep  repd repa 20m
xrep  repd vcm vpr 0 vdda vbp fs_a pseudo_res

.control
set num_threads=1
save i(viref) v(vcm) v(vpr) v(out) v(fs) v(vddd) i(vrep) v(vbp) v(vbpc) v(xbias.nd) v(vdda)
tran 0.5u 3m 0 2u
let release_s = @RELEASE@
let last = length(time) - 1
let never = 1
let after = time ge release_s

* ------------------------------------------------------------------------------
* fs edges from the sequencer
* ------------------------------------------------------------------------------
let threshold = v(vddd)[last] / 2
let high = (v(fs) gt threshold) * after
let t_fs_rise = vecmin(time * high + never * (1 - high))
let low = (v(fs) lt threshold) * (time gt t_fs_rise)
let t_fs_fall = vecmin(time * low + never * (1 - low))
echo "@t_fs_rise = $&t_fs_rise"
echo "@t_fs_fall = $&t_fs_fall"

* ------------------------------------------------------------------------------
* Reference: rise, start-up overshoot and its decay
* ------------------------------------------------------------------------------
let current = i(viref)
let iref_final = current[last]
let iref_peak = vecmax(current * after)
let above = (current ge 0.5 * iref_final) * after
let t_half = vecmin(time * above + never * (1 - above)) - release_s
let peaked = (current ge 0.999 * iref_peak) * after
let t_peak = vecmin(time * peaked + never * (1 - peaked))
let edges = (abs(time - t_fs_rise - 5u) lt 6u) + (abs(time - t_fs_fall - 5u) lt 6u)
let outside = (abs(current / iref_final - 1) gt 0.02) * after * (edges eq 0)
let t_settle = vecmax(time * outside) - release_s
echo "@iref_final = $&iref_final"
echo "@iref_peak = $&iref_peak"
echo "@t_half = $&t_half"
echo "@t_peak = $&t_peak"
echo "@t_settle = $&t_settle"

* ------------------------------------------------------------------------------
* vcm: rise, slew into Cin while fs is high, shift at release
* ------------------------------------------------------------------------------
let vcm_final = v(vcm)[last]
let vcm_up = (v(vcm) ge 0.5 * vcm_final) * after
let t_vcm_half = vecmin(time * vcm_up + never * (1 - vcm_up)) - release_s
let start = t_fs_rise + 2u
let above = (v(vcm) gt 0.25 * vcm_final) * (time gt start)
let t_quarter = vecmin(time * above + never * (1 - above))
let above = (v(vcm) gt 0.75 * vcm_final) * (time gt start)
let t_three = vecmin(time * above + never * (1 - above))
let vcm_slew = 0.5 * vcm_final / (t_three - t_quarter + 1n)
let before_fall = t_fs_fall - 2u
let after_fall = t_fs_fall + 20u
meas tran vcm_fs find v(vcm) at=$&before_fall
let dv_vcm_fs = vcm_fs - vcm_final
echo "@vcm_final = $&vcm_final"
echo "@t_vcm_half = $&t_vcm_half"
echo "@vcm_slew = $&vcm_slew"
echo "@dv_vcm_fs = $&dv_vcm_fs"

* ------------------------------------------------------------------------------
* Output: slew while fs is high, step at release
* ------------------------------------------------------------------------------
let above = (v(out) gt 0.25 * vcm_final) * (time gt t_fs_rise)
let t_quarter = vecmin(time * above + never * (1 - above))
let above = (v(out) gt 0.75 * vcm_final) * (time gt t_fs_rise)
let t_three = vecmin(time * above + never * (1 - above))
let out_slew = 0.5 * vcm_final / (t_three - t_quarter + 1n)
meas tran out_before find v(out) at=$&before_fall
meas tran out_after find v(out) at=$&after_fall
let v_step = out_after - out_before
let out_final = v(out)[last] - vcm_final
echo "@out_slew = $&out_slew"
echo "@v_step = $&v_step"
echo "@out_final = $&out_final"

* ------------------------------------------------------------------------------
* Chain conductance after release: excess over its final value, and the
* time constant that gives the same area
* ------------------------------------------------------------------------------
let chain = abs(i(vrep)) / 20m
let g_end = chain[last]
let start_rec = t_fs_fall + 2u
let t_end = time[last]
meas tran g_start find chain at=$&start_rec
let excess = (chain - g_end) * (time ge start_rec)
meas tran g_area integ excess from=$&start_rec to=$&t_end
echo "@g_end = $&g_end"
echo "@g_start = $&g_start"
echo "@g_area = $&g_area"

* every loop in regulation at the end, as the startup bench judges them
let vpr_final = v(vpr)[last]
let vbp_final = v(vbp)[last]
let vbpc_final = v(vbpc)[last]
let nd_final = v(xbias.nd)[last]
let vdda_final = v(vdda)[last]
let regulated = (iref_final gt 1n) * (iref_final lt 1u) * (vcm_final gt 0.4) * (vcm_final lt 0.7)
let regulated = regulated * (vbp_final gt 0.3) * (vbp_final lt vdda_final - 0.15) * (vbpc_final gt 0.2) * (vbpc_final lt vbp_final)
let regulated = regulated * (vpr_final gt 0.005) * (vpr_final lt vcm_final) * (nd_final gt 0.08) * (nd_final lt vcm_final - 0.1)
let regulated = regulated * (abs(out_final) lt 0.05)
let regulated = regulated * (t_fs_rise lt 1) * (t_fs_fall lt 1)
echo "@vpr_final = $&vpr_final"
echo "@regulated = $&regulated"
.endc
.end
}]]
    return $values
}

# Current that leaves each amplifier input in power-down, with out and vcm
# held at vss as their clamps hold them, 150 us after each input is taken to
# 0.1 V below and then above vss. A transient from zero supply is used
# because the chains' inner nodes float in power-down, where the DC point
# needed the transient fallback at slow_cold.
proc model::sleep_leak {} {
    set values [model::run leak {* Amplifier inputs in power-down
.include "@HEADER@"
.include "@CELLS@"

vdda  vdda 0 pwl(0 0 10u {vdd})
vlo   lo   0 0
vout  out  0 0
vvcm  vcm  0 0

* pd and the clamps asserted, fs low
xota  vdda 0 vdda lo vdda vdda inp inn out  ota
xresn inn out lo 0 vdda vdda lo             pseudo_res
xresp inp vcm lo 0 vdda vdda lo             pseudo_res
xfast vdda 0 lo lo vcm inn out inp          fast_settle

vin   vi 0 pwl(0 0 50u 0 51u -0.1 200u -0.1 201u 0.1 350u 0.1)
vp    vi inp 0
vn    vi inn 0

.control
set num_threads=1
save i(vp) i(vn)
tran 0.1u 350u 0 1u
let leak = (i(vp) + i(vn)) / 2
meas tran leak_below find leak at=200u
meas tran leak_above find leak at=350u
echo "@leak_below = $&leak_below"
echo "@leak_above = $&leak_above"
.endc
.end
}]
    return $values
}

# Closed-loop response at the awake DC point of the amplifier, as in the ac
# bench, for the OTA gain and the corners.
proc model::response {} {
    variable load
    set values [model::run response [string map [list @LOAD@ $load] {* Closed-loop response of the awake amplifier
.include "@HEADER@"
.include "@CELLS@"
.include "@ROOT@/benches/electrodes.inc"
.param bench_cm=0.6 offset=0.3

vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}
vpdin pdin 0 0
vfs   fs   0 0
xshift_pd vdda vddd 0 pdin pd pdb level_shift

xsbcs vdda 0 pd pdb iref                      sbcs
xbias vdda 0 pd pdb iref vcm vbp vbpc vpr fs  bias
xota  vdda 0 pd pdb vbp vbpc inp inn out      ota
xcaps elp eln inp inn out vcm                 fb_caps
xresn inn out vpr 0 vdda vbp fs               pseudo_res
xresp inp vcm vpr 0 vdda vbp fs               pseudo_res
xfast vdda 0 fs pdb vcm inn out inp           fast_settle

vsp   sp 0 dc {bench_cm + offset/2} ac 0.5
vsn   sn 0 dc {bench_cm - offset/2} ac 0.5 180
xep   sp elp electrode
xen   sn eln electrode
cload out 0 @LOAD@

* Starting values from the awake DC point of the channel (make nodeset),
* without which Newton's method does not reach the teraohm inputs.
.include "@ROOT@/benches/stab.nodeset"
.options itl1=100000 abstol=1e-16

.control
set num_threads=1
op
set pre = ""
.include @ROOT@/benches/input_currents.inc
let dc_ok = (residual_p_fa lt 50) * (residual_n_fa lt 50)
let out_ok = (abs(v(out) - v(vcm)) lt 0.1) * (v(out) gt 0.1) * (v(out) lt v(vdda) - 0.1)
let amplifying = dc_ok * out_ok
echo "@amplifying = $&amplifying"

ac dec 20 0.01 1meg
let gain_db = db(v(out) / (v(sp) - v(sn)))
let ota_db = db(v(out) / (v(inp) - v(inn)))
meas ac gain_mid_db max gain_db from=1 to=1k
meas ac ota_gain_db find ota_db at=0.1
let corner_level = gain_mid_db - 3
meas ac hp_corner_hz when gain_db=corner_level rise=1
meas ac lp_corner_hz when gain_db=corner_level fall=last
echo "@gain_mid_db = $&gain_mid_db"
echo "@ota_gain_db = $&ota_gain_db"
echo "@hp_corner_hz = $&hp_corner_hz"
echo "@lp_corner_hz = $&lp_corner_hz"
.endc
.end
}]]
    return $values
}

# ------------------------------------------------------------------------------
# Model parameters from the block runs
# ------------------------------------------------------------------------------

# Returns the parameter card of the model as a dict, or only its reference
# part when the blocks are not all in regulation (the key complete says
# which). Nothing is typed in: every value comes from the runs above.
proc model::parameters {} {
    variable load
    set settle [model::settling]
    set iref   [model::value $settle iref_final]
    set peak   [model::value $settle iref_peak]
    set kick   [expr {max($peak / $iref - 1.0, 0.0)}]
    set half   [model::value $settle t_half]
    set settled [model::value $settle t_settle]

    # The rise stage alone reaches iref0 / 2 when its own state is
    # 1 / (2 (1 + kick)), since the decay stage has barely moved then.
    set card [dict create]
    dict set card v_logic  [expr {$::env(SIGNOFF_VDDD) / 2.0}]
    dict set card iref0    $iref
    dict set card kick     $kick
    dict set card tau_rise [expr {-$half / log(1.0 - 0.5 / (1.0 + $kick))}]

    # One decay stage, timed to reach 2 % of iref0 when the blocks do.
    if {$kick > 0.04 && $settled > 0} {
        dict set card tau_iref [expr {$settled / log($kick / 0.02)}]
    } else {
        dict set card tau_iref [dict get $card tau_rise]
    }
    dict set card complete 0
    if {[model::value $settle regulated] < 0.5} {
        return [list $card $settle {}]
    }

    set vcm  [model::value $settle vcm_final]
    set caps [model::capacitors $vcm]
    set c_in [model::value $caps c_in]
    set c_f  [model::value $caps c_f]
    set leak [model::sleep_leak]
    set response [model::response]
    if {[model::value $response amplifying] < 0.5} {
        return [list $card $settle $response]
    }

    dict set card vcm0      $vcm
    dict set card dv_vcm_fs [model::value $settle dv_vcm_fs]
    dict set card tau_vcm   [expr {[model::value $settle t_vcm_half] / log(2.0)}]
    dict set card i_vcm     [expr {[model::value $settle vcm_slew] * ($c_in + $c_f)}]
    dict set card c_in      $c_in
    dict set card c_f       $c_f
    dict set card a0        [expr {pow(10.0, [model::value $response ota_gain_db] / 20.0)}]

    # The model has no OTA input capacitance, so its unity-gain frequency
    # is set to give the measured closed-loop bandwidth with its own
    # feedback factor Cf / (Cin + Cf).
    dict set card f_unity   [expr {[model::value $response lp_corner_hz] * ($c_in + $c_f) / $c_f}]
    dict set card sr_out    [model::value $settle out_slew]
    dict set card g_pr      [expr {2.0 * acos(-1.0) * [model::value $response hp_corner_hz] * $c_f}]
    dict set card r_switch  [model::value $caps r_switch]
    dict set card v_step    [model::value $settle v_step]

    # power-down leakage of the inputs, a diode saturated above vss
    set above [model::value $leak leak_above]
    set below [model::value $leak leak_below]
    if {$above > 0 && $below < 0} {
        dict set card i_sleep $above
        dict set card v_sleep [expr {0.1 / log(1.0 - $below / $above)}]
    }

    # chain recovery after fs falls, with the area of the measured excess
    set g_end   [model::value $settle g_end]
    set g_extra [expr {[model::value $settle g_start] - $g_end}]
    set area    [model::value $settle g_area]
    if {$g_extra > 0.05 * $g_end && $area > 0} {
        dict set card g_rec   $g_extra
        dict set card tau_rec [expr {$area / $g_extra}]
    } else {
        dict set card g_rec   0
    }
    dict set card complete  1
    return [list $card $settle $response]
}

# SPICE suffixes used in this file
proc model::number {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp {^([-+0-9.eE]+)([fpnum]?)$} $text -> mantissa suffix]} {
        return [expr {$mantissa * ($suffix eq "" ? 1.0 : [dict get $scale $suffix])}]
    }
    model::fail "not a number: $text"
}

proc model::card {card} {
    set words {}
    dict for {key value} $card {
        if {$key ne "complete"} {
            lappend words "$key=[format %.6g $value]"
        }
    }
    return ".model ecg_model ecg_channel_model [join $words { }]"
}

# ------------------------------------------------------------------------------
# Wake-up on the wake bench's stimulus
# ------------------------------------------------------------------------------

# Supplies ramp with pd high, the electrode offset rises in sleep at 100 us,
# pd falls at the release time and the sequencer runs on its pad clock. The
# wake-up time runs from release to the last time the output lies more than
# 20 mV from its value 15 ms after release.
proc model::wake {name dut probe saved} {
    variable release
    variable load
    model::localise benches/seq_harness.inc
    set body {* Wake-up with the sequencer in the loop
.include "@HEADER@"
.include "@CELLS@"
.include "@ROOT@/spice/ecg_channel.spice"
.include "@ROOT@/benches/electrodes.inc"
.include "@DIR@/seq_harness.inc"
.include "@KIT@/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.param release=@RELEASE@ bench_cm=0.6 offset=0.3 polarity=1

@SUPPLIES@

vcm_e cm 0 {bench_cm}
vofs  ofs 0 pwl(0 0 100u 0 110u {offset/2})
ep    sp cm ofs 0 {polarity}
en    sn cm ofs 0 {-polarity}
xep   sp elp electrode
xen   sn eln electrode

@DUT@
cload out 0 @LOAD@

.control
set num_threads=1
let release_s = @RELEASE@
let at_settled = release_s + 15m

* The transient starts from the unpowered channel, where a long Newton
* search only delays the hand-over to gmin stepping.
option itl1=300
save v(out) v(vcm) v(fs) v(ready) v(vddd) @SAVE@
tran 0.2u 15.6m 0 5u
let last = length(time) - 1
let finished = time[last] ge at_settled
echo "@finished = $&finished"

let vo = v(out) - v(vcm)
let iref = @PROBE@
meas tran out_settled find vo at=$&at_settled
meas tran vcm_settled find v(vcm) at=$&at_settled
meas tran iref_settled find iref at=$&at_settled
let outside = (abs(vo - out_settled) gt 0.02) * (time ge release_s) * (time le at_settled)
let t_wake = vecmax(outside * time) - release_s
let t_wake = t_wake * (t_wake gt 0)

let never = 1
let threshold = v(vddd)[last] / 2
let high = (v(fs) gt threshold) * (time ge release_s)
let fs_rise = vecmin(time * high + never * (1 - high))
let low = (v(fs) lt threshold) * (time gt fs_rise)
let fs_fall = vecmin(time * low + never * (1 - low))
let up = (v(ready) gt threshold) * (time ge release_s)
let ready_rise = vecmin(time * up + never * (1 - up))

echo "@out_settled = $&out_settled"
echo "@vcm_settled = $&vcm_settled"
echo "@iref_settled = $&iref_settled"
echo "@t_wake = $&t_wake"
echo "@fs_rise = $&fs_rise"
echo "@fs_fall = $&fs_fall"
echo "@ready_rise = $&ready_rise"
write @NAME@.raw v(out) v(vcm)
.endc
.end
}
    return [model::run $name [string map [list @RELEASE@ $release @LOAD@ $load @DUT@ $dut @PROBE@ $probe @SAVE@ $saved @NAME@ $name] $body]]
}

proc model::wake_transistor {} {
    return [model::wake wake_transistor \
        "xdut  vdda vddd 0 elp eln out vcm pd fs ecg_channel" \
        "@n.xdut.xbias.xmn0.nsg13_lv_nmos\[ids\]" "@n.xdut.xbias.xmn0.nsg13_lv_nmos\[ids\]"]
}

proc model::wake_model {card} {
    return [model::wake wake_model \
        "nmodel vdda 0 elp eln out vcm pd fs imon ecg_model\n[model::card $card]" \
        "v(imon) / 1e8" "v(imon)"]
}

# A woken channel: output near vcm, vcm inside the swing, reference running,
# fs and ready in order.
proc model::working {values} {
    foreach key {finished out_settled vcm_settled iref_settled fs_rise fs_fall ready_rise} {
        set $key [model::value $values $key]
    }
    return [expr {$finished > 0.5 && abs($out_settled) < 0.05
                  && $vcm_settled > 0.4 && $vcm_settled < 0.7
                  && $iref_settled > 5e-9 && $iref_settled < 20e-9
                  && $fs_rise < $fs_fall && $fs_fall < $ready_rise && $ready_rise < 1.0}]
}

# ------------------------------------------------------------------------------
# Pseudo-resistor shape for the long records
# ------------------------------------------------------------------------------

# Current of one chain against voltage, swept slowly about vcm as in the
# pseudo_res bench, read at zero and at the full-scale output swing.
proc model::chain_sweep {swing} {
    return [model::run chain [string map [list @SWING@ $swing] {* Pseudo-resistor current against voltage
.include "@HEADER@"
.include "@CELLS@"

vdda  vdda  0     pwl(0 0 1u {vdd})
xsbcs vdda  0 0 vdda irefs sbcs
viref irefs iref  0
xbias vdda  0 0 vdda iref vcm vbp vbpc vpr 0 bias

* Terminal a sits at vcm, b ramps from -0.5 V to +0.5 V about it over 100 ms
* after 5 ms at rest, slowly enough that the midpoints follow.
efa   fa  0   vcm 0 1
va    fa  a   0
vsw   sw  0   pwl(0 0 5m 0 10m -0.5 110m 0.5)
eb    b   sw  vcm 0 1
xdut  a b vpr 0 vdda vbp 0 pseudo_res

* the start-up kick stalls the first steps at slow_cold with the default
.options itl4=100

.control
set num_threads=1
save v(a) v(b) i(va) v(vpr) v(vcm) i(viref)
tran 0.1m 110m 0 2u
linearize v(a) v(b) i(va) v(vpr) v(vcm) i(viref)
let v = v(b)[100,1100] - v(a)[100,1100]
let cur = -i(va)[100,1100]
let mid = 500
let step = @SWING@ * 1000
let g0 = (cur[mid + 1] - cur[mid - 1]) / (v[mid + 1] - v[mid - 1])
let i_pos = cur[mid + step] - cur[mid]
let i_neg = cur[mid - step] - cur[mid]
let vcm_end = v(vcm)[1100]
let vpr_end = v(vpr)[1100]
let iref_end = i(viref)[1100]
let running = (iref_end gt 1n) * (vcm_end gt 0.4) * (vpr_end gt 0.005) * (vpr_end lt vcm_end)
echo "@chain_g0 = $&g0"
echo "@chain_pos = $&i_pos"
echo "@chain_neg = $&i_neg"
echo "@chain_running = $&running"
.endc
.end
}]]
}

# Knee voltages of the model's chain, g vk tanh(v / vk) on each side, that
# give the swept currents at +/- swing relative to the conductance at zero.
# A side that grows no slower than linearly gets a 10 V knee, which is linear
# over the output range.
proc model::chain_shape {g0 positive negative swing} {
    set knees {}
    foreach current [list $positive $negative] {
        set ratio [expr {abs($current) / ($g0 * $swing)}]
        if {$ratio >= 0.9999} {
            lappend knees 10.0
            continue
        }

        # tanh(x) / x falls from 1 as x grows
        set low 1e-6
        set high 50.0
        for {set i 0} {$i < 100} {incr i} {
            set x [expr {0.5 * ($low + $high)}]
            if {tanh($x) / $x > $ratio} { set low $x } else { set high $x }
        }
        lappend knees [expr {min($swing / $x, 10.0)}]
    }
    return $knees
}
