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

The table gives each row of the specification on the schematic at the three
corners: typ (tt, 1.20 V, 27 C), slow_cold (ss, 1.08 V, 0 C) and fast_hot
(ff, 1.32 V, 70 C). Figures come from `signoff run signoff/ecg_channel.toml`
(the run that `make test` makes), except the stab and wake figures at typ and
fast_hot, which that run voids as a whole because their slow_cold runs fail.
Those come from `signoff sim signoff/ecg_channel.toml BENCH --corner CORNER
--schematic`. A dash means that the run gives no valid figure.

| Row | Limit | typ | slow_cold | fast_hot | Bench | Status |
|---|---|---|---|---|---|---|
| gain_10hz | 39 to 41 dB | 39.94 | - | 35.67 | ac | pending |
| ota_gain | 58 dB min | 89.5 | - | 84.7 | ac | pending |
| noise | 5 uVrms max | 13.9 | | | noise | pending |
| phase_margin_amp | 45 deg min | 90.1 | - | 89.5 | stab | pending |
| phase_margin_settle | 45 deg min | 65.0 | - | 81.1 | stab | pending |
| iref | 7 to 14 nA | 9.68 | 8.85 | 11.77 | iref | met |
| iref_line | 5 %/V max | 2.57 | 2.79 | 4.49 | iref | met on the schematic |
| startup | 7 to 14 nA | 9.68 | 8.85 | 11.77 | startup | met |
| wake_iref | 2 % max | 0.0004 | - | 0.0003 | wake | pending |
| wake_out | 20 mV max | 21.3 | - | 9.4 | wake | pending |
| pd_current | 50 nA max | | | 36.0 | pd | met |
| active_power | 4.5 uW max | 2.85 | | | power | met |
| function_typ | 39 to 41 dB | 40.04 | | | channel | met |
| function | 39 to 41 dB | 40.04 | 39.62 | 39.72 | channel | met |
| iref_mismatch (stretch) | 4 % max | 5.2 | | | iref | missed |

The figures behind the design-review rows come from the same runs. The input
nodes take 227 fA at typ and 197 fA at fast_hot, all but a few femtoamperes of
it gate current of the input pair, against a budget of 2 and 20 fA. The
high-pass corner is 1.3 Hz at typ and 13 Hz at fast_hot. vcm is 0.36 V at typ
and 0.30 V at fast_hot. In power-down at fast_hot the current source draws
0.8 nA, the bias cell 19.2 nA, the amplifier 10.8 nA and the shifters with the
clamp gates they drive 5.2 nA. The sequencer raises fs 57 us, lowers it
301 us and raises ready 484 us after pd falls.

At slow_cold the awake operating point of the whole channel does not converge,
so ac and stab give no valid figure there and the wake bench stops on its DC
reference. The transient benches (channel, startup, and the wake transient)
run at slow_cold. Every row that is not met at every corner stands in
`signoff/pending` with its reason. Only `signoff run` decides whether the
channel is signed off, and only its last line SIGNOFF PASS means signed off.
This revision ends in SIGNOFF OPEN.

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
the output-error row at typ (21.3 mV against 20 mV, listed in
`signoff/pending`); the channel bench meets its row at 40.04 dB.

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
