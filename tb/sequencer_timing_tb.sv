// sequencer_timing_tb: the sequencer's edges, one mode
// prints every edge of every output for scripts/timing.py, which makes ngspice PWL sources of them
//
//   vvp build/rtl/sequencer_timing_tb.vvp +mode=0|1 +reads=N +stretch=S
//
// mode: 0 fast, 1 slow. reads: reads to record after the first read's start. stretch: clock
// period multiplier (1 = 200 MHz; 10 stretches every phase 10x). Output lines:
//   EDGE <line> <time_ns> <level>   every edge of rst clamp csen rsel bias_en shs shr mode_q
//                                   sample_s sample_r valid, from t = 0
//   START <time_ns>                 the first read's start (rsel rising)
//   DONE <time_ns>                  end of recording: the first read's start + reads x read length
`timescale 1ns/1ps

module sequencer_timing_tb;
    int  mode_arg = 0, reads = 8, stretch = 1;
    real half = 2.5;
    logic clk = 1'b0, rst_n = 1'b0, mode = 1'b0, run = 1'b0;
    logic rst, clamp, csen, rsel, bias_en, shs, shr, mode_q, sample_s, sample_r, valid;
    logic [3:0] row;
    real t_start = -1.0;

    sequencer dut (.clk, .rst_n, .mode, .run, .rst, .clamp, .csen, .rsel, .bias_en, .shs, .shr,
                   .mode_q, .row, .sample_s, .sample_r, .valid);

    task automatic show(input string nm, input logic v);
        $display("EDGE %s %0.4f %0d", nm, $realtime, v);
    endtask
    always @(rst)      show("rst", rst);
    always @(clamp)    show("clamp", clamp);
    always @(csen)     show("csen", csen);
    always @(rsel)     show("rsel", rsel);
    always @(bias_en)  show("bias_en", bias_en);
    always @(shs)      show("shs", shs);
    always @(shr)      show("shr", shr);
    always @(mode_q)   show("mode", mode_q);
    always @(sample_s) show("sample_s", sample_s);
    always @(sample_r) show("sample_r", sample_r);
    always @(valid)    show("valid", valid);
    always @(posedge rsel) if (t_start < 0) begin
        t_start = $realtime;
        $display("START %0.4f", t_start);
    end

    initial begin
        void'($value$plusargs("mode=%d", mode_arg));
        void'($value$plusargs("reads=%d", reads));
        void'($value$plusargs("stretch=%d", stretch));
        if (reads < 1 || stretch < 1 || (mode_arg != 0 && mode_arg != 1))
            $fatal(1, "bad plusargs: mode=%0d reads=%0d stretch=%0d", mode_arg, reads, stretch);
        half = 2.5 * stretch;
        mode = mode_arg[0];
        run = 1'b1;
        fork
            forever #(half) clk = ~clk;
            begin
                #(4.6 * half) rst_n = 1'b1;     // reset held over two rising clock edges
                wait (t_start >= 0);
                #(reads * (mode_arg ? 125.0 : 70.0) * stretch);
                $display("DONE %0.4f", $realtime);
                #(2 * half);
                $finish;
            end
        join
    end
endmodule
