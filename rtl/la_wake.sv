// ==============================================================================
// la_wake.sv    Wake-up sequencer of the perlim offset loop
// ==============================================================================

`timescale 1ns / 1ps

module la_wake #(
    parameter int N_FAST = 52
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic rate,
    output logic pd,
    output logic fast,
    output logic ready,
    output logic rate_out
);

    localparam int COUNT_BITS = $clog2(N_FAST + 1);

    logic                  en_meta;
    logic                  en_sync;
    logic                  rate_meta;
    logic                  rate_sync;
    logic                  gate_open;
    logic                  gate_held;
    logic                  gated_clk;
    logic [COUNT_BITS-1:0] count;

    // ------------------------------------------------------------------------------
    // Synchronisers
    // ------------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_meta   <= 1'b0;
            en_sync   <= 1'b0;
            rate_meta <= 1'b0;
            rate_sync <= 1'b0;
        end else begin
            en_meta   <= en;
            en_sync   <= en_meta;
            rate_meta <= rate;
            rate_sync <= rate_meta;
        end
    end

    // ------------------------------------------------------------------------------
    // Clock gate
    // ------------------------------------------------------------------------------

    // The gate stays open until the edge that sets pd has passed, and its
    // enable comes from flip-flops alone, held by a latch while clk is high.
    assign gate_open = en_sync | ~pd;

    always_latch begin
        if (!clk) gate_held = gate_open;
    end

    assign gated_clk = clk & gate_held;

    // ------------------------------------------------------------------------------
    // Power-down, fast settle, ready and rate
    // ------------------------------------------------------------------------------

    // The macro's rate pin is driven by rate_out rather than by rate_sync, so
    // that ready is already low on the edge at which the setting moves. A
    // change on the last edge of the count restarts it, and ready only rises
    // after a whole count at the new setting.
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            pd       <= 1'b1;
            fast     <= 1'b0;
            ready    <= 1'b0;
            count    <= '0;
            rate_out <= 1'b0;
        end else if (!en_sync) begin
            pd       <= 1'b1;
            fast     <= 1'b0;
            ready    <= 1'b0;
            count    <= '0;
            rate_out <= 1'b0;
        end else if (pd) begin
            pd       <= 1'b0;
            fast     <= 1'b1;
            count    <= '0;
            rate_out <= rate_sync;
        end else if (rate_sync != rate_out) begin
            fast     <= 1'b1;
            ready    <= 1'b0;
            count    <= '0;
            rate_out <= rate_sync;
        end else if (fast) begin
            count <= count + 1'b1;
            if (count == COUNT_BITS'(N_FAST - 1)) begin
                fast  <= 1'b0;
                ready <= 1'b1;
            end
        end
    end

endmodule
