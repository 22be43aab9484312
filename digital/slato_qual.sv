// SLATO wake-up qualifier

`timescale 1ns / 1ns

module slato_qual (
    input  logic en,
    input  logic rst_n,
    input  logic clk_raw,
    output logic osc_en,
    output logic clk_out,
    output logic clk_ok
);

    logic [2:0] periods;
    logic       gate;
    logic       clear_n;

    // Keep the oscillator running until the gate has closed
    assign osc_en  = en | gate;
    assign clear_n = rst_n & osc_en;

    // Count four whole periods, then flag clk_ok
    // The first rising edge after enable only starts period one, so clk_ok
    // rises on the fifth.
    always_ff @(posedge clk_raw or negedge clear_n) begin
        if (!clear_n) begin
            periods <= 3'd0;
            clk_ok  <= 1'b0;
        end else if (periods != 3'd4) begin
            periods <= periods + 3'd1;
        end else begin
            clk_ok <= 1'b1;
        end
    end

    // Open and close the gate in the low phase
    // en is sampled here and never clears the gate directly, so the last
    // pulse stays whole and an en glitch between falling edges is ignored.
    // The gate is cleared by rst_n alone because it is already low whenever
    // osc_en is, and a clear from osc_en would loop through its own reset pin.
    always_ff @(negedge clk_raw or negedge rst_n) begin
        if (!rst_n)
            gate <= 1'b0;
        else
            gate <= en & clk_ok;
    end

    assign clk_out = clk_raw & gate;

endmodule
