`timescale 1ns/1ps
module tb_seq_reset;

    parameter int N_RST   = 64;
    parameter int N_READY = 32768;
    // 1: en_int is low from before time zero, with no event at all, as a
    // d_cosim input starts; 0: unknown until the supply is defined.
    parameter bit LOW_AT_START = 1'b0;

    localparam realtime T = 1000.0;  // clock period, ns (1 MHz)

    logic clk     = 1'b0;
    logic en      = 1'b1;   // EN pin: tied high from t = 0
    logic bias_ok = LOW_AT_START ? 1'b0 : 1'bx;  // bias loop alive
    logic en_int = LOW_AT_START ? 1'b0 : 1'bx;
    logic rst, ready;

    // en_int = EN and bias_ok; a process, not a continuous assignment, so
    // that its start value makes no event at time zero.
    always @(en or bias_ok) en_int = en & bias_ok;

    quadsine_seq #(.N_RST(N_RST), .N_READY(N_READY)) dut (
        .clk(clk), .en_int(en_int), .rst(rst), .ready(ready)
    );

    always #(T / 2) clk = ~clk;

    // reference count and checks
    int      seed;
    int      failures        = 0;
    int      unknown_outputs = 0;
    int      samples         = 0;
    int      edges           = 0;   // rising clk edges since en_int rose
    bit      up              = 0;   // en_int high, counting
    bit      seen_low        = LOW_AT_START;  // en_int has been 0
    int      rst_fall_edge   = -1;
    int      ready_rise_edge = -1;
    int      rst_falls       = 0;   // completed reset counts
    int      ready_rises     = 0;   // completed settling counts
    int      async_checks    = 0;
    realtime last_posedge    = 0.0;

    task automatic fail(input string what);
        failures++;
        if (failures <= 20)
            $display("FAIL t=%0.3f us: %s (edges=%0d rst=%b ready=%b en_int=%b)",
                     $realtime / 1000.0, what, edges, rst, ready, en_int);
    endtask

    always @(posedge clk) begin
        last_posedge = $realtime;
        if (up) edges++;
    end

    always @(en_int) begin
        if (en_int === 1'b1) begin
            up              = 1;
            edges           = 0;
            rst_fall_edge   = -1;
            ready_rise_edge = -1;
        end else begin
            up = 0;
            if (en_int === 1'b0) seen_low = 1;
        end
    end

    always @(negedge clk) begin
        bit exp_rst, exp_ready;
        if (seen_low) begin
            samples++;
            if (!(rst === 1'b0 || rst === 1'b1) || !(ready === 1'b0 || ready === 1'b1)) begin
                unknown_outputs++;
                if (unknown_outputs <= 20)
                    $display("UNKNOWN t=%0.3f us: rst=%b ready=%b",
                             $realtime / 1000.0, rst, ready);
            end else begin
                if (en_int === 1'b1) begin
                    exp_rst   = (edges < N_RST + 2);
                    exp_ready = (edges >= N_RST + N_READY + 2);
                end else begin
                    exp_rst   = 1'b1;
                    exp_ready = 1'b0;
                end
                if (rst !== exp_rst || ready !== exp_ready)
                    fail($sformatf("expected rst=%b ready=%b", exp_rst, exp_ready));
                // First sample after the edge that changed an output.
                if (en_int === 1'b1 && rst === 1'b0 && rst_fall_edge < 0) begin
                    rst_fall_edge = edges;
                    rst_falls++;
                    $display("rst_fall_edge = %0d", rst_fall_edge);
                    if (rst_fall_edge != N_RST + 2)
                        fail($sformatf("rst fell at edge %0d, not %0d",
                                       rst_fall_edge, N_RST + 2));
                end
                if (en_int === 1'b1 && ready === 1'b1 && ready_rise_edge < 0) begin
                    ready_rise_edge = edges;
                    ready_rises++;
                    $display("ready_rise_edge = %0d", ready_rise_edge);
                    if (rst_fall_edge < 0 || ready_rise_edge - rst_fall_edge != N_READY)
                        fail($sformatf("READY came %0d edges after rst fell, not %0d",
                                       ready_rise_edge - rst_fall_edge, N_READY));
                end
            end
        end
    end

    // stimulus helpers
    // A random instant inside the next clock period, at least 0.15 T from
    // either edge, so that en_int never meets a clock edge.
    task automatic to_mid_period();
        int r;
        @(posedge clk);
        r = $unsigned($random(seed)) % 700;
        #(T * (0.15 + 0.001 * r));
    endtask

    // Until edges == n; the to_mid_period() that follows adds one edge.
    task automatic wait_edges(input int n);
        while (edges < n) @(posedge clk);
    endtask

    task automatic check_cleared(input string why);
        #1;  // 1 ns: far less than the time to the next clock edge
        async_checks++;
        if ($realtime - last_posedge < 1.5)
            fail({why, ": a clock edge came before the check"});
        if (rst !== 1'b1 || ready !== 1'b0)
            fail({why, ": not cleared asynchronously"});
    endtask

    // Every flop of the sequencer, from a seeded random draw, written in
    // place before any clock edge (a deposit).
    logic [31:0] dep;
    task static deposit_random();
        dep = $random(seed); dut.sync1 = dep[16];
        dep = $random(seed); dut.sync2 = dep[16];
        dep = $random(seed); dut.run   = dep[16];
        dep = $random(seed); dut.ready = dep[16];
        dep = $random(seed); dut.cnt   = dep[8 +: $bits(dut.cnt)];
        $display("random_init: sync1=%b sync2=%b run=%b ready=%b cnt=%0d",
                 dut.sync1, dut.sync2, dut.run, dut.ready, dut.cnt);
    endtask

    localparam int FULL = N_RST + N_READY + 2;

    // Watchdog, by count of clock periods (the sequence needs about
    // 5 FULL + 40 periods plus the bias_ok delay).
    initial begin
        #(T * (6 * FULL + 200));
        fail("watchdog: sequence did not finish");
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $display("bench_end");
        $finish;
    end

    initial begin
        int   r;
        realtime t_ok;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        $display("tb_seq_reset: N_RST=%0d N_READY=%0d LOW_AT_START=%0d seed=%0d random_init=%0d",
                 N_RST, N_READY, LOW_AT_START, seed, $test$plusargs("random_init"));
        // Part 4 needs a whole clock period between rst falling and READY.
        if (N_RST < 1 || N_READY < 2) fail("bench needs N_RST >= 1, N_READY >= 2");

        // 1. Supply ramp with EN tied high.
        if ($test$plusargs("random_init")) deposit_random();
        #100 bias_ok = 1'b0;                 // logic supply defined
        check_cleared("en_int low before the first clock edge");
        r = $unsigned($random(seed)) % 7000;
        t_ok = 2000.0 + r;                   // bias up 2 to 9 us after t = 0
        // keep the rise 0.15 T away from the clock edges (at 500 + k T)
        while ((t_ok - 500.0) - T * $floor((t_ok - 500.0) / T) < 0.15 * T ||
               (t_ok - 500.0) - T * $floor((t_ok - 500.0) / T) > 0.85 * T)
            t_ok = t_ok + 0.1 * T;
        #(t_ok - 100.0) bias_ok = 1'b1;
        $display("bias_ok rises at %0.3f us", $realtime / 1000.0);
        wait_edges(2 * FULL + 8);            // full count, then no wrap

        // 2. EN falls after READY, rises again.
        to_mid_period(); en = 1'b0; check_cleared("EN low after READY");
        repeat (3) @(posedge clk);
        to_mid_period(); en = 1'b1;

        // 3. bias_ok falls inside the reset count.
        wait_edges(N_RST / 2 + 1);        // falls at edge N_RST/2 + 2
        to_mid_period(); bias_ok = 1'b0; check_cleared("bias_ok low in reset count");
        repeat (2) @(posedge clk);
        to_mid_period(); bias_ok = 1'b1;

        // 4. EN falls inside the settling count.
        wait_edges(N_RST + 1 + (N_READY + 1) / 2); // falls at edge N_RST + 2 + (N_READY+1)/2
        to_mid_period(); en = 1'b0; check_cleared("EN low in settling count");
        repeat (2) @(posedge clk);
        to_mid_period(); en = 1'b1;

        // 5. A 2 ns glitch on en_int once the synchroniser has started.
        wait_edges(1);                       // falls at edge 2
        to_mid_period(); bias_ok = 1'b0; check_cleared("2 ns glitch");
        #1 bias_ok = 1'b1;

        // 6. The full count once more.
        wait_edges(FULL + 4);
        @(negedge clk);
        @(posedge clk);

        // Each part must have reached its checks.
        if (rst_falls != 3)
            fail($sformatf("%0d reset counts completed, expected 3", rst_falls));
        if (ready_rises != 2)
            fail($sformatf("%0d settling counts completed, expected 2", ready_rises));
        if (async_checks != 5)
            fail($sformatf("%0d asynchronous checks, expected 5", async_checks));
        if (samples < 2 * FULL)
            fail($sformatf("only %0d samples", samples));
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $display("bench_end");
        $finish;
    end

endmodule
