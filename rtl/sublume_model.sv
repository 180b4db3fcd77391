// Channel and laser model

`timescale 1ns / 1fs

// Every parameter is in SI units. The model bench sets them from block simulations at its corner.
// The levels default to the nominal steps and the laser to its bench model. The timing defaults
// are those of an earlier channel, so take every parameter from the model bench at your corner.
module sublume_model #(
    // decision delay, data input to the gate line that turns each branch on
    parameter real DECISION_DELAY_RISE = 1.032e-9,
    parameter real DECISION_DELAY_FALL = 1.049e-9,

    // levels, zero = bias + zero error, one = zero + modulation
    parameter real BIAS_STEP   = 183e-6,
    parameter real BIAS_OFFSET = 0.0,
    parameter real MOD_STEP    = 434e-6,
    parameter real MOD_OFFSET  = 0.0,
    parameter real ZERO_STEP   = 0.0,
    parameter real ZERO_OFFSET = 0.0,

    // laser current edges, from the gate line that turns each branch on
    parameter real PUSH_DELAY = -34e-12,
    parameter real PUSH_TAU   = 68e-12,
    parameter real PULL_DELAY = -55e-12,
    parameter real PULL_TAU   = 68e-12,

    // sense replica
    parameter real SENSE_RATIO = 20.0,

    // laser
    parameter real SERIES_INDUCTANCE = 0.05e-9,
    parameter real PAD_CAPACITANCE   = 0.1e-12,
    parameter real SERIES_RESISTANCE = 56.7,
    parameter real JUNCTION_CAPACITANCE = 0.24e-12,
    parameter real SATURATION_CURRENT = 5.87e-16,
    parameter real EMISSION_VOLTAGE   = 51.7e-3,
    parameter real SLOPE_EFFICIENCY   = 0.45,
    parameter real THRESHOLD_CURRENT  = 1.5e-3,
    parameter real CATHODE_VOLTAGE    = -0.4,

    // integration step
    parameter real TIME_STEP = 0.5e-12
) (
    input  logic       data,
    input  logic [3:0] bias_code,
    input  logic [3:0] mod_code,
    input  logic       \force ,
    input  logic       force_data,
    input  logic       bias_only,
    output real        junction,
    output real        light,
    output real        out,
    output real        sense
);

    logic steer;
    logic switched = 1'b0;
    logic modulated;
    real  bias_current;
    real  mod_current;
    real  zero_current;
    real  one_current;
    real  target;
    real  drive = 0.0;
    real  drive_last = 0.0;
    real  pad = 0.0;
    real  node = 0.0;
    real  diode;

    initial begin
        junction = 0.0;
        light = 0.0;
        out = CATHODE_VOLTAGE;
        sense = 0.0;
    end

    // Choose the bit that the output stage steers
    assign steer = (\force === 1'b1) ? (force_data === 1'b1) : (data === 1'b1);

    // Delay it through the receiver, the decision stage and the output stage
    //   The output stage's part is timed from the gate line that turns the edge's branch on, and is
    //   negative where the laser current starts to move before that line crosses mid-rail.
    always @(steer) begin
        if (steer) switched <= #((DECISION_DELAY_RISE + PUSH_DELAY) * 1e9) 1'b1;
        else       switched <= #((DECISION_DELAY_FALL + PULL_DELAY) * 1e9) 1'b0;
    end

    initial begin
        if (DECISION_DELAY_RISE + PUSH_DELAY < 0.0 || DECISION_DELAY_FALL + PULL_DELAY < 0.0)
            $fatal(1, "sublume_model: an edge starts before its data");
    end

    // Set the levels from the codes
    //   BIAS_ONLY and a modulation code of 0 both switch every modulation DAC bit off.
    assign bias_current = (bias_code == 4'd0) ? 0.0 : BIAS_OFFSET + BIAS_STEP * bias_code;
    assign modulated = (bias_only !== 1'b1) && (mod_code != 4'd0);
    assign mod_current = modulated ? MOD_OFFSET + MOD_STEP * mod_code : 0.0;
    assign zero_current = bias_current + (modulated ? ZERO_OFFSET + ZERO_STEP * mod_code : 0.0);
    assign one_current = zero_current + mod_current;

    // Step the drive current and the laser
    //   The drive follows its target with the push pair's time constant when it rises and the
    //   pull pair's when it falls. The laser's two nodes are stepped by backward Euler with the
    //   diode linearised at the last step, which stays stable for any step.
    initial forever begin
        #(TIME_STEP * 1e9);
        target = switched ? one_current : zero_current;
        drive_last = drive;
        drive = target + (drive - target)
              * $exp(-TIME_STEP / ((target > drive) ? PUSH_TAU : PULL_TAU));
        laser_step(drive);
        junction = diode;
        light = (diode > THRESHOLD_CURRENT) ? SLOPE_EFFICIENCY * (diode - THRESHOLD_CURRENT) : 0.0;
        out = CATHODE_VOLTAGE + pad + SERIES_INDUCTANCE * (drive - drive_last) / TIME_STEP;
        sense = drive / SENSE_RATIO;
    end

    // Solve the pad and junction nodes one step on
    task automatic laser_step(input real anode);
        real pad_admittance;
        real junction_admittance;
        real series;
        real slope;
        real right_pad;
        real right_junction;
        real determinant;
        diode = SATURATION_CURRENT * ($exp(node / EMISSION_VOLTAGE) - 1.0);
        slope = (diode + SATURATION_CURRENT) / EMISSION_VOLTAGE;
        pad_admittance = PAD_CAPACITANCE / TIME_STEP;
        junction_admittance = JUNCTION_CAPACITANCE / TIME_STEP;
        series = 1.0 / SERIES_RESISTANCE;
        right_pad = pad_admittance * pad + anode;
        right_junction = junction_admittance * node - diode + slope * node;
        determinant = (pad_admittance + series) * (junction_admittance + series + slope) - series * series;
        pad  = (right_pad * (junction_admittance + series + slope) + series * right_junction) / determinant;
        node = ((pad_admittance + series) * right_junction + series * right_pad) / determinant;
        diode = SATURATION_CURRENT * ($exp(node / EMISSION_VOLTAGE) - 1.0);
    endtask

endmodule
