// sequencer_cases_tb: self-checking cases of the sequencer
//
// Records every edge of every output, then checks each scenario against the read timing of the
// architecture plan, section 2 (table below, typed in from there, not taken from the RTL):
//   c) every edge of every line in both modes, to 0.01 ns, reads back to back, one-clock sample
//      pulses, and each sampling switch opening >= 2.5 ns before the next rst, clamp or select
//      edge;
//   a) a mode change in the middle of a frame, both directions: mode_q and the read length change
//      only at the next frame start, valid is low for that frame and high for the next; a mode
//      pulse that starts and ends within a frame is ignored (mode_q and valid unchanged);
//   b) run low in the middle of a frame: the frame completes, then every line is low and stays
//      low (no rst or clamp left high), valid low; when run rises, a frame starts at row 0 with
//      valid low, and the frame after it is valid.
// Prints "N passed, N failed" and ends with $fatal (non-zero exit) on any failure.
`timescale 1ns/1ps

module sequencer_cases_tb;

    // ---- expected read timing, ns from the read start ----
    //                      fast    slow
    localparam real TREAD_F = 70.0,  TREAD_S = 125.0;
    localparam real SEL_FALL_F = 62.5, SEL_FALL_S = 102.5;   // rsel, csen, bias_en rise at 0
    localparam real SHS_FALL_F = 40.0, SHS_FALL_S = 50.0;    // shs rises at 0
    localparam real RST_RISE_F = 42.5, RST_RISE_S = 52.5;
    localparam real RST_FALL_F = 45.0, RST_FALL_S = 60.0;
    localparam real CLP_RISE_F = 42.5, CLP_RISE_S = 52.5;
    localparam real CLP_FALL_F = 50.0, CLP_FALL_S = 70.0;
    localparam real SHR_RISE_F = 50.0, SHR_RISE_S = 75.0;
    localparam real SHR_FALL_F = 60.0, SHR_FALL_S = 100.0;
    localparam real SMP_S_F = 50.0,    SMP_S_S = 75.0;       // sample_s rises (end of out_s read)
    localparam real TCLK = 5.0;                              // 200 MHz
    localparam real TOL = 0.01;

    // ---- DUT ----
    logic clk = 1'b0, rst_n = 1'b0, mode = 1'b0, run = 1'b0;
    logic rst, clamp, csen, rsel, bias_en, shs, shr, mode_q, sample_s, sample_r, valid;
    logic [3:0] row;

    sequencer dut (.clk, .rst_n, .mode, .run, .rst, .clamp, .csen, .rsel, .bias_en, .shs, .shr,
                   .mode_q, .row, .sample_s, .sample_r, .valid);

    always #(TCLK / 2) clk = ~clk;

    // ---- edge recorder ----
    localparam int NL = 11;      // 0 rst 1 clamp 2 csen 3 rsel 4 bias_en 5 shs 6 shr
                                 // 7 sample_s 8 sample_r 9 mode_q 10 valid
    localparam int ME = 2048;
    real    et[0:NL-1][0:ME-1];  // edge time
    logic   ev[0:NL-1][0:ME-1];  // level after the edge
    int     ne[0:NL-1];
    logic   rec_on = 1'b0;

    task automatic rec(input int l, input logic v);
        if (rec_on && ne[l] < ME) begin
            et[l][ne[l]] = $realtime;
            ev[l][ne[l]] = v;
            ne[l] = ne[l] + 1;
        end
    endtask
    always @(rst)      rec(0, rst);
    always @(clamp)    rec(1, clamp);
    always @(csen)     rec(2, csen);
    always @(rsel)     rec(3, rsel);
    always @(bias_en)  rec(4, bias_en);
    always @(shs)      rec(5, shs);
    always @(shr)      rec(6, shr);
    always @(sample_s) rec(7, sample_s);
    always @(sample_r) rec(8, sample_r);
    always @(mode_q)   rec(9, mode_q);
    always @(valid)    rec(10, valid);

    // read log: at each rsel rise, the read's start, row, mode_q and valid (taken 0.1 ns later)
    localparam int MR = 512;
    real  rt[0:MR-1];
    int   rrow[0:MR-1];
    logic rmode[0:MR-1], rvalid[0:MR-1];
    int   nr;
    always @(posedge rsel) if (rec_on && nr < MR) begin
        rt[nr] = $realtime;
        #0.1;
        rrow[nr] = row;
        rmode[nr] = mode_q;
        rvalid[nr] = valid;
        nr = nr + 1;
    end

    // ---- counting ----
    int passed = 0, failed = 0;
    string scen = "";
    task automatic check(input logic ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL [%s] %s (t = %0.3f ns)", scen, what, $realtime);
        end
    endtask

    function automatic logic near(input real a, input real b);
        return (a - b <= TOL) && (b - a <= TOL);
    endfunction

    task automatic clear_log();
        for (int l = 0; l < NL; l++) ne[l] = 0;
        nr = 0;
    endtask

    task automatic do_reset(input logic m);
        rec_on = 1'b0;
        run = 1'b0;
        mode = m;
        rst_n = 1'b0;
        #(3 * TCLK);
        check(rst === 0 && clamp === 0 && csen === 0 && rsel === 0 && bias_en === 0 &&
              shs === 0 && shr === 0 && sample_s === 0 && sample_r === 0 && valid === 0 &&
              mode_q === 0 && row === 4'd0, "all outputs 0 (not X) in reset");
        clear_log();
        rec_on = 1'b1;
        #(TCLK * 0.3) rst_n = 1'b1;
        #(2 * TCLK);
    endtask

    // edges of line l inside [t0, t1): how many, and the time of the k-th of a given level
    function automatic int count_in(input int l, input real t0, input real t1);
        int n = 0;
        for (int i = 0; i < ne[l]; i++) if (et[l][i] >= t0 && et[l][i] < t1) n++;
        return n;
    endfunction
    function automatic real first_in(input int l, input real t0, input real t1, input logic v);
        for (int i = 0; i < ne[l]; i++)
            if (et[l][i] >= t0 && et[l][i] < t1 && ev[l][i] == v) return et[l][i];
        return -1.0;
    endfunction

    // one line in one read: exactly a rise at tr and a fall at tf (ns from t0) in the window
    task automatic check_line(input int l, input string nm, input real t0, input real tr,
                              input real tf, input real w0, input real w1);
        real a, b;
        int n;
        n = count_in(l, t0 + w0, t0 + w1);
        a = first_in(l, t0 + w0, t0 + w1, 1'b1);
        b = first_in(l, t0 + w0, t0 + w1, 1'b0);
        check(n == 2, $sformatf("%s: %0d edges in read at %0.3f (expected 2)", nm, n, t0));
        check(a >= 0 && near(a - t0, tr),
              $sformatf("%s rise at %0.3f, expected %0.3f (read at %0.3f)", nm, a - t0, tr, t0));
        check(b >= 0 && near(b - t0, tf),
              $sformatf("%s fall at %0.3f, expected %0.3f (read at %0.3f)", nm, b - t0, tf, t0));
    endtask

    // (c) every read in the log against the table; frame structure; sampling gaps
    task automatic check_reads(input int from, input int upto);
        real t0, tr;
        logic m;
        for (int i = from; i < upto; i++) begin
            t0 = rt[i];
            m = rmode[i];
            tr = m ? TREAD_S : TREAD_F;
            // a read whose sample_r pulse has not ended when the scenario stops is not judged
            if (t0 + tr + TCLK + TOL > $realtime) continue;
            check_line(3, "rsel", t0, 0.0, m ? SEL_FALL_S : SEL_FALL_F, -TOL, tr - TOL);
            check_line(2, "csen", t0, 0.0, m ? SEL_FALL_S : SEL_FALL_F, -TOL, tr - TOL);
            check_line(4, "bias_en", t0, 0.0, m ? SEL_FALL_S : SEL_FALL_F, -TOL, tr - TOL);
            check_line(5, "shs", t0, 0.0, m ? SHS_FALL_S : SHS_FALL_F, -TOL, tr - TOL);
            check_line(0, "rst", t0, m ? RST_RISE_S : RST_RISE_F, m ? RST_FALL_S : RST_FALL_F,
                       -TOL, tr - TOL);
            check_line(1, "clamp", t0, m ? CLP_RISE_S : CLP_RISE_F, m ? CLP_FALL_S : CLP_FALL_F,
                       -TOL, tr - TOL);
            check_line(6, "shr", t0, m ? SHR_RISE_S : SHR_RISE_F, m ? SHR_FALL_S : SHR_FALL_F,
                       -TOL, tr - TOL);
            // sample pulses: one clock long, rising at the end of each read phase
            check_line(7, "sample_s", t0, m ? SMP_S_S : SMP_S_F, (m ? SMP_S_S : SMP_S_F) + TCLK,
                       TOL, tr - TOL);
            check_line(8, "sample_r", t0, tr, tr + TCLK, TCLK + TOL, tr + TCLK + TOL);
            if (i > from) begin
                // within a frame: back to back, row + 1, same mode and valid
                if (rrow[i] != 0) begin
                    check(near(rt[i] - rt[i-1], rmode[i-1] ? TREAD_S : TREAD_F),
                          $sformatf("read %0d starts %0.3f ns after the last", i, rt[i] - rt[i-1]));
                    check(rrow[i] == rrow[i-1] + 1, $sformatf("row %0d after row %0d", rrow[i], rrow[i-1]));
                    check(rmode[i] == rmode[i-1], "mode_q changed within a frame");
                    check(rvalid[i] == rvalid[i-1], "valid changed within a frame");
                end else begin
                    check(rrow[i-1] == 15, $sformatf("frame started after row %0d", rrow[i-1]));
                end
            end
        end
    endtask

    // (c) each sampling switch (shs, shr) opens >= 2.5 ns before the next rst, clamp or select edge
    task automatic check_gaps();
        real tf, nxt;
        int n = 0;
        for (int s = 5; s <= 6; s++)
            for (int i = 0; i < ne[s]; i++) if (ev[s][i] == 1'b0) begin
                tf = et[s][i];
                nxt = 1.0e9;
                for (int l = 0; l <= 4; l++)     // rst clamp csen rsel bias_en
                    for (int k = 0; k < ne[l]; k++)
                        if (et[l][k] >= tf - TOL && et[l][k] < nxt) nxt = et[l][k];
                if (nxt < 1.0e9) begin
                    n++;
                    check(nxt - tf >= 2.5 - TOL,
                          $sformatf("%s opens %0.3f ns before the next reset/clamp/select edge",
                                    s == 5 ? "shs" : "shr", nxt - tf));
                end
            end
        check(n > 0, "gap check found sampling edges");
    endtask

    // edges of line l at or after t0 must all lie on frame starts (reads with row 0)
    task automatic check_only_at_frame_starts(input int l, input string nm, input real t0, input real t1);
        logic ok;
        for (int i = 0; i < ne[l]; i++) if (et[l][i] >= t0 && et[l][i] < t1) begin
            ok = 1'b0;
            for (int r = 0; r < nr; r++) if (rrow[r] == 0 && near(rt[r], et[l][i])) ok = 1'b1;
            check(ok, $sformatf("%s edge at %0.3f is not at a frame start", nm, et[l][i]));
        end
    endtask

    // index of the first read starting at or after t with row 0
    function automatic int next_frame(input real t);
        for (int r = 0; r < nr; r++) if (rt[r] >= t && rrow[r] == 0) return r;
        return -1;
    endfunction

    task automatic wait_frames(input logic m, input int n);
        #(n * 16 * (m ? TREAD_S : TREAD_F));
    endtask

    // ---- scenarios ----
    task automatic timing_mode(input logic m);
        int f1;
        scen = m ? "timing slow" : "timing fast";
        do_reset(m);
        run = 1'b1;
        wait_frames(m, 3);
        #(2 * TREAD_S);
        f1 = next_frame(0.0);
        check(f1 == 0, "the first read is row 0");
        check(nr >= 40, $sformatf("%0d reads in 3 frames", nr));
        check_reads(0, nr - 1);
        check_gaps();
        for (int r = 0; r < nr; r++) check(rmode[r] == m, "mode_q follows mode");
        // valid: low in frame 1, high from frame 2 on
        check(rvalid[0] == 1'b0 && rvalid[15] == 1'b0, "valid low in the first frame after reset");
        check(rvalid[16] == 1'b1 && rvalid[32] == 1'b1, "valid high from the second frame");
        check(near(rt[16] - rt[0], 16 * (m ? TREAD_S : TREAD_F)), "frame length 16 reads");
    endtask

    task automatic mode_change(input logic m0);
        real tm;
        int f, i0;
        scen = m0 ? "mode slow->fast" : "mode fast->slow";
        do_reset(m0);
        run = 1'b1;
        wait_frames(m0, 1);
        // middle of frame 2
        #(8.3 * (m0 ? TREAD_S : TREAD_F));
        tm = $realtime;
        mode = ~m0;
        wait_frames(m0, 1);
        wait_frames(~m0, 2);
        f = next_frame(tm);
        check(f > 0, "a frame starts after the mode change");
        check(rrow[f - 1] == 15, "the frame in progress completed");
        // reads before f in the old mode, from f in the new
        i0 = 0;
        for (int r = 0; r < f; r++) check(rmode[r] == m0, "old mode until the next frame start");
        for (int r = f; r < nr; r++) check(rmode[r] == ~m0, "new mode from the next frame start");
        check_only_at_frame_starts(9, "mode_q", 0.0, 1.0e9);
        check_only_at_frame_starts(10, "valid", 0.0, 1.0e9);
        check(rvalid[f - 1] == 1'b1, "the frame during the change was valid");
        check(rvalid[f] == 1'b0 && rvalid[f + 15] == 1'b0, "valid low in the first frame after the change");
        check(f + 16 < nr && rvalid[f + 16] == 1'b1, "valid high in the frame after that");
        check_reads(0, nr - 1);
        check_gaps();
    endtask

    task automatic mode_pulse(input logic m0);
        real tm;
        int f;
        scen = m0 ? "mode pulse in slow" : "mode pulse in fast";
        do_reset(m0);
        run = 1'b1;
        wait_frames(m0, 1);
        #(3.2 * (m0 ? TREAD_S : TREAD_F));
        tm = $realtime;
        mode = ~m0;
        #(6 * (m0 ? TREAD_S : TREAD_F));   // ends 9.2 reads into the frame
        mode = m0;
        wait_frames(m0, 2);
        f = next_frame(tm);
        check(f > 0, "a frame starts after the pulse");
        for (int r = 0; r < nr; r++) check(rmode[r] == m0, "mode pulse within a frame ignored");
        check(ne[9] == 0 || (ne[9] == 1 && m0 == 1'b1), "mode_q did not move");
        check(rvalid[f] == 1'b1, "valid stays high after an ignored pulse");
        check_reads(0, nr - 1);
    endtask

    task automatic run_stop(input logic m);
        real tstop, tend, trun, tr;
        int last, f;
        scen = m ? "run stop slow" : "run stop fast";
        tr = m ? TREAD_S : TREAD_F;
        do_reset(m);
        run = 1'b1;
        wait_frames(m, 1);
        #(5.4 * tr);
        tstop = $realtime;
        run = 1'b0;
        wait_frames(m, 2);
        trun = $realtime;
        // the frame in progress completed, and nothing started after it
        last = -1;
        for (int r = 0; r < nr; r++) if (rt[r] < trun) last = r;
        check(last >= 0 && rrow[last] == 15, $sformatf("last read before restart is row %0d", rrow[last]));
        check(rt[last] > tstop, "the frame went on after run fell");
        tend = rt[last] + tr;
        check(rst === 0 && clamp === 0 && csen === 0 && rsel === 0 && bias_en === 0 &&
              shs === 0 && shr === 0, "all lines low when stopped");
        for (int l = 0; l <= 8; l++)
            check(count_in(l, tend + TCLK + TOL, trun) == 0, $sformatf("line %0d quiet while stopped", l));
        check(valid === 1'b0, "valid low when stopped");
        // restart
        run = 1'b1;
        wait_frames(m, 2);
        #(2 * tr);
        f = next_frame(trun);
        check(f > 0 && rrow[f] == 0, "restart at a frame start");
        check(f > 0 && rvalid[f] == 1'b0, "valid low in the first frame after run rises");
        check(f > 0 && f + 16 < nr && rvalid[f + 16] == 1'b1, "valid high in the next frame");
        check_reads(0, last + 1);
        check_reads(f, nr - 1);
        check_gaps();
    endtask

    initial begin
        timing_mode(1'b0);
        timing_mode(1'b1);
        mode_change(1'b0);
        mode_change(1'b1);
        mode_pulse(1'b0);
        mode_pulse(1'b1);
        run_stop(1'b0);
        run_stop(1'b1);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "sequencer_cases_tb: %0d checks failed", failed);
        $finish;
    end

endmodule
