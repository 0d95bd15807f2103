// =============================================================================
// range_ctrl_tb.sv  Self-checking bench of range_ctrl with the OUT model
// =============================================================================
`timescale 1ns/1ps

module range_ctrl_tb;

    // -------------------------------------------------------------------------
    // Settings
    // -------------------------------------------------------------------------
    localparam real  PERIOD        = 10.0;
    localparam int   SETTLE_CYCLES = 32;
    localparam int   RESET_STAGES  = 2;
    localparam logic RANGE_RESET   = 1'b1;
    localparam logic BOOT_RESET    = 1'b0;
    localparam int   RANDOM_OPS    = 3000;
    localparam int   MAX_CHANGES   = 65536;
    localparam int   WATCHDOG      = 300000;
    localparam int   MAX_MESSAGES  = 30;

    integer seed = 7741;

    // -------------------------------------------------------------------------
    // Design and front-end model
    // -------------------------------------------------------------------------
    logic clk          = 1'b0;
    logic rst_n        = 1'b1;
    logic range_req    = 1'b1;
    logic boot_dis_req = 1'b0;
    logic range, boot_dis, ready;

    always #(PERIOD / 2.0) clk = ~clk;

    range_ctrl dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .range_req    (range_req),
        .boot_dis_req (boot_dis_req),
        .range        (range),
        .boot_dis     (boot_dis),
        .ready        (ready)
    );

    // 6 uA is the top of the high range (150 mV), which gives the largest step
    out_model #(.LIGHT_UA(6.0)) model (.range(range));

    // -------------------------------------------------------------------------
    // Failure count
    // -------------------------------------------------------------------------
    int failures = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= MAX_MESSAGES)
            $display("FAIL at %0.3f ns: %s", $realtime, what);
    endtask

    // -------------------------------------------------------------------------
    // Request and pin histories, index 0 is range and 1 is boot_dis
    // -------------------------------------------------------------------------
    realtime request_time  [0:1][0:MAX_CHANGES-1];
    logic    request_value [0:1][0:MAX_CHANGES-1];
    int      request_count [0:1];
    realtime pin_time      [0:1][0:MAX_CHANGES-1];
    int      pin_count     [0:1];

    realtime edge_time    = -1.0;
    realtime release_time = 1.0e12;
    int      edge_count   = 0;

    function automatic logic request(input int which);
        return (which == 0) ? range_req : boot_dis_req;
    endfunction

    function automatic logic pin(input int which);
        return (which == 0) ? range : boot_dis;
    endfunction

    function automatic logic reset_level(input int which);
        return (which == 0) ? RANGE_RESET : BOOT_RESET;
    endfunction

    task automatic note_request(input int which, input logic value);
        if (request_count[which] == MAX_CHANGES) begin
            fail("request history is full");
        end else begin
            request_time[which][request_count[which]]  = $realtime;
            request_value[which][request_count[which]] = value;
            request_count[which]++;
        end
    endtask

    // A pin may move only on a clock edge, and once in that time step. Reset
    // moves the pins at any time.
    task automatic note_pin(input int which);
        if (rst_n === 1'b1) begin
            if ($realtime != edge_time)
                fail($sformatf("pin %0d moved between clock edges", which));
            if (pin_count[which] > 0 && pin_time[which][pin_count[which]-1] == $realtime)
                fail($sformatf("pin %0d moved twice in one time step", which));
        end
        if (pin_count[which] == MAX_CHANGES) begin
            fail("pin history is full");
        end else begin
            pin_time[which][pin_count[which]] = $realtime;
            pin_count[which]++;
        end
    endtask

    initial begin
        request_count = '{0, 0};
        pin_count     = '{0, 0};
        note_request(0, range_req);
        note_request(1, boot_dis_req);
    end

    always @(range_req)    note_request(0, range_req);
    always @(boot_dis_req) note_request(1, boot_dis_req);
    always @(range)        note_pin(0);
    always @(boot_dis)     note_pin(1);

    always @(ready) begin
        if (rst_n === 1'b1 && $realtime != edge_time)
            fail("ready moved between clock edges");
    end

    // request held value somewhere in [from, to]
    function automatic bit seen(input int which, input realtime from, input realtime to,
                                input logic value);
        for (int index = request_count[which] - 1; index >= 0; index--) begin
            if (request_time[which][index] > to)
                continue;
            if (request_value[which][index] === value)
                return 1'b1;
            if (request_time[which][index] <= from)
                return 1'b0;
        end
        return 1'b0;
    endfunction

    // -------------------------------------------------------------------------
    // Checks on every clock edge, 1 ps after it
    // -------------------------------------------------------------------------
    int   last_change_edge = 0;
    logic last_range       = 1'bx;
    logic last_boot        = 1'bx;
    int   ready_rises      = 0;
    logic last_ready       = 1'b0;

    // range_ctrl leaves reset on the second clock edge after rst_n rises
    int reset_edges = RESET_STAGES;

    always @(negedge rst_n) reset_edges = 0;

    function automatic bit in_reset();
        return rst_n !== 1'b1 || reset_edges < RESET_STAGES;
    endfunction

    always @(posedge clk) begin
        edge_time = $realtime;
        edge_count++;
        if (rst_n === 1'b1 && reset_edges < RESET_STAGES) begin
            reset_edges++;
            if (reset_edges == RESET_STAGES) begin
                release_time     = $realtime;
                last_change_edge = edge_count;
            end
        end
        #0.001;
        check_edge();
    end

    task automatic check_edge();
        logic expected;

        // levels during reset
        if (in_reset()) begin
            if (range !== RANGE_RESET || boot_dis !== BOOT_RESET || ready !== 1'b0)
                fail($sformatf("range %b boot_dis %b ready %b during reset", range, boot_dis, ready));
            last_range = range;
            last_boot  = boot_dis;
            return;
        end

        if ((^{range, boot_dis, ready}) === 1'bx) begin
            fail($sformatf("unknown output: range %b boot_dis %b ready %b", range, boot_dis, ready));
            return;
        end

        // Each pin must show a level that its request held two to three
        // periods earlier, or its reset level while that window reaches back
        // into reset.
        for (int which = 0; which < 2; which++) begin
            realtime from, to;
            from = edge_time - 3.0 * PERIOD;
            to   = edge_time - 2.0 * PERIOD;
            if (!seen(which, from, to, pin(which))
                    && !(release_time > from && pin(which) === reset_level(which)))
                fail($sformatf("pin %0d is %b, a level its request did not hold 2 to 3 periods earlier",
                               which, pin(which)));
        end

        // settle count
        if (range !== last_range || boot_dis !== last_boot)
            last_change_edge = edge_count;
        expected = (edge_count - last_change_edge >= SETTLE_CYCLES);
        if (ready !== expected)
            fail($sformatf("ready is %b, %0d edges after the last change", ready,
                           edge_count - last_change_edge));

        // OUT settled whenever ready stands
        if (ready === 1'b1 && !model.settled_at($realtime))
            fail($sformatf("ready stands while OUT is %0.3f mV from its level",
                           model.error_mv($realtime)));

        if (ready === 1'b1 && last_ready !== 1'b1)
            ready_rises++;
        last_ready = ready;
        last_range = range;
        last_boot  = boot_dis;
    endtask

    // -------------------------------------------------------------------------
    // Stimulus helpers
    // -------------------------------------------------------------------------
    function automatic int pick(input int low, input int high);
        return low + int'($unsigned($random(seed)) % (high - low + 1));
    endfunction

    task automatic wait_edges(input int count);
        repeat (count) @(posedge clk);
    endtask

    // Requests change from 1 ps to 9999 ps after an edge and never on one,
    // because a sample on the edge itself is a race in a zero-delay simulator.
    task automatic at_phase(input int phase_ps);
        @(posedge clk);
        #(phase_ps / 1000.0);
    endtask

    task automatic set_request(input int which, input logic value);
        if (which == 0)
            range_req = value;
        else
            boot_dis_req = value;
    endtask

    task automatic toggle(input int which, input int phase_ps);
        at_phase(phase_ps);
        set_request(which, ~request(which));
    endtask

    int pulses       = 0;
    int pulses_taken = 0;

    // A pulse shorter than a period must reach its pin as exactly one period
    // or not at all.
    task automatic short_pulse(input int which, input int phase_ps, input int width_ps);
        int   first;
        int   moves;
        logic level;

        if ((phase_ps + width_ps) % 10000 == 0)
            width_ps = width_ps - 1;
        wait_edges(4 + RESET_STAGES);
        first = pin_count[which];
        at_phase(phase_ps);
        level = request(which);
        set_request(which, ~level);
        #(width_ps / 1000.0);
        set_request(which, level);
        wait_edges(5);

        moves = pin_count[which] - first;
        pulses++;
        if (moves == 2 && pin_time[which][first+1] - pin_time[which][first] > PERIOD - 0.0005
                       && pin_time[which][first+1] - pin_time[which][first] < PERIOD + 0.0005)
            pulses_taken++;
        else if (moves != 0)
            fail($sformatf("a %0d ps pulse on request %0d moved its pin %0d times", width_ps,
                           which, moves));
    endtask

    // -------------------------------------------------------------------------
    // Directed cases and the random sequence
    // -------------------------------------------------------------------------
    initial begin
        #0.1 $display("OUT model: tau %0.2f ns, the %0.1f mV step is within %0.1f mV after %0.1f ns",
                      model.tau_ns, model.level_mv(1'b1) - model.level_mv(1'b0),
                      model.TOLERANCE_MV,
                      model.tau_ns * $ln((model.level_mv(1'b1) - model.level_mv(1'b0))
                                         / model.TOLERANCE_MV));

        // reset before the first edge, released between edges
        #1.234 rst_n = 1'b0;
        wait_edges(3);
        #3.21 rst_n = 1'b1;
        wait_edges(SETTLE_CYCLES + 4);

        // latest and earliest phases
        toggle(0, 1);
        wait_edges(SETTLE_CYCLES + 4);
        toggle(0, 9999);
        wait_edges(SETTLE_CYCLES + 4);
        toggle(1, 1);
        wait_edges(SETTLE_CYCLES + 4);
        toggle(1, 9999);
        wait_edges(SETTLE_CYCLES + 4);

        // both requests in one cycle
        at_phase(2500);
        range_req    = ~range_req;
        #4.0 boot_dis_req = ~boot_dis_req;
        wait_edges(SETTLE_CYCLES + 4);

        // a second change while ready is low restarts the count
        toggle(0, 5000);
        wait_edges(10);
        toggle(1, 5000);
        wait_edges(SETTLE_CYCLES + 4);

        // a change landing one edge before ready would rise
        toggle(0, 5000);
        wait_edges(SETTLE_CYCLES - 2);
        toggle(0, 5000);
        wait_edges(SETTLE_CYCLES + 4);

        // a request withdrawn after one period
        toggle(0, 3000);
        toggle(0, 3000);
        wait_edges(SETTLE_CYCLES + 4);

        // reset during a count with a request in flight
        toggle(1, 4000);
        wait_edges(1);
        #2.5 rst_n = 1'b0;
        wait_edges(2);
        #6.0 rst_n = 1'b1;
        wait_edges(SETTLE_CYCLES + 4);

        // short pulses across an edge and between edges
        short_pulse(0, 9000, 2000);
        short_pulse(0, 2000, 5000);
        short_pulse(1, 9999, 2);
        short_pulse(1, 100, 9800);
        short_pulse(0, 1, 9998);
        wait_edges(SETTLE_CYCLES + 4);

        // random sequence at random phases
        for (int op = 0; op < RANDOM_OPS; op++) begin
            case (pick(0, 10))
                0, 1, 2: toggle(0, pick(1, 9999));
                3, 4:    toggle(1, pick(1, 9999));
                5: begin
                    int first_ps;
                    first_ps = pick(1, 9998);
                    at_phase(first_ps);
                    range_req = ~range_req;
                    #(pick(0, 9999 - first_ps) / 1000.0);
                    boot_dis_req = ~boot_dis_req;
                end
                6: short_pulse(0, pick(1, 9999), pick(10, 9990));
                7: short_pulse(1, pick(1, 9999), pick(10, 9990));
                8: begin
                    toggle(0, pick(1, 9999));
                    wait_edges(pick(0, 2));
                    toggle(0, pick(1, 9999));
                end
                9: wait_edges(pick(30, 60));
                default: begin
                    at_phase(pick(1, 9999));
                    rst_n = 1'b0;
                    wait_edges(pick(0, 3));
                    at_phase(pick(1, 9999));
                    rst_n = 1'b1;
                end
            endcase
            if (pick(0, 3) == 0)
                wait_edges(pick(0, 3));
            else
                wait_edges(pick(SETTLE_CYCLES - 12, SETTLE_CYCLES + 12));
        end
        wait_edges(SETTLE_CYCLES + 4);

        if (ready_rises < RANDOM_OPS / 4)
            fail($sformatf("ready rose only %0d times", ready_rises));
        $display("pin changes: range %0d, boot_dis %0d, ready rises %0d",
                 pin_count[0], pin_count[1], ready_rises);
        $display("short pulses taken whole: %0d of %0d", pulses_taken, pulses);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        wait_edges(WATCHDOG);
        $display("watchdog: no end after %0d cycles", WATCHDOG);
        $fatal(1);
    end

endmodule
