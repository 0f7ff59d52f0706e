* ==============================================================================
* electrodes.inc  Electrode model and output load for channel benches
* ==============================================================================

* Each electrode is 51 kOhm in parallel with 47 nF between its source and
* the pad. The electrodes sit at the bench common mode with the electrode
* offset split across them.
.subckt electrode source pad
r1 source pad 51k
c1 source pad 47n
.ends electrode
