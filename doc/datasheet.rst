.. ==============================================================================
.. datasheet.rst  ECG channel hard macro on IHP SG13G2
.. ==============================================================================

=============================================
ECG Channel on IHP SG13G2: Datasheet
=============================================

1. Description
==============

The ECG channel is a capacitively coupled biopotential amplifier for a
wearable patch. It amplifies the difference between two AC-coupled
electrodes by 100 (40 dB) between a high-pass corner below 2 Hz and a
low-pass corner near 350 Hz, and drives a single-ended output about its own
reference vcm. A resistorless self-biased current source sets a 10 nA
reference from which every bias of the channel is mirrored. A small
sequencer on its own supply wakes the channel from full power-down: it
synchronises the release of pd, shorts the pseudo-resistors through the
fast-settle switches for eight clock cycles while the input capacitors
charge to the electrode offset, and raises ready six cycles after it opens
them. The macro uses only sg13_lv devices and runs from 1.08 to 1.32 V over
0 to 70 C.

The block diagram below shows the blocks and the signals between them.
Each leaf cell is an xschem schematic, the two levels above them are SPICE
subcircuits (``spice/amp.spice``, ``spice/ecg_channel.spice``), and the
sequencer is SystemVerilog (``rtl/wake_seq.sv``).

::

                vddd domain                         vdda domain
            +----------------+   pd    +-------------+  pd_a, pdb_a
  pd  ----->|                |-------->| level_shift |-------------+----------+-----------+
  clk ----->|   wake_seq     |   fs    +-------------+  fs_a       |          |           |
  ready <---|                |-------->| level_shift |----+        v          v           v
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

The amplifier is a two-stage Miller OTA with a 140/2.8 um nMOS input pair,
in symmetric capacitive feedback with Cin = 60 pF and Cf = 0.6 pF of
cap_cmim on each side. The non-inverting side closes on vcm, which the bias
cell buffers at 0.53 V. Each pseudo-resistor is four balanced cells biased
from vpr, a gate voltage that the bias cell servoes on a replica. The
current source follows the symmetric topology of Design of an Ultra-Low-Power
Current Source (Sections 3 to 5), and its core is drawn in common centroid
(Section 8).

2. Pin description
==================

The macro has the pins below. Digital pins are referred to vddd and analog
pins to vdda.

======= ========= ======== ====================================================
Pin     Direction Domain   Function
======= ========= ======== ====================================================
vdda    supply             analog supply, 1.08 to 1.32 V
vddd    supply             sequencer supply, 1.08 to 1.32 V, independent of vdda
vss     ground             ground and substrate
elp     input     vdda     positive electrode, AC coupled
eln     input     vdda     negative electrode, AC coupled
out     output    vdda     amplifier output about vcm, load up to 2 pF
vcm     output    vdda     output reference for a converter, load 0 to 5 pF
pd      input     vddd     power-down, high is off, asynchronous to clk
clk     input     vddd     sequencer clock, 32.768 kHz
ready   output    vddd     high once fast settle has ended and the output has settled
======= ========= ======== ====================================================

3. Operating conditions
=======================

The channel is specified under the conditions below. The Min and Max of
Sections 4 and 5 cover only the three corners defined in Section 4.1. At
other crossings of supply, temperature and transistor corner, vcm, the band
edges and the output range move beyond them.

=============================== ================= ==========================
Condition                       Range             Note
=============================== ================= ==========================
vdda                            1.08 to 1.32 V
vddd                            1.08 to 1.32 V    either order against vdda
Ambient temperature             0 to 70 C
Electrode source                51 kOhm, 47 nF    in parallel, each electrode
Electrode offset                up to 300 mV      between elp and eln
out load                        2 pF at most
vcm load                        5 pF at most
clk                             32.768 kHz
=============================== ================= ==========================

4. Electrical characteristics
=============================

4.1 Corners and sources
-----------------------

