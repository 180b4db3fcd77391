// DC test sequencer reset test

`timescale 1ps / 1ps

module sublume_seq_reset_tb;

    localparam int PERIOD = 20000;
    localparam int CYCLES = 50;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic test_en = 1'b0;
    logic step = 1'b0;
    wire  force_out, force_data, bias_only, sense_valid;

    integer unknown_outputs = 0;
    integer samples = 0;

    sublume_seq dut (
        .clk(clk), .rst_n(rst_n), .test_en(test_en), .step(step),
        .\force (force_out), .force_data(force_data), .bias_only(bias_only),
        .sense_valid(sense_valid)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Count every output that is not 0 or 1
    task automatic sample(input string phase);
        logic [3:0] outputs;
        integer     bit_index;
        outputs = {force_out, force_data, bias_only, sense_valid};
        samples = samples + 1;
        for (bit_index = 0; bit_index < 4; bit_index = bit_index + 1) begin
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                unknown_outputs = unknown_outputs + 1;
                if (unknown_outputs <= 10)
                    $display("unknown output at %0t ps (%s): %b", $time, phase, outputs);
            end
        end
    endtask

    task automatic sample_cycles(input integer count, input string phase);
        repeat (count) begin
            @(posedge clk);
            #1000 sample(phase);
        end
    endtask

    initial begin
        // Hold reset from power-up with every input driven
        $display("reset test: power-up with inputs driven");
        #(3 * PERIOD + 3000);
        rst_n = 1'b1;
        sample_cycles(CYCLES, "after power-up reset");

        // Enter a test mode, then reset with the tester inputs unknown
        $display("reset test: reset in forced one with inputs unknown");
        test_en = 1'b1;
        #(6 * PERIOD) step = 1'b1;
        #(4 * PERIOD) step = 1'b0;
        #(40 * PERIOD + 7000);
        rst_n = 1'b0;
        test_en = 1'bx;
        step = 1'bx;
        #1 sample("reset asserted");
        sample_cycles(3, "during reset");

        // Drive the inputs again before the release
        test_en = 1'b1;
        step = 1'b0;
        #(PERIOD + 5000);
        rst_n = 1'b1;
        sample_cycles(CYCLES, "after reset in a test mode");

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
