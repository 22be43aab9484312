// SLATO qualifier reset test

`timescale 1ns / 1ns

module slato_qual_reset;

    localparam int CASES = 6;
    localparam int PERIOD = 100_000;

    // Levels held during reset: en, and clk_raw low, high or running
    localparam logic [CASES-1:0] EN_IN_RESET = 6'b111000;
    localparam logic [CASES-1:0] HIGH_IN_RESET = 6'b010010;
    localparam logic [CASES-1:0] RUNNING_IN_RESET = 6'b100100;

    logic [CASES-1:0] en, clk_raw;
    logic [CASES-1:0] osc_en, clk_out, clk_ok;
    logic             rst_n;
    logic             counting = 1'b0;
    logic             in_reset = 1'b0;
    int               unknowns [CASES];
    int               samples = 0;
    int               total = 0;

    // Start every copy from unknown flops
    for (genvar index = 0; index < CASES; index++) begin : copies
        slato_qual qualifier (
            .en      (en[index]),
            .rst_n   (rst_n),
            .clk_raw (clk_raw[index]),
            .osc_en  (osc_en[index]),
            .clk_out (clk_out[index]),
            .clk_ok  (clk_ok[index])
        );
    end

    // Count unknown outputs on every change and every microsecond
    task automatic sample();
        if (counting) begin
            samples++;
            for (int index = 0; index < CASES; index++)
                unknowns[index] += $isunknown(osc_en[index]) + $isunknown(clk_out[index])
                                   + $isunknown(clk_ok[index]);
        end
    endtask

    always @(osc_en or clk_out or clk_ok)
        #0 sample();

    initial forever begin
        #1000;
        sample();
    end

    // Toggle the running copies' clocks during reset
    initial forever begin
        #5000;
        if (in_reset)
            for (int index = 0; index < CASES; index++)
                if (RUNNING_IN_RESET[index])
                    clk_raw[index] = !clk_raw[index];
    end

    task automatic clock(int cycles);
        repeat (cycles) begin
            #(PERIOD / 2) clk_raw = '1;
            #(PERIOD / 2) clk_raw = '0;
        end
    endtask

    initial begin
        foreach (unknowns[index])
            unknowns[index] = 0;

        // Hold reset with each copy's levels
        #100;
        for (int index = 0; index < CASES; index++) begin
            en[index] = EN_IN_RESET[index];
            clk_raw[index] = HIGH_IN_RESET[index];
        end
        in_reset = 1'b1;
        rst_n = 1'b0;
        $display("reset test: reset asserted at %0t ns in %0d copies", $time, CASES);
        #1 counting = 1'b1;
        #40_000;
        in_reset = 1'b0;
        clk_raw = '0;
        #10_000;

        // Release, wake, run and disable inside a high phase
        rst_n = 1'b1;
        #10_000 en = '1;
        clock(10);
        #(PERIOD / 2) clk_raw = '1;
        #10_000 en = '0;
        #(PERIOD / 2 - 10_000) clk_raw = '0;

        // Enable again 10 ns after osc_en falls, then stop the clock at each level
        #10 en = '1;
        clock(8);
        #1_000_000 en = '0;
        #10_000 en = '1;
        clock(8);
        #(PERIOD / 2) clk_raw = '1;
        #1_000_000 en = '0;
        #1_000_000 clk_raw = '0;

        // Reset again in a high phase, with the gate open
        #10_000 en = '1;
        clock(8);
        #(PERIOD / 2) clk_raw = '1;
        #10_000 rst_n = 1'b0;
        #10_000 clk_raw = '0;
        #10_000 rst_n = 1'b1;
        clock(8);
        #10_000;

        for (int index = 0; index < CASES; index++) begin
            total += unknowns[index];
            $display("reset test: copy %0d (en %0d, clk_raw %0s in reset): %0d unknown output samples", index,
                     EN_IN_RESET[index], RUNNING_IN_RESET[index] ? "running" : HIGH_IN_RESET[index] ? "high" : "low",
                     unknowns[index]);
        end
        $display("reset test: %0d sample times", samples);
        $display("unknowns = %0d", total);
        $finish;
    end

endmodule
