.. ==============================================================================
.. design_notes.rst  Characterisation, sizing decisions and design failures
.. ==============================================================================

=========================
ECG Channel: Design Notes
=========================

1. Device characterisation
==========================

1.1 Sheet specific current
--------------------------

``char/isq.sp`` sweeps the gate of a W = 1 um, L = 10 um device in saturation.
The peak of gm/I_D gives the slope factor n, and the current at two thirds of
that peak is 3 I_S (Design of an Ultra-Low-Power Current Source, Section 2).
The table below gives the results, from
``signoff sim CONFIG isq --corner CORNER --schematic`` with a configuration
that includes ``signoff/ecg_channel.toml`` and adds the deck as bench isq.

======== ============ ================= ================== ======= ===================
Device   I_SQ typ     I_SQ fast_hot     I_SQ slow_cold     n typ   V_T0 typ / fast_hot
======== ============ ================= ================== ======= ===================
nMOS     198.3 nA     218.1 nA          184.6 nA           1.217   0.222 / 0.161 V
pMOS     56.2 nA      70.7 nA           48.6 nA            1.207   0.363 / 0.294 V
======== ============ ================= ================== ======= ===================

A cross-check at i_f = 8 at typ gives 198.4 nA and 55.1 nA.

1.2 Gate current
----------------

``char/gate_leak.sp`` measures the gate current of 20 x 10 um devices with
drain, source and bulk grounded, run in the same way as the isq deck at typ
and fast_hot. The densities below are in fA/um2 at the
gate voltage magnitudes shown.

================== ======= ======= ======= ========
Device, corner     0.2 V   0.3 V   0.4 V   0.6 V
================== ======= ======= ======= ========
nMOS, typ          112     529     1676    9998
nMOS, fast_hot     1056    3740    10485   56412
pMOS, typ          16      90      588     4516
pMOS, fast_hot     175     929     3307    17178
================== ======= ======= ======= ========

At the input pair's own operating point (0.25 uA per side, gate at 0.42 V,
W/L = 25) the order reverses, because the nMOS runs at a far lower gate-source
voltage and its channel is only weakly inverted. The table below compares the
candidates at typ, with ``char/flicker.sp`` giving the pair's flicker noise
over 0.5 to 100 Hz at the OTA input (typ, run in the same way).

================== ================== ======================= ==========
Candidate          Gate current (pA)  Pair flicker (uVrms)    Cgg (fF)
================== ================== ======================= ==========
nMOS 100 um2       0.26               4.6                     130
nMOS 300 um2       0.58               2.7                     395
nMOS 1000 um2      1.48               1.6                     1327
pMOS 100 um2       9.0                7.5                     252
pMOS 300 um2       15.5               4.4                     762
pMOS 1000 um2      28.1               2.5                     2558
================== ================== ======================= ==========

At fast_hot the nMOS candidates draw 0.83, 1.98 and 5.4 pA and the pMOS ones
37, 63 and 115 pA.

1.3 Input pair choice
---------------------

No sg13_lv pair meets the input-node budget of 2 fA at typ and 20 fA at
fast_hot. Tunnelling through the thin oxide sets a floor near 2.5 fA/um2 for
a weakly inverted nMOS at typ, about a hundred times the budget for any area
that meets the flicker share. The model also gives the gate current its shot
noise, and that noise grows with area while flicker falls. The 100 um2 nMOS
pair (W/L = 25, L = 2 um) gives the lowest total of the three areas, 10.2
uVrms of pair noise at the electrodes against 14.0 and 21.9 uVrms, so it was
chosen as the best compromise. The consequences for the high-pass corner and
the noise row are in Section 3.

2. Sizing
=========

2.1 Current source
------------------

``sizing/sbcs_sizes.tcl`` solves the inversion-level equations of Design of
an Ultra-Low-Power Current Source (Sections 3 to 5) with i_f2 = 3 and
S4/S3 = 16, from the measured I_SQ. V_x is taken exactly from the ACM at
i_f4 = 0.05 (99.3 mV, phi_t ln 33 in weak inversion), which gives
S2/S1 = 2.81. The pMOS mirror runs at i_f = 8, so its mismatch weighs less
(Section 4). The chosen unit arrangements are solved forward again by the
script and give 9.95 nA. ``make sizing`` reruns it.

Two devices were added to the paper's circuit. M8c, an nMOS cascode gated
from vg1, holds the drain of M8 at the gate voltage of M9, and M11 is the
output copy. The four core branches draw about 40 nA plus the 10 nA output.

2.2 Junction areas
------------------

Junction areas are not given by hand. The kit's sg13_lv subcircuits compute
as, ad, ps and pd from w and ng when they are left at zero. A series unit
inside a trapezoidal association then counts a full end diffusion on each
side, which is pessimistic until the layout exists.

3. Design failures
==================

Each entry gives what was seen, its cause and the fix. Figures come from
``signoff sim signoff/ecg_channel.toml BENCH --corner CORNER --schematic``
unless another command is named.

3.1 Current source
------------------

Halo output conductance.
  A 10 um long lv nMOS gains about 30 % of its current from 0.3 to 1.1 V of
  VDS in weak inversion. With M8 as six series units the line sensitivity
  was still 13.5 %/V. The fix is M8c (Section 2.1), which brought typ to
  2.6 %/V.

Clamp leakage at fast_hot.
  A long nMOS at zero VGS leaks about 1 nA per um of width (W 10 um, L 10 um:
  21 nA), and W 0.5 um, L 0.5 um clamps unbalanced M8 and M9. Every nMOS
  clamp and the kick device are now pairs of minimum-length devices in
  series, about 70 pA.

