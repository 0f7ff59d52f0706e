.. ==============================================================================
.. design_review.rst  Review findings and the runs that cover them
.. ==============================================================================

===========================
ECG Channel: Design Review
===========================

1. Findings
===========

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through the plan and reported only faults they
could show. The table below lists each finding with its failing case, its
severity, the fix or the reason for none, and the test or run that covers it.
Benches are named as in ``signoff/ecg_channel.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - 1 pA into a floating OTA input gives 77 GOhm in the pseudo-resistor
       at 70 C, a 21 Hz high-pass corner and 33 dB at 10 Hz, plus 25 uVrms
       of shot noise
     - serious
     - Input-node current held to 2 fA at typ and 20 fA at fast_hot, with
       gate, switch and junction currents counted; input pair chosen from
       the measured gate current density
     - ``ac`` prints ``iin_fa`` and its parts at every corner; the
       characterisation decks ``char/gate_leak.sp`` and ``char/flicker.sp``
   * - R2
     - An unbiased pseudo-resistor spreads 200 to 1500 times over corners
       against a window of 50
     - serious
     - Gate bias vpr from a replica in the bias cell, fed from the reference
     - ``ac`` prints ``hp_corner_hz`` at every corner
   * - R3
     - With 2 MOhm of switch resistance the fast-settle loop has 6 to 20
       degrees of margin at slow_cold
     - serious
     - T switches under 100 kOhm, rppd nulling resistor, unity-gain
       frequency 50 to 75 kHz with a 0.5 uA tail
     - ``stab`` prints ``pm_settle_deg`` at every corner, with the real
       switch and electrode model
   * - R4
     - Holding only out at vss makes the wake recharge differential, and the
       electrode tail leaves about 20 mV at 500 us
     - serious
     - out and vcm held at vss by identical long NMOS devices
     - ``wake`` prints ``out_error_mv`` against the 15 ms value
   * - R5
     - ready rose at about 340 us, before the output settled at 450 us
     - serious
     - ready six cycles after fs falls
     - ``wake`` prints ``out_error_ready_mv`` and ``t_ready_us``; ``seq``
       checks that ready rises six cycles after fs falls
   * - R6
     - An edge-triggered kick leaves the core off after a slow ramp with pd low
     - serious
     - Current-sensing start-up, clamped in power-down
     - ``startup`` covers the 10 ms and 1 us ramps, a ramp with pd high then
       release, and a 1 us pd pulse, at every corner
   * - R7
     - The noise budget left out the noise gain and the pseudo-resistors and
       reached 5.3 to 5.6 uVrms
     - serious
     - Terms budgeted at the OTA input and multiplied by the noise gain, with
       a pseudo-resistor line and the corner near 0.1 Hz at typ
     - ``noise`` at typ
   * - R8
     - The second-stage gate falls below 4 phi_t at fast_hot and the OTA
       gain collapses to about 57 dB
     - serious
     - Second-stage gate at 0.17 V or more at fast_hot
     - ``ac`` prints ``gate2_headroom_v`` (the second stage is PMOS, so its
       gate headroom is measured below vdda) and ``ota_gain_db`` at every
       corner
   * - R9
     - A cascoded tail runs out of headroom at slow_cold with vcm at 0.55 V
     - minor
     - Single tail device, vcm 0.40 to 0.45 V at slow_cold from a PMOS
       reference
     - ``ac`` prints ``vcm_v`` and ``tail_headroom_v``
   * - R10
     - An NMOS switch with its gate at vss leaks about 1 pA when the output
       sits at 0.15 V
     - minor
     - T switches with the midpoint held at vcm while open
     - ``ac`` prints ``iswitch_fa`` with the far end at vcm +/- 0.3 V
   * - R11
     - Two series pseudo-resistor devices see 0.15 V each at full swing
     - minor
     - Four devices in series
     - Full-scale 1 Hz transient at typ and fast_hot, not run yet (listed)
   * - R12
     - Cin and Cc need more capacitor area than planned
     - minor
     - 35,000 um2 of capacitors and a 350 x 300 um outline
     - Area of the drawn macro, not drawn yet (listed)
   * - R13
     - A 72 dB OTA leaves 0.27 dB of gain error with beta = 1/126
     - minor
     - 74 dB OTA gain budget
     - ``ac`` prints ``gain_10hz_db`` and ``ota_gain_db``
   * - R14
     - The co-simulated sequencer has no transistors, so its leakage reads low
     - minor
     - Routed netlist simulated as kit cells on vddd in the pd bench
     - ``pd.vddd_leak_na`` at every corner, from the routed netlist of
       the flow
   * - R15
     - A sine applied right after ready carries the wake tails into the gain
     - minor
     - Sine from 15 ms, fitted with offset and slope over two whole periods
     - ``channel`` and ``tests/sinefit.test``
   * - R16
     - With pd low during a supply ramp the channel can wake in fast settle
     - minor
     - pd high while a supply ramps, shifters that resolve to power-down,
       fs gated with pdb in the fast-settle cell
     - ``seq`` runs the Icarus reset test (``seq.unknown_outputs``)
   * - R17
     - An nMOS held at zero gate voltage leaks about a hundred times more
       than a pMOS at 70 C
     - serious
     - Every path from vdda to vss holds an off PMOS or two stacked off NMOS
     - ``pd`` at fast_hot prints each block's current