Every figure comes from a transistor-level bench of
``signoff/ecg_channel.toml`` at three corners: typ (tt, vdda 1.20 V,
27 C, vddd 1.20 V), slow_cold (ss, 1.08 V, 0 C, vddd 1.32 V, worst-case
passives) and fast_hot (ff, 1.32 V, 70 C, vddd 1.08 V, best-case passives).
Min and Max are the least and greatest figure over the three corners, and
Typ is the figure at typ. In the Source column, extracted means that the
current source core is its extracted layout and every other block its
schematic, which is how sign-off simulates the channel; model means the
Verilog-A model of Section 9. Unless a row says otherwise, the figures are
from ``.ci/run`` on a clean clone of commit 31ecaa1, which runs
``signoff run signoff/ecg_channel.toml``, every bench at every corner that
its rows name.

4.2 Amplifier
-------------

The table below gives the amplifier's figures with the electrode model at
both inputs and 300 mV of electrode offset.

=================================== ======= ======= ======= ====== ================================
Parameter                           Min     Typ     Max     Unit   Source (bench, view)
=================================== ======= ======= ======= ====== ================================
Closed-loop gain at 10 Hz           39.87   39.99   39.99   dB     ac, extracted
Gain in a woken channel, 40 Hz      39.92   39.95   39.95   dB     channel, extracted
OTA open-loop gain                  86.7    99.9    100.8   dB     ac, extracted
High-pass corner (-3 dB)            0.54    0.54    1.68    Hz     ac, extracted
Low-pass corner (-3 dB)             335     366     366     Hz     ac, extracted
Input-referred noise, 0.5 to 100 Hz         5.24            uVrms  noise, typ only, extracted
Phase margin, amplifying            89.97   89.97   89.97   deg    stab, extracted
Phase margin, fast settle           57.06   57.63   57.80   deg    stab, extracted
Output under a +/-3 mV input, low   0.207   0.226   0.226   V      channel, extracted
Output under a +/-3 mV input, high  0.812   0.823   0.823   V      channel, extracted
vcm                                 0.522   0.529   0.533   V      ac, extracted
Current out of each input           157     424     779     fA     ac, extracted
=================================== ======= ======= ======= ====== ================================

4.3 Reference and supply
------------------------

The table below gives the reference current, read at the bias mirror's
input in a transient with the start-up acting, and the supply currents.

=================================== ======= ======= ======= ====== ================================
Parameter                           Min     Typ     Max     Unit   Source (bench, view)
=================================== ======= ======= ======= ====== ================================
Reference current                   9.23    9.76    10.16   nA     iref, extracted
Reference line sensitivity          1.34    1.34    2.05    %/V    iref, extracted
Reference after the worst start     9.23    9.76    10.16   nA     startup, extracted
Reference mismatch, sigma/mean              3.16            %      iref, 30 samples at typ, extracted
Active supply power                         2.68            uW     power, typ only, extracted
Active supply current                       2.24            uA     power, typ only, extracted
Power-down current, vdda                            47.7    nA     pd, fast_hot only, extracted
=================================== ======= ======= ======= ====== ================================

5. Wake-up timing
=================

A falling pd starts the wake-up. The analog clamps release at once and the
current source's start-up acts until its core current is near nominal. The
sequencer passes the release through two flip-flops and then raises fs for
eight clock cycles, during which the OTA buffers vcm onto both inputs and
the input capacitors charge to the electrode offset. When fs falls the
pseudo-resistors take over, and ready rises six cycles later. The table
below gives the times from pd falling, at 32.768 kHz. The settling times
are the worst of the startup bench's four start cases (a 10 ms and a 1 us
supply ramp with pd low, a ramp with pd high then release, and a 1 us pd
pulse).

=============================================== ======= ======= ======= ====== ========================
Event                                           Min     Typ     Max     Unit   Source (bench, view)
=============================================== ======= ======= ======= ====== ========================
Reference current within 2 % of final           155     160     179     us     startup, extracted
vbp, vbpc and vcm within 1 % of final           111     119     130     us     startup, extracted
vpr within 1 % of final                         140     143     269     us     startup, extracted
fs high                                         57.0    57.0    57.0    us     wake, extracted
fs low                                          301.1   301.1   301.1   us     wake, extracted
ready high                                      484.2   484.2   484.2   us     wake, extracted
Reference error at 500 us against 15 ms         0.00001 0.0003  0.0027  %      wake, extracted
Output error at 500 us against 15 ms            30.1    32.6    37.0    mV     wake, extracted
=============================================== ======= ======= ======= ====== ========================

