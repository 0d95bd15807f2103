// =============================================================================
// out_model.sv  Behavioural OUT of the front end across range changes
// =============================================================================
`timescale 1ns/1ps

module out_model #(
    parameter real LIGHT_UA     = 4.0,
    parameter real HIGH_KOHM    = 25.0,
    parameter real LOW_KOHM     = 2.5,
    parameter real SETTLE_NS    = 131.0,
    parameter real STEP_MV      = 90.0,
    parameter real TOLERANCE_MV = 0.2
) (
    input logic range
);

    // One exponential through the chain bench's slowest point, 90 mV to within
    // 0.2 mV in 131 ns at ss_hot, gives tau = 131 ns / ln(450) = 21.4 ns. The
    // circuit's fast edge reaches 1 mV in about 30 ns, well inside this curve,
    // so the model settles no sooner than the circuit down to 0.2 mV.
    real     tau_ns;
    real     start_mv;
    real     target_mv;
    realtime start_time;
    realtime settle_time;
    logic    known = 1'b0;

    initial tau_ns = SETTLE_NS / $ln(STEP_MV / TOLERANCE_MV);

    function automatic real level_mv(input logic high);
        return LIGHT_UA * (high ? HIGH_KOHM : LOW_KOHM);
    endfunction

    function automatic real out_mv(input realtime at);
        return target_mv + (start_mv - target_mv) * $exp(-(at - start_time) / tau_ns);
    endfunction

    function automatic real error_mv(input realtime at);
        real error;
        error = out_mv(at) - target_mv;
        return (error < 0.0) ? -error : error;
    endfunction

    function automatic bit settled_at(input realtime at);
        return known && error_mv(at) <= TOLERANCE_MV;
    endfunction

    // new level on every defined RANGE
    // The first defined level after power-up is taken as settled, because the
    // range change is all that this model describes.
    always @(range) begin
        if (range === 1'b0 || range === 1'b1) begin
            start_mv   = known ? out_mv($realtime) : level_mv(range);
            target_mv  = level_mv(range);
            start_time = $realtime;
            known      = 1'b1;
            if (error_mv($realtime) > TOLERANCE_MV)
                settle_time = start_time + tau_ns * $ln(error_mv($realtime) / TOLERANCE_MV);
            else
                settle_time = start_time;
        end else begin
            known = 1'b0;
        end
    end

endmodule