2. Second review
================

A second reading of the plan found the three cases below. Each is held here
with the change it brought.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The output error was taken only between 500 us and 15 ms, so an
       output still drifting after fs release (4.5 fC of unbalanced switch
       charge, 45 mV removed only by the pseudo-resistors) could pass at
       19 mV while it sits 45 mV off for most of a second
     - serious
     - ``out_error_mv`` is the larger of the 500 us error and the largest
       departure, from 500 us to 15 ms, from the amplifier's DC operating
       point with fs low
     - ``wake`` prints ``out_error_mv`` with its parts
       ``out_error_500us_mv`` and ``out_error_dc_mv``. The case held: at typ
       the 500 us error is 5.6 mV but the output still sits 21.3 mV from
       its DC operating point at 15 ms, so ``wake_out`` is missed there
   * - S2
     - The vcm buffer's load falls about a hundredfold when the fast-settle
       switches open, and no bench checked its stability
     - serious
     - The buffer carries a 1 pF floor on its output. The converter load on
       vcm is 0 to 5 pF. Its phase margin is measured with fs open and
       closed at both ends of that range and enters the worst of
       ``pm_amp_deg`` and ``pm_settle_deg``
     - ``stab`` prints ``pm_vcm_open_0p_deg`` to ``pm_vcm_closed_5p_deg``,
       92 to 97 degrees at typ
   * - S3
     - A bench that starts with the 300 mV offset already on Cin hides the
       electrode charge that fast settle must move when the electrodes are
       attached in sleep, worth about 5.5 mV more output error
     - serious
     - The wake bench starts with no offset, applies it while pd is high,
       then releases pd, in both polarities, and reports the worse
     - ``wake``

3. Review of the first build
============================

The first build was read as netlists, benches and waveforms, and each case
below was shown by a simulation of its own at the corner named. The plan was
changed where the cause lay in it. The table below gives each finding with
the change it brought and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The cascode gate vref is fed through a device that vbp gates, so at
       slow_cold vref reaches half its value 629 us after release, vcm is
       0.3 mV while fs is high and the output is railed from 4 to 25 ms
     - serious
     - Every loop of the bias cell that can rest at zero current has its
       own start-up or a bias that does not depend on it
     - ``startup`` judges vbp, vbpc, vcm and vpr (1 % by 150 us) with the
       reference current at every corner; ``wake`` at slow_cold
   * - B2
     - The channel bench fits 39.62 dB at slow_cold on an output 0.63 V
       from vcm with a 12 % residual, railed for 7 ms of the window
     - serious
     - The fit gives no figure for a residual above 5 % of the amplitude,
       an offset over 50 mV from vcm or an output within 100 mV of a rail
     - ``channel`` at every corner; ``tests/sinefit.test`` (railed, offset
       and residual cases)
   * - B3
     - The power bench never closes fast settle, so it reads 2.85 uW on a
       railed amplifier
     - serious
     - The sequencer wakes the channel and the power is averaged after
       ready, with the output within 50 mV of vcm
     - ``power`` prints ``out_from_vcm_mv`` and gives no figure otherwise
   * - B4
     - The servo follower has its drain on vcm and sits in triode; the
       replica carries 2.7 to 134 pA against 36 pA, and at slow_cold the
       follower's gate current exceeds the replica's
     - serious
     - Replica current fed from the reference through a divider in one
       inversion region, above ten times the gate current on its node;
       follower saturated with its drain above vcm, off in power-down
     - ``ac`` prints vpr, the replica current and its node's gate current
       at every corner
   * - B5
     - The pair's gate current (0.1 to 1 pA) gives 13.9 uVrms at typ, a
       13 Hz high-pass corner and 35.7 dB at 10 Hz at fast_hot
     - serious
     - Input network of the architecture, Section 5.1: short, wide pair,
       low-flicker load, Cin near 60 pF, drains cascoded
     - ``noise`` at typ; ``ac`` prints ``hp_corner_hz`` at every corner
   * - B6
     - The awake operating point fails at slow_cold, and ac, stab and iref
       reached theirs only through the transient fallback
     - serious
     - Every operating point converges without the fallback; the iref
       figure comes from a transient with the start-up acting
     - ``signoff run`` logs; ``iref`` is a transient from a supply ramp
   * - B7
     - 100-unit capacitor arrays move the high-pass corner from 1.99 to
       1.28 Hz at typ and show a 13 fA difference between the inputs
     - minor
     - One kit capacitor per capacitor in the schematic; arrays only in
       the layout
     - ``ac`` at typ
   * - B8
     - Line sensitivity is 2.4 to 4.5 %/V on the schematic against 5 %/V
       on the extracted layout
     - minor
     - Mirrors with more output resistance, so the drawn core keeps 2 %/V
       of margin
     - ``iref`` on the extracted core at every corner
   * - B9
     - pseudo_res.sch was titled as PMOS with NMOS devices, and two
       comments gave different currents for MNR1
     - minor
     - Comments corrected
     - none, read at the next review
   * - B10
     - At fast_hot the mirror diode sits at 92 mV, the cascode XMPC0 has
       110 mV against 124 mV of saturation voltage, and the servo's 41 nA
       from vcm sets vcm 30 mV below vref
     - minor
     - Diode in moderate inversion, headroom for the cascode, follower
       current kept off vcm
     - ``ac`` prints the bias nodes at every corner