The sequencer's times depend only on the clock's phase against pd. The
synchroniser gives fs high 31 to 61 us after release, fs low 275 to 305 us
and ready 458 to 488 us, for any phase.

6. Power-down and supply sequencing
===================================

pd high clamps every bias gate of the analog blocks (pMOS gates to vdda,
nMOS gates to vss), holds out and vcm at vss through matched long nMOS
devices, opens the fast-settle switches and clears the sequencer at once.
Every path from vdda to vss then holds an off pMOS at zero gate-source
voltage. pd must be high while either supply ramps. While vddd is absent
both level shifters resolve high: the channel is held in power-down as
above, but the vcm buffer's tail-boost switch, which fs drives alone, is
closed. The channel's vdda current then exceeds the power-down current of
Section 4.3, which holds with vddd in its range and pd high. The electrode
offset may change in power-down, since fast settle recharges the inputs at
the next wake-up.

7. Sequencer
============

wake_seq counts clock cycles after pd release. Its parameters are
N_SETTLE (cycles with fs high, 8) and N_READY (cycles from fs falling to
ready, 6). pd clears every flip-flop asynchronously, and only the first
synchroniser flop sees the release. fs and ready are registered, so
neither can glitch.

The sequencer is taken through the kit's stock OpenROAD flow for
sg13g2_stdcell by ``scripts/flow_run.tcl`` (``make flow``, part of the
build), with the design configuration and constraints in ``flow/``. The
routed block has 41 cells on a 100 x 100 um core, 8 of them flip-flops and
11 of them delay cells added by hold repair. The table below gives its
figures and those of its benches, all from runs at commit fbaefda.

=================================== ========= ======= ===================================================
Figure                              Value     Limit   Source
=================================== ========= ======= ===================================================
Routing violations                  0         0 max   ``signoff sim signoff/ecg_channel.toml flow``
Worst setup slack, slow and fast    9.34 ns   0 min   same run, 5 % derate, SPEF of the routed block
Worst hold slack, slow and fast     0.167 ns  0 min   same run
Failed sequence checks              0         0 max   ``signoff sim signoff/ecg_channel.toml seq``
Outputs x or z after a pd pulse     0         0 max   same run, Icarus reset test with clk stopped
=================================== ========= ======= ===================================================

The slow corner is the kit's 1.08 V, 125 C Liberty and the fast corner its
1.32 V, -40 C one, which bound the channel's range. The setup slack is set
by the 10 ns bound on pd's path to the resets. The ``seq`` bench runs the
co-simulated sequencer around the channel's Verilog-A model (Section 9) and
checks 24 named cases: the synchroniser delay, exactly eight cycles of fs,
ready six cycles after fs falls, pd asserted at each step of the sequence
clearing fs and ready at once, pd pulses shorter than a clock period
restarting the sequence, and a stopped clock holding the outputs.

The routed netlist, simulated as the kit's SPICE cells on vddd with pd high
and clk low in the ``pd`` bench, draws the sequencer's supply current in
power-down given below (``signoff sim signoff/ecg_channel.toml pd --corner
CORNER`` at commit d7e2286).

=================================== ======= ======= ======= ======
Figure                              Min     Typ     Max     Unit
=================================== ======= ======= ======= ======
vddd current in power-down          1.92    9.94    228     nA
=================================== ======= ======= ======= ======

The delay cells of hold repair carry part of the 228 nA at fast_hot
(70 C, vddd 1.08 V).

8. Drawn core
=============

The current source core (M1 to M10, start-up and clamps) is drawn by
``layout/sbcs_core.tcl`` in Magic, with M1/M2, M3/M4, M8/M9 and the pMOS
mirror in common centroid, and is 68.8 x 68.1 um (4686 um2).
``signoff run signoff/sbcs_core.toml`` judges its DRC and LVS and the
reference current on its extracted netlist (9.77, 9.24 and 10.16 nA at
typ, slow_cold and fast_hot, ``.ci/run`` at commit 31ecaa1), and ended in
SIGNOFF PASS.

