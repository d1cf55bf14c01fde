// Frame test of sar_ctrl against an ideal comparison, with one unready decision.
`timescale 1ps/1ps
`default_nettype none

module sar_ctrl_tb;
    localparam int PERIOD = 8333;

    reg rst_n;
    reg clk = 1'b0, done = 1'b0, rdy = 1'b0, decision = 1'b0;
    wire trk, clkc, valid, flag;
    wire [6:0] swp, swn;
    wire [7:0] code, forced;
    int failures = 0;

    sar_ctrl dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // comparator and detector: DONE 1.5 ns after clkc, result from the DAC lines
    real vin, vp, vn;
    int unready_at = -1, decisions = 0;
    always @(posedge clkc) if (rst_n) begin
        vp = vin / 2.0;
        vn = -vin / 2.0;
        for (int j = 0; j < 7; j++) begin
            if (!swp[j]) vp -= 0.45 * (2.0 ** j) / 64.0;
            if (!swn[j]) vn -= 0.45 * (2.0 ** j) / 64.0;
        end
        #1000 rdy = decisions != unready_at;
        decision = vp > vn;
        #500 done = 1'b1;
        decisions++;
    end
    always @(posedge trk) decisions = 0;
    always @(negedge clkc) begin
        done = 1'b0;
        rdy = 1'b0;
    end

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL %s at %0t", what, $time);
        end
    endtask

    task automatic convert(input real level, input int unready, input int expected, input int expected_forced);
        vin = level;
        unready_at = unready;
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
        check(!$isunknown({code, valid, flag, forced}), "unknown output in reset");
        @(negedge clk) rst_n = 1'b1;
        @(posedge valid);
        convert(-0.3, -1, 85, 0);
        convert(0.3, -1, 170, 0);
        convert(0.8955, -1, 255, 0);
        convert(-0.8955, -1, 0, 0);
        convert(0.0005, 0, 128, 8'h80);
        convert(0.3, 7, 171, 8'h01);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule

`default_nettype wire
