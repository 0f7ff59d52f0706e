* ==============================================================================
* input_currents.inc  Currents into the amplifier's floating inputs
* ==============================================================================
* Control lines, included inside .control after an op of the amplifying
* state. The variable pre names the hierarchy above the amplifier's blocks:
* "" where a bench builds the amplifier from them, xdut.xamp. in the whole
* channel. Each input has three branches: the pair's gate, the fast-settle
* switch and the pseudo-resistor chain. Currents are read from the devices,
* since zero-volt ammeters on these teraohm nodes kept Newton's method from
* converging. PSP reports ids, igd and ijd in its own frame, whose drain is
* the higher node of an nMOS and the lower node of a pMOS, and gives a pMOS
* the opposite sign; swap_* says when the input is the frame's source.
* Capacitors carry no current at a true DC point, so the branches of each
* input add up to zero there; a transient fallback leaves the input
* capacitors charging, hundreds of picoamperes against a few femtoamperes of
* solver residual.

let gate_p_fa = 1e15 * @n.{$pre}xota.xm2.nsg13_lv_nmos[ige]
let gate_n_fa = 1e15 * @n.{$pre}xota.xm1.nsg13_lv_nmos[ige]
let swap_sw_p = v({$pre}inp) lt v({$pre}xfast.tp)
let swap_ch_p = v({$pre}inp) gt v({$pre}xresp.m1)
let swap_sw_n = v({$pre}inn) lt v({$pre}xfast.tn)
let swap_ch_n = v({$pre}inn) gt v({$pre}xresn.m1)
let switch_p_fa = 1e15 * ((1 - swap_sw_p) * (@n.{$pre}xfast.xms4.nsg13_lv_nmos[ids] - @n.{$pre}xfast.xms4.nsg13_lv_nmos[igd] - @n.{$pre}xfast.xms4.nsg13_lv_nmos[ijd]) + swap_sw_p * (-@n.{$pre}xfast.xms4.nsg13_lv_nmos[ids] - @n.{$pre}xfast.xms4.nsg13_lv_nmos[igs] - @n.{$pre}xfast.xms4.nsg13_lv_nmos[ijs]))
let switch_n_fa = 1e15 * ((1 - swap_sw_n) * (@n.{$pre}xfast.xms1.nsg13_lv_nmos[ids] - @n.{$pre}xfast.xms1.nsg13_lv_nmos[igd] - @n.{$pre}xfast.xms1.nsg13_lv_nmos[ijd]) + swap_sw_n * (-@n.{$pre}xfast.xms1.nsg13_lv_nmos[ids] - @n.{$pre}xfast.xms1.nsg13_lv_nmos[igs] - @n.{$pre}xfast.xms1.nsg13_lv_nmos[ijs]))
let chain_p_fa = -1e15 * ((1 - swap_ch_p) * (@n.{$pre}xresp.xma1.nsg13_lv_pmos[ids] - @n.{$pre}xresp.xma1.nsg13_lv_pmos[igd] - @n.{$pre}xresp.xma1.nsg13_lv_pmos[ijd]) + swap_ch_p * (-@n.{$pre}xresp.xma1.nsg13_lv_pmos[ids] - @n.{$pre}xresp.xma1.nsg13_lv_pmos[igs] - @n.{$pre}xresp.xma1.nsg13_lv_pmos[ijs]))
let chain_n_fa = -1e15 * ((1 - swap_ch_n) * (@n.{$pre}xresn.xma1.nsg13_lv_pmos[ids] - @n.{$pre}xresn.xma1.nsg13_lv_pmos[igd] - @n.{$pre}xresn.xma1.nsg13_lv_pmos[ijd]) + swap_ch_n * (-@n.{$pre}xresn.xma1.nsg13_lv_pmos[ids] - @n.{$pre}xresn.xma1.nsg13_lv_pmos[igs] - @n.{$pre}xresn.xma1.nsg13_lv_pmos[ijs]))
let junction_p_fa = 1e15 * ((1 - swap_ch_p) * @n.{$pre}xresp.xma1.nsg13_lv_pmos[ijd] + swap_ch_p * @n.{$pre}xresp.xma1.nsg13_lv_pmos[ijs])
let junction_n_fa = 1e15 * ((1 - swap_ch_n) * @n.{$pre}xresn.xma1.nsg13_lv_pmos[ijd] + swap_ch_n * @n.{$pre}xresn.xma1.nsg13_lv_pmos[ijs])
let residual_p_fa = abs(gate_p_fa + switch_p_fa + chain_p_fa)
let residual_n_fa = abs(gate_n_fa + switch_n_fa + chain_n_fa)
let residual_fa = max(residual_p_fa, residual_n_fa)
