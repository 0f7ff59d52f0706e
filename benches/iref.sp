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
* Supply and power-down, released
* ------------------------------------------------------------------------------
* pdb follows vdda during the sweep, or the vbp clamp would turn on at the top
* of the range.
vsupply vdda 0 {vdd}
rpd     pd   0    1k
rpdb    pdb  vdda 1k

xdut vdda 0 pd pdb iref sbcs

* ------------------------------------------------------------------------------
* Load: the bias cell, through a bench ammeter at its input
* ------------------------------------------------------------------------------
vload  iref  nload 0
xbias  vdda 0 pd pdb nload vcm vbp vbpc vpr bias

.nodeset v(vpr)=0.28 v(vcm)=0.38
+ v(xdut.vbp)=0.85 v(xdut.vg1)=0.3 v(xdut.vg3)=0.15 v(xdut.vbn)=0.15
+ v(xdut.vw)=0.06 v(xdut.vx)=0.06 v(xdut.y)=0.16 v(xdut.sense)=1.1
+ v(xbias.vbp)=0.8 v(xbias.vbpc)=0.65 v(xbias.vref)=0.38 v(xbias.nd)=0.5
.options itl1=20000

.control
set num_threads=1

* Should Newton's method fail, the operating point comes from a transient
* with the supplies ramped over 1 ms, long enough for the core to start.
optran 1 1 1 1u 5m 1m

op
let iref_na = i(vload) * 1e9
let idd_na = -i(vsupply) * 1e9
echo "iref_na = $&iref_na"
echo "idd_na = $&idd_na"

dc vsupply 1.08 1.32 0.01
meas dc i_low  find i(vload) at=1.08
meas dc i_mid  find i(vload) at=1.2
meas dc i_high find i(vload) at=1.32
let line_pct_per_v = abs(i_high - i_low) / i_mid / 0.24 * 100
echo "line_pct_per_v = $&line_pct_per_v"
.endc
.end
