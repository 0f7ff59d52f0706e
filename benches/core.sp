SBCS core alone, started from a supply ramp, into a mirror input diode
* ==============================================================================
* core.sp  SBCS core current and line sensitivity from a supply ramp
* ==============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2 vddd=1.2

.include ../build/netlist/sbcs.spice

* ------------------------------------------------------------------------------
* Supply: ramp to vdd, then 1.08 V and 1.32 V for the line figure
* ------------------------------------------------------------------------------
* pd is low throughout and pdb follows the supply, so the start-up alone
* must lift the core out of its zero-current state. The run starts from the
* trivial point at zero supply. On the extracted core a 10 us ramp stopped on
* the pd node (timestep too small) while that node carried only its wiring,
* so the ramp takes 100 us and pd and pdb carry a driver's 100 fF.
vsupply vdda 0   pwl(0 0 100u {vdd} 600u {vdd} 610u 1.08 1000u 1.08 1010u 1.32 1400u 1.32)
rpd     pd   0    1k
cpd     pd   0    100f
rpdb    pdb  vdda 1k
cpdb    pdb  0    100f

xdut vdda 0 pd pdb iref sbcs

* ------------------------------------------------------------------------------
* Load: a mirror input diode like the bias cell's, through a bench ammeter
* ------------------------------------------------------------------------------
vload iref nload 0
xmn0  nload nload 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
set num_threads=1
save i(vload) v(vdda) v(nload) v(xdut.kick) v(xdut.vbp)
tran 0.1u 1400u 0 0.5u

* ------------------------------------------------------------------------------
* Current at each supply, about 390 us after its step
* ------------------------------------------------------------------------------
let current = i(vload) * 1e9
meas tran i_mid      find current at=600u
meas tran i_mid_late find current at=560u
meas tran i_low      find current at=1000u
meas tran i_high     find current at=1399u
meas tran kick_mid   find v(xdut.kick) at=600u
meas tran vbp_mid    find v(xdut.vbp) at=600u
meas tran vdd_mid    find v(vdda) at=600u

* ------------------------------------------------------------------------------
* Core running
* ------------------------------------------------------------------------------
* Figures are printed only when the start-up has let go, vbp sits a pMOS gate
* drive below the supply, and the current above 1 nA has stopped moving.
* The stuck state of the first start-up ran at 40 pA.
let drive = vdd_mid - vbp_mid
let settled = abs(i_mid / i_mid_late - 1)
let running = (kick_mid lt 0.1) * (drive gt 0.2) * (drive lt vdd_mid - 0.1)
let running = running * (i_mid gt 1) * (settled lt 0.005)
if running > 0.5
  let iref_na = i_mid
  let line_pct_per_v = abs(i_high - i_low) / i_mid / 0.24 * 100
  echo "iref_na = $&iref_na"
  echo "line_pct_per_v = $&line_pct_per_v"
else
  echo "core not running: kick $&kick_mid V, vbp $&vbp_mid V, current $&i_mid nA"
end
.endc
.end