.. image:: plots/core_layout.png
   :width: 60 %

9. Behavioural model
====================

``model/ecg_channel.va`` (module ecg_channel_model, compiled by OpenVAF
with ``make model``) describes the channel's wake-up and band-pass response
with smooth equations: the reference current's rise and start-up overshoot,
the vcm buffer, a one-pole OTA with its slew limit, Cin and Cf, the
fast-settle switches and the step they leave, the balanced chains and
their recovery after fs falls, and the inputs' leakage in power-down. Its
pins are (vdda, vss, elp, eln, out, vcm, pd, fs, imon), with pd and fs at
logic levels on vddd, and imon gives the model's reference current as a
voltage of 100 MOhm times the current (1 V at 10 nA).

The ``model`` bench takes every circuit parameter from block runs at
transistor level at the same corner, then wakes the transistor channel and
the model on the wake bench's stimulus. The table below compares their
wake-up times, each from pd release until the output stays within 20 mV of
its value 15 ms later (``signoff sim signoff/ecg_channel.toml model
--corner CORNER`` at commit e6a1dc3, drawn core extracted).

=============================== ======= ========= ========= ====== =======
Figure                          typ     slow_cold fast_hot  Unit   Limit
=============================== ======= ========= ========= ====== =======
Wake-up time, model             1828    2075      1051      us
Wake-up time, transistors       1755    2093      975       us
Wake-up time error              4.1     0.9       7.9       %      20 max
Model reference current         9.76    9.23      10.16     nA     7 to 14
=============================== ======= ========= ========= ====== =======

The wake-up time to 20 mV is longer than the 500 us of the wake-up
sequence, because the output's distance from its settled value at 500 us
exceeds 20 mV (Section 11).

10. Typical curves
==================

The curves below are drawn by ``make plots`` (``scripts/plots.tcl`` and
``scripts/layout_png.py``) from the benches' own runs, which write each
curve beside their log. Each picture names the commit and the runs that
made it in its lower left corner.

.. image:: plots/gain.png

.. image:: plots/noise.png

.. image:: plots/wake.png

.. image:: plots/iref.png

11. Rows not met
================

The rows below are not met at this revision. Each stands in
``signoff/pending`` with its reason, and ``doc/design_notes.rst`` records
the attempts made on it.

=============================== ====================================== ==========================================
Row                             Best figure                            Limit
=============================== ====================================== ==========================================
Input-referred noise            5.24 uVrms at typ                      5 uVrms
Output error at 500 us          32.6, 37.0 and 30.1 mV at typ,         20 mV
                                slow_cold and fast_hot
vpr settling                    269 us at fast_hot (143 and 140 us     150 us
                                at typ and slow_cold)
Centre shift, full-scale 1 Hz   47.5 mV at slow_cold (4.7 and 4.5 mV   20 mV
                                at typ and fast_hot, pseudo_res bench)
Current out of each input       424 fA at typ, 779 fA at fast_hot      2 fA at typ, 20 fA at fast_hot
High-pass corner window         0.54 Hz at typ, 1.68 Hz at fast_hot    0.05 to 0.5 Hz
Macro area                      no drawn macro yet                     350 x 300 um
=============================== ====================================== ==========================================

The first two rows are rows of the specification. The others are budgets
of the architecture and findings of the design review, judged by the
benches' own figures. The output error comes from the electrode model: the
60 pF input capacitors draw the offset's charge through 51 kOhm and 47 nF,
whose 2.4 ms time constant outlasts fast settle.

``signoff/pending`` also lists the input pair's drain-source voltage at
fast_hot, the fast-settle switches' leakage, the spread of the output's DC
level over mismatch, the failures at the crossings of the ranges (design
notes, Section 6), and the second fault entry of "S3 and S4 exchanged",
which signoff cannot aim at the goal on the model's reference current,
and the locked goal on the sequencer's leakage, whose bench figure
signoff's goals check does not find (the stretch row vddd_leak reports the
same figure).