Start-up fell into a low state.
  The first kick released as soon as any mirrored current charged the sense
  node. On a 10 ms ramp at typ it let go at 0.25 V and the core settled at
  40 pA with the PTAT pair collapsed. The sense node now compares a copy of
  the M7 current with a copy of the forward current of M3, so the kick holds
  while V_x is below about 0.8 phi_t and leaves only leakage once the core
  runs. Injecting the kick into vbn through a pMOS latched the core at
  600 nA, because the kick current passed through M3 and fed the
  comparison, so the kick pulls vbp down instead.

Solver stall.
  With a minimum-size NOR ngspice stopped at slow_cold on the 1 us ramp
  (timestep too small at pd_b). The NOR uses 0.3 um devices and 10 fF wire
  loads sit on pd and pdb.

Weak-inversion diodes at fast_hot.
  V_T0 falls to 0.161 V at ff and 70 C, so M4 and M9 sit at about one
  phi_t of VDS. The current still lands at 11.8 nA because the two errors
  partly cancel. Moving M4 and M9 to moderate inversion raised the
  sensitivity to the sizing ratios about fifteenfold and left a stuck
  low-current state, so it was not kept.

Timestep too small on pd of the drawn core.
  The core bench stopped at 1.73 us on node pd of the extracted core at
  typ, which carried only its wiring capacitance behind 1 kOhm. The bench
  now ramps the supply from zero over 100 us with 100 fF on pd and pdb. With
  0.3 um start-up NOR devices 2 of 30 mismatch samples still stopped there,
  so the NOR devices are 0.6 um long.

Magic box units.
  In the kit's Magic set-up ``box values`` takes microns. Coordinates given
  in 5 nm grid units wrote a 1 GB GDS, so the script rounds microns to the
  grid.

Routing congestion in the core.
  With the three nMOS arrays in one band the tiers needed 17 to 27 tracks
  against 16, and a shared spine merged the M2 tracks of two columns (Magic
  DRC). Each column now has its own spine, Metal4 buses cross between
  columns, and M2 tracks are 0.22 um wide on a 0.44 um pitch.

Wire estimates in the schematic.
  The estimated wire capacitors of the first build made LVS fail against
  the drawn core, which has no such devices. They were removed. Every
  channel bench now simulates the extracted core.

Start-up release at picoampere currents (open).
  The start-up compares two copies whose ratio depends only on V_x, and V_x
  is near its final value even at picoampere currents, so the kick can let
  go while the core carries tens of pA. On the schematic at slow_cold the
  10 ms ramp case reads 8.40 nA 1 ms after the ramp and settles in 991 us.
  The extracted core settles before the ramp ends at every corner. A
  start-up that senses the current level would remove the case.

3.2 OTA
-------

Weak sink unit.
  The first nMOS unit (16/4 um, weak inversion) sat at 34 mV of VGS at
  fast_hot. sg13_lv nMOS have Early voltages of only 1 to 3 V against 15 to
  180 V for pMOS, so DIBL pushed the supply current to 2.6 uA and the
  unity-gain frequency to 99 kHz. The units are now 2.5/10 um.

Starved bias units.
  A 2/4 um cascode at vbpc left the unit 70 mV of VSD and 87 nA. An 8/4 um
  cascode gives 110 mV and 94 to 96 nA. The bias cell's own cascode MPC0 is
  the same 8/4 um device.

Power-down current of 25 nA at fast_hot.
  Off nMOS conduct about 3 % of their weak-inversion on current, so the
  cascode, pair and tail stack leaked 16 nA, the second-stage PMOS 5.6 nA,
  and clamp gates tunnel about 4.5 nA/um2 at 1.32 V. A separate
  strong-inversion tail unit, 5/1 um cascodes, a second-stage PMOS of W/L 40
  and minimum-area clamps bring the OTA to 8.5 nA on vdda plus 2.5 nA of
  gate current on pd.

Drain-overlap tunnelling.
  With the pair drains near vdda the input gates drew several pA through
  the drain overlap. nMOS cascodes now hold the pair drains 0.10 to 0.14 V
  above the tail, within 0.1 V of the gate.

Input pair at L = 1 um.
  At fast_hot a 400/1 um pair sits at only 10 to 16 mV of VGS, and its gate
  current reverses once the drain is 12 mV above the gate. The pair is
  140/2.8 um (392 um2), which gives 35 to 40 mV.

Replica drain bias.
  With the first cascode replica (MDC 12/4 um) the pair drains sat 39 mV
  above the gates at fast_hot, and the gate current flowed into the inputs
  (+311 fA at vcm 0.50 V). MDC 27/4 um gave -5 mV but left the pair 27 mV
  of VDS and 64.6 dB of OTA gain. MDC 30/10 um with 10 um cascodes gives
  +23 to +30 mV and 86 dB.

Mirror-load flicker.
  A 30/10 um load gave 3.57 uVrms of load flicker at the electrodes. Two
  60/10 um devices in series per side give 1.81 uVrms. Three in series
  would cut the OTA total further but the mirror pole cost 8 degrees, so
  two were kept.

Short switches at slow_cold.
  A 0.13 um fast-settle switch measured 519 kOhm at slow_cold with vcm near
  0.55 V, because the halo raises the threshold of short devices. A pMOS
  transmission gate leaked 0.27 to 1.8 pA. The switches are 1 um long
  (input side 1/1 um, output side 4/1 um).

Ideal pd levels in ac and stab.
  With ideal sources on the clamps the typical operating point fell back to
  a transient. The benches now drive pd and pdb through the level shifter,
  as in the channel.

Settle state held off its point by the nodeset.
  The stab nodeset carried the amplifying values of the fast-settle gate
  drivers, and the settle state then fell back to a transient. The stab
  nodeset leaves out those three nodes and both states converge directly.

