// Reset test: with pd high from power-up, every output of the sequencer is known.
`timescale 1ns / 1ps

module sumwake_seq_reset;

    localparam real PERIOD = 15625.0;
    localparam int  COPIES = 4;

    // Power-up states of the clock pin: low, high, running and unknown
    logic [COPIES-1:0] clk;
    logic              pd;
    logic [2:0]        wake [COPIES] = '{3'd0, 3'd7, 3'd5, 3'd2};
    wire  [COPIES-1:0] run, rst, rstb, ready;

    int    unknown [COPIES][4];
    string names [4] = '{"ready", "rstb", "rst", "run"};
    int samples = 0;

    for (genvar copy = 0; copy < COPIES; copy++) begin : copies
        sumwake_seq dut (.clk(clk[copy]), .pd(pd), .wake(wake[copy]),
                         .run(run[copy]), .rst(rst[copy]), .rstb(rstb[copy]), .ready(ready[copy]));
    end

    initial begin
        pd = 1'b1;
        clk[0] = 1'b0;
        clk[1] = 1'b1;
        clk[2] = 1'b0;
    end

    always #(PERIOD / 2.0) clk[2] = ~clk[2];

    task automatic sample();
        samples++;
        for (int copy = 0; copy < COPIES; copy++) begin
            logic [3:0] outputs;
            outputs = {run[copy], rst[copy], rstb[copy], ready[copy]};
            for (int bit_index = 0; bit_index < 4; bit_index++) begin
                if ($isunknown(outputs[bit_index]) && unknown[copy][bit_index] == 0) begin
                    unknown[copy][bit_index] = 1;
                    $display("UNKNOWN %0.1f ns copy %0d output %s = %b", $realtime, copy,
                             names[bit_index], outputs[bit_index]);
                end
            end
        end
    endtask

    initial begin
        int count;

        // POWER-UP WITH PD HIGH
        #1;
        sample();
        repeat (10) begin
            #1000;
            sample();
        end
        #(3.0 * PERIOD);
        sample();

        // RELEASE
        // The clocks left unknown or stopped start here, so every copy must
        // also stay known through its wake-up.
        clk[3] = 1'b0;
        #(PERIOD / 4.0);
        pd = 1'b0;
        fork
            forever #(PERIOD / 2.0) clk[0] = ~clk[0];
            forever #(PERIOD / 2.0) clk[1] = ~clk[1];
            forever #(PERIOD / 2.0) clk[3] = ~clk[3];
        join_none
        repeat (12 * 8) begin
            #(PERIOD / 8.0 + 3.0);
            sample();
        end

        count = 0;
        foreach (unknown[copy, bit_index])
            count += unknown[copy][bit_index];
        if (samples != 108) begin
            $display("only %0d samples taken", samples);
            $fatal(1);
        end
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
