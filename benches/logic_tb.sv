// Self-checking testbench of the trim register driving the real-number model
`timescale 1ns / 1ps

module logic_tb;

    // 50 MHz tester port
    localparam real PERIOD_NS = 20.0;
    localparam logic [3:0] NOMINAL_CODE = 4'd7;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       sdi = 1'b0;
    logic       load = 1'b0;
    logic       sdo;
    logic [3:0] trim;

    real flo_hz = 2.75e9;
    real vdd_v = 1.2;
    real tau_hp_s, tau_lp_s, tau_ppf1_s, tau_ppf2_s;

    int failures = 0;
    int checks = 0;
    logic [3:0] active_code;

    trim_ctrl trim_register (
        .clk(clk),
        .rst_n(rst_n),
        .sdi(sdi),
        .load(load),
        .sdo(sdo),
        .trim(trim)
    );

    pawoctetlo_model lo_model (
        .trim(trim),
        .flo_hz(flo_hz),
        .vdd_v(vdd_v),
        .tau_hp_s(tau_hp_s),
        .tau_lp_s(tau_lp_s),
        .tau_ppf1_s(tau_ppf1_s),
        .tau_ppf2_s(tau_ppf2_s)
    );

    always #(PERIOD_NS / 2.0) clk = ~clk;

    task automatic check(input logic passed, input string what);
        checks++;
        if (passed !== 1'b1) begin
            failures++;
            $display("FAIL at %0t ns: %s", $time, what);
        end
    endtask

    // One clock period, from falling edge to falling edge. The inputs change at the
    // falling edge, half a period away from the rising edge that samples them.
    task automatic clock_bit(input logic data, input logic load_value);
        sdi = data;
        load = load_value;
        @(negedge clk);
    endtask

    // Shift a code in MSB first while the active code reads back on sdo, which is
    // sampled at the falling edge ahead of each rising one
    task automatic shift_code(input logic [3:0] code, output logic [3:0] readback);
        for (int bit_index = 3; bit_index >= 0; bit_index--) begin
            readback[bit_index] = sdo;
            clock_bit(code[bit_index], 1'b0);
        end
    endtask

    // Read back while the complement of the active code shifts in
    task automatic read_back(output logic [3:0] readback);
        shift_code(~active_code, readback);
    endtask

    // Model state before a change of code
    logic [3:0] saved_code;
    real        saved_taus[0:3];

    task automatic save_state;
        saved_code = trim;
        saved_taus[0] = tau_hp_s;
        saved_taus[1] = tau_lp_s;
        saved_taus[2] = tau_ppf1_s;
        saved_taus[3] = tau_ppf2_s;
    endtask

    function automatic string tau_name(input int index);
        case (index)
            0: return "tau_hp";
            1: return "tau_lp";
            2: return "tau_ppf1";
            default: return "tau_ppf2";
        endcase
    endfunction

    function automatic real tau_now(input int index);
        case (index)
            0: return tau_hp_s;
            1: return tau_lp_s;
            2: return tau_ppf1_s;
            default: return tau_ppf2_s;
        endcase
    endfunction

    // Every time constant must move in the sign of the code change
    task automatic compare_taus(input string what);
        real old_tau;
        real new_tau;
        for (int index = 0; index < 4; index++) begin
            old_tau = saved_taus[index];
            new_tau = tau_now(index);
            if (trim > saved_code) begin
                check(new_tau > old_tau,
                      $sformatf("%s: %s did not rise from code %0d to %0d (%g to %g s)",
                                what, tau_name(index), saved_code, trim, old_tau, new_tau));
            end else if (trim < saved_code) begin
                check(new_tau < old_tau,
                      $sformatf("%s: %s did not fall from code %0d to %0d (%g to %g s)",
                                what, tau_name(index), saved_code, trim, old_tau, new_tau));
            end else begin
                check(new_tau == old_tau,
                      $sformatf("%s: %s moved at an unchanged code %0d (%g to %g s)",
                                what, tau_name(index), trim, old_tau, new_tau));
            end
        end
    endtask

    // Shift a code in, load it, and check the pins, the readback and the model
    task automatic load_code(input logic [3:0] code);
        logic [3:0] readback;

        save_state();
        shift_code(code, readback);
        check(readback === active_code,
              $sformatf("readback while shifting %0d in: %b, active code %b", code, readback, active_code));
        check(trim === active_code,
              $sformatf("trim is %b while %0d shifts in, active code %b", trim, code, active_code));

        clock_bit(1'b0, 1'b1);
        active_code = code;
        check(trim === code, $sformatf("trim is %b after loading %b", trim, code));
        compare_taus($sformatf("load of %0d", code));

        read_back(readback);
        check(readback === code, $sformatf("readback %b after loading %b", readback, code));
    endtask

    // Asynchronous reset, released in the high phase away from both edges
    task automatic reset_register;
        logic [3:0] readback;

        save_state();
        #(PERIOD_NS / 4.0);
        rst_n = 1'b0;
        #1;
        check(trim === NOMINAL_CODE, $sformatf("trim is %b while reset is asserted", trim));
        @(posedge clk);
        #(PERIOD_NS / 4.0);
        rst_n = 1'b1;
        @(negedge clk);
        active_code = NOMINAL_CODE;
        check(trim === NOMINAL_CODE, $sformatf("trim is %b after reset", trim));
        compare_taus("reset");
        read_back(readback);
        check(readback === NOMINAL_CODE, $sformatf("readback %b after reset", readback));
    endtask

    // A shifted code without a load changes neither the pins nor the readback
    task automatic shift_without_load(input logic [3:0] code);
        logic [3:0] readback;
        shift_code(code, readback);
        check(readback === active_code,
              $sformatf("readback while shifting %0d in: %b, active code %b", code, readback, active_code));
        read_back(readback);
        check(trim === active_code, $sformatf("trim is %b after shifting %b without a load", trim, code));
        check(readback === active_code,
              $sformatf("readback %b after shifting %b without a load, active code %b",
                        readback, code, active_code));
    endtask

    logic [3:0] codes[] = '{4'd1, 4'd8, 4'd3, 4'd12, 4'd0, 4'd15, 4'd6, 4'd9, 4'd10, 4'd5, 4'd5, 4'd14, 4'd2};
    real supplies[] = '{1.08, 1.2, 1.32};
    real frequencies[] = '{2.5e9, 2.75e9, 3.0e9};
    logic [3:0] stored_code;

    initial begin
        $timeformat(-9, 0, "", 0);

        // Power-up: reset held over the first edges
        rst_n = 1'b0;
        active_code = NOMINAL_CODE;
        repeat (2) @(negedge clk);
        @(posedge clk);
        #(PERIOD_NS / 4.0);
        rst_n = 1'b1;
        @(negedge clk);
        check(trim === NOMINAL_CODE, $sformatf("trim is %b after power-up reset", trim));

        foreach (supplies[supply_index]) begin
            foreach (frequencies[frequency_index]) begin
                vdd_v = supplies[supply_index];
                flo_hz = frequencies[frequency_index];

                // Let the model settle without a clock edge, so the readback stays in step
                #1;

                // Code sequence
                foreach (codes[code_index]) begin
                    load_code(codes[code_index]);
                end

                shift_without_load(~active_code);

                // Host flow: store, reset, see the nominal code, reload
                stored_code = 4'd12;
                load_code(stored_code);
                reset_register();
                load_code(stored_code);

                reset_register();
            end
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // Guard against a hung bench
    initial begin
        #1.0e6;
        $display("bench timed out");
        $fatal(1);
    end

endmodule
