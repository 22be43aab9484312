// SLATO qualifier for d_cosim

`timescale 1ns / 1ns

module slato_qual_cosim (
    input  logic [2:0] sense,
    output logic [2:0] drive
);

    logic [2:0] level;

    // Hold each input's last known level
    // adc_bridge reports x between its thresholds, and a 0-x-1 swing would
    // otherwise be two rising edges. always_latch also runs once at time
    // zero, which picks up the levels that d_cosim writes before any process
    // has started and that an event control would miss.
    always_latch
        for (int bit_index = 0; bit_index < 3; bit_index++)
            if (sense[bit_index] === 1'b0 || sense[bit_index] === 1'b1)
                level[bit_index] = sense[bit_index];

    // Map the vectors
    // d_cosim hands the first node of an instance's list to the highest bit:
    // the nodes are [en rst_n clk_raw] and [osc_en clk_out clk_ok].
    slato_qual qualifier (
        .en      (level[2]),
        .rst_n   (level[1]),
        .clk_raw (level[0]),
        .osc_en  (drive[2]),
        .clk_out (drive[1]),
        .clk_ok  (drive[0])
    );

endmodule