Replica stack in power-down.
  With nbc clamped, MDP and MDC conducted backwards at zero VGS and the OTA
  drew 59.9 nA in power-down at fast_hot. The MDS switch opens the replica
  (channel total 38.9 nA with the first bias cell).

Solver residual at the inputs.
  The branch currents at the input nodes come out of ngspice in steps of
  about 1.8 fA, so the benches' check for a true DC point allows 50 fA at
  each input (100 fA in the settle state). A transient fallback leaves
  residuals of 1e5 fA or more.

3.3 Pseudo-resistors and their bias
-----------------------------------

PMOS pseudo-resistors could not carry the gate current.
  With four PMOS and a fixed gate bias, the OTA's gate current (0.3 pA at
  typ) must flow from vcm into the floating input, and in that direction a
  PMOS has vcm as its source and saturates at its forward current. The
  inputs fell to 0.12 V. The pseudo-resistors are now NMOS, whose source is
  then the floating node, so they conduct the gate current exponentially and
  the inputs settle 10 to 50 mV below vcm.

A diode-connected replica cannot set femtoampere currents.
  An sg13_lv nMOS of W = 0.15 um, L = 10 um passes about 4 pA at zero VGS, so
  a diode-connected replica can never bring the per-device current below
  that. The replica gate is now servoed by a follower so that the replica,
  180 fingers of the pseudo-resistor unit with its source on vcm, carries
  36 pA at a negative VGS.

Narrow-width shift.
  A 1 um wide replica against the 0.15 um pseudo-resistor unit gave a
  current ratio of 4, not 67, through the narrow-width threshold shift. The
  replica is made of fingers of the same width.

Servo starved by gate current.
  With 0.46 pA and later 3.6 pA in the replica the operating point of the
  whole channel no longer converged and fell back to a short transient with
  vpr near vss. The replica current is 36 pA, far above the gate currents on
  the servo node, and the replica is 180 fingers, so each pseudo-resistor
  device carries about 0.2 pA at zero VDS.

Servo out of regulation at fast_hot.
  With 2.4 nA of follower bias the two-unit follower needed less VGS at
  fast_hot than the replica's drain headroom, so the replica drain sat at vcm
  and the high-pass corner moved to 134 Hz (``ac`` at fast_hot). Ten times
  the follower bias (24 nA, drawn from vcm) keeps the replica in saturation,
  but the corner at fast_hot is still 13 Hz (``ac`` at fast_hot): the 1:67
  PMOS divider delivers 124 pA there instead of 36 pA, and the per-device
  current at zero VDS then exceeds the gate current. With 720 replica fingers the corner fell further at fast_hot, but the
  typical operating point stopped converging, so 180 fingers were kept.

Operating point at slow_cold.
  The awake operating point of the whole channel did not converge at
  slow_cold in ``ac`` and ``stab``. With the first bias cell the servo was
  out of regulation there. With the redesigned cell and the balanced
  chains Newton's method ran until the bench's 15 minute limit from the
  typical nodeset, and then from a nodeset of the slow corner's own
  settled state (``char/settle_dump.sp``). That state is 20 ms after
  release, with the inputs still at vcm, while at DC the gate current
  through the chains holds them 50 to 150 mV lower. The nodesets now come
  from the DC point of the whole channel at each corner
  (``char/awake_op.sp``, which starts from the settled state and
  converges), written to seven decimals and with the fast-settle drivers
  kept. From four decimals, or without the drivers, Newton's method still
  failed at slow_cold within 20000 steps (private copies of the stab run's
  deck with ``itl1=20000``). Each nodeset file holds one block a corner,
  picked by ``.if`` on the vdd parameter. ``stab`` at slow_cold now gives
  89.97 and 57.76 degrees, and ``ac`` 39.99 dB and 100.8 dB (``signoff sim
  signoff/ecg_channel.toml stab --corner slow_cold`` and the same for
  ``ac``, extracted core, commit d17572c).

3.4 Wake-up
-----------

Output still drifting at 15 ms.
  With the first bias cell and the single-gate NMOS chains the output sat
  21.3 mV from its 15 ms value at typ, drifting toward a DC point set by the
  inputs' gate currents. With the new input network on that bias cell the
  drift grew to 407 mV, because the chain's inner nodes and vpr were still
  far from their DC values when fast settle ended. The balanced chains and
  the boosted vcm buffer brought it to 32.3 mV (``wake`` at typ).

Waveforms at slow_cold and fast_hot.
  Private copies of the wake and channel decks of the CI run of commit
  7250952, saving every bias node and both inputs, were read point by
  point. In the wake bench vbp, vbpc, vpr and nd reach their final values
  by 150 us after release and the inputs follow vcm within 0.2 mV while fs
  is high. After ready the output moves steadily away from vcm, by 36 mV at
  slow_cold and 21 mV at fast_hot at 10 ms for the positive offset, while
  both inputs stay within 4 mV of vcm: the electrode relaxation below, read
  in a working channel. In sleep the floating inputs follow the offset step
  through Cin, to 147 mV above and 144 mV below ground at slow_cold. In the
  channel bench the bias nodes are final by 0.2 ms, the inputs sit 3 to
  4 mV under vcm at slow_cold and within 2 mV of it at fast_hot, drifting
  toward their DC point over seconds, and the output carries only the test
  signal about vcm.

Electrode charge after fast settle (open).
  The remaining wake error changes sign with the offset polarity. Fast
  settle charges each 60 pF input capacitor to half the 300 mV offset, and
  that 9 pC flows through the electrode model (51 kOhm with 47 nF), whose
  2.4 ms time constant outlasts the 250 us of fast settle. The electrode
  voltage then relaxes by about 0.2 mV, a hundred times larger at the
  output. A longer fast settle breaks the 500 us wake budget, and a smaller
  Cin costs noise (Section 5), so the row stays open.

3.5 Bias cell
-------------

