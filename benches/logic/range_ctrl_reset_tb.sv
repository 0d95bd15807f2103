// =============================================================================
// range_ctrl_reset_tb.sv  Unknown outputs of range_ctrl after random resets
// =============================================================================
`timescale 1ns/1ps

module range_ctrl_reset_tb;

    // -------------------------------------------------------------------------
    // Settings
    // -------------------------------------------------------------------------
    localparam real PERIOD     = 10.0;
    localparam real FIRST_EDGE = 23.0;
    localparam int  UNITS      = 4;
    localparam int  CYCLES     = 20000;
    localparam int  WATCHDOG   = CYCLES + 1000;

    // -------------------------------------------------------------------------
    // Clock, held low until the first edge
    // -------------------------------------------------------------------------
    logic clk = 1'b0;

    initial begin
        #(FIRST_EDGE);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2.0);
            clk = 1'b0;
            #(PERIOD / 2.0);
        end
    end

    // -------------------------------------------------------------------------
    // Four copies, each with its own reset and requests
    // -------------------------------------------------------------------------
    // unit 0 starts in reset, unit 1 is reset and released before the first
    // edge, unit 2 is reset on the first edge and unit 3 some edges later
    logic [UNITS-1:0] rst_n        = 4'b1110;
    logic [UNITS-1:0] range_req    = 4'b0101;
    logic [UNITS-1:0] boot_dis_req = 4'b0011;
    logic [UNITS-1:0] applied      = '0;
    wire  [UNITS-1:0] range, boot_dis, ready;

    int unknowns = 0;
    int samples  = 0;
    int resets   = 0;

    for (genvar unit = 0; unit < UNITS; unit++) begin : units

        integer seed = 3301 + 17 * unit;

        range_ctrl dut (
            .clk          (clk),
            .rst_n        (rst_n[unit]),
            .range_req    (range_req[unit]),
            .boot_dis_req (boot_dis_req[unit]),
            .range        (range[unit]),
            .boot_dis     (boot_dis[unit]),
            .ready        (ready[unit])
        );

        function automatic int pick(input int low, input int high);
            return low + int'($unsigned($random(seed)) % (high - low + 1));
        endfunction

        // phase 0 puts the change on the clock edge itself
        task automatic at_phase(input int phase_ps);
            @(posedge clk);
            #(phase_ps / 1000.0);
        endtask

        // first reset
        initial begin
            case (unit)
                0: at_phase(pick(0, 9999));
                1: begin
                    #(pick(1, 10000) / 1000.0);
                    rst_n[unit] = 1'b0;
                    #(pick(1, 10000) / 1000.0);
                end
                2: begin
                    @(posedge clk);
                    rst_n[unit] = 1'b0;
                    at_phase(pick(0, 9999));
                end
                default: begin
                    repeat (pick(1, 20)) @(posedge clk);
                    at_phase(pick(0, 9999));
                    rst_n[unit] = 1'b0;
                    repeat (pick(0, 4)) @(posedge clk);
                    at_phase(pick(0, 9999));
                end
            endcase
            rst_n[unit] = 1'b1;

            // random resets, from 1 ps to five periods long
            forever begin
                repeat (pick(0, 200)) @(posedge clk);
                at_phase(pick(0, 9999));
                rst_n[unit] = 1'b0;
                resets++;
                if (pick(0, 3) == 0) begin
                    #(pick(1, 9999) / 1000.0);
                end else begin
                    repeat (pick(0, 4)) @(posedge clk);
                    at_phase(pick(0, 9999));
                end
                rst_n[unit] = 1'b1;
            end
        end

        // requests change at random phases, never to an unknown level
        initial begin
            forever begin
                repeat (pick(0, 40)) @(posedge clk);
                at_phase(pick(0, 9999));
                if (pick(0, 1) == 0)
                    range_req[unit] = ~range_req[unit];
                else
                    boot_dis_req[unit] = ~boot_dis_req[unit];
            end
        end

        always @(negedge rst_n[unit]) applied[unit] = 1'b1;

    end

    // -------------------------------------------------------------------------
    // Unknown bits on every rising edge once reset has been applied
    // -------------------------------------------------------------------------
    always @(posedge clk) begin
        #0.001;
        for (int unit = 0; unit < UNITS; unit++) begin
            if (rst_n[unit] === 1'b0)
                applied[unit] = 1'b1;
            if (applied[unit]) begin
                samples++;
                if (range[unit] !== 1'b0 && range[unit] !== 1'b1)
                    unknowns++;
                if (boot_dis[unit] !== 1'b0 && boot_dis[unit] !== 1'b1)
                    unknowns++;
                if (ready[unit] !== 1'b0 && ready[unit] !== 1'b1)
                    unknowns++;
            end
        end
    end

    // -------------------------------------------------------------------------
    // End of the run
    // -------------------------------------------------------------------------
    initial begin
        repeat (CYCLES) @(posedge clk);
        #(PERIOD / 2.0);
        if (applied !== {UNITS{1'b1}}) begin
            $display("error: units %b were never reset", ~applied);
            $fatal(1);
        end
        $display("resets: %0d, unit samples: %0d", resets, samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

    initial begin
        #(FIRST_EDGE);
        repeat (WATCHDOG) @(posedge clk);
        $display("watchdog: no end after %0d cycles", WATCHDOG);
        $fatal(1);
    end

endmodule
