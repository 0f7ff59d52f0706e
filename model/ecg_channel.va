// ==============================================================================
// ecg_channel.va  Wake-up and band-pass model of the ECG channel
// ==============================================================================
//
// Pins follow the order (vdda, vss, elp, eln, out, vcm, pd, fs, imon). pd and
// fs are logic levels on the sequencer supply. imon is a voltage output equal
// to the model's reference current times 100 MOhm (1 V at 10 nA), referred to
// vss; leave it open or load it lightly.
//
// Every state is held on an internal node through a unit conductance, so a
// node voltage carries a fraction, a voltage or a time-scaled voltage. pd and
// fs act only through tanh steps, because OpenVAF compiles event functions
// (cross, timer, transition) but simulates them wrongly.

`include "constants.vams"
`include "disciplines.vams"

module ecg_channel_model(vdda, vss, elp, eln, out, vcm, pd, fs, imon);
    inout vdda, vss, elp, eln, out, vcm, pd, fs, imon;
    electrical vdda, vss, elp, eln, out, vcm, pd, fs, imon;
    electrical inp, inn;
    electrical rise, decay, vcm_state, ota_state, recovery;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------

    // logic inputs
    parameter real v_logic   = 0.6      from (0:inf);   // V, threshold of pd and fs
    parameter real v_edge    = 0.03     from (0:inf);   // V, width of the tanh step

    // reference and bias
    parameter real iref0     = 10e-9    from (0:inf);   // A, settled reference current
    parameter real kick      = 0        from [0:inf);   // 1, overshoot of the reference over iref0
    parameter real tau_rise  = 3e-6     from (0:inf);   // s, rise of the reference after pd release
    parameter real tau_iref  = 30e-6    from (0:inf);   // s, decay of the overshoot
    parameter real vcm0      = 0.53     from (0:inf);   // V, settled vcm with fs low
    parameter real dv_vcm_fs = 0        ;               // V, vcm shift while fs is high
    parameter real tau_vcm   = 5e-6     from (0:inf);   // s, rise of vcm after pd release
    parameter real i_vcm     = 1e-6     from (0:inf);   // A, vcm buffer current limit
    parameter real r_vcm     = 10e3     from (0:inf);   // Ohm, vcm buffer output resistance

    // capacitors
    parameter real c_in      = 60e-12   from (0:inf);   // F, input capacitor, each side
    parameter real c_f       = 0.6e-12  from (0:inf);   // F, feedback capacitor, each side

    // amplifier
    parameter real a0        = 1e5      from (1:inf);   // V/V, OTA DC gain
    parameter real f_unity   = 30e3     from (0:inf);   // Hz, OTA unity-gain frequency
    parameter real sr_out    = 20e3     from (0:inf);   // V/s, OTA slew rate
    parameter real r_out     = 1e3      from (0:inf);   // Ohm, OTA output resistance
    parameter real r_pd      = 1e6      from (0:inf);   // Ohm, pull-down of out and vcm in power-down

    // pseudo-resistors
    parameter real g_pr      = 3e-12    from (0:inf);   // S, chain conductance at zero bias
    parameter real v_fwd     = 10.0     from (0:inf);   // V, knee of the chain current, input above the far end
    parameter real v_rev     = 10.0     from (0:inf);   // V, knee of the chain current, input below the far end
    parameter real g_rec     = 0        from [0:inf);   // S, extra chain conductance just after fs falls
    parameter real tau_rec   = 100e-6   from (0:inf);   // s, decay of the extra conductance
    parameter real g_floor   = 1e-16    from [0:inf);   // S, numerical floor on each floating input
    parameter real i_sleep   = 0        from [0:inf);   // A, input leakage in power-down, input above vss
    parameter real v_sleep   = 0.03     from (0:inf);   // V, slope voltage of that leakage, input below vss

    // fast settle
    parameter real r_switch  = 35e3     from (0:inf);   // Ohm, switch on-resistance
    parameter real v_step    = 0        ;               // V, output step when fs falls
    parameter real tau_close = 1e-6     from (0:inf);   // s, chains driven on while fs is high

    // monitor
    parameter real r_mon     = 1e8      from (0:inf);   // V/A, imon scale

    real awake, settle, bias, iref, target, chain_g, gsw, tau_pole;
    real vn, vp, vd, rate, mid, half, vo;

    // ------------------------------------------------------------------------
    // Chain current, conductance g at zero bias
    // ------------------------------------------------------------------------

    // A balanced chain grows slower than linearly, and not equally in both
    // directions; each side follows its own tanh, so the rectification that
    // moves the output centre under a large swing is kept.
    analog function real chain;
        input v, g, vf, vr;
        real v, g, vf, vr;
        begin
            if (v > 0.0)
                chain = g * vf * tanh(v / vf);
            else
                chain = g * vr * tanh(v / vr);
        end
    endfunction

    analog begin

        // logic levels, awake needs vdda up and pd low
        awake  = 0.25 * (1.0 + tanh((V(vdda, vss) - v_logic) / v_edge))
                      * (1.0 - tanh((V(pd, vss) - v_logic) / v_edge));
        settle = awake * 0.5 * (1.0 + tanh((V(fs, vss) - v_logic) / v_edge));

        // reference: fast rise, start-up overshoot decaying
        I(rise, vss)  <+ tau_rise * ddt(V(rise, vss)) + V(rise, vss) - awake;
        I(decay, vss) <+ tau_iref * ddt(V(decay, vss)) + V(decay, vss) - awake;
        bias = max(V(rise, vss), 0.0);
        iref = iref0 * ((1.0 + kick) * V(rise, vss) - kick * V(decay, vss));
        V(imon, vss) <+ r_mon * iref;

        // vcm buffer, slew-limited into the input capacitors
        I(vcm_state, vss) <+ tau_vcm * ddt(V(vcm_state, vss)) + V(vcm_state, vss) - awake;
        target = (vcm0 + dv_vcm_fs * settle) * V(vcm_state, vss);
        I(vcm, vss) <+ i_vcm * tanh((V(vcm, vss) - target) / (i_vcm * r_vcm));
        I(vcm, vss) <+ (1.0 - awake) * V(vcm, vss) / r_pd;

        // input and feedback capacitors
        I(elp, inp) <+ c_in * ddt(V(elp, inp));
        I(eln, inn) <+ c_in * ddt(V(eln, inn));
        I(inp, vcm) <+ c_f * ddt(V(inp, vcm));
        I(inn, out) <+ c_f * ddt(V(inn, out));
        I(inp, vss) <+ g_floor * V(inp, vss);
        I(inn, vss) <+ g_floor * V(inn, vss);

        // In power-down the chains still join each input to out or vcm,
        // both held at vss, and conduct like a diode: nanoamperes once the
        // offset step drives an input below vss. That moves part of the
        // offset charge before fast settle.
        I(inp, vss) <+ (1.0 - awake) * i_sleep * (1.0 - exp(min(-V(inp, vss) / v_sleep, 40.0)));
        I(inn, vss) <+ (1.0 - awake) * i_sleep * (1.0 - exp(min(-V(inn, vss) / v_sleep, 40.0)));

        // OTA, one pole with gain and bandwidth scaled by the bias
        vp = V(inp, vss);
        vn = V(inn, vss);
        vd = vp - vn;
        tau_pole = a0 / (`M_TWO_PI * f_unity);
        rate = (a0 * vd - V(ota_state, vcm)) / tau_pole;

        // The slew limit acts on the integrating node, as the first stage's
        // tail current does; limiting the output instead winds the state up
        // and rings in the fast-settle loop.
        I(ota_state, vss) <+ tau_pole * ddt(V(ota_state, vss))
                           - bias * tau_pole * sr_out * tanh(rate / sr_out)
                           + (1.0 - bias) * V(ota_state, vss);

        // output stage, soft limits at the rails
        mid  = 0.5 * V(vdda, vss);
        half = max(mid, 1e-3);
        vo   = mid + half * tanh((V(ota_state, vss) - mid) / half);
        I(out, vss) <+ bias * (V(out, vss) - vo) / r_out;
        I(out, vss) <+ (1.0 - awake) * V(out, vss) / r_pd;

        // pseudo-resistors, extra conductance decaying after fs falls
        I(recovery, vss) <+ tau_close * ddt(V(recovery, vss))
                          - settle * (1.0 - V(recovery, vss))
                          + (1.0 - settle) * V(recovery, vss) * tau_close / tau_rec;
        chain_g = bias * (g_pr + g_rec * max(V(recovery, vss), 0.0));
        I(inn, out) <+ chain(V(inn, out), chain_g, v_fwd, v_rev);
        I(inp, vcm) <+ chain(V(inp, vcm), chain_g, v_fwd, v_rev);

        // fast-settle switches, and the charge they leave on inn
        gsw = settle / r_switch;
        I(inn, out) <+ gsw * V(inn, out);
        I(inp, vcm) <+ gsw * V(inp, vcm);
        I(inn, vss) <+ -v_step * c_f * ddt(settle);
    end

endmodule