vcm from an nMOS diode was too low.
  The VGS of the 10 nA nMOS mirror diode is only 0.16 V at typ. vcm is now
  the VSG of a PMOS diode (0.5/10 um, body on its source) at 10 nA, which
  gives 0.386 V at typ, 0.43 V at slow_cold and 0.33 V at fast_hot.

Mirror leakage through the clamps in power-down.
  The clamp holds vbp at vdda, and the lone 10 um NMOS mirror output under
  it leaked 17 nA at fast_hot. The outputs are now cascoded from vref, so
  two off NMOS stack under each clamped node.

Clamp gate current.
  Two 10 um long clamp devices on vpr drew 13 nA of gate current from pd at
  fast_hot. All clamps driven by pd are now minimum area. The pd bench's
  breakdown counts that current under the shifters, which drive pd.

Bias nodes settled after 150 us.
  With the first boosted buffer vcm settled 196, 165 and 203 us after
  release and vpr 156, 190 and 259 us at typ, slow_cold and fast_hot
  (``startup``, extracted core). The buffer's boost tail gave about 0.34 uA,
  not the 1 uA intended (vcm rose 5.3 mV/us on about 65 pF), so vcm was
  still slewing. The vpr servo rang at about 38 kHz with a 30 fF Miller
  capacitor, and at release the overshooting reference spiked vpr, the
  replica stack drove nd to 0.57 to 0.66 V and held vpr low for about 50 us.
  Its single 125 pA sink mirror then lagged the reference's tail. Each
  attempt below is the worst of the four start cases, typ / slow_cold /
  fast_hot, in us, from ``signoff sim signoff/ecg_channel.toml startup
  --corner C`` on the extracted core.

  ============================================== ================= =================
  Attempt                                        vcm               vpr
  ============================================== ================= =================
  1: boost tail three times wider (9/2 um)       118.5/105.5/130.6 156.8/201.8/259.6
  2: and Miller 60 fF, sink kick 40 fF           as 1              153.5/149.4/269.6
  3: four-stack sink, kick 120 fF, Miller 45 fF  118.6/105.5/129.7 143.0/139.7/268.7
  ============================================== ================= =================

  Attempt 3 is kept. The boost adds about 0.6 uA only while fs is high and
  the four-stack sink 375 pA while awake, power-down current at fast_hot
  moves from 47.69 to 47.72 nA, and the stab and ac figures hold at the
  three corners. Trials on private copies of the bench, a 0.15/5 um or
  0.3/5 um MAW (the final vpr moved by 2 to 3 % at fast_hot) and an RC
  filter on the MPL gate (time step too small on pd at slow_cold), were
  dropped. vpr at fast_hot stays open: there it is only 36 mV, about
  n phi_t, so its relative error follows the reference current's, and the
  core's tail (about 46 us) leaves the reference 3.7 % high at 150 us.

3.6 Sequencer and level shifter
-------------------------------

Hidden library name.
  vlnggen names its output after the first argument ending in ``.v``. With
  ``.sv`` sources alone it wrote a hidden file called ``.so``. The Makefile
  links the wrapper in as ``wake_seq_cosim.v`` and passes ``-sv``, and
  checks that the library exists, since vlnggen exits 0 on a failed build.

Measures run twice.
  Under ``ngspice -b`` a deck with ``.meas`` cards and a ``tran`` inside
  ``.control`` runs the analysis twice, and every ``.meas ... param=`` fails
  on the second pass. The benches measure inside ``.control`` only.

Level shifter lost its power-up race.
  A first version without output buffers powered up with out stuck at 0.26
  to 0.29 V on a 1 us ramp at typ and slow_cold, because node a carried more
  gate load than ab. Inverters now isolate the latch from its loads.

vddd-sensing pull-up rejected.
  A PMOS pull-up gated by vddd conducts 1.9 nA at fast_hot (0.15/10 um at
  VGS = -0.24 V) and still 0.48 nA with four in series. nMOS off current
  rises with length on this kit (1.1 nA/um at L = 0.13 um, 7.7 nA/um at
  0.5 um, fast_hot), so the pull-downs are minimum-length stacks.

vddd lost while out is low.
  The shifter keeps out low until leakage flips it: 65 us at fast_hot,
  0.49 ms at typ and 3.8 ms at slow_cold. Nothing can sense a missing vddd
  without static current when vdda is above vddd, so the datasheet requires
  pd high while either supply ramps.

3.7 Benches
-----------

Operating point of the whole channel.
  The op of the awake channel failed in gmin and source stepping whenever
  the 202 capacitor units were present, and ngspice then fell back to a
  short transient that left the output at the rail. Each unit's 55 mOhm
  series resistance sits beside the teraohm input nodes, a conductance
  range that Newton's method handles badly. The decks that need the awake
  op set ``itl1=20000`` and start from the typical operating point of the
  whole channel, then ``benches/channel_typ.nodeset``, which
  ``scripts/gen_nodeset.tcl`` wrote (``make nodeset``).

Operating point of the redesigned channel.
  With the balanced pseudo-resistor the awake operating point fell back to
  a transient at typ in ac, stab and noise, and ``char/op_dump.sp`` could
  no longer give the nodesets. Two changes brought direct convergence. The
  nodesets are now the last point of a woken channel 20 ms after release
  (``char/settle_dump.sp``), and the zero-volt ammeters on the input nodes
  were removed, since their femtoampere branch currents never met the
  solver's tolerance. The benches read the input currents from the devices'
  own outputs, in PSP's frame (drain at the higher node of an nMOS), and the
  three parts then add up to 7 to 12 fA at typ and fast_hot.

