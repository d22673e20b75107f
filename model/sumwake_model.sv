// Real-number model of sumwake: both integrators, the comparator and the wake-up sequencer, one clock a sample.
`timescale 1ns / 1ps

module sumwake_model (
    input  real        vin,
    input  real        vcm,
    input  real        vrefp,
    input  real        vrefn,
    input  logic       clk,
    input  logic       pd,
    input  logic [2:0] wake,
    output logic       y,
    output logic       ready
);

    // PARAMETERS
    // Every one comes from the block runs of one corner, as a plusarg
    // (+sumwake_NAME=VALUE). A missing one stops the run, so a model is
    // never simulated on values that no block run gave.
    real gain1;        // int1 step per volt of input and of reference
    real leak1;        // int1 loss of state per clock, finite gain
    real offset1;      // int1 residual offset, referred to vin (V)
    real gain2;        // int2 step per volt of v1
    real dac_gain2;    // int2 step per volt of reference (Cd2 / Ci2)
    real leak2;
    real low1, high1;  // op-amp 1 output swing about vcm (V)
    real low2, high2;
    real threshold;    // comparator decision threshold about vcm (V)
    real noise1;       // sampled noise a clock, referred to vin (V rms)
    real noise2;       // sampled noise a clock, referred to int2's input
    integer seed;

    function automatic real required(input string name);
        real value;
        if (!$value$plusargs({"sumwake_", name, "=%f"}, value))
            $fatal(1, "sumwake_model: plusarg +sumwake_%s is missing", name);
        return value;
    endfunction

    initial begin
        gain1     = required("gain1");
        leak1     = required("leak1");
        offset1   = required("offset1");
        gain2     = required("gain2");
        dac_gain2 = required("dac_gain2");
        leak2     = required("leak2");
        low1      = required("low1");
        high1     = required("high1");
        low2      = required("low2");
        high2     = required("high2");
        threshold = required("threshold");
        noise1    = required("noise1");
        noise2    = required("noise2");
        if (!$value$plusargs("sumwake_seed=%d", seed))
            $fatal(1, "sumwake_model: plusarg +sumwake_seed is missing");
    end

    // SEQUENCER
    logic run, rst, rstb;

    sumwake_seq sequencer (
        .clk  (clk),
        .pd   (pd),
        .wake (wake),
        .run  (run),
        .rst  (rst),
        .rstb (rstb),
        .ready(ready)
    );

    // SAMPLING
    // Cs1 and Cs2 leave their inputs at the end of phase 1 (clk falls).
    real input_sample;
    real v1, v2;  // integrator outputs about vcm (V)
    real v1_sample;

    initial begin
        v1 = 0.0;
        v2 = 0.0;
        input_sample = 0.0;
        v1_sample = 0.0;
        y = 1'b0;
    end

    always @(negedge clk) begin
        input_sample = vin - vcm;
        v1_sample = v1;
    end

    function automatic real clip(input real value, input real low, input real high);
        if (value < low)
            return low;
        if (value > high)
            return high;
        return value;
    endfunction

    // 1 V rms of a unit Gaussian, drawn in micro-units so the integer draw
    // keeps six digits
    function automatic real gaussian();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // CHARGE TRANSFER AND DECISION
    // The transfer of phase 2 ends on the rising edge, where the comparator
    // decides on the new v2. rst and run are taken as they were through that
    // phase 2, before the sequencer updates them on the same edge. While run
    // is low the clocks are stopped, so the integrators and y hold.
    real reference;
    real v1_next, v2_next;

    always @(posedge clk) begin
        reference = y ? vrefp - vcm : vrefn - vcm;
        if (rst) begin
            v1 = 0.0;
            v2 = 0.0;
        end else if (run) begin
            v1_next = (1.0 - leak1) * v1
                + gain1 * (input_sample + offset1 + noise1 * gaussian() - reference);
            v2_next = (1.0 - leak2) * v2
                + gain2 * (v1_sample + noise2 * gaussian()) - dac_gain2 * reference;
            v1 = clip(v1_next, low1, high1);
            v2 = clip(v2_next, low2, high2);
        end
        if (run)
            y <= v2 > threshold;
    end

endmodule