4. Review of the revised plan
=============================

The revised plan was read by one reviewer who had no part in it, by hand
calculation and two small numerical models of weak-inversion chains. The
table below gives each finding with the change it brought.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With one vpr on both chains the corner is (I0 + I_p - I_n)/(2 pi
       phi_t Cf); 30 fA more on one input moves the output 24 mV at typ,
       and at fast_hot 57 fA leaves no operating point off the rail
     - serious
     - High-pass corner and the balance I0 >= 3 abs(I_n - I_p) budgeted at
       every corner, with the net current leaving both inputs
     - ``ac`` prints I_p, I_n, I0, out - vcm and the corner at every corner
   * - C2
     - With a pMOS load the two pair drains sit 114 mV apart at typ, which
       moves the gate current by 89 fA; the row on the second-stage gate
       always passed
     - serious
     - Both drains cascoded by nMOS on one gate bias that tracks vcm;
       mirror-output headroom at fast_hot replaces the old row
     - ``ac`` prints both drains and the cascode and mirror headroom
   * - C3
     - The buffer slews about 2 mV/us, so vcm is near 0.2 V at 150 us and
       36 mV short when fs falls at 80 pF
     - serious
     - Class-AB output or a boost while fs is high, stable at both loads
     - ``startup`` and ``wake`` judge vcm with the switches and Cin
       attached; ``stab`` at both loads
   * - C4
     - A chain on one gate bias rectifies: about 245 mV of centre shift
       under a full-scale 1 Hz input at typ
     - serious
     - Balanced chain whose gates follow it
     - ``pseudo_res`` prints the centre shift at every corner; the model
       runs the long record
   * - C5
     - At 20 kHz the OTA gain at 10 Hz is under 2500, and at 75 kHz the
       fast-settle margin is about 39 degrees
     - minor
     - Unity-gain frequency 25 to 50 kHz
     - ``ac`` and ``stab`` at every corner
   * - C6
     - A 2 Hz corner costs 0.17 dB at 10 Hz, not 0.1 dB
     - minor
     - Reason corrected
     - none
   * - C7
     - A chain's shot noise is 2q(I + 2 I0), so the pseudo-resistors give
       1.7 to 2.5 uVrms and the 3 uVrms stretch row is out of reach on this
       architecture
     - minor
     - Budget corrected
     - ``noise`` at typ with its breakdown in the design notes
   * - C8
     - A picoampere servo takes about 400 us to move vpr by 0.4 V
     - minor
     - vpr preset in power-down or boosted
     - ``startup`` judges vpr
   * - C9
     - The benches add up to about 72 minutes of single-thread time
     - minor
     - No bench repeats another's work, the longest run stays under 15
       minutes, the model bench simulates only what it needs
     - wall time of ``.ci/run``
   * - C10
     - beta is about 1/105 at Cin = 60 pF, and Cp no longer limits the
       noise gain
     - minor
     - Figures corrected
     - none

