SBCS start-up from four supply and power-down sequences
* ==============================================================================
* startup.sp  SBCS start-up from supply ramps and pd release
* ==============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2 vddd=1.2

.include ../build/netlist/sbcs.spice
.include ../build/netlist/bias.spice

* ------------------------------------------------------------------------------
* Cases, each on its own copy with its own sources
* ------------------------------------------------------------------------------
* pd and pdb come through 1 kOhm with 20 ns edges. pdb follows the supply
* wherever pd is low during a ramp. Each copy drives its own bias cell,
* through a bench ammeter at the bias input.

* 10 ms supply ramp, pd low
vsupply_a vdda_a 0    pwl(0 0 10m {vdd})
vpd_a     pd_a0  0    0
vpdb_a    pdb_a0 0    pwl(0 0 10m {vdd})
rpd_a     pd_a   pd_a0  1k
rpdb_a    pdb_a  pdb_a0 1k
xa vdda_a 0 pd_a pdb_a iref_a sbcs
vload_a iref_a nload_a 0
xbias_a vdda_a 0 pd_a pdb_a nload_a vcm_a vbp_a vbpc_a vpr_a bias

* 1 us supply ramp, pd low
vsupply_b vdda_b 0    pwl(0 0 1u {vdd})
vpd_b     pd_b0  0    0
vpdb_b    pdb_b0 0    pwl(0 0 1u {vdd})
rpd_b     pd_b   pd_b0  1k
rpdb_b    pdb_b  pdb_b0 1k
xb vdda_b 0 pd_b pdb_b iref_b sbcs
vload_b iref_b nload_b 0
xbias_b vdda_b 0 pd_b pdb_b nload_b vcm_b vbp_b vbpc_b vpr_b bias

* 1 us supply ramp with pd high, released at 500 us
vsupply_c vdda_c 0    pwl(0 0 1u {vdd})
vpd_c     pd_c0  0    pwl(0 0 1u {vdd} 500u {vdd} 500.02u 0)
vpdb_c    pdb_c0 0    pwl(0 0 500u 0 500.02u {vdd})
rpd_c     pd_c   pd_c0  1k
rpdb_c    pdb_c  pdb_c0 1k
xc vdda_c 0 pd_c pdb_c iref_c sbcs
vload_c iref_c nload_c 0
xbias_c vdda_c 0 pd_c pdb_c nload_c vcm_c vbp_c vbpc_c vpr_c bias

* 1 us pd pulse at 2 ms, after the cell has settled
vsupply_d vdda_d 0    pwl(0 0 1u {vdd})
vpd_d     pd_d0  0    pwl(0 0 2m 0 2.00002m {vdd} 2.001m {vdd} 2.00102m 0)
vpdb_d    pdb_d0 0    pwl(0 0 1u {vdd} 2m {vdd} 2.00002m 0 2.001m 0 2.00102m {vdd})
rpd_d     pd_d   pd_d0  1k
rpdb_d    pdb_d  pdb_d0 1k
xd vdda_d 0 pd_d pdb_d iref_d sbcs
vload_d iref_d nload_d 0
xbias_d vdda_d 0 pd_d pdb_d nload_d vcm_d vbp_d vbpc_d vpr_d bias

.control
set num_threads=1
save i(vload_a) i(vload_b) i(vload_c) i(vload_d)
tran 0.1u 11m 0 2u

* ------------------------------------------------------------------------------
* Current 1 ms after each case's last event
* ------------------------------------------------------------------------------
let current_a = i(vload_a) * 1e9
let current_b = i(vload_b) * 1e9
let current_c = i(vload_c) * 1e9
let current_d = i(vload_d) * 1e9
meas tran iref_ramp10m_na find current_a at=11m
meas tran iref_ramp1u_na  find current_b at=1.001m
meas tran iref_release_na find current_c at=1.50002m
meas tran iref_pulse_na   find current_d at=3.00102m

* ------------------------------------------------------------------------------
* Time from the last event to the last excursion beyond 2 % of that current
* ------------------------------------------------------------------------------
* A case that settles before its event reads zero.
let outside_a = (abs(current_a / iref_ramp10m_na - 1) gt 0.02) * time
let outside_b = (abs(current_b / iref_ramp1u_na - 1) gt 0.02) * time
let outside_c = (abs(current_c / iref_release_na - 1) gt 0.02) * time
let outside_d = (abs(current_d / iref_pulse_na - 1) gt 0.02) * time
let settle_ramp10m_us = (vecmax(outside_a) - 10m) * 1e6
let settle_ramp1u_us  = (vecmax(outside_b) - 1u) * 1e6
let settle_release_us = (vecmax(outside_c) - 500.02u) * 1e6
let settle_pulse_us   = (vecmax(outside_d) - 2.00102m) * 1e6
if settle_ramp10m_us < 0
  let settle_ramp10m_us = 0
end
if settle_ramp1u_us < 0
  let settle_ramp1u_us = 0
end
if settle_release_us < 0
  let settle_release_us = 0
end
if settle_pulse_us < 0
  let settle_pulse_us = 0
end
echo "settle_ramp10m_us = $&settle_ramp10m_us"
echo "settle_ramp1u_us = $&settle_ramp1u_us"
echo "settle_release_us = $&settle_release_us"
echo "settle_pulse_us = $&settle_pulse_us"

* ------------------------------------------------------------------------------
* Worst case, farthest from 10 nA in ratio
* ------------------------------------------------------------------------------
* A case that never starts reads near zero and is the worst.
let iref_na = iref_ramp10m_na
let worst = abs(ln(abs(iref_ramp10m_na) / 10 + 1e-9))
let distance = abs(ln(abs(iref_ramp1u_na) / 10 + 1e-9))
if distance > worst
  let worst = distance
  let iref_na = iref_ramp1u_na
end
let distance = abs(ln(abs(iref_release_na) / 10 + 1e-9))
if distance > worst
  let worst = distance
  let iref_na = iref_release_na
end
let distance = abs(ln(abs(iref_pulse_na) / 10 + 1e-9))
if distance > worst
  let worst = distance
  let iref_na = iref_pulse_na
end
echo "iref_na = $&iref_na"
.endc
.end