Start-up bench stalls on pin edges.
  On the extracted core the start-up bench stopped with a timestep too
  small on pd at the release edge at fast_hot with 100 fF on pd. With 1 pF
  the same bench stopped on fs at typ and on the level shifter's input at
  slow_cold during the 10 ms ramp, and the sign-off run of commit 6f018f9
  failed the startup row there. 300 fF on pd with steps under 1 us in the
  10 ms ramp case runs at all three corners (9.76, 9.23 and 10.16 nA).

Channel fit took 12 minutes.
  The waveform reader copied a column list on every sample (``linsert`` on a
  shared list), which is quadratic in the record length. It appends into an
  array now, and the 90 ms record takes 5 s.

Fast settle closed by an altered source.
  Closing fast settle with ``alter`` between analyses once left the
  stability bench at a wrong operating point, and the settle loop read as
  the amplifying one with a 600 Hz crossing. Two copies of the amplifier in
  one deck, one open and one closed, did not converge at all. The bench
  keeps one copy and the ``alter``, starts from ``benches/stab.nodeset``,
  and voids a margin whose loop crosses unity below 10 kHz (settle) or
  100 Hz (amplifying), so a wrong operating point reads as zero margin.

Stability bench took 14 minutes.
  Each ac analysis repeats the operating point. In the fast-settle state
  Newton's method ran its whole 100000 steps from the amplifying nodeset
  (130 s a point) before gmin stepping found the state, five times a run
  (a private copy of the typ deck of the CI run of commit 6f018f9, timed by
  ``rusage``). The bench sets ``itl1=300`` for that state, so gmin stepping
  starts at once and lands on the same point (to 1 uV at typ) in under 2 s.
  ``stab`` now takes 11 to 67 s at the three corners (``signoff sim
  signoff/ecg_channel.toml stab --corner C``, commit d17572c).

Wake bench started from the awake nodesets.
  The transient of the wake bench starts from the unpowered channel, where
  the awake nodesets only mislead Newton's method: its initial point took
  145 s for each offset polarity. ``itl1=300`` before the transient hands it
  to gmin stepping, which takes 1 s (both from a private copy of the typ
  wake deck of the CI run of commit 6f018f9, timed by ``rusage``).

Clock edges set the time step.
  The 32.768 kHz clock as an analog pulse with 20 ns edges put two
  breakpoints on every edge, after which ngspice restarted from picosecond
  steps: 24 time points an edge, most of the points of the wake bench and
  5900 edges in the 90 ms channel bench (756 s at typ in the CI run of
  commit 6f018f9). An event-driven ring (a latch and an inverter in
  ``benches/seq_harness.inc``) sets no analog breakpoint, and the channel
  bench now takes 45 s (``signoff sim signoff/ecg_channel.toml channel
  --corner typ``, commit 7a3f940). The wake bench with the ring stopped at
  fast_hot with a time step too small at the sequencer's fs event, which
  then falls inside a long analog step, so it keeps the pad pulse (250 s a
  corner, ``signoff sim ... wake`` at typ and fast_hot, commit e4e5c1c). A
  slower fs edge (10 ns) or a 1 ns sequencer delay did not clear the stall;
  its cause inside the event scheduling is not known.

Mismatch sample stalled after the bias change.
  With the servo's four-stack sink and the wider boost tail (Section 3.5),
  sample 27 of the iref bench stopped with a time step too small, reported
  on pd, 36 us into the 100 us supply ramp, so the stretch row
  iref_mismatch had no figure in the clean-clone CI run of commit 33035a7.
  The same 30 samples gave 3.16 % before that change. pd sits on 1 kOhm and
  100 fF to vss there, so the node named is not where the trouble starts.
  A 10 ns print step, and so smaller first steps after each breakpoint,
  cleared it: 3.16 % over the 30 samples (``signoff sim
  signoff/ecg_channel.toml iref --corner typ --samples 30``).

Comparison in the control language.
  ``let x = a > b`` in an ngspice control block redirects output to a file
  named b; the comparison operator there is ``gt``.

ngspice plot scoping.
  Vectors made by ``let`` belong to the plot that was current, so a value
  computed after ``op`` is gone once ``ac`` or ``tran`` has run. The decks
  carry such values across analyses in ``set`` variables.

4. Reference mismatch
=====================

The iref bench runs 30 fixed-seed mismatch samples at typ. Running them with
mismatch on one device group at a time (first sizes) gave the shares below,
from private copies of the bench with the others' mismatch switched off.

============== ===========
Group          sigma/mean
============== ===========
pMOS mirror    4.06 %
M3/M4          2.61 %
M1/M2          2.41 %
M8/M9          2.27 %
M8c            0.07 %
start-up       0.02 %
============== ===========

The attempts are listed below. Each figure is sigma/mean of 30 samples at
typ from ``signoff sim signoff/ecg_channel.toml iref --corner typ --samples
30``, with ``--schematic`` for the schematic column.

======================================================== =========== ==========
Attempt                                                  Schematic   Extracted
======================================================== =========== ==========
First build                                              5.20 %
1: pMOS mirror from i_f 0.9 to 8, MT three units         4.98 %      4.73 %
2: S4/S3 = 8 with M3 as [10 5 2]                         5.43 %
3: S4/S3 = 8, M3 [5 5 5 5], M1 [2 + 11]                  4.70 %      4.69 %
4: S4/S3 = 16, M3 eight columns of 5, M1 [3 2 + 16]      3.43 %      3.16 %
======================================================== =========== ==========

Attempt 2 lost one sample to a timestep stall on pd and was not kept.
Attempt 4 is the drawn core. It meets the 4 % stretch row on the extracted
core and misses the 3 % aim on the schematic. Its linearised breakdown
before the last step was M8 1.67, M9 1.56, M2 1.51, M4 1.48 and M7 1.46 %.
Larger M2 (12 or 24 units) gave 3.68 and 2.79 % but stalled the slow ramp
at slow_cold (about 9 pA) and lengthened settling to 470 us, and a pMOS
mirror at i_f 16 drew 0.5 nA of gate current from vbp and lowered the
reference to 8.56 nA. M8, M9 and M4 at four times the area no longer fit in
80 x 80 um. None of these was kept.

