// DC test sequencer

`timescale 1ns / 1ps

// The output named force is a reserved word, so it is written as an escaped identifier.
module sublume_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic test_en,
    input  logic step,
    output logic \force ,
    output logic force_data,
    output logic bias_only,
    output logic sense_valid
);

    // Each mode is its own output code, so the outputs come straight from flip-flops.
    localparam logic [2:0] NORMAL      = 3'b000;
    localparam logic [2:0] BIAS_ONLY   = 3'b101;
    localparam logic [2:0] FORCED_ONE  = 3'b110;
    localparam logic [2:0] FORCED_ZERO = 3'b100;

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [1:0] test_en_sync;
    logic       test_active;
    logic [2:0] step_sync;
    logic       step_rise;
    logic [2:0] mode;
    logic [2:0] mode_next;
    logic [4:0] dwell;

    // Assert reset at once, release it on a clock edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end
    assign reset_n = reset_sync[1];

    // Synchronise the tester inputs
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            test_en_sync <= 2'b00;
            step_sync    <= 3'b000;
        end else begin
            test_en_sync <= {test_en_sync[0], test_en};
            step_sync    <= {step_sync[1:0], step};
        end
    end

    // Use only the second flop of each synchroniser
    assign test_active = test_en_sync[1];
    assign step_rise   = step_sync[1] & ~step_sync[2];

    // Choose the next mode
    always_comb begin
        mode_next = mode;
        if (!test_active) begin
            mode_next = NORMAL;
        end else begin
            case (mode)
                NORMAL:      mode_next = BIAS_ONLY;
                BIAS_ONLY:   if (step_rise) mode_next = FORCED_ONE;
                FORCED_ONE:  if (step_rise) mode_next = FORCED_ZERO;
                FORCED_ZERO: if (step_rise) mode_next = BIAS_ONLY;
                default:     mode_next = NORMAL;
            endcase
        end
    end

    // Hold the mode and count 32 cycles in it
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            mode        <= NORMAL;
            dwell       <= 5'd0;
            sense_valid <= 1'b0;
        end else begin
            mode <= mode_next;
            if (mode_next != mode || mode == NORMAL) begin
                dwell       <= 5'd0;
                sense_valid <= 1'b0;
            end else if (dwell == 5'd31) begin
                sense_valid <= 1'b1;
            end else begin
                dwell <= dwell + 5'd1;
            end
        end
    end

    assign \force     = mode[2];
    assign force_data = mode[1];
    assign bias_only  = mode[0];

endmodule
