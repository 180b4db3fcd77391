// Model modes testbench

`timescale 1ns / 1fs

module model_modes_tb;

    logic       data = 1'b0;
    logic [3:0] bias_code = 4'd10;
    logic [3:0] mod_code = 4'd10;
    logic       force_on = 1'b0;
    logic       force_data = 1'b0;
    logic       bias_only = 1'b0;
    real        junction;
    real        light;
    real        out;
    real        sense;
    integer     failures = 0;

    sublume_model dut (
        .data(data), .bias_code(bias_code), .mod_code(mod_code), .\force (force_on),
        .force_data(force_data), .bias_only(bias_only),
        .junction(junction), .light(light), .out(out), .sense(sense)
    );

    task automatic expect_current(input string name, input real expected);
        if (junction < expected * 0.999 || junction > expected * 1.001) begin
            $display("FAIL %s: junction %.4f mA, expected %.4f mA", name, 1e3 * junction, 1e3 * expected);
            failures++;
        end else begin
            $display("PASS %s: junction %.4f mA", name, 1e3 * junction);
        end
    endtask

    // Step through the modes of the DC test table, 10 ns each
    initial begin
        #10 expect_current("normal zero", 1.83e-3);
        data = 1'b1;
        #10 expect_current("normal one", 6.17e-3);
        if (light < 2.1e-3 * 0.999 || light > 2.1e-3 * 1.001) begin
            $display("FAIL light at a one: %.4f mW", 1e3 * light);
            failures++;
        end
        if (sense < 308.5e-6 * 0.999 || sense > 308.5e-6 * 1.001) begin
            $display("FAIL sense at a one: %.2f uA", 1e6 * sense);
            failures++;
        end
        force_on = 1'b1;
        data = 1'b0;
        force_data = 1'b1;
        #10 expect_current("forced one", 6.17e-3);
        force_data = 1'b0;
        #10 expect_current("forced zero", 1.83e-3);
        bias_only = 1'b1;
        data = 1'b1;
        #10 expect_current("bias only", 1.83e-3);
        bias_code = 4'd5;
        #10 expect_current("bias only at code 5", 0.915e-3);
        force_on = 1'b0;
        bias_only = 1'b0;
        bias_code = 4'd10;
        mod_code = 4'd15;
        #10 expect_current("normal one at modulation code 15", 8.34e-3);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