Channel spread
--------------

The ac bench ran once with 30 fixed-seed samples at typ on the extracted
core (``signoff sim signoff/ecg_channel.toml ac --corner typ --samples 30``,
commit e4e5c1c). Nineteen samples gave figures: gain_10hz 39.991 dB mean,
0.008 dB sigma, 39.975 to 40.004 dB, and the output's DC level 5 mV under
vcm on average with 43 mV sigma, from 99 mV under to 81 mV over. Five more
reached a true DC point (input residuals under 17 fA) with the output more
than 100 mV from vcm, where the bench gives no figure. Five did not reach
their operating point within the 15 minute limit and one ended in the
transient fallback, both from the nominal nodesets. The DC spread comes from
the chains: each input sits some 150 mV under vcm at typ, the gate current
times a chain's resistance, and the two chains' resistances, set in weak
inversion, differ from device to device. With vcm at 0.52 V a 100 mV offset
still keeps the +/-0.3 V full-scale swing at least 120 mV from either rail
at 1.08 V, but the samples beyond 100 mV are listed in
``signoff/pending``.

5. Noise
========

The table below gives each noise attempt at typ, from ``signoff sim
signoff/ecg_channel.toml noise --corner typ --schematic`` with the input
network of the row. The terms are rms at the electrodes over 0.5 to 100 Hz.

============================================ ======= ====== ====== ===== ===== =====
Attempt                                      Total   Pair   Load   Gate  Chain Rest
============================================ ======= ====== ====== ===== ===== =====
1: first build, Cin 10 pF, 100 um2 pair      13.9    4.7           8.5   9.3   3.7
2: Cin 60 pF, 200/2 pair, 30/10 load         5.13    2.36   3.57   1.70  1.61  1.5
3: load two 60/10 in series, pair 140/2.8    4.28    2.43   1.81   1.88  1.93  1.07
4: as 3, vcm forced to 0.52 V                4.37    2.39   1.76   2.11  2.18
5: balanced pMOS pseudo-resistor, vcm 0.53 V 5.25    2.56   1.91   1.98        3.66
============================================ ======= ====== ====== ===== ===== =====

Attempt 1 has the load's flicker under Rest, and attempt 5 has the chains
under Rest. Attempts 3 and 4 used the first bias cell and the single-gate
NMOS chain. In attempt 5 the chains carry the inputs' net current of 425 fA
at typ, far above I0 (81 fA), so their shot noise 2q(I + 2 I0) rises, and
the inputs sit 155 mV below vcm. The 5 uVrms row is missed by 0.25 uVrms
(5.25 uVrms in the sign-off run of commit 4a94099, on the extracted core),
and the 3 uVrms stretch is out of reach on this architecture (design review,
finding C7).

Attempt 6 replaced the pMOS follower of each pseudo-resistor cell by an
NMOS follower and diode stack in an isolated p-well (body on its own
source) with a pMOS diode to the gate, so the gate keeps its VSG up to a
0.82 V midpoint at 1.08 V. With the bias cell's replica unchanged it gave
4.49 uVrms at typ (``signoff sim signoff/ecg_channel.toml noise --corner
typ`` on the extracted core, in a checkout of that cell), a centre shift of
10.6, 11.7 and 11.6 mV at typ, slow_cold and fast_hot (``pseudo_res``)
against 47.5 mV at slow_cold before, I0 of 57, 40 and 165 fA, high-pass corners of 0.22, 0.33
and 1.40 Hz, gain_10hz 39.996, 40.001 and 39.902 dB, and 47.85 nA in
power-down at fast_hot. It was not merged. The start-up bench at slow_cold
stopped with a time step too small 0.2 us into the 1 us supply ramp, first
on the pd shifter's input and, with 1 ns first steps, in the isolation
box's junction diode (``dinrevl``) in the ramp with pd high, and the
settled-state deck behind the nodesets stopped in the same diode at
slow_cold. The cell stays the candidate for the noise and centre-shift rows
once the channel's transients run with it at every corner; a replica that
copies the new cell let the servo oscillate until its Miller capacitor was
raised from 30 to 120 fF.

6. Crossings of the ranges
==========================

``make crossings`` runs each block's shortest bench once at four corners of
``char/crossings.toml`` that the three sign-off corners leave out:
ss_cold_low (ss, 1.08 V, 0 C, vddd 1.08 V), ff_hot_low (ff, 1.08 V, 70 C),
ff_passive_slow (ff, 1.32 V, 70 C, res and cap at wcs) and ss_passive_fast
(ss, 1.08 V, 0 C, res and cap at bcs). The run was made at commit e4e5c1c
on the schematic of every cell, the current-source core included, and the
table gives every result, failures too.

================= ====== ======= ===== ===== ====== ====== ======= ======
Corner            iref   Line    Start Gain  OTA    PM amp PM set. Shift
                  (nA)   (%/V)   (nA)  (dB)  (dB)   (deg)  (deg)   (mV)
================= ====== ======= ===== ===== ====== ====== ======= ======
ss_cold_low       9.23   1.45    none  39.99 100.76 89.97  57.76   50.0
ff_hot_low        10.09  2.32    10.09 none  none   none   none    5.7
ff_passive_slow   10.15  2.30    10.15 39.92 86.68  90.05  62.98   4.6
ss_passive_fast   9.23   1.45    none  39.97 100.90 89.88  51.31   50.0
================= ====== ======= ===== ===== ====== ====== ======= ======

