# ECG Channel on IHP SG13G2

This IP is one ECG channel for a wearable patch SoC. It is a capacitively
coupled amplifier with a gain of 100, biased from a 10 nA resistorless
self-biased current source, and it wakes from full power-down within 500 us
under a small sequencer. It uses only sg13_lv devices, runs from 1.08 to
1.32 V over 0 to 70 C, and ships as a hard macro with a power-down pin.

## 1. Block diagram

```
                vddd domain                         vdda domain
            +----------------+   pd    +-------------+  pd_a, pdb_a
  pd  ----->|                |-------->| level_shift |-------------+----------+-----------+
  clk ----->|   wake_seq     |   fs    +-------------+  fs_a       |          |           |
  ready <---|  (SystemVerilog)|------->| level_shift |----+        v          v           v
            +----------------+         +-------------+    |    +------+  +--------+  +---------+
                                                          |    | sbcs |->|  bias  |->|   amp   |
                                                          |    +------+  +--------+  |  ota    |
                                                          |      10 nA   vbp vbpc    |  fb_caps|
  elp ------------------------------------------------------------------------------>| 2 x     |--> out
  eln ------------------------------------------------------------------------------>| pseudo_ |
                                                          +------------------------->| res     |
                                                                         vcm <-------| fast_   |
                                                                                     | settle  |
                                                                                     +---------+
```

The self-biased current source (sbcs) follows the symmetric topology of
Design of an Ultra-Low-Power Current Source (Sections 3 to 5), with a
moderate-inversion self-cascode setting the current and a weak-inversion one
giving the PTAT voltage. Its core is drawn by `layout/sbcs_core.tcl` in
common centroid, and every channel bench simulates the extracted core. The
bias cell mirrors 10 nA up to the amplifier through cascodes biased from the
reference node itself, makes vcm (0.53 V at typ) with a buffer whose tail is
boosted while fs is high, and servoes the pseudo-resistor bias vpr on a
replica cell. The amplifier is a two-stage Miller OTA with a 140/2.8 um nMOS
pair whose drains are cascoded from a replica of the pair, in feedback with
Cin = 60 pF and Cf = 0.6 pF of cap_cmim. Each pseudo-resistor is four
balanced cells of back-to-back pMOS whose gate follows the cell's midpoint,
and fast-settle switches short them while the channel wakes.

## 2. Results

The table gives each row of the specification at the three corners: typ
(tt, 1.20 V, 27 C), slow_cold (ss, 1.08 V, 0 C) and fast_hot (ff, 1.32 V,
70 C). Every figure is from a transistor-level run of one bench at one
corner, `signoff sim signoff/ecg_channel.toml BENCH --corner CORNER` (add
`--samples 30` for the mismatch row). In the View column, extracted means
that the current source core is its extracted layout and every other block
its schematic, which is how `signoff run` simulates the channel; schematic
means that the run added `--schematic`. A dash means that the run gives no
figure, and a blank that the row is not judged at that corner.

| Row | Limit | typ | slow_cold | fast_hot | Bench | View | Status |
|---|---|---|---|---|---|---|---|
| gain_10hz | 39 to 41 dB | 39.99 | 39.99 | 39.87 | ac | extracted | met |
| ota_gain | 58 dB min | 99.9 | 100.8 | 86.7 | ac | extracted | met |
| noise | 5 uVrms max | 5.24 | | | noise | extracted | missed |
| phase_margin_amp | 45 deg min | 89.97 | 89.97 | 89.97 | stab | extracted | met |
| phase_margin_settle | 45 deg min | 57.63 | 57.80 | 57.06 | stab | extracted | met |
| iref | 7 to 14 nA | 9.76 | 9.23 | 10.16 | iref | extracted | met |
| iref_line | 5 %/V max | 1.34 | 1.45 | 2.05 | iref | extracted | met |
| startup | 7 to 14 nA | 9.76 | 9.23 | 10.16 | startup | extracted | met |
| iref_mismatch (stretch) | 4 % max | 3.16 | | | iref | extracted | met |
| wake_iref | 2 % max | 0.0003 | 0.00001 | 0.0027 | wake | extracted | met |
| wake_out | 20 mV max | 32.6 | 37.0 | 30.1 | wake | extracted | missed |
| pd_current | 50 nA max | | | 47.7 | pd | extracted | met |
| active_power | 4.5 uW max | 2.68 | | | power | extracted | met |
| function_typ | 39 to 41 dB | 39.95 | | | channel | extracted | met |
| function | 39 to 41 dB | 39.95 | 39.95 | 39.92 | channel | extracted | met |
| model_wake | 20 % max | 4.1 | 0.9 | 7.9 | model | extracted | met |
| seq_bench | 0 max | 0 | | | seq | logic | met |
| seq_reset | 0 max | 0 | | | seq | logic | met |
| flow_violations | 0 max | 0 | | | flow | routed | met |
| flow_setup_slack | 0 ns min | 9.34 | | | flow | routed | met |
| flow_hold_slack | 0 ns min | 0.167 | | | flow | routed | met |
| rule_latchup | 0 max | 0 | | | rules | drawn core | met |
| rule_wide_space | 0 max | 0 | | | rules | drawn core | met |
| model_iref (and its goal) | 7 to 14 nA | 9.76 | 9.23 | 10.16 | model | extracted | met |
| vddd_leak (stretch) | reported | 9.94 | 1.92 | 228 | pd | routed cells | reported |

