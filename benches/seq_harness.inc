* ==============================================================================
* seq_harness.inc  Co-simulated wake-up sequencer with kit output buffers
* ==============================================================================

.subckt seq_harness pd clk fs ready vddd vss

* Pad load
* Estimated input pin of the synthesised sequencer plus its route. The
* clock arrives as a digital node from one of the two clock cells below.
xcpd  pd  vss cparasitic C=5f

* Input thresholds
* 0.45 V and 0.65 V sit inside the input switching range of a kit gate for
* vddd from 1.08 V to 1.32 V. Between them the bridge gives an unknown, which
* the Verilator model ignores, so each pd edge makes exactly one event.
aseq_in [%vd(pd vss)] [pd_d] seq_threshold
.model seq_threshold adc_bridge in_low=0.45 in_high=0.65
+ rise_delay=1p fall_delay=1p

* Sequencer
* The delay stands for the clock-to-output time of a kit flip-flop at typ.
aseq [pd_d clk] [ready_d fs_d] seq_rtl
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

* ==============================================================================
* 32.768 kHz clock sources
* ==============================================================================

* Event-driven ring
* A latch (ic 0) and an inverter whose delay makes up the half period,
* 15.2588 us with the latch's 2 ns. Its events set no analog breakpoint,
* where an analog pulse edge made ngspice restart from picosecond steps, 24
* time points an edge. The latch opens 0.5 us into a run, so that the ring
* rests at DC. At fast_hot the wake bench stalled (time step too small) at
* the sequencer's fs event, which then falls inside a long analog step.
.subckt seq_clock_ring clk vss
vclk_on  clk_on vss pwl(0 0 1u 1)
aclk_on  [%vd(clk_on vss)] [clk_en] seq_start
.model seq_start adc_bridge in_low=0.45 in_high=0.55
aclk_hold clk_half clk_en null null clk clk_n seq_clk_latch
.model seq_clk_latch d_dlatch(data_delay=1n enable_delay=1n set_delay=1n
+ reset_delay=1n ic=0 rise_delay=1n fall_delay=1n)
aclk_inv  clk clk_half seq_clk_half
.model seq_clk_half d_inverter(rise_delay=15.2568u fall_delay=15.2568u)
.ends seq_clock_ring

* Pad clock
* A 20 ns edge pulse on the clock pin through the pad threshold. Each edge is
* an analog breakpoint, so the sequencer's events fall on analog time points.
.subckt seq_clock_pad clk vddd vss
vclk  clk_pad vss pulse(0 {vddd} 7.63u 20n 20n 15.239u 30.518u)
xcclk clk_pad vss cparasitic C=5f
aclk_in [%vd(clk_pad vss)] [clk] seq_pad
.model seq_pad adc_bridge in_low=0.45 in_high=0.65
+ rise_delay=1p fall_delay=1p
.ends seq_clock_pad
