// Testbench wrapper of sar_ctrl for the co-simulated benches: the same ports, and a line
// in frames.log for every output cycle (time in ps, code, forced, flag).
`timescale 1ps/1ps
`default_nettype none

module frame_log (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       done,
    input  wire       rdy,
    input  wire       decision,
    output wire       trk,
    output wire       clkc,
    output wire [6:0] swp,
    output wire [6:0] swn,
    output wire [7:0] code,
    output wire       valid,
    output wire       flag,
    output wire [7:0] forced
);

    sar_ctrl control (.*);

    integer log;
    initial log = $fopen("frames.log", "w");

    always @(posedge valid) begin
        #1;
        $fdisplay(log, "%0t %b %b %b", $time, code, forced, flag);
        $fflush(log);
    end

    // each DONE edge, with the inputs the register took
    always @(posedge done) begin
        $fdisplay(log, "done %0t %b %b", $time, rdy, decision);
        $fflush(log);
    end

endmodule

`default_nettype wire
