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
giving the PTAT voltage. The bias cell mirrors 10 nA up to the amplifier,
makes vcm with its own buffer and biases the pseudo-resistors. The amplifier
is a two-stage Miller OTA with Cin = 10 pF and Cf = 100 fF of cap_cmim and
NMOS pseudo-resistors, and fast-settle switches short the pseudo-resistors
while the channel wakes.

## 2. Results

The table gives each row of the specification at the typical corner (tt,
1.20 V, 27 C) on the schematic, from
`signoff sim signoff/ecg_channel.toml BENCH --corner typ --schematic`.
Rows that are not met at every corner stand in `signoff/pending` with their
reasons.

| Row | Limit | Typical | Bench |
|---|---|---|---|
RESULTS_TABLE

Only `signoff run` decides whether the channel is signed off, and only its
last line SIGNOFF PASS means signed off. At this stage the run ends in
SIGNOFF OPEN, with every missed row listed in `signoff/pending`.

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

The project needs these tools on the machine: `signoff` (the sign-off
command, whose last line is SIGNOFF PASS only when everything is signed
off), xschem, ngspice with its Verilator co-simulation script `vlnggen`,
Verilator and tclsh with tcllib. `scripts/setup.sh` installs tclsh, tcllib
and make from Debian where they are missing, and stops with an error if
another tool is absent.

## 5. Layout of the project

| Folder | Contents |
|---|---|
| xschem | leaf cells: sbcs, bias, ota, fb_caps, pseudo_res, fast_settle, level_shift |
| spice | levels above them: amp, ecg_channel |
| rtl | the wake-up sequencer and its co-simulation wrapper |
| sizing | the Tcl sizing package for the current source |
| benches | ngspice testbenches, one per bench of `signoff/ecg_channel.toml` |
| char | characterisation decks for the kit's devices |
| scripts | the channel sine fit, the capacitor schematic generator, set-up |
| tests | tcltest suites, their cases, and planted faults |
| doc | design notes and the design review |
| signoff | the configuration, the locked limits and the pending list |
