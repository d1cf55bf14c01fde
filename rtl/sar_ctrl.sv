// Conversion control of the barmeta SAR ADC.
// A frame is 12 CLK cycles: tracking (ending on the falling edge of cycle 2), eight decisions
// in cycles 3 to 10 and the output in cycle 11. Each decision is written on the rising edge
// of DONE from the detector: the register takes rdy ? decision : DEFAULT_BIT, and forced
// takes !rdy. The DAC lines follow the DONE-clocked register directly, and tracking clears it.
`timescale 1ps/1ps
`default_nettype none

module sar_ctrl #(
    parameter bit DEFAULT_BIT = 1'b1
) (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       done,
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

    // pointer to the decision under way, moved on the falling edge
    reg [2:0] pointer;
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) pointer <= 3'd0;
        else        pointer <= (cycle >= 4'd2 && cycle <= 4'd9) ? 3'(cycle - 4'd2) : 3'd0;

    // comparator clock, one pulse in each decision cycle
    wire gate_next = (cycle >= 4'd2) && (cycle <= 4'd9);
    sg13g2_lgcp_1 clock_gate (.GCLK(clkc), .CLK(clk), .GATE(gate_next));

    // decision register on DONE, cleared while tracking and in reset
    wire clear_n = rst_n & ~tracking;
    wire value = rdy ? decision : DEFAULT_BIT;
    reg [6:0] down_p, down_n;
    reg       lsb;
    reg [7:0] unready;
    always_ff @(posedge done or negedge clear_n)
        if (!clear_n) begin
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
