// Model PRBS testbench

`timescale 1ns / 1fs

// The bench writes the model's parameters into model_params.svh in its run folder.
module model_prbs;

    real ui = 0.8e-9;
    real idle = 20e-9;
    real sample = 1e-12;
    integer periods = 2;
    integer order = 7;
    integer bits;
    string folder = ".";

    logic data = 1'b1;
    real  junction;
    real  light;
    real  out;
    real  sense;
    integer light_file;
    integer junction_file;
    integer state;
    integer feedback;
    real stop;

    sublume_model #(
`include "model_params.svh"
    ) dut (
        .data(data),
        .bias_code(4'd10),
        .mod_code(4'd10),
        .\force (1'b0),
        .force_data(1'b0),
        .bias_only(1'b0),
        .junction(junction),
        .light(light),
        .out(out),
        .sense(sense)
    );

    // Send the pattern after the idle time, which holds a one as the channel does with no input
    initial begin
        void'($value$plusargs("ui=%f", ui));
        void'($value$plusargs("idle=%f", idle));
        void'($value$plusargs("sample=%f", sample));
        void'($value$plusargs("periods=%d", periods));
        void'($value$plusargs("order=%d", order));
        void'($value$plusargs("dir=%s", folder));
        if (order != 7 && order != 15) $fatal(1, "model_prbs: order must be 7 or 15");
        bits = periods * ((1 << order) - 1);
        stop = idle + (bits + 4) * ui;
        $display("model_prbs: PRBS%0d, %0d bits of %g s after %g s", order, bits, ui, idle);

        #(idle * 1e9);
        state = (1 << order) - 1;
        repeat (bits) begin
            feedback = ((state >> (order - 1)) ^ (state >> (order - 2))) & 1;
            state = ((state << 1) | feedback) & ((1 << order) - 1);
            data = feedback[0];
            #(ui * 1e9);
        end
    end

    // Write the light in mW and the junction current in A as ngspice's wrdata does
    initial begin
        light_file = $fopen({folder, "/light.txt"}, "w");
        junction_file = $fopen({folder, "/junction.txt"}, "w");
        if (light_file == 0 || junction_file == 0) $fatal(1, "model_prbs: cannot write into %s", folder);
        #0.001;
        while ($realtime * 1e-9 < stop) begin
            $fwrite(light_file, "%.6e %.6e\n", $realtime * 1e-9, 1e3 * light);
            $fwrite(junction_file, "%.6e %.6e\n", $realtime * 1e-9, junction);
            #(sample * 1e9);
        end
        $fclose(light_file);
        $fclose(junction_file);
        $display("model_prbs: wrote light.txt and junction.txt up to %g s", stop);
        $finish;
    end

endmodule
