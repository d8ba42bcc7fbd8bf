// sequencer_ref: the sequencer before retiming (reference)
`timescale 1ns/1ps

module sequencer_ref (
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

    // Cycles (5 ns) per read: 5 phases of 2 (fast) or 5 (slow) cycles.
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
    logic       active;     // a read is in progress
    logic [4:0] cyc;        // cycle within the read
    logic [3:0] row_q;      // read within the frame
    logic       modeq;      // mode of this frame
    logic       valid_q;

    logic       active_n, modeq_n, valid_n;
    logic [4:0] cyc_n;
    logic [3:0] row_n;

    wire [4:0] ncyc      = modeq ? NCYC_SLOW : NCYC_FAST;
    wire       last_cyc  = (cyc == ncyc - 5'd1);
    wire       frame_end = last_cyc && (row_q == 4'd15);

    always_comb begin
        active_n = active;
        cyc_n    = cyc;
        row_n    = row_q;
        modeq_n  = modeq;
        valid_n  = valid_q;
        if (!active || frame_end) begin
            // frame start, or stop
            if (run_s) begin
                active_n = 1'b1;
                cyc_n    = 5'd0;
                row_n    = 4'd0;
                modeq_n  = mode_s;
                // valid only for a frame that follows a frame of the same mode without a stop
                valid_n  = active && (mode_s == modeq);
            end else begin
                active_n = 1'b0;
                cyc_n    = 5'd0;
                row_n    = 4'd0;
                valid_n  = 1'b0;
            end
        end else if (last_cyc) begin
            cyc_n = 5'd0;
            row_n = row_q + 4'd1;
        end else begin
            cyc_n = cyc + 5'd1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active  <= 1'b0;
            cyc     <= 5'd0;
            row_q   <= 4'd0;
            modeq   <= 1'b0;
            valid_q <= 1'b0;
        end else begin
            active  <= active_n;
            cyc     <= cyc_n;
            row_q   <= row_n;
            modeq   <= modeq_n;
            valid_q <= valid_n;
        end
    end

    // ---- line windows, in cycles [lo, hi) of the read ----
    // P flops hold a value over one whole cycle, N flops from the middle of a cycle to the middle
    // of the next. Table (fast / slow):
    //   rsel, csen, bias_en  P [0,12) | N [0,12)     P [0,20) | N [0,20)
    //   shs                  P [0,8)                 P [0,10)
    //   shr                  P [10,12)               P [15,20)
    //   rst                  P [8,9) & N [8,9)       P [10,12) & N [10,12)
    //   clamp                P [8,10) & N [8,10)     P [10,14) & N [10,14)
    function automatic logic win(input logic [4:0] c, input logic [4:0] lo, input logic [4:0] hi);
        return (c >= lo) && (c < hi);
    endfunction

    // P flops: set from the state being entered, so they change at the start of that cycle.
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
            sel_p      <= active_n && (modeq_n ? win(cyc_n, 5'd0, 5'd20)  : win(cyc_n, 5'd0, 5'd12));
            shs_p      <= active_n && (modeq_n ? win(cyc_n, 5'd0, 5'd10)  : win(cyc_n, 5'd0, 5'd8));
            shr_p      <= active_n && (modeq_n ? win(cyc_n, 5'd15, 5'd20) : win(cyc_n, 5'd10, 5'd12));
            rst_p      <= active_n && (modeq_n ? win(cyc_n, 5'd10, 5'd12) : win(cyc_n, 5'd8, 5'd9));
            clamp_p    <= active_n && (modeq_n ? win(cyc_n, 5'd10, 5'd14) : win(cyc_n, 5'd8, 5'd10));
            sample_s_q <= active_n && (cyc_n == (modeq_n ? SCYC_SLOW : SCYC_FAST));
            // the cycle after a read's last one, whether another read follows or not
            sample_r_q <= active && last_cyc;
        end
    end

    // N flops: set at the middle of the current cycle from the current state.
    logic sel_n, rst_nf, clamp_nf;
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sel_n    <= 1'b0;
            rst_nf   <= 1'b0;
            clamp_nf <= 1'b0;
        end else begin
            sel_n    <= active && (modeq ? win(cyc, 5'd0, 5'd20)  : win(cyc, 5'd0, 5'd12));
            rst_nf   <= active && (modeq ? win(cyc, 5'd10, 5'd12) : win(cyc, 5'd8, 5'd9));
            clamp_nf <= active && (modeq ? win(cyc, 5'd10, 5'd14) : win(cyc, 5'd8, 5'd10));
        end
    end

    // ---- outputs: registers, or an OR / AND of one P and one N flop ----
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
