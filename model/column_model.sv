// column_model: real-number model of one read of the latent-column column
`timescale 1ns/1ps

module column_model #(
    parameter        PARAMS = "model/params/tt.params",  // untyped: Icarus 13 binds no typed string override
    parameter int    SEED   = 0      // 0: nominal; else one draw of the S - R mismatch offset
) (
    input  logic rst, clamp, csen, rsel, bias_en, shs, shr, mode_q,  // the sequencer's lines
    input  real  q_e,            // charge on pd0 for the read now starting, electrons
    output real  out_s, out_r    // the two outputs, volts
);

    localparam real QE = 1.602176634e-19;   // C
    localparam real DT = 0.05;              // ns, integration step

    // ---- parameters, from the corner's file ----
    // front end (pixel 0): no bias that depends on the mode
    real cpd_ff, cs_gain, cs_k2, cs_clip, tau_cs, coupling;
    // per mode, index 0 fast, 1 slow
    real sf_gain[2], sf_k2[2], col_clip[2], col0[2], tau_track[2], ob_gain[2], out0[2], off_s[2];
    real alpha[2], ped0_s[2], ped0_r[2], tau_ob[2], sigma_off[2];

    string pnames[0:127];
    real   pvals[0:127];
    integer pcount;

    function automatic real param(input string name);
        for (int i = 0; i < pcount; i++)
            if (pnames[i] == name) return pvals[i];
        $fatal(1, "column_model: parameter %s missing from %s", name, PARAMS);
        return 0.0;
    endfunction

    task automatic load_params();
        integer fd, n;
        string line, name, rest;
        real v;
        fd = $fopen(PARAMS, "r");
        if (fd == 0) $fatal(1, "column_model: cannot open %s", PARAMS);
        pcount = 0;
        while ($fgets(line, fd) > 0) begin
            n = $sscanf(line, "%s %f %s", name, v, rest);
            if (n < 1 || name.substr(0, 0) == "#") continue;
            if (n < 2 || (n == 3 && rest.substr(0, 0) != "#"))
                $fatal(1, "column_model: garbled line in %s: %s", PARAMS, line);
            if (pcount == 128) $fatal(1, "column_model: too many parameters in %s", PARAMS);
            pnames[pcount] = name;
            pvals[pcount] = v;
            pcount++;
        end
        $fclose(fd);
        cpd_ff   = param("cpd_ff");
        cs_gain  = param("cs_gain");
        cs_k2    = param("cs_k2");
        cs_clip  = param("cs_clip");
        tau_cs   = param("tau_cs_ns");
        coupling = param("coupling");
        foreach (sf_gain[m]) begin
            string sfx;
            sfx = m ? "_slow" : "_fast";
            sf_gain[m]   = param({"sf_gain", sfx});
            sf_k2[m]     = param({"sf_k2", sfx});
            col_clip[m]  = param({"col_clip", sfx});
            col0[m]      = param({"col0", sfx});
            tau_track[m] = param({"tau_track", sfx, "_ns"});
            ob_gain[m]   = param({"ob_gain", sfx});
            out0[m]      = param({"out0", sfx});
            off_s[m]     = 1e-3 * param({"off_s", sfx, "_mv"});
            alpha[m]     = param({"alpha", sfx});
            ped0_s[m]    = 1e-3 * param({"ped0_s", sfx, "_mv"});
            ped0_r[m]    = 1e-3 * param({"ped0_r", sfx, "_mv"});
            tau_ob[m]    = param({"tau_ob", sfx, "_ns"});
            sigma_off[m] = 1e-3 * param({"offset_sigma", sfx, "_mv"});
            if (alpha[m] < 0.0 || alpha[m] >= 1.0)
                $fatal(1, "column_model: alpha%s = %g is outside [0, 1)", sfx, alpha[m]);
        end
        if (cpd_ff <= 0.0 || tau_cs <= 0.0 || tau_track[0] <= 0.0 || tau_track[1] <= 0.0 ||
            tau_ob[0] <= 0.0 || tau_ob[1] <= 0.0 || cs_clip <= 0.0 || col_clip[0] <= 0.0 ||
            col_clip[1] <= 0.0)
            $fatal(1, "column_model: a capacitance, time constant or clip level in %s is not positive",
                   PARAMS);
    endtask

    // ---- the S - R mismatch offset of this instance (one draw per mode) ----
    real draw[2];

    // ---- state ----
    real v_pd;          // pd's drop from its reset level, V
    real cs_sig;        // CS output step for the read's charge, V
    real cs_from;       // cs step when rst fell, V
    real t_rst_fall;    // ns
    real cs_at_clamp;   // cs step when the clamp opened, V
    real cs, g, col;    // cs step, g_sf above vclamp, col (V)
    real hs, hr;        // hold nodes, V
    integer m;          // 0 fast, 1 slow

    // CS stage: gain with its square-law bend, clipped where Mcs turns off
    function automatic real cs_stage(input real v);
        real d;
        d = cs_gain * v * (1.0 + cs_k2 * v);
        if (cs_k2 < 0.0 && v > -0.5 / cs_k2) d = -0.25 * cs_gain / cs_k2;
        return d > cs_clip ? cs_clip : d;
    endfunction

    // pixel follower onto the bus, clipped where the chain saturates (over-range)
    function automatic real sf_stage(input real v);
        real d;
        d = sf_gain[m] * v * (1.0 + sf_k2[m] * v);
        return d > col_clip[m] ? col_clip[m] : d;
    endfunction

    // mismatch draw: splitmix64 of the seed, then Box-Muller (two normals a seed)
    function automatic logic [63:0] mix64(input logic [63:0] x);
        logic [63:0] z;
        z = x + 64'h9E3779B97F4A7C15;
        z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
        z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
        return z ^ (z >> 31);
    endfunction

    function automatic real unit(input logic [63:0] z);   // (0, 1)
        return (real'(z >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    initial begin
        load_params();
        draw[0] = 0.0;
        draw[1] = 0.0;
        if (SEED != 0) begin : mismatch
            real r, phi;
            logic [63:0] z1, z2;
            z1 = mix64(64'(SEED));
            z2 = mix64(z1);
            r = $sqrt(-2.0 * $ln(unit(z1)));
            phi = 6.283185307179586 * unit(z2);
            draw[0] = sigma_off[0] * r * $cos(phi);
            draw[1] = sigma_off[1] * r * $sin(phi);
        end
        m = 0;
        v_pd = 0.0;
        cs_sig = 0.0;
        cs_from = 0.0;
        t_rst_fall = 0.0;
        cs_at_clamp = 0.0;
        cs = 0.0;
        g = 0.0;
        col = col0[0];
        hs = col0[0];
        hr = col0[0];
        out_s = out0[0];
        out_r = out0[0];
    end

    // ---- events on the lines ----
    // the read's charge: v_pd = q / Cpd, and the CS stage's step (q_e read 10 ps after select
    // rises, so that a driver may set it on that edge)
    always @(posedge rsel) begin
        #0.01;
        v_pd = q_e * QE / (cpd_ff * 1e-15);
        cs_sig = cs_stage(v_pd);
        cs_from = cs_sig;
        t_rst_fall = -1.0;
    end

    // reset: pd back to its reset level; cs settles with tau_cs from rst's fall
    always @(negedge rst) begin
        t_rst_fall = $realtime;
        cs_from = cs;
    end

    // clamp opens: the share (1 - exp(-t_clamp / tau_cs)) of cs's settling is done
    always @(negedge clamp) begin
        if (t_rst_fall >= 0.0)
            cs_at_clamp = cs_from * $exp(-($realtime - t_rst_fall) / tau_cs);
        else
            cs_at_clamp = cs;
    end

    // hold: the switch's pedestal, shared with the follower's gate
    always @(negedge shs) hs = hs + (1.0 - alpha[m]) * ped0_s[m];
    always @(negedge shr) hr = hr + (1.0 - alpha[m]) * ped0_r[m];

    // ---- time steps ----
    always #(DT) begin
        m = mode_q ? 1 : 0;
        // cs: the read's step until rst falls, then first-order settling to the reset level
        if (t_rst_fall < 0.0)
            cs = cs_sig;
        else
            cs = cs_from * $exp(-($realtime - t_rst_fall) / tau_cs);
        // g_sf: held at vclamp while the clamp is on; then the Mcap coupling of cs's move
        g = clamp ? 0.0 : coupling * (cs - cs_at_clamp);
        // col: the pixel follower while the pixel is selected and biased, clipped at the bus's
        // over-range level; the bus holds otherwise
        if (rsel && csen && bias_en)
            col = col0[m] + sf_stage(g);
        // Cs and Cr track col while their switches are on
        if (shs) hs = hs + (col - hs) * (1.0 - $exp(-DT / tau_track[m]));
        if (shr) hr = hr + (col - hr) * (1.0 - $exp(-DT / tau_track[m]));
        // outbuf: follows the hold node; after the hold the gate's share alpha slows it
        out_s = out_s + (out0[m] + ob_gain[m] * (hs - col0[m]) + off_s[m] + draw[m] - out_s) *
                (1.0 - $exp(-DT * (shs ? 1.0 : 1.0 - alpha[m]) / tau_ob[m]));
        out_r = out_r + (out0[m] + ob_gain[m] * (hr - col0[m]) - out_r) *
                (1.0 - $exp(-DT * (shr ? 1.0 : 1.0 - alpha[m]) / tau_ob[m]));
    end

endmodule
