// Wake-up sequencer: holds the integrators in reset after power-down release, then raises ready.
`timescale 1ns / 1ps

module sumwake_seq (
    input  logic       clk,
    input  logic       pd,
    input  logic [2:0] wake,
    output logic       run,
    output logic       rst,
    output logic       rstb,
    output logic       ready
);

    logic       armed;  // first synchroniser stage
    logic [2:0] count;  // edges of reset already spent
    logic       done;

    assign done = run && !ready && count == wake;

    // SYNCHRONISER AND RESET COUNT
    // pd clears every flop at once, so a pulse of any length, with or without
    // a clock, restarts the whole sequence.
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            armed <= 1'b0;
            run   <= 1'b0;
            count <= 3'd0;
            ready <= 1'b0;
            rst   <= 1'b0;
        end else begin
            armed <= 1'b1;
            run   <= armed;
            if (run && !ready)
                count <= count + 3'd1;
            if (done)
                ready <= 1'b1;
            rst <= armed && !ready && !done;
        end
    end

    assign rstb = !rst;

endmodule
