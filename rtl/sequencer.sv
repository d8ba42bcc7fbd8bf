// sequencer: read timing of the column
//
// Read timing in ns from the read's start (fast / slow), 200 MHz clock:
//   rsel, csen, bias_en  rise 0 / 0,      fall 62.5 / 102.5
//   shs                  rise 0 / 0,      fall 40 / 50
//   rst                  rise 42.5 / 52.5, fall 45 / 60
//   clamp                rise 42.5 / 52.5, fall 50 / 70
//   shr                  rise 50 / 75,    fall 60 / 100
//   sample_s             one-cycle pulse rising at 50 / 75 (end of the out_s read phase)
//   sample_r             one-cycle pulse rising at 70 / 125 (end of the out_r read phase)
`timescale 1ns/1ps

module sequencer (
    input  logic       clk,       // 200 MHz, both edges used
    input  logic       rst_n,     // asynchronous reset, active low
    input  logic       mode,      // 1 = slow mode
    input  logic       run,       // 1 = read frames
    output logic       rst,
    output logic       clamp,
    output logic       csen,
    output logic       rsel,
    output logic       bias_en,
    output logic       shs,
    output logic       shr,
    output logic       mode_q,
    output logic [3:0] row,
    output logic       sample_s,
    output logic       sample_r,
    output logic       valid
);

    // Cycles (5 ns) per read: 5 phases of 2 (fast, P0 + P1 stretched to 8) or 5 (slow) cycles.
    localparam logic [4:0] NCYC_FAST = 5'd14;
    localparam logic [4:0] NCYC_SLOW = 5'd25;
    // Cycle within the read at whose start sample_s rises.
    localparam logic [4:0] SCYC_FAST = 5'd10;
    localparam logic [4:0] SCYC_SLOW = 5'd15;

    // ---- synchronisers for the two pins ----
    logic [1:0] run_sync, mode_sync;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run_sync  <= 2'b00;
            mode_sync <= 2'b00;
        end else begin
            run_sync  <= {run_sync[0], run};
            mode_sync <= {mode_sync[0], mode};
        end
    end
    wire run_s  = run_sync[1];
    wire mode_s = mode_sync[1];

    // ---- read and frame state (rising edge) ----
    // mode and run act only at a frame start, so mode_q never changes within a frame; valid is
    // low for the first frame after reset, after run rises and after a mode change.
    logic       active;     // a read is in progress
    logic [4:0] cyc;        // cycle within the read
    logic [3:0] row_q;      // read within the frame
    logic       modeq;      // mode of this frame
    logic       valid_q;
    logic       last_q;     // this is the read's last cycle
    logic       fend_q;     // this is the frame's last cycle

    // next cycle, from registers only: start a read, step within one, or stop
    wire restart = !active || fend_q;          // frame start or stop
    wire start   = restart ? run_s : last_q;   // the next cycle is a read's cycle 0
    wire step    = active && !last_q;          // the next cycle is cyc + 1 of this read

    // decodes a cycle ahead: true in cycle c when cycle c + 1 lies in [lo, hi), hi > 0; compared
    // with constants, so no incrementer lies on the path
    function automatic logic ahead(input logic [4:0] c, input logic [4:0] lo, input logic [4:0] hi);
        return (lo == 5'd0 || c >= lo - 5'd1) && (c < hi - 5'd1);
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active  <= 1'b0;
            cyc     <= 5'd0;
            row_q   <= 4'd0;
            modeq   <= 1'b0;
            valid_q <= 1'b0;
            last_q  <= 1'b0;
            fend_q  <= 1'b0;
        end else begin
            active <= start || step;
            cyc    <= step ? cyc + 5'd1 : 5'd0;
            if (restart) begin
                row_q   <= 4'd0;
                // valid only for a frame that follows a frame of the same mode without a stop
                valid_q <= run_s && active && (mode_s == modeq);
                if (run_s) modeq <= mode_s;
            end else if (last_q) begin
                row_q <= row_q + 4'd1;
            end
            last_q <= step && (cyc == (modeq ? NCYC_SLOW : NCYC_FAST) - 5'd2);
            fend_q <= step && (cyc == (modeq ? NCYC_SLOW : NCYC_FAST) - 5'd2) && (row_q == 4'd15);
        end
    end

    // ---- line windows, in cycles [lo, hi) of the read ----
    // P flops (rising edge) hold a line over whole cycles; each N flop (falling edge) repeats
    // its P flop half a cycle later. Table (fast / slow):
    //   rsel, csen, bias_en  P [0,12) | N               P [0,20) | N
    //   shs                  P [0,8)                    P [0,10)
    //   shr                  P [10,12)                  P [15,20)
    //   rst                  P [8,9) & N                P [10,12) & N
    //   clamp                P [8,10) & N               P [10,14) & N
    logic sel_p, shs_p, shr_p, rst_p, clamp_p, sample_s_q, sample_r_q;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sel_p      <= 1'b0;
            shs_p      <= 1'b0;
            shr_p      <= 1'b0;
            rst_p      <= 1'b0;
            clamp_p    <= 1'b0;
            sample_s_q <= 1'b0;
            sample_r_q <= 1'b0;
        end else begin
            // cycle 0 of a read: select and shs high, the others low
            sel_p      <= start || (step && (modeq ? ahead(cyc, 5'd0, 5'd20)  : ahead(cyc, 5'd0, 5'd12)));
            shs_p      <= start || (step && (modeq ? ahead(cyc, 5'd0, 5'd10)  : ahead(cyc, 5'd0, 5'd8)));
            shr_p      <= step && (modeq ? ahead(cyc, 5'd15, 5'd20) : ahead(cyc, 5'd10, 5'd12));
            rst_p      <= step && (modeq ? ahead(cyc, 5'd10, 5'd12) : ahead(cyc, 5'd8, 5'd9));
            clamp_p    <= step && (modeq ? ahead(cyc, 5'd10, 5'd14) : ahead(cyc, 5'd8, 5'd10));
            sample_s_q <= step && (cyc == (modeq ? SCYC_SLOW : SCYC_FAST) - 5'd1);
            // the cycle after a read's last one, whether another read follows or not
            sample_r_q <= last_q;
        end
    end

    // N flops: the P flop's value, half a cycle later
    logic sel_n, rst_nf, clamp_nf;
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sel_n    <= 1'b0;
            rst_nf   <= 1'b0;
            clamp_nf <= 1'b0;
        end else begin
            sel_n    <= sel_p;
            rst_nf   <= rst_p;
            clamp_nf <= clamp_p;
        end
    end

    // ---- outputs: registers, or an OR / AND of a P flop and its N flop (never glitching) ----
    wire sel_line = sel_p | sel_n;
    assign rsel     = sel_line;
    assign csen     = sel_line;
    assign bias_en  = sel_line;
    assign shs      = shs_p;
    assign shr      = shr_p;
    assign rst      = rst_p & rst_nf;
    assign clamp    = clamp_p & clamp_nf;
    assign mode_q   = modeq;
    assign row      = row_q;
    assign sample_s = sample_s_q;
    assign sample_r = sample_r_q;
    assign valid    = valid_q;

endmodule
