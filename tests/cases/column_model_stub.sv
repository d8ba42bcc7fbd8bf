// Column model stub with known gains (sequencer bench tests)
`timescale 1ns/1ps

// the driven column's error (e-), gain factor and clip level (e-)
`ifndef STUB_ERROR_E
`define STUB_ERROR_E 0.0
`endif
`ifndef STUB_GAIN
`define STUB_GAIN 1.0
`endif
`ifndef STUB_CLIP_E
`define STUB_CLIP_E 1.0e9
`endif

module column_model #(parameter PARAMS = "model/params/tt.params") (
    input  logic rst, clamp, csen, rsel, bias_en, shs, shr, mode_q,
    input  real  q_e,
    output real  out_s, out_r
);
    localparam real V0 = 2.0;
    localparam real GAIN_FAST = 40e-6, GAIN_SLOW = 36e-6;   // V/e-

    // the bench's calibration instance reads true; the driven one takes the error
    string path;
    real   error_e, gain, clip_e;
    initial begin
        path = $sformatf("%m");
        error_e = `STUB_ERROR_E;
        gain = `STUB_GAIN;
        clip_e = `STUB_CLIP_E;
        if (path.len() >= 16 && path.substr(path.len() - 16, path.len() - 1) == "reference_column") begin
            error_e = 0.0;
            gain = 1.0;
            clip_e = 1.0e9;
        end
        out_s = V0;
        out_r = V0;
    end

    real q;
    always @(posedge rsel) begin
        #0.01 q = q_e;
    end
    always @(negedge shs)
        out_s = V0 + (mode_q ? GAIN_SLOW : GAIN_FAST) * ((gain * q > clip_e ? clip_e : gain * q) + error_e);
    always @(negedge shr) out_r = V0;
endmodule
