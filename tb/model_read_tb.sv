// model_read_tb: the sequencer drives the column model through a list of charges
`timescale 1ns/1ps

// vvp model_read_tb.vvp +charges=FILE [+warmup=16]
//   FILE: one read a line, "MODE CHARGE" (MODE 0 fast, 1 slow; electrons), fast reads first.
//   Each mode starts with a frame of warm-up reads at 0 e- (the invalid frame after reset or a
//   mode change, as in the recorded edges). Prints one line a read:
//   READ <mode> <index> <charge> <out_s at sample_s> <out_r at sample_r>
module model_read_tb #(parameter PARAMS = "model/params/tt.params");

    logic clk = 1'b0, rst_n = 1'b0, mode = 1'b0, run = 1'b0;
    logic rst, clamp, csen, rsel, bias_en, shs, shr, mode_q, sample_s, sample_r, valid;
    logic [3:0] row;
    real q_e = 0.0, out_s, out_r;

    sequencer seq (.clk, .rst_n, .mode, .run, .rst, .clamp, .csen, .rsel, .bias_en, .shs, .shr,
                   .mode_q, .row, .sample_s, .sample_r, .valid);
    column_model #(.PARAMS(PARAMS)) dut (.rst, .clamp, .csen, .rsel, .bias_en, .shs, .shr,
                                         .mode_q, .q_e, .out_s, .out_r);

    // ---- the charge list ----
    integer n_reads = 0, warmup = 16;
    integer qmode[0:1023];
    real    qlist[0:1023];

    task automatic load(input string fname);
        integer fd, n, md;
        string line;
        real q;
        fd = $fopen(fname, "r");
        if (fd == 0) $fatal(1, "model_read_tb: cannot open %s", fname);
        while ($fgets(line, fd) > 0) begin
            n = $sscanf(line, "%d %f", md, q);
            if (n <= 0) continue;
            if (n != 2 || (md != 0 && md != 1)) $fatal(1, "model_read_tb: garbled line: %s", line);
            if (n_reads > 0 && md < qmode[n_reads - 1])
                $fatal(1, "model_read_tb: fast reads must come before slow ones");
            qmode[n_reads] = md;
            qlist[n_reads] = q;
            n_reads++;
        end
        $fclose(fd);
        if (n_reads == 0) $fatal(1, "model_read_tb: no reads in %s", fname);
    endtask

    // ---- 200 MHz clock ----
    always #2.5 clk = ~clk;

    // ---- reads: charge at each select, outputs at the ends of their read phases ----
    integer started = 0, closed = 0, in_mode = 0, last_mode = 0, next = 0;
    integer idx_of[0:4095];
    real    s_of[0:4095];
    always @(posedge rsel) begin
        if (mode_q != last_mode) begin
            in_mode = 0;
            last_mode = mode_q;
        end
        in_mode++;
        idx_of[started] = -1;
        q_e = 0.0;
        if (in_mode > warmup && next < n_reads && qmode[next] == mode_q) begin
            idx_of[started] = next;
            q_e = qlist[next];
            next++;
        end
        started++;
    end
    always @(posedge sample_s) s_of[started - 1] = out_s;
    always @(posedge sample_r) begin
        if (idx_of[closed] >= 0)
            $display("READ %0d %0d %0.3f %0.9f %0.9f", qmode[idx_of[closed]], idx_of[closed],
                     qlist[idx_of[closed]], s_of[closed], out_r);
        if (idx_of[closed] == n_reads - 1) $finish;
        closed++;
    end

    initial begin
        string fname;
        if (!$value$plusargs("charges=%s", fname)) $fatal(1, "model_read_tb: +charges=FILE missing");
        void'($value$plusargs("warmup=%d", warmup));
        load(fname);
        mode = qmode[0][0];
        #11.5 rst_n = 1'b1;
        run = 1'b1;
        // the mode pin goes high once the fast reads are under way: the sequencer takes it at the
        // next frame, whose reads are the slow warm-up
        wait (next == n_reads || qmode[next] == 1);
        mode = 1'b1;
        #(1000.0 * 125.0 * 20);
        $fatal(1, "model_read_tb: the reads did not end");
    end
endmodule
