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
    logic       counted;
    logic       gate;
    logic       clear_n;
    logic       gate_clear_n;

    // Keep the oscillator running until the gate has closed
    assign osc_en  = en | gate;
    assign clear_n = rst_n & osc_en;

    // Count four whole periods
    // The first rising edge after enable only starts period one, so the count
    // is done on the fifth.
    always_ff @(posedge clk_raw or negedge clear_n) begin
        if (!clear_n) begin
            periods <= 3'd0;
            counted <= 1'b0;
        end else if (periods != 3'd4) begin
            periods <= periods + 3'd1;
        end else begin
            counted <= 1'b1;
        end
    end

    // Drop clk_ok at once on en low
    // A clock stopped high gives no falling edge to close the gate, so
    // clk_ok is masked rather than cleared. The count survives an en glitch
    // in a high phase, and clk_ok comes back with en.
    assign clk_ok = counted & en;

    // Close the gate at once on en low in the low phase
    // No pulse can be cut while clk_raw is low, and a clock stopped low gives
    // no falling edge, so this clear powers the macro down there. A clock
    // stopped high cannot be told from a high phase, so the gate waits for
    // clk_raw to fall and the last pulse stays whole. The macro stays powered
    // meanwhile, so its start-up can bring the clock back, and rst_n clears
    // the gate otherwise. osc_en is left out of the clear because it would
    // loop through the flop's own reset pin.
    assign gate_clear_n = rst_n & (en | clk_raw);

    // Open and close the gate on clk_raw's falling edge
    // A disable in the high phase closes the gate on the next falling edge,
    // so the last pulse stays whole and an en glitch within a high phase
    // leaves clk_out alone.
    always_ff @(negedge clk_raw or negedge gate_clear_n) begin
        if (!gate_clear_n)
            gate <= 1'b0;
        else
            gate <= en & counted;
    end

    assign clk_out = clk_raw & gate;

endmodule