The power-down current was 0.22, 41.3, 47.7 and 0.22 nA in the same order,
against 50 nA. The failures are listed here and in ``signoff/pending``.

* ss_cold_low, startup: in the 10 ms supply ramp with pd low the reference
  ends at 9.23 nA but the output sits at vss, because fast settle closes
  halfway up the ramp and leaves the inputs at a low vcm. Every other case
  meets its band.
* ss_passive_fast, startup: in the same 10 ms ramp the schematic core ends
  at 0.13 nA, the zero-current state. The extracted core at this corner
  stopped on a time step too small on pd in that case, so it is not yet
  known whether the drawn core starts there. The specification asks for pd
  high while a supply ramps, which the other three cases meet.
* ff_hot_low, ac and stab: Newton's method did not reach the awake point
  (input residuals of 24 pA and 467 pA). The nodesets are picked by the
  supply, so this corner gets the slow_cold block. No figure was given.
* pseudo_res: the centre shift is 50 mV at both 1.08 V, 0 C corners, as at
  slow_cold (47.5 mV on the ``pseudo_res`` bench), against 20 mV.


7. Layout rules
===============

``scripts/rules.tcl`` reads the drawn core's GDS with its own reader
(``scripts/gdsread.tcl``, flattening every SREF and AREF) and measures two
rules of the SG13G2 Layout Rules (Sections 4.2, 5.16, 5.17, 5.25 and 7.2)
on Manhattan boxes (``scripts/manhattan.tcl``). The ``rules`` bench runs it
on ``build/gds/sbcs.gds``.

* LU.b: N+ active in PWell is Activ over nSD (or Activ outside pSD) and
  outside NWell. A substrate tie is P+ active outside NWell that carries a
  contact. The farthest point of each N+ region from its nearest tie is
  found by branch and bound on boxes with Euclidean distance, exact to one
  database unit (1 nm). The kit's KLayout deck grows the ties in 0.5 um
  octagonal steps and flags an N+ shape only when the grown ties miss it
  entirely, so the script is the stricter of the two: it flags N+ at
  20.01 um, a tie without a contact and a strip partly out of reach, which
  the deck passes. A layout with DigiSub is refused with an error.
* Wide-line space: wide parts are found by shrinking and growing each layer
  by half the width limit, as the kit's deck does, and spaces are measured
  between facing parallel edges whose common run exceeds the limit by at
  least one database unit. The kit's deck runs its space checks with
  KLayout's default shielding, which drops a violation between two wide
  lines and drops notches: two 0.5 um Metal1 lines 0.2 um apart pass it.
  The script counts these.

``signoff sim signoff/ecg_channel.toml rules`` gives 0 LU.b and 0 wide-space
violations on the drawn core (commit fbaefda). Its 65 N+ regions lie at
most 16.55 um from one of its 5 substrate ties, at (0.600, 15.900) um, and
only Metal5 has wide parts, with 0.9 um of space against 0.24 um and no run
above 10 um. The kit's deck, run on the same GDS for its tables latchup,
metal1, metaln and topmetal2 on one thread, reports nothing either.
``tests/rules.test`` holds 58 cases: a clean layout, each rule's limits
just either side (spaces of 0.219 and 0.221 um beside a 0.31 um Metal1
line, runs of 0.99 and 1.01 um, N+ at 19.99 and 20.01 um and diagonally at
19.997 and 20.011 um, the 10 um and TopMetal2 cases), turned, mirrored and
arrayed placements, and missing, empty, garbled, truncated and
unknown-record files, each of which must fail.

8. Behavioural model
====================

``model/ecg_channel.va`` describes the channel as its equations: the
reference current's rise and start-up overshoot after pd release, the vcm
buffer slewing into the input capacitors, a one-pole OTA whose slew limit
acts on its integrating node, real Cin and Cf, the fast-settle switches
with the charge they leave when fs falls, balanced chains with tanh knees
and a recovery conductance after fs falls, and the chains' diode-like
leakage of the floating inputs in power-down. pd and fs act only through
tanh steps and every settling is a ddt state, since OpenVAF compiles the
event functions but simulates them wrongly.

The ``model`` bench (``scripts/model_bench.tcl`` with
``scripts/model_lib.tcl``) takes every circuit parameter from block runs at
transistor level at the same corner: a wake-up of the sbcs and bias cells
under the sequencer with an ammeter at iref and a spare chain, the
capacitors at 1 kHz and the fast-settle switch resistance, the amplifier's
inputs in power-down, and the ac response at the awake DC point. It then
wakes the transistor channel and the model on the wake bench's stimulus
(positive offset polarity) and compares their wake-up times, each the time
from pd release until the output stays within 20 mV of its value 15 ms
after release. Seven parameters keep their defaults because they are
numerical or scaling values rather than circuit figures (v_edge 30 mV,
r_vcm 10 kOhm, r_out 1 kOhm, r_pd 1 MOhm, g_floor 1e-16 S, tau_close 1 us
and r_mon 100 MOhm). In the bench the chain knees stay at 10 V, which is
linear; only the long records fit them from a chain sweep.

The table below gives the bench's figures, from
``signoff sim signoff/ecg_channel.toml model --corner CORNER`` at commit
e6a1dc3 (drawn core extracted).

============ ========== =============== ==================== ===========
Corner       Iref (nA)  Model wake (us) Transistor wake (us) Error (%)
============ ========== =============== ==================== ===========
typ          9.763      1827.5          1754.9               4.14
slow_cold    9.233      2074.6          2093.3               0.89
fast_hot     10.161     1051.4          974.8                7.85
============ ========== =============== ==================== ===========

With S3 and S4 exchanged (the planted fault, applied to a copy with
``make netlist layout``) the model's reference current moved to 0.127,
0.0216 and 1.33 nA at the three corners and the bench gave no wake figure,
since the blocks leave regulation.

