* ==============================================================================
* seq_harness.inc  Co-simulated wake-up sequencer with kit output buffers
* ==============================================================================

.subckt seq_harness pd clk fs ready vddd vss

* Pad loads
* Estimated input pins of the synthesised sequencer plus their route.
xcpd  pd  vss cparasitic C=5f
xcclk clk vss cparasitic C=5f

* Input thresholds
* 0.45 V and 0.65 V sit inside the input switching range of a kit gate for
* vddd from 1.08 V to 1.32 V. Between them the bridge gives an unknown, which
* the Verilator model ignores, so each pad edge makes exactly one event.
aseq_in [%vd(pd vss) %vd(clk vss)] [pd_d clk_d] seq_threshold
.model seq_threshold adc_bridge in_low=0.45 in_high=0.65
+ rise_delay=1p fall_delay=1p

* Sequencer
* The delay stands for the clock-to-output time of a kit flip-flop at typ.
aseq [pd_d clk_d] [ready_d fs_d] seq_rtl
.model seq_rtl d_cosim simulation="$ROOT/build/cosim/wake_seq_cosim.so"
+ delay=200p

* Flip-flop outputs
* The bridge takes its high level from the deck's vddd parameter.
aseq_out [fs_d ready_d] [fs_q ready_q] seq_level
.model seq_level dac_bridge out_low=0 out_high={vddd}
+ t_rise=100p t_fall=100p

* Output drivers
xfs    fs    fs_q    vddd vss sg13g2_buf_1
xready ready ready_q vddd vss sg13g2_buf_1

.ends seq_harness
