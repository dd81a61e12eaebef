`timescale 1ns/1ps

module model_run;

    real t_en, t_stop, record_step;
    string record;
    int fd;

    logic en = 1'b0;
    logic clk = 1'b0;
    logic rst, ready;
    real v1, v2, vpp_held, steer;

    quadsine_seq sequencer (.clk(clk), .en_int(en), .rst(rst), .ready(ready));
    quadsine_model oscillator (.en(en), .rst(rst), .v1(v1), .v2(v2), .vpp_held(vpp_held), .steer(steer));

    // 1 MHz from half a period after EN, as in the transistor bench
    initial begin
        if (!$value$plusargs("t_en=%g", t_en) || !$value$plusargs("t_stop=%g", t_stop)
                || !$value$plusargs("record_step=%g", record_step) || !$value$plusargs("record=%s", record))
            $fatal(1, "model_run: plusargs +t_en, +t_stop, +record_step and +record are needed");
        fd = $fopen(record, "w");
        if (fd == 0)
            $fatal(1, "model_run: cannot write %s", record);
        #(t_en * 1e9) en = 1'b1;
        #500;
        forever begin
            clk = 1'b1;
            #500 clk = 1'b0;
            #500;
        end
    end

    initial begin
        #1;
        forever begin
            #(record_step * 1e9);
            $fdisplay(fd, "%.9e %.9e %.9e %.9e %.9e %0d", $realtime * 1e-9, v1, v2, vpp_held, steer, rst);
        end
    end

    initial begin
        #1;
        #(t_stop * 1e9);
        $fclose(fd);
        $display("model_run_end");
        $finish(0);
    end

endmodule
