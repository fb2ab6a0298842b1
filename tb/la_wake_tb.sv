// ==============================================================================
// la_wake_tb.sv    Self-checking testbench of the wake-up sequencer
// ==============================================================================

`timescale 1ns / 1ps

// ==============================================================================
// Top level
// ==============================================================================

module la_wake_tb;

    localparam realtime TIME_LIMIT = 2_000_000.0;

    logic done_default;
    logic done_short;
    int   failures_default;
    int   failures_short;
    int   unknown_default;
    int   unknown_short;

    // The RTL's default count, and a short count
    la_wake_check #(
        .N_FAST   (52),
        .OVERRIDE (1'b0),
        .SEED     (52)
    ) default_count (
        .done            (done_default),
        .failures        (failures_default),
        .unknown_outputs (unknown_default)
    );

    la_wake_check #(
        .N_FAST   (5),
        .OVERRIDE (1'b1),
        .SEED     (5)
    ) short_count (
        .done            (done_short),
        .failures        (failures_short),
        .unknown_outputs (unknown_short)
    );

    // Figures
    initial begin
        wait (done_default === 1'b1 && done_short === 1'b1);
        $display("failures = %0d", failures_default + failures_short);
        $display("unknown_outputs = %0d", unknown_default + unknown_short);
        $finish(0);
    end

    // Watchdog
    initial begin
        #(TIME_LIMIT);
        $display("FAIL watchdog at %0.3f ns: the stimulus did not finish", $realtime);
        $display("failures = %0d", failures_default + failures_short + 1);
        $display("unknown_outputs = %0d", unknown_default + unknown_short);
        $finish(0);
    end

endmodule

// ==============================================================================
// One sequencer with its model, stimulus and checks
// ==============================================================================

module la_wake_check #(
    parameter int N_FAST   = 52,
    parameter bit OVERRIDE = 1'b1,
    parameter int SEED     = 1
) (
    output logic done,
    output int   failures,
    output int   unknown_outputs
);

    localparam realtime PERIOD    = 8.0;
    localparam realtime TOLERANCE = 0.001;

    logic clk   = 1'b0;
    logic rst_n = 1'b1;
    logic en    = 1'b0;
    logic rate  = 1'b0;
    logic pd;
    logic fast;
    logic ready;
    logic rate_out;
    logic model_pd;
    logic model_fast;
    logic model_ready;
    logic model_rate_out;
    logic model_asleep;

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------------
    // Design and model
    // ------------------------------------------------------------------------------

    if (OVERRIDE) begin : rtl
        la_wake #(.N_FAST(N_FAST)) dut (
            .clk      (clk),
            .rst_n    (rst_n),
            .en       (en),
            .rate     (rate),
            .pd       (pd),
            .fast     (fast),
            .ready    (ready),
            .rate_out (rate_out)
        );
    end else begin : rtl
        la_wake dut (
            .clk      (clk),
            .rst_n    (rst_n),
            .en       (en),
            .rate     (rate),
            .pd       (pd),
            .fast     (fast),
            .ready    (ready),
            .rate_out (rate_out)
        );
    end

    la_wake_model #(.N_FAST(N_FAST)) model (
        .clk      (clk),
        .rst_n    (rst_n),
        .en       (en),
        .rate     (rate),
        .pd       (model_pd),
        .fast     (model_fast),
        .ready    (model_ready),
        .rate_out (model_rate_out),
        .asleep   (model_asleep)
    );

    // ------------------------------------------------------------------------------
    // Reporting
    // ------------------------------------------------------------------------------

    task automatic report(input string check, input string detail);
        $display("FAIL %s at %0.3f ns (N_FAST %0d): %s", check, $realtime, N_FAST, detail);
    endtask

    task automatic fail(input string check, input string detail);
        failures++;
        report(check, detail);
    endtask

    function automatic string outputs(input logic [3:0] value);
        return $sformatf("pd %b fast %b ready %b rate_out %b", value[3], value[2], value[1], value[0]);
    endfunction

    // Icarus 13's $isunknown reads a concatenation of scalars as unknown even
    // when every bit is known, so the reduction XOR is used instead.
    function automatic bit unknown(input logic [7:0] value);
        return (^value) === 1'bx;
    endfunction

    // ------------------------------------------------------------------------------
    // Checks at the rising edge
    // ------------------------------------------------------------------------------

    // Every value read here is the one left by the previous edge, because the
    // sequencer and the model update their registers with nonblocking
    // assignments.

    logic    reset_seen      = 1'b0;
    logic    reset_in_window = 1'b1;
    logic    asleep_at_edge  = 1'b0;
    int      gated_edges     = 0;
    logic    rise_pending    = 1'b0;
    logic    fall_pending    = 1'b0;
    logic    rate_pending    = 1'b0;
    realtime en_rise_time    = 0.0;
    realtime en_fall_time    = 0.0;
    realtime rate_time       = 0.0;

    always @(posedge clk) begin
        if (reset_seen) begin
            if ({pd, fast, ready, rate_out} !== {model_pd, model_fast, model_ready, model_rate_out})
                fail("model_edge", $sformatf("%s, model %s", outputs({pd, fast, ready, rate_out}),
                                             outputs({model_pd, model_fast, model_ready, model_rate_out})));

            if (unknown({pd, fast, ready, rate_out})) begin
                unknown_outputs++;
                report("known_outputs", outputs({pd, fast, ready, rate_out}));
            end
        end

        asleep_at_edge = model_asleep;

        if (rise_pending && $realtime - en_rise_time > 3.0 * PERIOD + TOLERANCE) begin
            rise_pending = 1'b0;
            fail("en_to_pd", "pd still high three periods after en rose");
        end
        if (fall_pending && $realtime - en_fall_time > 3.0 * PERIOD + TOLERANCE) begin
            fall_pending = 1'b0;
            fail("en_to_pd", "pd still low three periods after en fell");
        end
        if (rate_pending && $realtime - rate_time > 3.0 * PERIOD + TOLERANCE) begin
            rate_pending = 1'b0;
            fail("rate_to_rate_out", "rate_out still apart from rate three periods after rate moved");
        end
    end

    // ------------------------------------------------------------------------------
    // Checks at mid-cycle
    // ------------------------------------------------------------------------------

    logic [3:0] last_outputs      = 4'bxxxx;
    int         fast_cycles       = 0;
    int         cycles_since_rise = 0;
    int         counts_done       = 0;
    int         counts_cut        = 0;
    int         sleep_cycles      = 0;
    int         sleep_edges       = 0;
    int         rate_ready_moves  = 0;
    int         rate_restarts     = 0;
    int         rate_last_edge    = 0;
    int         rate_high_wakes   = 0;
    logic       rate_at_ready     = 1'bx;
    logic       fast_rose;
    logic       fast_fell;
    logic       ready_rose;
    logic       ready_fell;
    logic       pd_rose;
    logic       pd_fell;
    logic       rate_moved;

    always @(posedge rtl.dut.gated_clk) gated_edges++;

    always @(negedge clk) begin
        if (ready === 1'b1 && last_outputs[1] !== 1'b1)
            rate_at_ready = rate_out;

        if (reset_seen) begin

            // Model
            if ({pd, fast, ready, rate_out} !== {model_pd, model_fast, model_ready, model_rate_out})
                fail("model_mid", $sformatf("%s, model %s", outputs({pd, fast, ready, rate_out}),
                                            outputs({model_pd, model_fast, model_ready, model_rate_out})));

            if (rst_n && !reset_in_window && !unknown({pd, fast, ready, rate_out, last_outputs})) begin

                // One state at a time
                if (pd + fast + ready != 1)
                    fail("one_hot", outputs({pd, fast, ready, rate_out}));

                // Gated clock
                if (asleep_at_edge) begin
                    sleep_cycles++;
                    if (gated_edges != 0) begin
                        sleep_edges += gated_edges;
                        fail("sleep_clock", $sformatf("%0d gated clock edges in sleep", gated_edges));
                    end
                end else if (gated_edges != 1) begin
                    fail("awake_clock", $sformatf("%0d gated clock edges in an awake cycle", gated_edges));
                end

                // Length of fast, without the model. A change of rate_out
                // while fast stays high restarts the count.
                fast_rose  = fast && !last_outputs[2];
                fast_fell  = !fast && last_outputs[2];
                ready_rose = ready && !last_outputs[1];
                ready_fell = !ready && last_outputs[1];
                pd_rose    = pd && !last_outputs[3];
                pd_fell    = !pd && last_outputs[3];
                rate_moved = rate_out != last_outputs[0];

                if (fast && !fast_rose && rate_moved) begin
                    rate_restarts++;
                    if (fast_cycles == N_FAST)
                        rate_last_edge++;
                end

                if (fast_rose || (fast && rate_moved))
                    fast_cycles = 1;
                else if (fast)
                    fast_cycles++;

                if (fast_rose)
                    cycles_since_rise = 1;
                else if (fast)
                    cycles_since_rise++;

                if (fast && fast_cycles == N_FAST + 1)
                    fail("fast_count", $sformatf("fast still high after %0d cycles", N_FAST));

                if (fast_fell && ready_rose) begin
                    counts_done++;
                    if (fast_cycles != N_FAST)
                        fail("fast_count", $sformatf("fast high %0d cycles", fast_cycles));
                    if (cycles_since_rise < N_FAST)
                        fail("ready_early", $sformatf("ready rose %0d cycles after fast", cycles_since_rise));
                end else if (fast_fell) begin
                    counts_cut++;
                    if (!pd_rose)
                        fail("fast_fall", "fast fell with neither ready nor pd rising");
                end else if (ready_rose) begin
                    fail("ready_rise", "ready rose on an edge where fast did not fall");
                end

                if (ready_fell && fast_rose && rate_moved)
                    rate_ready_moves++;
                else if (ready_fell && !pd_rose)
                    fail("ready_fall", "ready fell with neither pd rising nor rate_out moving");

                // Rate, without the model
                if (pd_fell && rate_out)
                    rate_high_wakes++;
                if (pd && rate_out)
                    fail("sleep_rate", "rate_out high in power-down");
                if (ready && rate_out !== rate_at_ready)
                    fail("ready_rate", $sformatf("rate_out %b with ready high, %b when ready rose",
                                                 rate_out, rate_at_ready));
            end else begin
                fast_cycles       = 0;
                cycles_since_rise = 0;
            end
        end

        last_outputs    = {pd, fast, ready, rate_out};
        gated_edges     = 0;
        reset_in_window = !rst_n;
    end

    // ------------------------------------------------------------------------------
    // Reset
    // ------------------------------------------------------------------------------

    int resets_in_count = 0;
    int rate_in_reset   = 0;

    always @(negedge rst_n) begin
        reset_seen      = 1'b1;
        reset_in_window = 1'b1;
        rise_pending    = 1'b0;
        fall_pending    = 1'b0;
        rate_pending    = 1'b0;
        if (fast === 1'b1)
            resets_in_count++;

        #(0.5);
        if (!rst_n && {pd, fast, ready, rate_out} !== 4'b1000)
            fail("reset_async", $sformatf("%s 0.5 ns into reset", outputs({pd, fast, ready, rate_out})));
    end

    // ------------------------------------------------------------------------------
    // en to pd latency, without the model
    // ------------------------------------------------------------------------------

    // A latency is measured only from a settled state: en steady for two
    // periods before it changes, so that both synchroniser flops hold its old
    // value, and pd already at the matching level.

    realtime en_steady_since = 0.0;
    int      rises_measured  = 0;
    int      falls_measured  = 0;

    always @(en) begin
        rate_pending = 1'b0;
        if (en) begin
            fall_pending = 1'b0;
            rise_pending = rst_n === 1'b1 && pd === 1'b1
                           && $realtime - en_steady_since >= 2.0 * PERIOD;
            en_rise_time = $realtime;
        end else begin
            rise_pending = 1'b0;
            fall_pending = rst_n === 1'b1 && pd === 1'b0
                           && $realtime - en_steady_since >= 2.0 * PERIOD;
            en_fall_time = $realtime;
        end
        en_steady_since = $realtime;
    end

    always @(pd) begin
        if (pd === 1'b0 && rise_pending) begin
            rise_pending = 1'b0;
            rises_measured++;
            check_latency("en_to_pd", "en rise to pd fall", $realtime - en_rise_time);
        end
        if (pd === 1'b1 && fall_pending) begin
            fall_pending = 1'b0;
            falls_measured++;
            check_latency("en_to_pd", "en fall to pd rise", $realtime - en_fall_time);
        end
    end

    task automatic check_latency(input string check, input string what, input realtime latency);
        if (latency < 2.0 * PERIOD - TOLERANCE || latency > 3.0 * PERIOD + TOLERANCE)
            fail(check, $sformatf("%s took %0.3f ns, %0.2f periods", what, latency, latency / PERIOD));
    endtask

    // ------------------------------------------------------------------------------
    // rate to rate_out latency, without the model
    // ------------------------------------------------------------------------------

    // Measured awake only, with en and rate each steady for two periods before
    // rate changes and rate_out at the old level. A change of en cancels it.

    realtime rate_steady_since = 0.0;
    int      rate_measured     = 0;
    int      rate_in_sleep     = 0;

    always @(rate) begin
        rate_pending = rst_n === 1'b1 && en === 1'b1 && pd === 1'b0 && rate_out === !rate
                       && $realtime - en_steady_since >= 2.0 * PERIOD
                       && $realtime - rate_steady_since >= 2.0 * PERIOD;
        rate_time         = $realtime;
        rate_steady_since = $realtime;

        if (rst_n === 1'b0)
            rate_in_reset++;
        else if (model_asleep === 1'b1)
            rate_in_sleep++;
    end

    always @(rate_out) begin
        if (rate_pending && rate_out === rate) begin
            rate_pending = 1'b0;
            rate_measured++;
            check_latency("rate_to_rate_out", "rate to rate_out", $realtime - rate_time);
        end
    end

    // ------------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------------

    realtime phases[8] = '{0.35, 1.6, 2.95, 4.0, 4.45, 5.8, 7.2, 7.95};
    int      seed      = SEED;

    // Wait for a number of rising edges, then a phase offset in ns.
    task automatic after(input int cycles, input realtime offset);
        repeat (cycles) @(posedge clk);
        #(offset);
    endtask

    // A phase between 1 ps and 7.999 ns after a rising edge, never on one
    function automatic realtime random_phase();
        return (1 + $unsigned($random(seed)) % 7999) / 1000.0;
    endfunction

    function automatic int random_below(input int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    int pulse_cycles[$];
    int fall_cycles[$];
    int reset_cycles[$];
    int rate_cycles[$];
    int cycles;
    int choice;

    initial begin
        done            = 1'b0;
        failures        = 0;
        unknown_outputs = 0;

        if (!OVERRIDE && rtl.dut.N_FAST != N_FAST)
            fail("default_count", $sformatf("the RTL's default N_FAST is %0d", rtl.dut.N_FAST));

        // Power-on reset
        #(1.0);
        rst_n = 1'b0;
        after(3, 5.3);
        rst_n = 1'b1;
        after(10, 1.0);

        // Wake and sleep at every phase
        foreach (phases[i]) begin
            after(1, phases[i]);
            en = 1'b1;
            after(N_FAST + 8, phases[(i + 3) % 8]);
            en = 1'b0;
            after(12, 0.5);
        end

        // Pulses shorter than the count
        foreach (phases[i]) begin
            after(1, phases[i]);
            en = 1'b1;
            #(0.4 + 0.9 * i);
            en = 1'b0;
            after(6, 2.0);
        end
        pulse_cycles = '{1, 2, 3, 4, N_FAST / 2, N_FAST - 1};
        foreach (pulse_cycles[i]) begin
            after(1, phases[i]);
            en = 1'b1;
            after(pulse_cycles[i], phases[7 - i]);
            en = 1'b0;
            after(8, 3.0);
        end

        // en falling during the count, up to its last edges
        fall_cycles = '{3, N_FAST / 2 + 2, N_FAST - 2, N_FAST - 1, N_FAST, N_FAST + 1, N_FAST + 2};
        foreach (fall_cycles[i]) begin
            after(1, phases[(i + 2) % 8]);
            en = 1'b1;
            after(fall_cycles[i], phases[(i + 5) % 8]);
            en = 1'b0;
            after(8, 1.0);
        end

        // en toggling every cycle, then every two and three
        for (int step = 1; step <= 3; step++) begin
            repeat (40) begin
                after(step, 2.2 + step);
                en = !en;
            end
            en = 1'b0;
            after(10, 0.7);
        end

        // Reset in the middle of the count, on its last cycle and once ready
        reset_cycles = '{N_FAST / 2 + 2, N_FAST + 2, N_FAST + 6};
        foreach (reset_cycles[i]) begin
            after(1, 1.1);
            en = 1'b1;
            after(reset_cycles[i], phases[(i + 1) % 8]);
            rst_n = 1'b0;
            after(1 + i, phases[(i + 4) % 8]);
            rst_n = 1'b1;
            after(N_FAST + 8, 3.4);
            en = 1'b0;
            after(10, 0.9);
        end

        // Reset released with en already high
        after(1, 3.3);
        rst_n = 1'b0;
        after(1, 2.0);
        en = 1'b1;
        after(2, 5.0);
        rst_n = 1'b1;
        after(N_FAST + 8, 1.0);
        en = 1'b0;
        after(10, 1.0);

        // rate moving once ready, at every phase
        after(1, 2.6);
        en = 1'b1;
        after(N_FAST + 8, 1.3);
        foreach (phases[i]) begin
            after(1, phases[i]);
            rate = !rate;
            after(N_FAST + 6, 0.5);
        end
        en = 1'b0;
        after(10, 1.0);

        // rate moving with en, then during the count up to its last edges.
        // Both pass the same synchroniser depth, so a change N_FAST cycles
        // after en reaches rate_out on the edge where the count would end.
        rate_cycles = '{0, 1, 2, 3, N_FAST / 2, N_FAST - 2, N_FAST - 1, N_FAST, N_FAST + 1};
        foreach (rate_cycles[i]) begin
            after(1, phases[(i + 6) % 8]);
            en = 1'b1;
            if (rate_cycles[i] > 0)
                after(rate_cycles[i], phases[(i + 1) % 8]);
            rate = !rate;
            after(N_FAST + 8, 2.5);
            en = 1'b0;
            after(10, 1.0);
        end

        // Two changes in one count, the second on its last edge
        after(1, 4.2);
        en = 1'b1;
        after(N_FAST / 2, 4.2);
        rate = !rate;
        after(N_FAST, 4.2);
        rate = !rate;
        after(N_FAST + 8, 0.3);
        en = 1'b0;
        after(10, 1.0);

        // rate moving in sleep every cycle, then every two and three
        for (int step = 1; step <= 3; step++) begin
            repeat (12) begin
                after(step, 1.7 + step);
                rate = !rate;
            end
        end

        // Wakes with rate high, and with rate moving a cycle before en
        foreach (phases[i]) begin
            after(2, phases[i]);
            rate = i % 2 == 0;
            after(1, phases[(i + 5) % 8]);
            en = 1'b1;
            after(N_FAST + 8, 0.5);
            en = 1'b0;
            after(12, 0.5);
        end

        // rate moving in reset, with en high
        after(1, 2.1);
        en = 1'b1;
        after(N_FAST + 8, 5.5);
        rst_n = 1'b0;
        after(1, 1.4);
        rate = !rate;
        after(2, 6.1);
        rst_n = 1'b1;
        after(N_FAST + 8, 0.6);
        rst_n = 1'b0;
        after(1, 3.9);
        rate = !rate;
        after(1, 0.8);
        rate = !rate;
        after(1, 2.2);
        rate = !rate;
        after(1, 4.4);
        rst_n = 1'b1;
        after(N_FAST + 8, 2.0);
        en = 1'b0;
        after(10, 1.0);

        // Random en, rate and reset at random phases
        repeat (800) begin
            cycles = random_below(2) ? 1 + random_below(4) : 1 + random_below(N_FAST + 12);
            after(cycles, random_phase());
            choice = random_below(25);
            if (choice == 0) begin
                rst_n = 1'b0;
                after(1 + random_below(3), random_phase());
                rst_n = 1'b1;
            end else if (choice < 10) begin
                rate = !rate;
            end else begin
                en = !en;
            end
        end
        en = 1'b0;
        after(12, 1.0);

        // Cases reached
        if (counts_done == 0)     fail("coverage", "no count ran to its end");
        if (counts_cut == 0)      fail("coverage", "no count was cut short by en");
        if (resets_in_count == 0) fail("coverage", "no reset came during a count");
        if (rises_measured == 0)  fail("coverage", "no en rise to pd fall was measured");
        if (falls_measured == 0)  fail("coverage", "no en fall to pd rise was measured");
        if (sleep_cycles == 0)    fail("coverage", "no cycle was checked in sleep");
        if (rate_ready_moves == 0) fail("coverage", "no change of rate_out once ready");
        if (rate_restarts == 0)    fail("coverage", "no count restarted by rate");
        if (rate_last_edge == 0)   fail("coverage", "no rate change on the last edge of a count");
        if (rate_high_wakes == 0)  fail("coverage", "no wake with rate high");
        if (rate_in_sleep == 0)    fail("coverage", "no change of rate in sleep");
        if (rate_in_reset == 0)    fail("coverage", "no change of rate in reset");
        if (rate_measured == 0)    fail("coverage", "no rate to rate_out latency was measured");

        if ($test$plusargs("summary"))
            $display("summary (N_FAST %0d): %0d counts run to the end, %0d cut, %0d resets in a count, %0d and %0d latencies, %0d sleep cycles with %0d gated edges",
                     N_FAST, counts_done, counts_cut, resets_in_count, rises_measured, falls_measured,
                     sleep_cycles, sleep_edges);
        if ($test$plusargs("summary"))
            $display("summary (N_FAST %0d): %0d rate changes once ready, %0d restarts with %0d on the last edge, %0d wakes with rate high, %0d rate changes in sleep and %0d in reset, %0d rate latencies",
                     N_FAST, rate_ready_moves, rate_restarts, rate_last_edge, rate_high_wakes,
                     rate_in_sleep, rate_in_reset, rate_measured);

        done = 1'b1;
    end

endmodule
