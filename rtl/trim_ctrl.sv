// The tester shifts a 4-bit code in on sdi, MSB first, one bit on each rising clock
// edge, and a rising edge with load high copies that code to trim, which drives
// TRIM3..0 of the RC array. sdo reads the active trim value back MSB first, picked
// straight from the trim flops by a pointer that starts at bit 3 after a load or a
// reset and steps down on each edge without load, so the readback repeats every four
// edges.
// Reset gives the nominal code 7, and the host must reload the part's stored code
// after every reset.

module trim_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sdi,
    input  logic       load,
    output logic       sdo,
    output logic [3:0] trim
);

    localparam logic [3:0] NOMINAL_CODE = 4'd7;

    logic [3:0] shift;
    logic [1:0] pointer;

    // Serial input
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            shift <= NOMINAL_CODE;
        end else if (!load) begin
            shift <= {shift[2:0], sdi};
        end
    end

    // Active code
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim <= NOMINAL_CODE;
        end else if (load) begin
            trim <= shift;
        end
    end

    // Readback pointer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pointer <= 2'd3;
        end else if (load) begin
            pointer <= 2'd3;
        end else begin
            pointer <= pointer - 2'd1;
        end
    end

    // The readback must come from trim itself and never from shift, because a copy of
    // the input chain would echo a wrong code back to the tester as if it had loaded.
    assign sdo = trim[pointer];

endmodule
