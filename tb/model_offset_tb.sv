// model_offset_tb: S - R offsets of N column models, each with its own mismatch draw
`timescale 1ns/1ps

// vvp model_offset_tb.vvp +mode=0|1 [+reads=3]
//   N instances (parameter N) with SEED = 1 .. N read 0 e- in one mode; after the last read each
//   prints: OFFSET <mode> <seed> <out_s - out_r at the ends of the read phases, volts>
module model_offset_tb #(parameter PARAMS = "model/params/tt.params", parameter N = 1000);
    logic clk = 1'b0, rst_n = 1'b0, mode = 1'b0, run = 1'b0;
    logic rst, clamp, csen, rsel, bias_en, shs, shr, mode_q, sample_s, sample_r, valid;
    logic [3:0] row;
    real q_e = 0.0;
    real out_s[N], out_r[N], s_val[N];
    integer reads = 3, done = 0, mode_arg = 0;

    sequencer seq (.clk, .rst_n, .mode, .run, .rst, .clamp, .csen, .rsel, .bias_en, .shs, .shr,
                   .mode_q, .row, .sample_s, .sample_r, .valid);

    // ---- the models, one draw each ----
    genvar i;
    generate
        for (i = 0; i < N; i++) begin : draw
            real os, orr;
            column_model #(.PARAMS(PARAMS), .SEED(i + 1)) dut (
                .rst, .clamp, .csen, .rsel, .bias_en, .shs, .shr, .mode_q, .q_e,
                .out_s(os), .out_r(orr));
            always @(posedge sample_s) s_val[i] = os;
            always @(posedge sample_r) begin
                out_r[i] = orr;
            end
        end
    endgenerate

    always #2.5 clk = ~clk;

    // ---- reads ----
    always @(posedge sample_r) begin
        done++;
        if (done == reads) begin
            #0.001;
            for (int j = 0; j < N; j++)
                $display("OFFSET %0d %0d %0.9f", mode_q, j + 1, s_val[j] - out_r[j]);
            $finish;
        end
    end

    initial begin
        void'($value$plusargs("mode=%d", mode_arg));
        void'($value$plusargs("reads=%d", reads));
        if ((mode_arg != 0 && mode_arg != 1) || reads < 1)
            $fatal(1, "model_offset_tb: bad plusargs mode=%0d reads=%0d", mode_arg, reads);
        mode = mode_arg[0];
        #11.5 rst_n = 1'b1;
        run = 1'b1;
        #(reads * 200.0 + 1000.0);
        $fatal(1, "model_offset_tb: the reads did not end");
    end
endmodule
