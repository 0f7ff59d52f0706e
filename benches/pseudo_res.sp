Pseudo-resistor current against voltage and centre shift at full swing
* ==============================================================================
* pseudo_res.sp  Pseudo-resistor chain current at the servo's vpr
* ==============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2 vddd=1.2

.include ../build/netlist/sbcs.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/pseudo_res.spice

* ------------------------------------------------------------------------------
* Supply and bias, awake with fast settle open
* ------------------------------------------------------------------------------

vdda  vdda  0     pwl(0 0 1u {vdd})
xsbcs vdda  0 0 vdda irefs sbcs
viref irefs iref  0
xbias vdda  0 0 vdda iref vcm vbp vbpc vpr 0 bias

* ------------------------------------------------------------------------------
* Chain under test
* ------------------------------------------------------------------------------

* Terminal a stands for the floating OTA input and is held at vcm, terminal b
* stands for the output and moves about vcm; va reads the chain current. After
* 5 ms at rest b goes to -0.5 V in 5 ms, then to +0.5 V over 100 ms. At
* 10 V/s the capacitance on terminal a carries about 2 fA, and the midpoints,
* with time constants near 0.2 ms, lag by about 2 mV.
efa   fa  0   vcm 0 1
va    fa  a   0
vsw   sw  0   pwl(0 0 5m 0 10m -0.5 110m 0.5)
eb    b   sw  vcm 0 1
xdut  a b vpr 0 vdda vbp 0 pseudo_res

btemp tk  0   v=temper

* More Newton steps per time point: the start-up kick of the current source
* stalled the first steps at slow_cold with the default of 10.
.options itl4=100

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Current against voltage, b - a from -0.5 to +0.5 V
* ------------------------------------------------------------------------------
* The run starts from zero supply, so the bias comes up through its start-up
* and no operating point is needed. A DC sweep, or a transient from an
* operating point, put the floating midpoints in a state whose own device
* currents do not balance (1.7 pA of chain current at zero volts). Steps over
* 2 us stalled the start-up at slow_cold.
save v(a) v(b) i(va) v(vpr) v(vcm) i(viref) v(xbias.nd) v(tk)
tran 0.1m 110m 0 2u
linearize v(a) v(b) i(va) v(vpr) v(vcm) i(viref) v(xbias.nd) v(tk)
let v = v(b)[100,1100] - v(a)[100,1100]
let cur = -i(va)[100,1100]
let phi = 8.617333e-5 * (v(tk)[0] + 273.15)
let mid = 500
let g0 = (cur[mid + 1] - cur[mid - 1]) / (v[mid + 1] - v[mid - 1])
let i0_fa = g0 * phi * 1e15
let ipos_pa = cur[800] * 1e12
let ineg_pa = cur[200] * 1e12

* ------------------------------------------------------------------------------
* Bias state before and after the ramp
* ------------------------------------------------------------------------------
* The figures stand only for a running source, a vcm in its window, and a
* servo in regulation: vpr off both rails, and nd where the error amplifier,
* the replica and its reference sink are all saturated.
let iref_na = i(viref)[9] * 1e9
let vcm_v = v(vcm)[9]
let vpr_v = v(vpr)[9]
let nd_v = v(xbias.nd)[9]
echo "iref_na = $&iref_na"
echo "vcm_v = $&vcm_v"
echo "vpr_v = $&vpr_v"
let running = (iref_na gt 5) * (iref_na lt 20)
let centred = (vcm_v gt 0.45) * (vcm_v lt 0.6)
let servo = (vpr_v gt 0.005) * (vpr_v lt vcm_v) * (nd_v gt 0.08) * (nd_v lt vcm_v - 0.1)
let steady = (abs(i(viref)[1100] * 1e9 / iref_na - 1) lt 0.01) * (abs(v(vpr)[1100] - vpr_v) lt 0.005)
let present = running * centred * servo * steady

* ------------------------------------------------------------------------------
* Centre shift under a 0.3 V sine
* ------------------------------------------------------------------------------
* The mean of the chain current over one cycle of d + 0.3 sin(wt) is the sum of
* each sweep point's current weighted by the time the sine spends within half a
* step of it, (asin(upper) - asin(lower)) / pi. The centre shift is the offset d
* at which that mean equals the current at rest (zero volts), so that the DC
* current the input needs is still delivered; gate and junction currents of the
* cells themselves make the rest current nonzero (izero_fa). d is found by
* bisection within 200 mV; the ramp reaches 200 mV past full scale.
let rest = cur[mid]
let izero_fa = rest * 1e15
let amplitude = 0.3
let step = 1m
let low = -0.2
let high = 0.2
let iteration = 0
while iteration < 40
  let offset = (low + high) / 2
  let upper = (v + step / 2 - offset) / amplitude
  let lower = (v - step / 2 - offset) / amplitude
  let upper = upper * (abs(upper) le 1) + (upper gt 1) - (upper lt -1)
  let lower = lower * (abs(lower) le 1) + (lower gt 1) - (lower lt -1)
  let weight = 2 * (atan(upper / (1 + sqrt(1 - upper * upper))) - atan(lower / (1 + sqrt(1 - lower * lower)))) / pi
  let average = mean(weight * (cur - rest))
  if average gt 0
    let high = offset
  else
    let low = offset
  end
  let iteration = iteration + 1
end
let centre_shift_mv = abs(offset) * 1000
let centre_offset_mv = offset * 1000

* An offset stuck at either end of the search lies outside the sweep.
let inside = (abs(offset) lt 0.199)
if present gt 0.5
  if inside gt 0.5
    echo "i0_fa = $&i0_fa"
    echo "izero_fa = $&izero_fa"
    echo "ipos_pa = $&ipos_pa"
    echo "ineg_pa = $&ineg_pa"
    echo "centre_offset_mv = $&centre_offset_mv"
    echo "centre_shift_mv = $&centre_shift_mv"
  else
    echo "pseudo_res: no figure, the centre lies beyond the sweep"
  end
else
  echo "pseudo_res: no figure, the bias is not running or the servo is out of regulation"
end
.endc
.end