8.1 Failures met while building the model
-----------------------------------------

* fs never rose in the bench's own decks: ngspice took ``$ROOT`` in the
  sequencer harness's library path literally, which signoff fills in only
  for its own decks. The bench now writes a copy of the harness with the
  path filled in.
* ngspice errors went unnoticed, because ``\b`` in a Tcl regular expression
  is a backspace. ``\y`` is used instead.
* The first fit of the reference took the 1/e time of the start-up kick
  (3.3 us after a 310 nA peak 0.3 us after release) and missed the slow
  tail. The decay is now fitted to the time to settle within 2 % (about
  150 us at typ), with the fs edges masked out.
* At fast_hot the first model missed the row with 38.3 % (1348 us against
  975 us). The OTA model limited the current at its output, and its state
  wound up and rang by about 0.4 V during fast settle; moving the slew limit
  onto the integrating node gave 1298 us (33 %). A probe run then showed
  the transistor inputs discharging in sleep (inn from -148 to -21 mV
  before release), because the chains conduct like a diode in power-down
  (-70 nA at -0.1 V and 3.3 nA at +0.1 V at fast_hot). With that leakage,
  taken from the amplifier's blocks in power-down, the model gives 1051 us
  (7.85 %).
* The leakage sweep as a DC sweep needed the transient fallback at
  slow_cold, and the bench stopped there. It is now a transient from zero
  supply, which gives the same values at fast_hot (-70.2 and 3.29 nA).
* The swing record first had the chain's orientation reversed (2.49 mV),
  then took its rest level while the wake-up still decayed (6.79 mV).
* In the ECG record, ngspice's filesource shifts by the opposite sign of its
  time offset, so the first QRS gains were misaligned (``timeoffset=1``).

8.2 Long records
----------------

Two records too long for CI run on the model alone, with its parameters
from the same block runs at typ:

* ``make model-swing``: a +/-3 mV differential, 1 Hz input for 10 s,
  starting 3 s after release. The output centre moves by -3.72 mV (swing
  +275 / -283 mV), against -4.64 mV from
  ``signoff sim signoff/ecg_channel.toml pseudo_res --corner typ
  --schematic``. The first cycle's centre is -49.9 mV and decays with the
  high-pass corner.
* ``make model-ecg``: a 60 s synthetic ECG written by
  ``scripts/model_ecg.tcl`` (deterministic, under ``build/``). 66 beats
  pass with a QRS gain of 39.69 dB (39.65 to 39.73 dB), the output moving
  from -38.4 to +115 mV about vcm.

The model has no input gate current, so it does not show the slow drift of
the inputs toward their DC point or the operating-point part of the centre
shift. The wake comparison uses one offset polarity.

9. Sequencer and flow
=====================

The ``seq`` bench (``scripts/seq_bench.tcl``, ``benches/seq.sp``) first runs
an Icarus testbench (``benches/seq_reset_tb.sv``) that applies one pd pulse
with clk stopped and counts outputs that are x or z, then co-simulates the
sequencer (d_cosim with Verilator) around the Verilog-A model and checks 24
named cases on its edges (``scripts/seq_check.tcl``). Before it judges any
edge it requires no transient fallback, the supplies up, vcm off the rails,
out within 100 mV of vcm and the model's reference current within 7 to
14 nA. The planted fault "settle count compared one cycle early"
(``tests/faults/settle_count_early.patch``) gives 9 failures in a patched
copy rebuilt with ``make cosim``.

The flow (``scripts/flow_run.tcl``, ``flow/``) runs the kit's stock
OpenROAD flow with the slow and fast Liberty corners, a 0.1 ns hold margin
and the kit settings of the tool traps, in about 40 s. OpenSTA then
reports the worst setup and hold slack at each corner from the routed
block's SPEF with a 5 % derate (``scripts/flow_timing.tcl``), and the
``flow`` bench reads those reports (``scripts/flow_figures.tcl``). The
routed netlist becomes a SPICE subcircuit of the kit's cells
(``scripts/flow_spice.tcl``) for the ``pd`` bench.

9.1 Failures met
----------------

* In the pd bench, the routed sequencer powered in the channel's own run
  stopped ngspice at slow_cold with a time step too small, at 1.82 us on
  pd and, with a pd source of its own, on the level shifter's input; a
  supply ramp moved to 20 to 30 us stopped at 21.94 us on clk, and a DC
  supply converged by gmin stepping but moved idd_na at typ from 2.6431 to
  2.8054 nA. The sequencer is now powered only in a second 0.5 ms run of
  the deck, and the channel's figures hold to about 0.03 %.
* The sequence checks first counted 11 failures, all of the bench: the
  observer clock's 1 ns edge put fs edges 0.3 ns ahead of the clock's
  crossing (now 10 ps edges), a settle check was applied to a sequence that
  a pd pulse cuts short (such sequences are judged only as far as they
  reach), and a hold window began at the pd edge that clears ready (it now
  starts 1 us later).
* With the co-simulation library missing, ngspice went on after "Cannot
  open shared library" and the bench counted 17 failures instead of
  failing. That message now fails the run.
* The first whole sign-off run with the model and the routed sequencer
  (``.ci/run`` at commit 02c2e17) failed its goals check: a run of kind
  models lists only its rows' figures (spec.ROW), so neither the goal on
  model.iref_na nor the locked goal on pd.vddd_leak_na found its figure,
  although the model and pd benches printed both. The model's reference
  current now stands in a row of its own (model_iref, 7 to 14 nA), which
  the goal bounds as spec.model_iref and the second entry of the planted
  fault "S3 and S4 exchanged" names. The leakage stands in a stretch row
  (vddd_leak) at every corner, and the locked goal stays in
  ``signoff/pending`` with a tool reason, since only the locked file can
  rename its figure.
