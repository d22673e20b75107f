// Self-checking testbench of the wake-up sequence.
`timescale 1ns / 1ps

// The sequencer is tested on its own unless SUMWAKE_MODEL is defined. Then
// the real-number model of the macro is the device under test, and run, rst
// and rstb are read inside it at SEQ_PATH.
`ifndef SEQ_PATH
`define SEQ_PATH dut.seq
`endif

module sumwake_seq_bench;

    localparam real PERIOD = 15625.0;  // 64 kHz
    localparam real HALF = PERIOD / 2.0;
    localparam real SETTLE = 20.0;     // allowed from an input edge to the outputs
    localparam int  MIN_CHECKS = 20000;

    logic       clk = 1'b0;
    logic       pd;
    logic [2:0] wake = 3'd7;
    logic       clock_on = 1'b1;
    wire        run, rst, rstb, ready;

    int failures = 0;
    int checks = 0;
    int readies = 0;

    // DEVICE UNDER TEST
`ifdef SUMWAKE_MODEL
    sumwake_model dut (.clk(clk), .pd(pd), .wake(wake), .ready(ready));
    assign run = `SEQ_PATH.run;
    assign rst = `SEQ_PATH.rst;
    assign rstb = `SEQ_PATH.rstb;
`else
    sumwake_seq dut (.clk(clk), .pd(pd), .wake(wake), .run(run), .rst(rst), .rstb(rstb), .ready(ready));
`endif

    // CLOCK
    // Edges stay on the half-period grid, so a stopped clock restarts in phase.
    always begin
        #(HALF);
        if (clock_on)
            clk = ~clk;
    end

    // EXPECTED SEQUENCE
    // Rising edges since release. run and the reset rise on the second, the
    // reset is held for wake + 1 clocks, and ready rises as the reset opens.
    int  edges = 0;
    real last_input = 0.0;
    real last_edge = 0.0;

    always @(posedge clk or posedge pd) begin
        if (pd)
            edges = 0;
        else if (edges < 1000)
            edges = edges + 1;
    end

    always @(clk or pd or wake)
        last_input = $realtime;

    always @(posedge clk)
        last_edge = $realtime;

    function automatic logic run_expected();
        return !pd && edges >= 2;
    endfunction

    function automatic logic rst_expected();
        return !pd && edges >= 2 && edges < wake + 3;
    endfunction

    function automatic logic ready_expected();
        return !pd && edges >= wake + 3;
    endfunction

    task automatic fail(input string what);
        failures++;
        $display("FAIL %0.1f ns wake=%0d edges=%0d pd=%b: %s (run=%b rst=%b rstb=%b ready=%b)",
                 $realtime, wake, edges, pd, what, run, rst, rstb, ready);
    endtask

    task automatic compare(input string where);
        checks++;
        if (run !== run_expected())
            fail({where, ": run"});
        if (rst !== rst_expected())
            fail({where, ": rst"});
        if (rstb !== !rst_expected())
            fail({where, ": rstb"});
        if (ready !== ready_expected())
            fail({where, ": ready"});
    endtask

    // SAMPLED COMPARISON
    // The strobe sits off the grid of clock and pd edges and skips samples
    // within SETTLE of an input edge.
    initial begin
        #37;
        forever begin
            if ($realtime - last_input > SETTLE)
                compare("sample");
            #250;
        end
    end

    // OUTPUT EDGES
    // Each edge is checked against the edge count once the outputs settle,
    // so a glitch between samples is caught too.
    always @(posedge run) #(SETTLE) begin
        if (!pd && edges != 2)
            fail("run rose away from the second edge");
    end

    always @(posedge rst) #(SETTLE) begin
        if (!pd && edges != 2)
            fail("rst rose away from the second edge");
    end

    always @(negedge rst) #(SETTLE) begin
        if (!pd && edges != wake + 3)
            fail("rst fell away from edge wake + 3");
    end

    always @(posedge ready) #(SETTLE) begin
        readies++;
        if (pd || edges != wake + 3)
            fail("ready rose away from edge wake + 3");
        else if ($realtime - last_edge > 2.0 * SETTLE)
            fail("ready rose between clock edges");
    end

    always @(negedge ready or negedge run) #(SETTLE) begin
        if (!pd)
            fail("ready or run fell with pd low");
    end

    // A release on a clock edge is a race in the stimulus, not a finding.
    always @(negedge pd) begin
        real phase;
        phase = $realtime - HALF - PERIOD * $floor(($realtime - HALF) / PERIOD);
        if (clock_on && (phase < SETTLE || PERIOD - phase < SETTLE))
            fail("release on a clock edge");
    end

    // PD RISE
    // Every output must clear at once, with or without a clock.
    always @(posedge pd) #(SETTLE) begin
        compare("pd rise");
    end

    // STIMULUS
    task automatic wait_clocks(input int count);
        repeat (count) @(posedge clk);
    endtask

    // Release mid-phase: high or low.
    task automatic release_on(input logic high);
        if (high) begin
            @(posedge clk);
        end else begin
            @(negedge clk);
        end
        #(HALF / 2.0);
        pd = 1'b0;
    endtask

    task automatic power_down(input real length);
        pd = 1'b1;
        #(length);
    endtask

    initial begin
        // Power-up with pd high and the clock running
        pd = 1'b1;
        wait_clocks(4);

        // Every wake value, released in the low phase and in the high phase
        for (int value = 0; value < 8; value++) begin
            for (int phase = 0; phase < 2; phase++) begin
                wake = value[2:0];
                #(HALF / 3.0);
                release_on(phase[0]);
                wait_clocks(value + 6);
                #(HALF / 2.0);
                power_down(3.0 * PERIOD);
            end
        end

        // Release just before and just after a rising edge
        wake = 3'd7;
        @(posedge clk);
        #(HALF - 100.0);
        pd = 1'b0;
        wait_clocks(12);
        #(HALF / 2.0);
        power_down(2.0 * PERIOD);
        @(posedge clk);
        #100;
        pd = 1'b0;
        wait_clocks(12);

        // pd raised mid-conversion, after ready and during the reset count
        wake = 3'd5;
        #(HALF / 2.0);
        power_down(PERIOD + 1000.0);
        pd = 1'b0;
        wait_clocks(4);
        #(HALF / 4.0);
        power_down(2.0 * PERIOD);
        pd = 1'b0;
        wait_clocks(12);

        // pd pulses shorter than a clock: in the reset count, after ready,
        // and between the two synchroniser edges
        for (int value = 0; value < 8; value += 3) begin
            wake = value[2:0];
            #(HALF / 2.0);
            power_down(PERIOD);
            pd = 1'b0;
            wait_clocks(3);
            #(HALF / 4.0);
            power_down(2000.0);
            pd = 1'b0;
            wait_clocks(value + 6);
            #(HALF / 4.0);
            power_down(2000.0);
            pd = 1'b0;
            @(posedge clk);
            #(HALF);
            power_down(1000.0);
            pd = 1'b0;
            wait_clocks(value + 6);
        end

        // Clock stopped during pd, low and then high, released before the
        // clock restarts
        for (int level = 0; level < 2; level++) begin
            wake = 3'd5;
            if (level == 0)
                @(negedge clk);
            else
                @(posedge clk);
            #(HALF / 2.0);
            clock_on = 1'b0;
            #(2.0 * PERIOD);
            power_down(3.0 * PERIOD);
            pd = 1'b0;
            #(2.0 * PERIOD);
            clock_on = 1'b1;
            wait_clocks(12);
        end

        // Clock stopped for good, then pd
        @(negedge clk);
        #(HALF / 2.0);
        clock_on = 1'b0;
        #(PERIOD);
        power_down(2.0 * PERIOD);

        // SUMMARY
        // Every release above reaches ready except those cut by pd.
        if (checks < MIN_CHECKS)
            fail($sformatf("only %0d samples compared", checks));
        if (readies != 28)
            fail($sformatf("%0d ready edges, 28 expected", readies));
        $display("checks = %0d", checks);
        $display("ready_edges_seen = %0d", readies);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
