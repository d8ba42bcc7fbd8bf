// Sequencer bench: the sequencer driving the column model
`timescale 1ns/1ps

// the model's parameters (a literal: Icarus passes no string parameter on by name)
`ifndef PARAMS_FILE
`define PARAMS_FILE "model/params/tt.params"
`endif

module sequencer_bench_tb;

    // ---- read timing, ns from a read's start, [fast, slow] ----
    localparam real TCLK = 5.0;
    real T_READ [2]     = '{70.0, 125.0};
    real T_SEL_FALL [2] = '{62.5, 102.5};
    real T_SHS_FALL [2] = '{40.0, 50.0};
    real T_RST_RISE [2] = '{42.5, 52.5};
    real T_RST_FALL [2] = '{45.0, 60.0};
    real T_CLP_FALL [2] = '{50.0, 70.0};
    real T_SHR_RISE [2] = '{50.0, 75.0};
    real T_SHR_FALL [2] = '{60.0, 100.0};
    real T_SMP_S [2]    = '{50.0, 75.0};
    int  CYC_READ [2]   = '{14, 25};
    localparam int  ROWS = 16;

    // ---- judging ----
    localparam real FULL_SCALE_E = 2000.0;
    localparam real TOL_E = 40.0;          // misread bound, 2% of full scale
    localparam real T_MATCH = 0.5;         // a read's start against the reference, ns
    localparam int  MIN_VALID = 48;        // valid reads each mode must give
    localparam real T_WATCHDOG = 60000.0;

    // ---- sequencer and the column model it drives ----
    logic clk = 1'b0, rst_n = 1'b0, mode = 1'b0, run = 1'b0;
    logic rst, clamp, csen, rsel, bias_en, shs, shr, mode_q, sample_s, sample_r, valid;
    logic [3:0] row;
    real  q_e = 0.0;
    real  out_s, out_r;

    sequencer dut (.clk, .rst_n, .mode, .run, .rst, .clamp, .csen, .rsel, .bias_en, .shs, .shr,
                   .mode_q, .row, .sample_s, .sample_r, .valid);
    column_model #(.PARAMS(`PARAMS_FILE)) column (.rst, .clamp, .csen, .rsel, .bias_en, .shs, .shr,
                                            .mode_q, .q_e, .out_s, .out_r);

    always #(TCLK / 2) clk = ~clk;

    int failures = 0;
    task automatic fail(input string what);
        failures++;
        $display("FAIL %s", what);
    endtask

    // ---- charge pattern, fixed seed ----
    int unsigned seed = 32'd20261222;
    function automatic int unsigned draw();
        seed = seed * 32'd1664525 + 32'd1013904223;
        return seed >> 8;
    endfunction
    // one read in eight past full scale (2100..5000 e-), the rest 0..2000 e-
    function automatic real next_charge();
        int unsigned d = draw();
        if (d % 8 == 7) return 2100.0 + real'((d >> 3) % 2901);
        return real'((d >> 3) % 2001);
    endfunction

    // ---- calibration: a second model, lines from the timing table, known charges ----
    logic c_rst = 0, c_clamp = 0, c_csen = 0, c_rsel = 0, c_bias_en = 0, c_shs = 0, c_shr = 0;
    logic c_mode = 0;
    real  c_q = 0.0;
    real  c_out_s, c_out_r;
    column_model #(.PARAMS(`PARAMS_FILE)) reference_column (
        .rst(c_rst), .clamp(c_clamp), .csen(c_csen), .rsel(c_rsel), .bias_en(c_bias_en),
        .shs(c_shs), .shr(c_shr), .mode_q(c_mode), .q_e(c_q), .out_s(c_out_s), .out_r(c_out_r));

    // each charge read three times, the last read kept: no earlier charge is left in it
    localparam int NCAL = 6;
    localparam int NREP = 3;
    real CAL_Q [NCAL] = '{0.0, 1000.0, 2000.0, 500.0, 1500.0, 250.0};
    real cal_offset [2], cal_gain [2];     // out_s - out_r = offset + gain * q, V and V/e-
    logic cal_ok [2] = '{1'b0, 1'b0};

    // one read on the table's edges; returns S at sample_s and R at the read's end
    task automatic cal_read(input int m, input real q, output real s, output real r);
        c_q = q;
        {c_rsel, c_csen, c_bias_en, c_shs} = 4'b1111;
        fork
            #(T_SHS_FALL[m]) c_shs = 0;
            begin #(T_RST_RISE[m]) c_rst = 1; #(T_RST_FALL[m] - T_RST_RISE[m]) c_rst = 0; end
            begin #(T_RST_RISE[m]) c_clamp = 1; #(T_CLP_FALL[m] - T_RST_RISE[m]) c_clamp = 0; end
            begin #(T_SHR_RISE[m]) c_shr = 1; #(T_SHR_FALL[m] - T_SHR_RISE[m]) c_shr = 0; end
            #(T_SEL_FALL[m]) {c_rsel, c_csen, c_bias_en} = 3'b000;
            #(T_SMP_S[m]) s = c_out_s;
            #(T_READ[m]) r = c_out_r;
        join
    endtask

    // least-squares line through the calibration reads
    task automatic calibrate(input int m);
        real s, r, sig [NCAL];
        real sx = 0, sy = 0, sxx = 0, sxy = 0, worst = 0;
        c_mode = m[0];
        for (int k = 0; k < NCAL; k++)
            repeat (NREP) begin
                cal_read(m, CAL_Q[k], s, r);
                sig[k] = s - r;
            end
        for (int k = 0; k < NCAL; k++) begin
            sx += CAL_Q[k]; sy += sig[k]; sxx += CAL_Q[k] * CAL_Q[k]; sxy += CAL_Q[k] * sig[k];
        end
        cal_gain[m] = (NCAL * sxy - sx * sy) / (NCAL * sxx - sx * sx);
        cal_offset[m] = (sy - cal_gain[m] * sx) / NCAL;
        for (int k = 0; k < NCAL; k++) begin
            real e = (sig[k] - cal_offset[m]) / cal_gain[m] - CAL_Q[k];
            if (e < 0) e = -e;
            if (e > worst) worst = e;
        end
        cal_ok[m] = (cal_gain[m] > 1e-6 || cal_gain[m] < -1e-6) && (worst <= TOL_E / 4);
        $display("calibration %s: %0.2f uV/e-, offset %0.3f mV, worst residual %0.1f e-",
                 m ? "slow" : "fast", cal_gain[m] * 1e6, cal_offset[m] * 1e3, worst);
    endtask

    initial begin
        calibrate(0);
        #(100.0);
        calibrate(1);
    end

    // ---- reference: frames from the pins, by the sequencer's documented rules ----
    // mode and run each pass two flops; a frame starts at the edge after run is seen high when
    // idle, or at the end of a frame while run is seen high, in the mode seen then; valid is low
    // for the first frame after reset, after run rises and after a mode change
    logic run_s1, run_s2, mode_s1, mode_s2;
    always @(posedge clk or negedge rst_n)
        if (!rst_n) {run_s1, run_s2, mode_s1, mode_s2} <= 4'b0000;
        else {run_s1, run_s2, mode_s1, mode_s2} <= {run, run_s1, mode, mode_s1};

    localparam int MAXR = 1024;
    real  e_t0 [MAXR], e_q [MAXR];
    int   e_frame [MAXR], e_row [MAXR];
    logic e_mode [MAXR], e_valid [MAXR], e_aborted [MAXR];
    int   ne = 0;

    int   ref_frame = 0, ref_row = -1;
    logic ref_active = 1'b0;
    real  q_next;

    task automatic ref_frames();
        logic have_prev, prev_mode, m;
        forever begin
            // idle until run is seen high
            ref_active = 1'b0;
            have_prev = 1'b0;
            do @(posedge clk); while (run_s2 !== 1'b1);
            ref_active = 1'b1;

            // frames back to back while run is seen high at each frame's end
            do begin
                m = mode_s2;
                ref_frame++;
                for (int k = 0; k < ROWS; k++) begin
                    if (ne < MAXR) begin
                        e_t0[ne] = $realtime; e_q[ne] = q_next; e_frame[ne] = ref_frame;
                        e_row[ne] = k; e_mode[ne] = m; e_aborted[ne] = 1'b0;
                        e_valid[ne] = have_prev && (prev_mode === m);
                        ne++;
                    end
                    ref_row = k;
                    q_next = next_charge();
                    q_e <= #1 q_next;
                    repeat (CYC_READ[m]) @(posedge clk);
                end
                have_prev = 1'b1;
                prev_mode = m;
            end while (run_s2 === 1'b1);
        end
    endtask

    // a reset stops the reference and drops the read it was in
    initial begin
        q_next = next_charge();
        q_e = q_next;
        forever begin
            wait (rst_n === 1'b1);
            fork : reference
                ref_frames();
                @(negedge rst_n);
            join_any
            disable reference;
            ref_active = 1'b0;
            for (int i = 0; i < ne; i++)
                if (e_t0[i] + T_READ[e_mode[i]] > $realtime) e_aborted[i] = 1'b1;
        end
    end

    // ---- observed reads: start, row and mode at rsel, S and valid at sample_s, R at sample_r ----
    real  o_t0 [MAXR], o_s [MAXR], o_r [MAXR];
    logic [3:0] o_row [MAXR];
    logic o_mode [MAXR], o_valid [MAXR], o_has_s [MAXR], o_has_r [MAXR], o_aborted [MAXR];
    logic o_matched [MAXR];
    int   no = 0;

    always @(posedge rsel) if (rst_n === 1'b1 && no < MAXR) begin
        int i;
        i = no;
        no++;
        o_t0[i] = $realtime;
        o_has_s[i] = 1'b0; o_has_r[i] = 1'b0; o_aborted[i] = 1'b0; o_matched[i] = 1'b0;
        #0.1;
        o_row[i] = row;
        o_mode[i] = mode_q;
    end

    always @(posedge sample_s) begin
        int i;
        i = no - 1;
        if (i >= 0 && !o_has_s[i]) begin
            o_s[i] = out_s;
            o_valid[i] = valid;
            o_has_s[i] = 1'b1;
        end else
            fail($sformatf("sample_s at %0.2f ns belongs to no read", $realtime));
    end

    always @(posedge sample_r) begin
        int i;
        for (i = 0; i < no; i++) if (o_has_s[i] && !o_has_r[i] && !o_aborted[i]) break;
        if (i < no) begin
            o_r[i] = out_r;
            o_has_r[i] = 1'b1;
        end else
            fail($sformatf("sample_r at %0.2f ns belongs to no read", $realtime));
    end

    // a reset drops the read in progress
    always @(negedge rst_n)
        if (no > 0 && !o_has_r[no - 1]) o_aborted[no - 1] = 1'b1;

    // ---- pins: mode changes, a mode pulse, run pauses and resets in the middle of frames ----
    task automatic at_read(input int f, input int k);
        wait (ref_frame == f && ref_row == k);
        #(21.0);
    endtask
    task automatic pause_run(input real idle_ns);
        run = 1'b0;
        wait (ref_active == 1'b0);
        #(idle_ns) run = 1'b1;
    endtask
    task automatic reset_pulse();
        rst_n = 1'b0;
        #(3 * TCLK) rst_n = 1'b1;
    endtask

    initial begin
        run = 1'b1;
        #(4 * TCLK + 1.0) rst_n = 1'b1;
        $display("frames 1, 2 fast; mode to slow in frame 2");
        at_read(2, 5);   mode = 1'b1;
        $display("frames 3, 4 slow; mode to fast in frame 4");
        at_read(4, 9);   mode = 1'b0;
        $display("frames 5, 6 fast; a mode pulse within frame 6");
        at_read(6, 2);   mode = 1'b1;
        at_read(6, 6);   mode = 1'b0;
        $display("frame 7 fast; run paused in it");
        at_read(7, 4);   pause_run(600.0);
        $display("frame 8 fast; mode to slow in it");
        at_read(8, 12);  mode = 1'b1;
        $display("frames 9, 10 slow; run paused in frame 10");
        at_read(10, 7);  pause_run(450.0);
        $display("frames 11, 12 slow; reset in frame 12");
        at_read(12, 6);  reset_pulse();
        $display("frames 13, 14 slow; mode to fast in frame 14");
        at_read(14, 3);  mode = 1'b0;
        $display("frames 15, 16 fast; reset in frame 16");
        at_read(16, 8);  reset_pulse();
        $display("frames 17, 18 fast; run stopped in frame 18");
        at_read(18, 15); run = 1'b0;
        wait (ref_active == 1'b0);
        #(200.0);
        judge();
        $display("failures = %0d", failures);
        $display("sequencer bench done");
        $finish;
    end

    initial begin
        #(T_WATCHDOG);
        $display("sequencer bench: watchdog at %0.0f ns, the scenario did not end", $realtime);
        $fatal(1);
    end

    // ---- judging: each expected read against the read that started with it ----
    task automatic judge();
        int nvalid [2] = '{0, 0};
        int nover = 0, nexp = 0;
        real worst [2] = '{0.0, 0.0};
        for (int m = 0; m < 2; m++)
            if (!cal_ok[m]) fail($sformatf("calibration of %s mode unusable", m ? "slow" : "fast"));
        for (int i = 0; i < ne; i++) begin
            int j;
            string id;
            if (e_aborted[i]) continue;
            nexp++;
            id = $sformatf("frame %0d row %0d (%s, %0.2f ns)", e_frame[i], e_row[i],
                           e_mode[i] ? "slow" : "fast", e_t0[i]);
            for (j = 0; j < no; j++)
                if (!o_aborted[j] && !o_matched[j] && o_t0[j] - e_t0[i] <= T_MATCH &&
                    e_t0[i] - o_t0[j] <= T_MATCH) break;
            if (j == no) begin
                fail($sformatf("%s: missing read", id));
                continue;
            end
            o_matched[j] = 1'b1;
            if (!o_has_s[j] || !o_has_r[j]) begin
                fail($sformatf("%s: read without %s", id, o_has_s[j] ? "sample_r" : "sample_s"));
                continue;
            end
            if (o_row[j] !== 4'(e_row[i]))
                fail($sformatf("%s: row %0d", id, o_row[j]));
            if (o_mode[j] !== e_mode[i])
                fail($sformatf("%s: mode_q %b", id, o_mode[j]));
            if (o_valid[j] !== e_valid[i])
                fail($sformatf("%s: valid %b, expected %b", id, o_valid[j], e_valid[i]));
            if (o_valid[j] === 1'b1 && o_mode[j] === e_mode[i] && cal_ok[e_mode[i]]) begin
                int m = e_mode[i];
                real q = (o_s[j] - o_r[j] - cal_offset[m]) / cal_gain[m];
                nvalid[m]++;
                if (e_q[i] > FULL_SCALE_E) begin
                    // past full scale: read as full scale at least, never as a smaller charge
                    nover++;
                    if (q < FULL_SCALE_E - TOL_E)
                        fail($sformatf("%s: over-range %0.0f e- read as %0.1f e-", id, e_q[i], q));
                end else begin
                    if (q - e_q[i] > worst[m] || e_q[i] - q > worst[m])
                        worst[m] = q > e_q[i] ? q - e_q[i] : e_q[i] - q;
                    if (q - e_q[i] > TOL_E || e_q[i] - q > TOL_E)
                        fail($sformatf("%s: %0.0f e- read as %0.1f e-", id, e_q[i], q));
                end
            end
        end
        for (int j = 0; j < no; j++)
            if (!o_aborted[j] && !o_matched[j])
                fail($sformatf("read at %0.2f ns (row %0d) not expected", o_t0[j], o_row[j]));
        for (int m = 0; m < 2; m++)
            if (nvalid[m] < MIN_VALID)
                fail($sformatf("%0d valid %s reads judged, fewer than %0d", nvalid[m],
                               m ? "slow" : "fast", MIN_VALID));
        $display("judged %0d expected reads: %0d valid fast, %0d valid slow (%0d past full scale)",
                 nexp, nvalid[0], nvalid[1], nover);
        $display("worst valid read of 0..2000 e-: %0.1f e- off (fast), %0.1f e- off (slow)",
                 worst[0], worst[1]);
    endtask

endmodule
