// =============================================================================
// coolbeam_frontend.va  Behavioural model of the photodiode front end
// =============================================================================

`include "constants.vams"
`include "disciplines.vams"

module coolbeam_frontend(VDD, VSS, IBIAS, PD_K, PD_A, OUT, REF, RANGE, BOOT_DIS);
    inout VDD, VSS, IBIAS, PD_K, PD_A, OUT, REF, RANGE, BOOT_DIS;
    electrical VDD, VSS, IBIAS, PD_K, PD_A, OUT, REF, RANGE, BOOT_DIS;

    // filter states: output and normalised slope of each range
    electrical y_high, d_high, y_low, d_low;

    // -------------------------------------------------------------------------
    // Parameters
    // -------------------------------------------------------------------------

    // levels
    (* type="instance" *) parameter real vref        = 0.58    from (0:inf);
    (* type="instance" *) parameter real vin         = 0.58    from (0:inf);
    (* type="instance" *) parameter real vanode      = 0.13    from [0:inf);
    (* type="instance" *) parameter real offset_high = 0.0;
    (* type="instance" *) parameter real offset_low  = 0.0;
    (* type="instance" *) parameter real idd         = 1.4e-3  from [0:inf);

    // high range: midband transimpedance, two poles, polynomial
    (* type="instance" *) parameter real tz_high     = 25e3    from (0:inf);
    (* type="instance" *) parameter real f0_high     = 80e6    from (0:inf);
    (* type="instance" *) parameter real q_high      = 0.75    from (0:inf);
    (* type="instance" *) parameter real a2_high     = 0.0;
    (* type="instance" *) parameter real a3_high     = 0.0;
    (* type="instance" *) parameter real top_high    = 0.55    from (0:inf);
    (* type="instance" *) parameter real knee_high   = 0.05    from (0:inf);

    // low range
    (* type="instance" *) parameter real tz_low      = 2.5e3   from (0:inf);
    (* type="instance" *) parameter real f0_low      = 220e6   from (0:inf);
    (* type="instance" *) parameter real q_low       = 0.75    from (0:inf);
    (* type="instance" *) parameter real a2_low      = 0.0;
    (* type="instance" *) parameter real a3_low      = 0.0;
    (* type="instance" *) parameter real top_low     = 0.55    from (0:inf);
    (* type="instance" *) parameter real knee_low    = 0.05    from (0:inf);

    // terminals
    (* type="instance" *) parameter real r_in        = 1.0     from (0:inf);
    (* type="instance" *) parameter real r_out       = 1.0     from (0:inf);
    (* type="instance" *) parameter real r_bias      = 60e3    from (0:inf);
    (* type="instance" *) parameter real range_width = 0.02    from (0:inf);

    // ln(1 + exp(x)), written so that neither branch overflows
    analog function real softplus;
        input x;
        real x;
        softplus = (x > 0) ? x + ln(1 + exp(-x)) : ln(1 + exp(x));
    endfunction

    real iph, w_high, w_low, i_high, i_low, p_high, p_low, v_high, v_low, select;

    analog begin
        // ---------------------------------------------------------------------
        // Inputs
        // ---------------------------------------------------------------------
        // PD_K and PD_A are held at their dark levels through r_in, so the
        // photocurrent is read from the drop on r_in and the junction sees
        // almost no signal, as with the bootstrap.
        I(PD_K, VSS) <+ (V(PD_K, VSS) - vin) / r_in;
        I(PD_A, VSS) <+ (V(PD_A, VSS) - vanode) / r_in;
        iph = (vin - V(PD_K, VSS)) / r_in;

        I(IBIAS, VSS) <+ V(IBIAS, VSS) / r_bias;
        I(VDD, VSS)   <+ idd;
        select = 0.5 * (1 + tanh((V(RANGE, VSS) - 0.5 * V(VDD, VSS)) / range_width));

        // ---------------------------------------------------------------------
        // Two poles per range
        // ---------------------------------------------------------------------
        // y'' / w0^2 + y' / (w0 q) + y = tz iph, with d = y' / w0
        w_high = `M_TWO_PI * f0_high;
        I(d_high) <+ V(d_high) - ddt(V(y_high)) / w_high;
        I(y_high) <+ ddt(V(d_high)) / w_high + V(d_high) / q_high + V(y_high) - tz_high * iph;

        w_low = `M_TWO_PI * f0_low;
        I(d_low) <+ V(d_low) - ddt(V(y_low)) / w_low;
        I(y_low) <+ ddt(V(d_low)) / w_low + V(d_low) / q_low + V(y_low) - tz_low * iph;

        // ---------------------------------------------------------------------
        // Polynomial, ceiling and outputs
        // ---------------------------------------------------------------------
        i_high = V(y_high) / tz_high;
        i_low  = V(y_low) / tz_low;
        p_high = offset_high + tz_high * i_high + a2_high * i_high * i_high
                 + a3_high * i_high * i_high * i_high;
        p_low  = offset_low + tz_low * i_low + a2_low * i_low * i_low
                 + a3_low * i_low * i_low * i_low;

        // soft minimum with the ceiling
        v_high = p_high - knee_high * softplus((p_high - top_high) / knee_high);
        v_low  = p_low  - knee_low  * softplus((p_low  - top_low)  / knee_low);

        I(OUT, VSS) <+ (V(OUT, VSS) - vref - select * v_high - (1 - select) * v_low) / r_out;
        I(REF, VSS) <+ (V(REF, VSS) - vref) / r_out;
    end
endmodule
