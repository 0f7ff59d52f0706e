SBCS reference current and line sensitivity
* ==============================================================================
* iref.sp  SBCS reference current and line sensitivity
* ==============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2 vddd=1.2

.include ../build/netlist/sbcs.spice
.include ../build/netlist/bias.spice

* ------------------------------------------------------------------------------
* Supply: ramp with pd low, then plateaus at vdd, 1.08 V and 1.32 V
* ------------------------------------------------------------------------------
* The figures come from a transient in which the start-up acts, never from
* an operating point, since a self-biased core also solves at zero current.
* The transient starts from the trivial point at zero supply; a uic start
* or a 10 us ramp stalled on the pd node in some mismatch samples, so the
* supply rises over 100 us, the pd pin carries its wiring load and the step
* is held to 0.5 us. With a 0.1 us print step one sample still stalled 36 us
* into the ramp, which a 10 ns print step, and so smaller first steps after
* each breakpoint, cleared. The startup bench covers the fast ramps.
* pdb follows vdda, or the vbp clamp would turn on at the top of the range.
vsupply vdda 0 pwl(0 0 100u {vdd} 1m {vdd} 1.01m 1.08 1.5m 1.08 1.51m 1.32 2m 1.32)
rpd     pd   0    1k
cpd     pd   0    100f
rpdb    pdb  vdda 1k

xdut vdda 0 pd pdb iref sbcs

* ------------------------------------------------------------------------------
* Load: the bias cell, through a bench ammeter at its input
* ------------------------------------------------------------------------------
vload  iref  nload 0
xbias  vdda 0 pd pdb nload vcm vbp vbpc vpr 0 bias

.control
set num_threads=1
save i(vload) i(vsupply)
tran 0.01u 2m 0 0.5u

* ------------------------------------------------------------------------------
* Current at the end of each plateau
* ------------------------------------------------------------------------------
let current = i(vload) * 1e9
meas tran i_mid  find current at=1m
meas tran i_low  find current at=1.5m
meas tran i_high find current at=2m
meas tran idd    find i(vsupply) at=1m
let idd_na = -idd * 1e9
let line_pct_per_v = abs(i_high - i_low) / i_mid / 0.24 * 100
echo "i_low_na = $&i_low"
echo "i_high_na = $&i_high"
echo "idd_na = $&idd_na"

* A collapsed or runaway core gives no figure: the current must lie between
* 1 and 100 nA on every plateau.
let running = (i_low gt 1) * (i_mid gt 1) * (i_high gt 1) * (i_low lt 100) * (i_mid lt 100) * (i_high lt 100)
if running > 0.5
  echo "iref_na = $&i_mid"
  echo "line_pct_per_v = $&line_pct_per_v"
else
  echo "iref: no figure, the core is not running on every plateau"
end
.endc
.end