The figures of the first fifteen rows are from the sign-off run of
`.ci/run` on a clean clone of commit 31ecaa1, which runs each bench at each
corner as above and ended in SIGNOFF OPEN for the channel, with both
planted faults of that revision caught, and SIGNOFF PASS for the drawn
core. The model, seq, flow and rules figures are from
`signoff sim signoff/ecg_channel.toml BENCH` at commit e6a1dc3 (model,
each corner) and fbaefda (seq, flow, rules), and the sequencer's leakage
from the pd bench at commit d7e2286. The seq, flow and rules benches have no
corners: seq co-simulates the RTL (logic), flow times the routed block at
the kit's slow and fast Liberty corners (routed), and rules measures the
drawn core's GDS. The figures behind the design-review rows
come from the ac bench in the CI run. Each input loses 424 fA at typ,
157 fA at slow_cold and 779 fA at fast_hot, almost all of it gate current
of the pair, and the two inputs differ by 0.3, 0.03 and 7.8 fA against a
chain zero-bias current I0 of 82, 78 and 208 fA. The high-pass corner is
0.54, 0.76 and 1.68 Hz, and vcm is 0.529, 0.522 and 0.533 V. The channel
bench shows the output under a full-scale input (+/-3 mV) swinging from
0.207 to 0.812 V at slow_cold, where the supply is 1.08 V. The sequencer
raises fs 57 us, lowers it 301 us and raises ready 484 us after pd falls
(wake at typ), and vcm settles within 1 % in 119, 106 and 130 us after
release (startup). On the core alone, `signoff run signoff/sbcs_core.toml`
judges DRC, LVS and the core's own reference row on the extracted layout.
`doc/datasheet.rst` gives the channel's characteristics, timing and curves
from the same runs.

Every row that is not met at every corner stands in `signoff/pending` with
its reason. Only `signoff run` decides whether the channel is signed off,
and only its last line SIGNOFF PASS means signed off. This revision ends in
SIGNOFF OPEN.

## 3. Ports

The macro has the ports below.

| Port | Direction | Domain | Function |
|---|---|---|---|
| vdda | supply | | analog supply, 1.08 to 1.32 V |
| vddd | supply | | sequencer supply, 1.08 to 1.32 V |
| vss | ground | | ground and substrate |
| elp, eln | input | vdda | electrode inputs, AC coupled |
| out | output | vdda | output about vcm, load up to 2 pF |
| vcm | output | vdda | output reference for a converter, load 0 to 5 pF |
| pd | input | vddd | power-down, high is off; must be high while either supply ramps |
| clk | input | vddd | 32.768 kHz clock |
| ready | output | vddd | high once the output has settled |

## 4. Use

Two commands do all the set-up on a fresh machine. The first runs the main
job, the whole channel waking under the sequencer and then amplifying a
40 Hz test signal at the typical corner, and prints its figures. The second
builds everything and passes the tests: the tcltest suites, then
`signoff run` on every configuration in `signoff/`. CI runs the second
through `.ci/run`.

```
make main
make test
```

`make main` runs both benches even when one misses a row, and then exits
with an error. At this revision it does so, because the wake bench misses
the output-error row at typ (listed in `signoff/pending`), while the channel
bench meets its row.

Three more targets run outside CI: `make plots` draws the datasheet's
curves into `doc/plots/` from fresh bench runs (it installs gnuplot from
Debian where it is missing), and `make model-swing` and `make model-ecg`
run the long records on the Verilog-A model (a full-scale 1 Hz input for
10 s and a 60 s synthetic ECG), whose results are in the design notes.

The project needs these tools on the machine: `signoff` (the sign-off
command, whose last line is SIGNOFF PASS only when everything is signed
off), xschem, ngspice with its Verilator co-simulation script `vlnggen`,
Verilator, Icarus Verilog, OpenVAF for the model, Yosys and OpenROAD with
the OpenROAD flow scripts in `$FLOW_HOME` for the sequencer, Magic with the
kit's set-up for the drawn core, and tclsh with tcllib. `scripts/setup.sh`
installs tclsh, tcllib and make from Debian where they are missing, and
stops with an error if another tool is absent.

## 5. Layout of the project

| Folder | Contents |
|---|---|
| xschem | leaf cells: sbcs, bias, ota, fb_caps, pseudo_res, fast_settle, level_shift |
| spice | levels above them: amp, ecg_channel |
| rtl | the wake-up sequencer and its co-simulation wrapper |
| flow | the sequencer's design configuration and constraints for the OpenROAD flow |
| model | the Verilog-A model of the channel |
| sizing | the Tcl sizing package for the current source |
| layout | the Magic Tcl script that draws the current source core |
| benches | ngspice testbenches and the sequencer's Icarus reset testbench |
| char | characterisation decks for the kit's devices, and the settled-wake dump behind the nodesets |
| scripts | the channel sine fit, the model, seq, flow and rules benches' commands, the flow run, the curves, the capacitor schematic generator, set-up |
| tests | tcltest suites, their cases, and planted faults |
| doc | the datasheet with its curves, design notes and the design review |
| signoff | the configurations of the channel and of the drawn core, their locked limits and the pending list |
