// =============================================================================
// range_ctrl_cosim.sv  range_ctrl with one input and one output vector
// =============================================================================

`timescale 1ns / 1ps

// ngspice's d_cosim maps the instance's nodes onto the bits of one input and
// one output vector, the first node onto the most significant bit
module range_ctrl_cosim (
    input  logic [3:0] inputs,
    output logic [2:0] outputs
);

    range_ctrl control (
        .clk          (inputs[3]),
        .rst_n        (inputs[2]),
        .range_req    (inputs[1]),
        .boot_dis_req (inputs[0]),
        .range        (outputs[2]),
        .boot_dis     (outputs[1]),
        .ready        (outputs[0])
    );

endmodule
