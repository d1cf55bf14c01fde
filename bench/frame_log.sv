// sar_ctrl with its DONE path's delays for the co-simulated benches, logging frames and DONE edges
`timescale 1ps/1ps
`default_nettype none

module frame_log (
    input  wire       clk,
    input  wire       rst_n,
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

    // DONE's delays at the bench's corner
    // The kit's cell models have none of their own, so a run without the SDF would put DONE on
    // clkc's fall and hide the race it is placed for. ngspice carries on after $fatal in the
    // co-simulation, so the error also goes into frames.log, whose readers then fail.
    string sdf;
    integer log, probe;
    task automatic refuse(input string why);
        $fdisplay(log, "error: %s", why);
        $fflush(log);
        $fatal(1, "frame_log: %s", why);
    endtask

    initial begin
        log = $fopen("frames.log", "w");
        if (!$value$plusargs("sdf=%s", sdf)) refuse("no +sdf=FILE for the DONE path");
        probe = $fopen(sdf, "r");
        if (probe == 0) refuse($sformatf("SDF file %s can't be read", sdf));
        $fclose(probe);
        $sdf_annotate(sdf, control);
    end

    always @(posedge valid) begin
        #1;
        $fdisplay(log, "%0t %b %b %b", $time, code, forced, flag);
        $fflush(log);
    end

    // each DONE edge, with the inputs the register took
    // DONE starts unknown and settles high before reset ends; only a rise from 0 is a register edge.
    logic done_before = 1'bx;
    realtime clkc_fall = 0.0;
    bit reported = 1'b0;
    always @(negedge clkc) clkc_fall = $realtime;
    always @(control.done) begin
        if (done_before === 1'b0 && control.done === 1'b1) begin
            $fdisplay(log, "done %0t %b %b", $time, rdy, decision);
            $fflush(log);
            if (!reported) begin
                $display("frame_log: first DONE at %0t, %0.0f ps after clkc's fall (%s)", $time, $realtime - clkc_fall, sdf);
                if ($realtime == clkc_fall) refuse($sformatf("DONE has no delay, so %s was not annotated", sdf));
                reported = 1'b1;
            end
        end
        done_before = control.done;
    end

endmodule

`default_nettype wire
