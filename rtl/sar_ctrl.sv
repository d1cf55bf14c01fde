// Conversion control of the barmeta SAR ADC.
// A frame is 12 CLK cycles: tracking until the falling edge of cycle 2, one decision in each of
// cycles 3 to 10 on a CLKC pulse from the kit's clock gate, and the output in cycle 11.
// DONE is made here from CLKC's falling edge through an inverter and the kit's delay cell, so it
// has a rising edge in decision cycles only. On DONE the register takes rdy ? decision : DEFAULT_BIT
// for the bit under the pointer, forced takes !rdy and the pointer moves on to the next bit.
`timescale 1ps/1ps
`default_nettype none

module sar_ctrl #(
    parameter bit DEFAULT_BIT = 1'b1
) (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       rdy,
    input  wire       decision,
    output wire       trk,
    output wire       clkc,
    output wire [6:0] swp,
    output wire [6:0] swn,
    output reg  [7:0] code,
    output reg        valid,
    output reg        flag,
    output reg  [7:0] forced
);

    localparam int LAST_CYCLE = 11;

    // frame counter
    reg [3:0] cycle;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) cycle <= 4'(LAST_CYCLE);
        else        cycle <= (cycle == 4'(LAST_CYCLE)) ? 4'd0 : cycle + 4'd1;

    // tracking from the falling edge of cycle 11 to that of cycle 2
    reg tracking;
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) tracking <= 1'b0;
        else        tracking <= (cycle == 4'(LAST_CYCLE)) || (cycle == 4'd0) || (cycle == 4'd1);
    assign trk = tracking;

    // comparator clock, one pulse in each decision cycle
    wire gate_next = (cycle >= 4'd2) && (cycle <= 4'd9);
    sg13g2_lgcp_1 clock_gate (.GCLK(clkc), .CLK(clk), .GATE(gate_next));

    // DONE from the fall of clkc
    // Kit cells with fixed names, so that the flow keeps them and an SDF can give them their
    // delays. DONE idles high and rises only after a clkc pulse.
    wire clkc_n, done;
    sg13g2_inv_1 done_invert (.Y(clkc_n), .A(clkc));
    sg13g2_dlygate4sd3_1 done_delay (.X(done), .A(clkc_n));

    // decision register and pointer on DONE, cleared while tracking and in reset
    wire clear_n = rst_n & ~tracking;
    wire value = rdy ? decision : DEFAULT_BIT;
    reg [2:0] pointer;
    reg [6:0] down_p, down_n;
    reg       lsb;
    reg [7:0] unready;
    always_ff @(posedge done or negedge clear_n)
        if (!clear_n) begin
            pointer <= 3'd0;
            down_p  <= 7'd0;
            down_n  <= 7'd0;
            lsb     <= 1'b0;
            unready <= 8'd0;
        end else begin
            for (int k = 0; k < 7; k++)
                if (pointer == 3'(k)) begin
                    down_p[6 - k] <= value;
                    down_n[6 - k] <= ~value;
                end
            if (pointer == 3'd7) lsb <= value;
            unready[7 - pointer] <= ~rdy;
            pointer <= pointer + 3'd1;
        end

    // a decision of 1 means the p side was higher, so the p side drops its capacitor
    assign swp = ~down_p;
    assign swn = ~down_n;

    // output cycle
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            code   <= 8'd0;
            forced <= 8'd0;
            flag   <= 1'b0;
            valid  <= 1'b0;
        end else begin
            valid <= (cycle == 4'd10);
            if (cycle == 4'd10) begin
                code   <= {down_p, lsb};
                forced <= unready;
                flag   <= |unready;
            end
        end

endmodule

`default_nettype wire
