// Frame test of sar_ctrl against an ideal comparison, with unready and missing decisions.
`timescale 1ps/1ps
`default_nettype none

module sar_ctrl_tb;
    localparam int PERIOD = 8333;

    reg rst_n;
    reg clk = 1'b0, rdy = 1'b0, decision = 1'b0;
    wire trk, clkc, valid, flag;
    wire [6:0] swp, swn;
    wire [7:0] code, forced;
    int failures = 0;

    sar_ctrl dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // DONE's delays at the typical corner unless the run names another SDF
    string sdf;
    integer probe;
    initial begin
        if (!$value$plusargs("sdf=%s", sdf)) sdf = "build/rtl/sar_ctrl_typ.sdf";
        probe = $fopen(sdf, "r");
        if (probe == 0) $fatal(1, "sar_ctrl_tb: SDF file %s can't be read", sdf);
        $fclose(probe);
        $sdf_annotate(sdf, dut);
    end

    // comparator and detector
    // Cleared when clkc rises, the result from the DAC lines 1 ns later and held until the next
    // rise. The decision numbered unready_at comes with rdy low, the one numbered missing_at
    // never comes.
    real vin, vp, vn;
    int unready_at = -1, missing_at = -1, decisions = 0;
    always @(posedge clkc) if (rst_n) begin
        rdy = 1'b0;
        decision = 1'b0;
        vp = vin / 2.0;
        vn = -vin / 2.0;
        for (int j = 0; j < 7; j++) begin
            if (!swp[j]) vp -= 0.45 * (2.0 ** j) / 64.0;
            if (!swn[j]) vn -= 0.45 * (2.0 ** j) / 64.0;
        end
        if (decisions != missing_at) begin
            #1000 rdy = decisions != unready_at;
            decision = vp > vn;
        end
        decisions++;
    end
    always @(posedge trk) decisions = 0;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL %s at %0t", what, $time);
        end
    endtask

    // register edges: one a decision cycle, after clkc's fall, the MSB's lines high until the first
    int edges = 0;
    logic done_before = 1'bx;
    realtime clkc_fall = 0.0;
    always @(negedge clkc) clkc_fall = $realtime;
    always @(negedge trk) edges = 0;
    always @(dut.done) begin
        if (rst_n === 1'b1 && done_before === 1'b0 && dut.done === 1'b1) begin
            check(trk === 1'b0 && valid === 1'b0, "DONE while tracking or in the output cycle");
            check($realtime - clkc_fall > 0.0 && $realtime - clkc_fall < PERIOD / 2,
                  $sformatf("DONE %0.0f ps after clkc's fall", $realtime - clkc_fall));
            if (edges == 0) check(swp[6] === 1'b1 && swn[6] === 1'b1, "MSB line low before its DONE");
            edges++;
        end
        done_before = dut.done;
    end
    always @(posedge valid) if (rst_n === 1'b1 && edges != 0) check(edges == 8, $sformatf("%0d DONE edges in the frame", edges));

    task automatic convert(input real level, input int unready, input int expected, input int expected_forced,
                           input int missing = -1);
        vin = level;
        unready_at = unready;
        missing_at = missing;
        @(posedge valid);
        #1;
        check(code == 8'(expected), $sformatf("code %0d for %0d", code, expected));
        check(forced == 8'(expected_forced) && flag == (expected_forced != 0), $sformatf("forced %b", forced));
    endtask

    initial begin
        rst_n = 1'b0;
        vin = 0.0;
        #(3 * PERIOD);
        check(trk === 1'b0 && clkc === 1'b0 && swp === 7'h7f && swn === 7'h7f, "hold in reset");
        check((^{code, valid, flag, forced}) !== 1'bx, "unknown output in reset");
        @(negedge clk) rst_n = 1'b1;
        @(posedge valid);
        convert(-0.3, -1, 85, 0);
        convert(0.3, -1, 170, 0);
        convert(0.8955, -1, 255, 0);
        convert(-0.8955, -1, 0, 0);
        convert(0.0005, 0, 128, 8'h80);
        convert(0.3, 7, 171, 8'h01);
        convert(-0.3, -1, 128, 8'h80, 0);
        convert(-0.3, -1, 86, 8'h02, 6);
        convert(-0.3, -1, 85, 0);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule

`default_nettype wire
