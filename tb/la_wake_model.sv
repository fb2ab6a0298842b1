// ==============================================================================
// la_wake_model.sv    Cycle-level reference model of the wake-up sequencer
// ==============================================================================

`timescale 1ns / 1ps

module la_wake_model #(
    parameter int N_FAST = 52
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic rate,
    output logic pd,
    output logic fast,
    output logic ready,
    output logic rate_out,
    output logic asleep
);

    logic [1:0] en_seen;
    logic [1:0] rate_seen;
    logic       awake;
    logic       rate_set;
    int         cycles_settled;

    // en and rate as seen two clock edges late
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_seen   <= 2'b00;
            rate_seen <= 2'b00;
        end else begin
            en_seen   <= {en_seen[0], en};
            rate_seen <= {rate_seen[0], rate};
        end
    end

    // Cycles since the wake edge or the last change of rate, held once the
    // count is over
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            awake          <= 1'b0;
            rate_set       <= 1'b0;
            cycles_settled <= 0;
        end else if (!en_seen[1]) begin
            awake          <= 1'b0;
            rate_set       <= 1'b0;
            cycles_settled <= 0;
        end else if (!awake || rate_seen[1] != rate_set) begin
            awake          <= 1'b1;
            rate_set       <= rate_seen[1];
            cycles_settled <= 0;
        end else if (cycles_settled < N_FAST) begin
            cycles_settled <= cycles_settled + 1;
        end
    end

    assign pd       = !awake;
    assign fast     = awake && cycles_settled < N_FAST;
    assign ready    = awake && cycles_settled >= N_FAST;
    assign rate_out = rate_set;

    // The next clock edge must not reach the gated registers.
    assign asleep = !awake && !en_seen[1];

endmodule
