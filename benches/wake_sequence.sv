// SLATO wake bench sequence

`timescale 1ns / 1ns

module slato_wake_sequence (
    input  logic [6:0] sense,
    output logic [7:0] drive
);

    logic       en = 1'b0;
    logic       started = 1'b0;
    logic       hold = 1'b0;
    logic [2:0] gap = 3'b000;
    logic       osc_en, clk_out, clk_ok;
    logic [6:0] level;
    int         edges = 0;
    int         wake = 0;

    // Hold each input's last known level, as the macro's own wrapper does
    // The nodes arrive first node highest: [rst_n clk start held short middle
    // long] and [en osc_en clk_out clk_ok hold gap_short gap_middle gap_long].
    always_latch
        for (int bit_index = 0; bit_index < 7; bit_index++)
            if (sense[bit_index] === 1'b0 || sense[bit_index] === 1'b1)
                level[bit_index] = sense[bit_index];

    slato_qual qualifier (
        .en      (en),
        .rst_n   (level[6]),
        .clk_raw (level[5]),
        .osc_en  (osc_en),
        .clk_out (clk_out),
        .clk_ok  (clk_ok)
    );
    assign drive = {en, osc_en, clk_out, clk_ok, hold, gap};

    // Enable, disable inside a high phase, and enable again after each gap
    // The Verilog holds no delays, because d_cosim cannot take back a time
    // step that Icarus has already run. The bench's XSPICE buffers delay hold
    // by 10 us and the three gaps by 10 ns, 1 us and 100 us instead. Each gap
    // runs from the fall of osc_en, so the macro sees exactly that much
    // power-down.
    always @(posedge level[4]) begin
        en = 1'b1;
        started = 1'b1;
    end

    // Hold the last enable for 20 edges, so that the record ends on a settled clock
    always @(posedge level[5])
        if (en && clk_ok && !hold) begin
            edges = edges + 1;
            if (edges == (wake == 3 ? 20 : 6))
                hold = 1'b1;
        end

    always @(posedge level[3]) begin
        en = 1'b0;
        hold = 1'b0;
        edges = 0;
    end

    // osc_en leaves x at time zero, which is no disable
    always @(negedge osc_en)
        if (started && !en && wake < 3)
            gap[2 - wake] = 1'b1;

    always @(posedge level[2] or posedge level[1] or posedge level[0])
        if (gap != 3'b000) begin
            en = 1'b1;
            gap = 3'b000;
            wake = wake + 1;
        end

endmodule
