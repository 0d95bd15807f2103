// =============================================================================
// range_ctrl.sv  Range and bootstrap request synchronisers with settle count
// =============================================================================

module range_ctrl #(
    // OUT settles within 0.2 mV of its new level at most 131 ns after a range
    // change (chain bench, ss_hot, the slowest corner); 32 cycles of 10 ns give
    // 320 ns, 2.4 times that
    parameter int SETTLE_CYCLES = 32
) (
    input  logic clk,
    input  logic rst_n,
    input  logic range_req,
    input  logic boot_dis_req,
    output logic range,
    output logic boot_dis,
    output logic ready
);

    localparam int COUNT_BITS = $clog2(SETTLE_CYCLES + 1);

    logic                  reset_meta, reset_n;
    logic                  range_meta, range_sync;
    logic                  boot_meta, boot_sync;
    logic [COUNT_BITS-1:0] count;

    // reset: asserted at once, released on the second clock edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_n    <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n    <= reset_meta;
        end
    end

    // synchronisers
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            range_meta <= 1'b1;
            range_sync <= 1'b1;
            boot_meta  <= 1'b0;
            boot_sync  <= 1'b0;
        end else begin
            range_meta <= range_req;
            range_sync <= range_meta;
            boot_meta  <= boot_dis_req;
            boot_sync  <= boot_meta;
        end
    end

    // pin update and settle count
    // Reset starts the count too, because OUT is not settled after power-up.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            range    <= 1'b1;
            boot_dis <= 1'b0;
            count    <= COUNT_BITS'(SETTLE_CYCLES);
            ready    <= 1'b0;
        end else if (range_sync != range || boot_sync != boot_dis) begin
            range    <= range_sync;
            boot_dis <= boot_sync;
            count    <= COUNT_BITS'(SETTLE_CYCLES);
            ready    <= 1'b0;
        end else if (count != '0) begin
            count <= count - 1'b1;
            ready <= (count == COUNT_BITS'(1));
        end else begin
            ready <= 1'b1;
        end
    end

endmodule
