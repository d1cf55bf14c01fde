// Conversion of a tone by sar_ctrl around the real-number model; one line a frame in codes.txt
// (code, forced, flag, hold instant in ps). Plusargs: frames, frequency (Hz), amplitude (V a side),
// delay (ps, where the tone's zero phase falls), and the model's own +model= and +seed=.
`timescale 1ps/1fs
`default_nettype none

module model_tb;
    localparam real PERIOD = 100.0e3 / 12.0;
    localparam real REFRESH = 100.0;
    localparam real TWO_PI = 6.283185307179586;

    reg clk = 1'b0, rst_n = 1'b0;
    wire rdy, decision, trk, clkc, valid, flag;
    wire [6:0] swp, swn;
    wire [7:0] code, forced;
    real vinp, vinn, slope_p, slope_n;

    int frames;
    real frequency, amplitude, delay, common;

    initial begin
        if (!$value$plusargs("frames=%d", frames)) $fatal(1, "model_tb: +frames= missing");
        if (!$value$plusargs("frequency=%f", frequency)) $fatal(1, "model_tb: +frequency= missing");
        if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "model_tb: +amplitude= missing");
        if (!$value$plusargs("delay=%f", delay)) delay = 0.0;
        if (!$value$plusargs("common=%f", common)) common = 0.45;
    end

    sar_ctrl control (.clk, .rst_n, .rdy, .decision, .trk, .clkc, .swp, .swn, .code, .valid, .flag, .forced);
    barmeta_model analog (.vinp, .vinn, .slope_p, .slope_n, .trk, .clkc, .swp, .swn, .rdy, .decision);

    always #(PERIOD / 2) clk = ~clk;

    // the tone, refreshed every 100 ps with its slope
    always begin
        real phase;
        phase = TWO_PI * frequency * ($realtime - delay) * 1.0e-12;
        vinp = common + amplitude * $sin(phase);
        vinn = common - amplitude * $sin(phase);
        slope_p = TWO_PI * frequency * amplitude * $cos(phase);
        slope_n = -slope_p;
        #(REFRESH);
    end

    // hold instant of the frame under way
    real last_hold;
    always @(negedge trk) last_hold = $realtime;

    // reset for most of a frame, then one line per output cycle
    int log, written = 0;
    initial begin
        log = $fopen("codes.txt", "w");
        #(8 * PERIOD - 2000.0) rst_n = 1'b1;
    end

    always @(posedge valid) begin
        #1;
        if ((^{code, forced, flag}) === 1'bx) $fatal(1, "model_tb: unknown output at %0t", $time);
        $fdisplay(log, "%0d %0d %0d %0.3f", code, forced, flag, last_hold);
        written++;
        if (written == frames) begin
            $fclose(log);
            $finish;
        end
    end


endmodule

`default_nettype wire