5. Outcome at this revision
===========================

The table below gives where each finding of Sections 3 and 4 stands, with
the run that shows it. Runs are ``signoff sim signoff/ecg_channel.toml
BENCH --corner CORNER`` on the extracted current source core unless marked
schematic.

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - ID
     - Outcome
     - Run
   * - B1
     - The cascodes are biased from the reference node and vcm has no loop
       that can rest at zero. vbp and vbpc settle in 79 to 111 us and vcm
       in 106 to 130 us, but vpr takes 269 us at fast_hot against 150 us
       (open there; 143 and 140 us at typ and slow_cold)
     - ``startup`` at the three corners
   * - B2
     - The fit refuses a railed, offset or distorted output. The channel
       gives 39.96, 39.95 and 39.92 dB with residuals under 1 %
     - ``channel`` at the three corners; ``tests/sinefit.test``
   * - B3
     - 2.68 uW after ready with the output 2.2 mV from vcm
     - ``power`` at typ
   * - B4
     - The replica carries 122 pA at typ and 313 pA at fast_hot, 95 and 29
       times the gate current on its node, and nothing is drawn from vcm
     - ``ac`` at typ and fast_hot (schematic)
   * - B5
     - 5.24 uVrms at typ (six attempts in the design notes), corner 0.54,
       0.76 and 1.68 Hz, gain at 10 Hz 39.99, 39.99 and 39.87 dB at typ,
       slow_cold and fast_hot (open for noise)
     - ``noise`` at typ and ``ac`` at the three corners, ``.ci/run`` at
       commit 28df1b2
   * - B6
     - Direct convergence at typ, slow_cold and fast_hot in ac, stab, noise
       and wake, from nodesets of the whole channel's DC point at each
       corner (``make nodeset``)
     - ``signoff run signoff/ecg_channel.toml`` at commit 4a94099
   * - B7
     - One cap_cmim per capacitor, or eight 7.5 pF devices where the kit's
       size range stops at 8 pF
     - ``ac`` at typ
   * - B8
     - 1.34, 1.45 and 2.05 %/V on the extracted core
     - ``iref`` at the three corners
   * - B9
     - The pseudo-resistor was redrawn, and its comments with it
     - none, read at the next review
   * - B10
     - The mirror diode runs at i_f near 3 (0.113 V of VGS at fast_hot) and
       the cascode XMPC0 has 161 mV of VSD
     - ``startup`` at fast_hot (schematic)
   * - C1
     - I0 81 and 208 fA against imbalances of 0.3 and 7.7 fA, and the net
       current leaves both inputs
     - ``ac`` at typ and fast_hot (schematic)
   * - C2
     - Drains 21 and 30 mV above the gates at typ and fast_hot; mirror
       output 0.27 V of VSD at fast_hot
     - ``ac`` at typ and fast_hot (schematic)
   * - C3
     - The buffer's tail is boosted by about 0.9 uA while fs is high, and
       vcm settles within 1 % in 119, 106 and 130 us at typ, slow_cold and
       fast_hot; vpr in 143 and 140 us, but 269 us at fast_hot (open there)
     - ``startup`` at the three corners
   * - C4
     - Centre shift 4.7 and 4.5 mV at typ and fast_hot, 47.5 mV at
       slow_cold (open at slow_cold); the model's 10 s record gives
       -3.72 mV at typ
     - ``pseudo_res`` at the three corners (schematic); ``make
       model-swing`` at commit e6a1dc3
   * - C5
     - Settle-loop unity gain 32.8 and 30.3 kHz, margins 57.6 and 57.1
       degrees at typ and fast_hot, 57.8 degrees at slow_cold
     - ``stab`` at the three corners
   * - C7
     - Noise breakdown recorded for every attempt
     - ``noise`` at typ
   * - C8
     - vpr is clamped in power-down and has an anti-windup device, but
       settles in 269 us at fast_hot (open, with B1)
     - ``startup`` at the three corners
   * - C9
     - The longest bench, wake, takes about 250 s a corner and channel
       about 45 s (``.ci/run`` at commit 31ecaa1, 420 s in all); the model
       bench takes 168 s at typ (``signoff sim`` at commit 32df947)
     - wall time of ``.ci/run``

6. Review of the datasheet
==========================

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Datasheet said fs stays open without vddd and that its three corners
       bound the characteristics
     - minor
     - Sections 3 and 6 corrected: tail boost on without vddd; Min and Max
       cover the three corners only
     - none, documents only
