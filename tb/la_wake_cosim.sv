// ==============================================================================
// la_wake_cosim.sv    la_wake with vector ports for d_cosim
// ==============================================================================

`timescale 1ns / 1ps

module la_wake_cosim (
    input  logic [3:0] in,
    output logic [3:0] out
);

    logic pd;

    // One vector each way, because the co-simulation bridge orders scalar
    // ports by its own rule. pd leaves inverted, so that the bridge's initial
    // zero reads as power-down before the first event.
    la_wake wake (
        .clk      (in[3]),
        .rst_n    (in[2]),
        .en       (in[1]),
        .rate     (in[0]),
        .pd       (pd),
        .fast     (out[2]),
        .ready    (out[1]),
        .rate_out (out[0])
    );

    assign out[3] = ~pd;

endmodule
