`timescale 1ns/1ps

module tb_seq_model;

    parameter int N_RST   = 64;
    parameter int N_READY = 32768;
    parameter int N_FINAL = 10;

    localparam real T_EN = 10e3;      // ns
    localparam real T_CLK = 1000.0;   // ns
    localparam real BAND = 0.05;

    logic en = 1'b0;
    logic clk = 1'b0;
    logic rst, ready;
    real v1, v2, vpp_held, steer;

    quadsine_seq #(.N_RST(N_RST), .N_READY(N_READY)) sequencer (.clk(clk), .en_int(en), .rst(rst), .ready(ready));
    quadsine_model oscillator (.en(en), .rst(rst), .v1(v1), .v2(v2), .vpp_held(vpp_held), .steer(steer));

    real target, step;
    int failures = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %.4f ms: %s", $realtime * 1e-6, what);
    endtask

    // EN, then 1 MHz from half a period later
    initial begin
        if (!$value$plusargs("target=%g", target) || !$value$plusargs("step=%g", step))
            $fatal(1, "tb_seq_model: plusargs +target and +step are needed");
        #(T_EN) en = 1'b1;
        #(T_CLK / 2);
        forever begin
            clk = 1'b1;
            #(T_CLK / 2) clk = 1'b0;
            #(T_CLK / 2);
        end
    end

    // rising edges since EN, with RST and READY checked between edges
    int edges = 0;
    int rst_edge = -1;
    int ready_edge = -1;
    real ready_time = -1.0;

    always @(posedge clk)
        if (en)
            edges++;

    always @(negedge clk) begin
        if (rst !== 1'b1 && rst_edge < 0) begin
            rst_edge = edges;
            if (edges != N_RST + 2)
                fail($sformatf("RST fell after edge %0d, expected %0d", edges, N_RST + 2));
        end
        if (ready === 1'b1 && ready_edge < 0) begin
            ready_edge = edges;
            ready_time = $realtime;
            if (edges != N_RST + N_READY + 2)
                fail($sformatf("READY rose after edge %0d, expected %0d", edges, N_RST + N_READY + 2));
        end
        if (rst_edge < 0 && ready !== 1'b0)
            fail("READY is not low while RST is high");
        if (rst_edge >= 0 && rst !== 1'b0)
            fail("RST came back after it fell");
    end

    // V1's peak to peak over each cycle of V2, from the outputs
    real cycle_max = 0.0, cycle_min = 0.0, v2_last = 0.0;
    real pp [$];
    real pp_end [$];

    initial begin
        #1;
        forever begin
            #(step * 1e9);
            if (en && !rst) begin
                if (v1 > cycle_max)
                    cycle_max = v1;
                if (v1 < cycle_min)
                    cycle_min = v1;
                if (v2_last < 0.0 && v2 >= 0.0) begin
                    pp.push_back(cycle_max - cycle_min);
                    pp_end.push_back($realtime);
                    cycle_max = v1;
                    cycle_min = v1;
                end
            end
            v2_last = v2;
        end
    end

    // settled by READY: the last cycles before it inside the band
    real last_out;
    int counted;

    initial begin
        #(T_EN + (N_RST + N_READY + 2) * T_CLK + 2 * T_CLK);
        if (ready_edge < 0)
            fail("READY did not rise");
        if (rst_edge < 0)
            fail("RST did not fall");
        counted = 0;
        last_out = -1.0;
        foreach (pp[k]) begin
            if (pp_end[k] <= ready_time || ready_time < 0.0) begin
                if (pp[k] > (1.0 + BAND) * target || pp[k] < (1.0 - BAND) * target)
                    last_out = pp_end[k];
                counted++;
            end
        end
        if (counted < N_FINAL + 1)
            fail($sformatf("%0d cycles of V1 before READY, more than %0d needed", counted, N_FINAL));
        else begin
            for (int k = counted - N_FINAL; k < counted; k++)
                if (pp[k] > (1.0 + BAND) * target || pp[k] < (1.0 - BAND) * target)
                    fail($sformatf("V1 at %.1f mVpp at %.3f ms, outside %.0f%% of %.1f mVpp",
                                   pp[k] * 1e3, pp_end[k] * 1e-6, BAND * 100, target * 1e3));
            $display("cycles_before_ready = %0d", counted);
            $display("last_vpp_mv = %.2f", pp[counted - 1] * 1e3);
            $display("settled_ms = %.4f", ((last_out < 0.0 ? pp_end[0] : last_out) - T_EN) * 1e-6);
        end
        $display("rst_fall_edge = %0d", rst_edge);
        $display("ready_rise_edge = %0d", ready_edge);
        $display("ready_ms = %.4f", (ready_time - T_EN) * 1e-6);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
