`timescale 1ns/1ps
module quadsine_seq #(
    parameter int N_RST   = 64,     // clocks of integrator reset
    parameter int N_READY = 32768   // clocks from rst falling to ready
) (
    input  logic clk,
    input  logic en_int,   // asynchronous; low clears everything
    output logic rst,      // 1: hold the PI integrator at its preset
    output logic ready     // 1: amplitude settled
);

    localparam int N_MAX = (N_RST > N_READY) ? N_RST : N_READY;
    localparam int W     = (N_MAX > 1) ? $clog2(N_MAX) : 1;

    // Elaboration guard: a count of zero would need a different datapath.
    if (N_RST < 1 || N_READY < 1) begin : g_bad_param
        $error("quadsine_seq: N_RST and N_READY must be at least 1");
    end

    logic         sync1, sync2;  // two-flop synchroniser of en_int
    logic         run;           // 1 once the reset count has run out
    logic [W-1:0] cnt;           // shared counter: reset phase, then settling

    // Asynchronous clear of every flop, active low. In silicon it is a
    // level: en_int low holds all flops at zero. A simulator's always_ff
    // wakes only on its falling edge, and an input that is already low
    // when simulation starts (d_cosim starts its inputs so) has none, so
    // the flops would stay unknown until the first clock edge. In
    // simulation clr_n therefore starts high and follows en_int from
    // 1 ps on; synthesis (SYNTHESIS defined) wires en_int straight in.
    logic clr_n;
`ifdef SYNTHESIS
    assign clr_n = en_int;
`else
    initial begin
        clr_n = 1'b1;
        #0.001 clr_n = en_int;
        forever @(en_int) clr_n = en_int;
    end
`endif

    // The first flop's D is tied high and its clear is en_int, so a late
    // release (recovery violation) can only make it metastable; sync2
    // gives it a full clock period to resolve.
    always_ff @(posedge clk or negedge clr_n) begin
        if (!clr_n) begin
            sync1 <= 1'b0;
            sync2 <= 1'b0;
        end else begin
            sync1 <= 1'b1;
            sync2 <= sync1;
        end
    end

    logic last_rst, last_ready;
    assign last_rst   = (cnt == W'(N_RST - 1));
    assign last_ready = (cnt == W'(N_READY - 1));

    // One counter serves both phases: it counts the N_RST reset clocks,
    // restarts at zero when run rises, then counts the N_READY settling
    // clocks and stops when ready rises (saturation, no wrap).
    always_ff @(posedge clk or negedge clr_n) begin
        if (!clr_n) begin
            cnt   <= '0;
            run   <= 1'b0;
            ready <= 1'b0;
        end else if (sync2 && !ready) begin
            if (!run) begin
                if (last_rst) begin
                    run <= 1'b1;
                    cnt <= '0;
                end else begin
                    cnt <= cnt + 1'b1;
                end
            end else if (last_ready) begin
                ready <= 1'b1;
            end else begin
                cnt <= cnt + 1'b1;
            end
        end
    end

    assign rst = ~run;

endmodule
