// Prints the model's figures at one point (+code, +flo, +vdd) or over the sweep (+sweep)

`timescale 1ns / 1ps

module pawoctetlo_model_run;

    logic [3:0] trim;
    real flo_hz, vdd_v;
    real tau_hp_s, tau_lp_s, tau_ppf1_s, tau_ppf2_s;
    real phase_err_deg, amp_imb_db, swing_mv;
    logic valid;
    integer code, index;
    real value;

    pawoctetlo_model model (
        .trim(trim), .flo_hz(flo_hz), .vdd_v(vdd_v),
        .tau_hp_s(tau_hp_s), .tau_lp_s(tau_lp_s), .tau_ppf1_s(tau_ppf1_s), .tau_ppf2_s(tau_ppf2_s),
        .phase_err_deg(phase_err_deg), .amp_imb_db(amp_imb_db), .swing_mv(swing_mv),
        .valid(valid)
    );

    task automatic report;
        string line;
        integer k;
        if (valid !== 1'b1) $fatal(1, "model gave no figure at code %0d", trim);
        $display("trim_code = %0d", trim);
        $display("phase_err_deg = %.6f", phase_err_deg);
        $display("amp_imb_db = %.6f", amp_imb_db);
        $display("swing_mv = %.4f", swing_mv);
        $display("tau_hp_ps = %.4f", tau_hp_s * 1e12);
        $display("tau_lp_ps = %.4f", tau_lp_s * 1e12);
        $display("tau_ppf1_ps = %.4f", tau_ppf1_s * 1e12);
        $display("tau_ppf2_ps = %.4f", tau_ppf2_s * 1e12);
        line = "steps:";
        for (k = 0; k < 8; k++) line = {line, $sformatf(" %.6f", model.step_deg[k])};
        $display("%s", line);
        line = "phases:";
        for (k = 0; k < 8; k++) line = {line, $sformatf(" %.6f", model.phase_deg[k] - model.phase_deg[0] + (model.phase_deg[k] < model.phase_deg[0] ? 360.0 : 0.0))};
        $display("%s", line);
        line = "amplitudes_mv:";
        for (k = 0; k < 8; k++) line = {line, $sformatf(" %.4f", 1000.0 * model.amplitude_v[k])};
        $display("%s", line);
    endtask

    initial begin
        if ($test$plusargs("sweep")) begin
            $display("code flo_ghz vdd_v phase_err_deg amp_imb_db swing_mv tau_hp_ps tau_lp_ps tau_ppf1_ps tau_ppf2_ps");
            for (code = 0; code < 16; code++)
                for (index = 0; index <= 10; index++) begin
                    for (value = 1.08; value < 1.33; value += 0.06) begin
                        trim = code;
                        flo_hz = 2.5e9 + index * 0.05e9;
                        vdd_v = value;
                        #1;
                        if (valid !== 1'b1) $fatal(1, "model gave no figure at code %0d", code);
                        $display("%0d %.2f %.2f %.6f %.6f %.4f %.4f %.4f %.4f %.4f", code, flo_hz / 1e9,
                                 vdd_v, phase_err_deg, amp_imb_db, swing_mv, tau_hp_s * 1e12,
                                 tau_lp_s * 1e12, tau_ppf1_s * 1e12, tau_ppf2_s * 1e12);
                    end
                end
        end else begin
            if (!$value$plusargs("code=%d", code)) $fatal(1, "+code=N is missing");
            if (!$value$plusargs("flo=%f", flo_hz)) $fatal(1, "+flo=HZ is missing");
            if (!$value$plusargs("vdd=%f", vdd_v)) $fatal(1, "+vdd=V is missing");
            if (code < 0 || code > 15) $fatal(1, "code %0d is outside 0 to 15", code);
            trim = code;
            #1;
            report();
        end
        $finish;
    end

endmodule
