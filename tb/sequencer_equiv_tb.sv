// sequencer_equiv_tb: retimed sequencer against its reference
//
//   vvp build/rtl/sequencer_equiv_tb.vvp [+cycles=N] [+seed=S]
//
// Both get the same pins; every output is compared in the middle of every half cycle.
// Fails on any difference or unknown output after the first reset, or when the stimulus did not
// reach every case (reads in both modes, mode changes both ways, stops, resets, valid frames).
`timescale 1ns/1ps

module sequencer_equiv_tb;

    localparam real TCLK = 5.0;

    // ---- stimulus ----
    logic clk = 1'b0, rst_n = 1'b0, mode = 1'b0, run = 1'b0;
    int   cycles = 400000, seed = 1, state;

    // ---- the two sequencers ----
    logic [15:0] o_new, o_ref;
    sequencer dut (.clk, .rst_n, .mode, .run,
        .rst(o_new[0]), .clamp(o_new[1]), .csen(o_new[2]), .rsel(o_new[3]), .bias_en(o_new[4]),
        .shs(o_new[5]), .shr(o_new[6]), .mode_q(o_new[7]), .row(o_new[11:8]),
        .sample_s(o_new[12]), .sample_r(o_new[13]), .valid(o_new[14]));
    sequencer_ref ref0 (.clk, .rst_n, .mode, .run,
        .rst(o_ref[0]), .clamp(o_ref[1]), .csen(o_ref[2]), .rsel(o_ref[3]), .bias_en(o_ref[4]),
        .shs(o_ref[5]), .shr(o_ref[6]), .mode_q(o_ref[7]), .row(o_ref[11:8]),
        .sample_s(o_ref[12]), .sample_r(o_ref[13]), .valid(o_ref[14]));
    assign o_new[15] = 1'b0;
    assign o_ref[15] = 1'b0;

    always #(TCLK / 2) clk = ~clk;

    // ---- comparison, 1.25 ns after each clock edge ----
    longint compared = 0, mismatches = 0;
    logic   armed = 1'b0;                 // after the first reset has been applied
    always @(clk) begin
        #(TCLK / 4);
        if (armed) begin
            compared++;
            if (o_new !== o_ref || ^o_new === 1'bx) begin
                mismatches++;
                if (mismatches <= 10)
                    $display("MISMATCH at %0.2f ns: new %b ref %b (bit 0 rst .. 14 valid)",
                             $realtime, o_new, o_ref);
            end
        end
    end

    // ---- coverage ----
    int reads_fast = 0, reads_slow = 0, to_slow = 0, to_fast = 0, valid_frames = 0;
    int stops = 0, resets = 0;
    always @(posedge o_ref[3]) if (armed) begin
        if (o_ref[7]) reads_slow++; else reads_fast++;
        if (o_ref[11:8] == 4'd0 && o_ref[14]) valid_frames++;
    end
    always @(o_ref[7]) if (armed) begin
        if (o_ref[7]) to_slow++; else to_fast++;
    end
    int idle = 0;                         // cycles since the select line was last high
    always @(posedge clk) if (armed) begin
        idle = o_ref[3] ? 0 : idle + 1;
        if (idle == 30 && rst_n) stops++;   // longer than a read: stopped by run
    end

    // ---- pins: dwell times in cycles; each change lands 0.5 .. 2.0 ns after a clock edge ----
    task automatic wait_cycles(input int n);
        repeat (n) @(posedge clk);
        #(0.5 + 0.1 * $urandom_range(15));
        if ($urandom_range(1)) #(TCLK / 2);
    endtask

    initial begin
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("seed=%d", seed));
        state = seed;
        void'($urandom(state));
        // first reset over two rising edges
        repeat (2) @(posedge clk);
        #1.0 rst_n = 1'b1;
        armed = 1'b1;
        fork
            // mode: dwells of 1 .. 900 cycles, so some pulses end within a frame
            forever begin
                wait_cycles(1 + $urandom_range(899));
                mode = ~mode;
            end
            // run: high 1 .. 4000 cycles, low 1 .. 500
            forever begin
                wait_cycles(1 + $urandom_range(499));
                run = 1'b1;
                wait_cycles(1 + $urandom_range(3999));
                run = 1'b0;
            end
            // reset: about every 20000 cycles, low for 1 .. 6 cycles
            forever begin
                wait_cycles(1000 + $urandom_range(38000));
                rst_n = 1'b0;
                resets++;
                wait_cycles(1 + $urandom_range(5));
                rst_n = 1'b1;
            end
            begin
                repeat (cycles) @(posedge clk);
                #(TCLK);
                report();
            end
        join
    end

    task automatic report();
        int short;
        short = (reads_fast < 100) + (reads_slow < 100) + (to_slow < 5) + (to_fast < 5)
              + (valid_frames < 5) + (stops < 5) + (resets < 5);
        $display("equivalence: %0d cycles (seed %0d), %0d half cycles compared, %0d mismatches",
                 cycles, seed, compared, mismatches);
        $display("coverage: reads fast %0d slow %0d, mode changes to slow %0d to fast %0d, valid frames %0d, stops %0d, resets %0d",
                 reads_fast, reads_slow, to_slow, to_fast, valid_frames, stops, resets);
        if (mismatches != 0) $fatal(1, "sequencer_equiv_tb: %0d mismatches", mismatches);
        if (short != 0) $fatal(1, "sequencer_equiv_tb: the stimulus missed %0d cases", short);
        $display("equivalence: PASS");
        $finish;
    endtask
endmodule
