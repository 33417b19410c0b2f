// Reset test of the trim register: no output may stay X or Z once reset is asserted
`timescale 1ns / 1ps

module logic_reset_tb;

    localparam real PERIOD_NS = 20.0;

    // Every input starts at X, as does every flop in Icarus
    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       sdi = 1'bx;
    logic       load = 1'bx;
    logic       sdo;
    logic [3:0] trim;

    logic [4:0] ever_unknown = '0;
    int         samples = 0;

    trim_ctrl trim_register (
        .clk(clk),
        .rst_n(rst_n),
        .sdi(sdi),
        .load(load),
        .sdo(sdo),
        .trim(trim)
    );

    // Bits 3..0 are trim, bit 4 is sdo
    task automatic sample(input string when);
        logic [4:0] outputs;
        outputs = {sdo, trim};
        samples++;
        for (int index = 0; index < 5; index++) begin
            if ($isunknown(outputs[index])) begin
                if (!ever_unknown[index]) begin
                    if (index == 4) begin
                        $display("unknown sdo = %b %s", outputs[index], when);
                    end else begin
                        $display("unknown trim[%0d] = %b %s", index, outputs[index], when);
                    end
                end
                ever_unknown[index] = 1'b1;
            end
        end
    endtask

    task automatic clock_cycles(input int count, input string when);
        repeat (count) begin
            #(PERIOD_NS / 2.0) clk = 1'b1;
            #(PERIOD_NS / 4.0) sample(when);
            #(PERIOD_NS / 4.0) clk = 1'b0;
        end
    endtask

    int unknown_outputs;

    initial begin
        $timeformat(-9, 0, "", 0);

        // Clock edges at X with X data
        #(PERIOD_NS / 2.0) clk = 1'b1;
        #(PERIOD_NS / 2.0) clk = 1'bx;
        #(PERIOD_NS / 2.0) clk = 1'b0;
        #(PERIOD_NS / 2.0) clk = 1'b1;
        #(PERIOD_NS / 2.0) clk = 1'b0;
        $display("state before the first reset: trim = %b, sdo = %b", trim, sdo);

        // Reset from X with every other input still X
        rst_n = 1'b0;
        #1 sample("with reset asserted from X and every other input X");
        #(PERIOD_NS / 2.0) clk = 1'b1;
        #1 sample("after a clock edge during reset");
        #(PERIOD_NS / 2.0) clk = 1'bx;
        #1 sample("with the clock at X during reset");
        sdi = 1'bz;
        load = 1'bz;
        #(PERIOD_NS / 2.0) clk = 1'bz;
        #1 sample("with floating inputs during reset");
        #(PERIOD_NS / 2.0) clk = 1'b0;

        // Release with the clock low, then clock with no load and unknown serial data
        load = 1'b0;
        sdi = 1'bx;
        #(PERIOD_NS / 4.0) rst_n = 1'b1;
        #1 sample("after release");
        clock_cycles(8, "while clocking X into the shift chain without a load");

        // Every flop back to X. A forced variable keeps its value after the release
        // until it is next assigned, which is the nearest Icarus comes to a lost state.
        load = 1'bx;
        force trim_register.shift = 'x;
        force trim_register.trim = 'x;
        force trim_register.pointer = 'x;
        #1;
        release trim_register.shift;
        release trim_register.trim;
        release trim_register.pointer;
        #(PERIOD_NS / 2.0) clk = 1'b1;
        #(PERIOD_NS / 2.0) clk = 1'bx;
        $display("state before the second reset: trim = %b, sdo = %b", trim, sdo);
        rst_n = 1'b0;
        #1 sample("with reset asserted over an X register and an X clock");
        #(PERIOD_NS / 2.0) clk = 1'b0;
        load = 1'b0;
        #(PERIOD_NS / 4.0) rst_n = 1'b1;
        #1 sample("after the second release");
        clock_cycles(8, "while clocking X into the shift chain after the second reset");

        unknown_outputs = 0;
        for (int index = 0; index < 5; index++) begin
            unknown_outputs += ever_unknown[index];
        end
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
