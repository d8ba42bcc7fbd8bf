// Sequencer reset test
`timescale 1ns/1ps

module sequencer_reset_tb;

    localparam real TCLK = 5.0;          // 200 MHz
    localparam int  NCHECK_CYCLES = 700; // a fast frame, then most of a slow one and a stop
    localparam int  NBITS = 15;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic mode = 1'bx;
    logic run = 1'bx;
    logic rst, clamp, csen, rsel, bias_en, shs, shr, mode_q, sample_s, sample_r, valid;
    logic [3:0] row;

    sequencer dut (.clk, .rst_n, .mode, .run, .rst, .clamp, .csen, .rsel, .bias_en, .shs, .shr,
                   .mode_q, .row, .sample_s, .sample_r, .valid);

    always #(TCLK / 2) clk = ~clk;

    // every output bit, in one vector, with its name
    wire [NBITS-1:0] outs = {rst, clamp, csen, rsel, bias_en, shs, shr, mode_q, row,
                             sample_s, sample_r, valid};
    string names [NBITS] = '{"valid", "sample_r", "sample_s", "row[0]", "row[1]", "row[2]",
                             "row[3]", "mode_q", "shr", "shs", "bias_en", "rsel", "csen",
                             "clamp", "rst"};

    logic seen [NBITS];
    int   nchecks = 0;
    int   nunknown = 0;
    int   nreads [2] = '{0, 0};

    // count the reads started in each mode
    always @(posedge rsel) if (mode_q === 1'b0 || mode_q === 1'b1) nreads[mode_q]++;

    // check every bit once the outputs have settled after a clock edge
    task automatic check_outputs();
        for (int i = 0; i < NBITS; i++) begin
            if (outs[i] === 1'bx || outs[i] === 1'bz) begin
                if (!seen[i])
                    $display("unknown: %s is %b at %0.2f ns", names[i], outs[i], $realtime);
                seen[i] = 1'b1;
            end
        end
        nchecks++;
    endtask

    // input pins: known from the release of reset on
    initial begin
        for (int i = 0; i < NBITS; i++) seen[i] = 1'b0;
        $display("reset test: rst_n low for 4 cycles, mode and run unknown until its release");
        #(4 * TCLK + 1.0);
        rst_n = 1'b1;
        mode = 1'b0;
        run = 1'b1;

        // change mode within the first frame, stop in the second
        #(100 * TCLK) mode = 1'b1;
        #(200 * TCLK) run = 1'b0;
    end

    // checks after the release, at both clock edges
    initial begin
        @(posedge rst_n);
        repeat (2 * NCHECK_CYCLES) begin
            @(clk);
            #(TCLK / 4);
            check_outputs();
            #(TCLK / 4);
        end
        for (int i = 0; i < NBITS; i++) nunknown += seen[i];
        $display("reset test: %0d output bits checked at %0d instants over %0d cycles",
                 NBITS, nchecks, NCHECK_CYCLES);
        $display("reset test: %0d fast and %0d slow reads started", nreads[0], nreads[1]);
        $display("unknown_outputs = %0d", nunknown);
        $display("reset test done");
        $finish;
    end

endmodule
