// Self-checking testbench of sar_ctrl around the real-number model with an ideal parameter set.
`timescale 1ps/1fs
`default_nettype none

module logic_tb;
    localparam real PERIOD = 100.0e3 / 12.0;
    localparam real HALF = PERIOD / 2.0;
    localparam real LSB = 1.8 / 256.0;
    localparam real COMMON = 0.45;
    localparam real TIME_LIMIT = 200.0e6;
    int forced_levels [7] = '{0, 1, 64, 127, 128, 170, 255};
    bit [7:0] forced_masks [5] = '{8'hff, 8'h81, 8'h5a, 8'h24, 8'h03};

    reg clk = 1'b0, rst_n;
    wire rdy, model_rdy, decision, trk, clkc, valid, flag;
    wire [6:0] swp, swn;
    wire [7:0] code, forced;
    real vinp = COMMON, vinn = COMMON, slope_p = 0.0, slope_n = 0.0;

    int failures = 0, reset_unknowns = 0;

    // decision under way, from its clkc rise to the next one, so that DONE after clkc's fall
    // still sees it; bit 7 of a mask is the first decision
    int decision_index = -1;
    wire in_frame = decision_index >= 0 && decision_index < 8;

    // rdy held low on the decisions marked in force_mask
    reg [7:0] force_mask = 8'd0;
    wire hold_rdy = in_frame && force_mask[7 - decision_index];
    assign rdy = hold_rdy ? 1'b0 : model_rdy;

    // deadlines that never come on the decisions marked in missing_mask
    // The model's evaluation is stopped just after clkc rises, so rdy and the decision stay as
    // the rise cleared them until the next one.
    reg [7:0] missing_mask = 8'd0;

    sar_ctrl control (.clk, .rst_n, .rdy, .decision, .trk, .clkc, .swp, .swn, .code, .valid, .flag, .forced);
    barmeta_model analog (.vinp, .vinn, .slope_p, .slope_n, .trk, .clkc, .swp, .swn, .rdy(model_rdy), .decision);

    // DONE's delays, from the slow corner's SDF that the bench names
    string sdf;
    integer probe;
    initial begin
        if (!$value$plusargs("sdf=%s", sdf)) $fatal(1, "logic_tb: no +sdf=FILE for the DONE path");
        probe = $fopen(sdf, "r");
        if (probe == 0) $fatal(1, "logic_tb: SDF file %s can't be read", sdf);
        $fclose(probe);
        $sdf_annotate(sdf, control);
    end

    always #(HALF) clk = ~clk;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL %s at %0t", what, $time);
        end
    endtask

    // differential input at a code centre, DC
    task automatic apply(input int level);
        real vdiff;
        vdiff = (level - 127.5) * LSB;
        vinp = COMMON + vdiff / 2.0;
        vinn = COMMON - vdiff / 2.0;
    endtask

    // ideal search in half LSBs; a held-low rdy takes the default bit 1 and the DAC follows it
    function automatic bit [7:0] expected_code(input int level, input bit [7:0] mask);
        int residue;
        bit taken;
        residue = 2 * level - 255;
        for (int n = 0; n < 8; n++) begin
            taken = mask[7 - n] || residue > 0;
            expected_code[7 - n] = taken;
            if (n < 7) residue += taken ? -(2 << (6 - n)) : (2 << (6 - n));
        end
    endfunction

    // reset values; clkc only once the clock has fallen in reset
    function automatic bit at_reset_values(input bit with_clkc);
        return trk === 1'b0 && (!with_clkc || clkc === 1'b0) && swp === 7'h7f && swn === 7'h7f
            && code === 8'd0 && valid === 1'b0 && flag === 1'b0 && forced === 8'd0;
    endfunction

    function automatic int unknown_bits();
        logic [33:0] outputs;
        outputs = {trk, clkc, swp, swn, code, valid, flag, forced};
        unknown_bits = 0;
        for (int k = 0; k < 34; k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) unknown_bits++;
    endfunction

    // frame monitors: sampling instant, clkc pulses, valid's edge, width and stable output
    realtime clk_rise = 0.0, trk_fall = 0.0, valid_rise = 0.0;
    bit interrupted = 1'b1, valid_interrupted = 1'b0;
    int clkc_pulses = 0, valids = 0, done_edges = 0;

    always @(posedge clk) clk_rise = $realtime;
    always @(posedge clkc) begin
        clkc_pulses++;
        decision_index++;
        if (decision_index < 8 && missing_mask[7 - decision_index]) #1 disable analog.evaluate;
    end

    always @(negedge rst_n) begin
        interrupted = 1'b1;
        valid_interrupted = 1'b1;
    end

    always @(negedge trk) begin
        decision_index = -1;
        if (rst_n === 1'b1) begin
            if (!interrupted) check(valids == 1, $sformatf("%0d valid pulses in a frame", valids));
            interrupted = 1'b0;
            trk_fall = $realtime;
            clkc_pulses = 0;
            done_edges = 0;
            valids = 0;
        end
    end

    // register edges
    // DONE k of a frame must rise after clkc's fall in cycle 3 + k and before the next clock
    // edge, so none falls in tracking or in the output cycle. Every line not decided yet must
    // still be high at its edge, the MSB's until the first one.
    logic done_before = 1'bx;
    realtime clkc_fall = 0.0;
    always @(negedge clkc) clkc_fall = $realtime;

    always @(control.done) begin
        realtime offset;
        if (done_before === 1'b0 && control.done === 1'b1 && rst_n === 1'b1) begin
            check(trk === 1'b0 && valid === 1'b0, "DONE while tracking or in the output cycle");
            check($realtime - clkc_fall > 0.0 && $realtime - clkc_fall < HALF,
                  $sformatf("DONE %0.1f ps after clkc's fall", $realtime - clkc_fall));
            if (!interrupted) begin
                offset = $realtime - trk_fall - (done_edges + 1) * PERIOD;
                check(done_edges < 8 && offset > 0.0 && offset < HALF,
                      $sformatf("DONE %0d of the frame %0.1f ps after its cycle's clkc fall", done_edges, offset));
                for (int k = 0; k < 7 - done_edges; k++)
                    check(swp[k] === 1'b1 && swn[k] === 1'b1, $sformatf("line %0d low before its own DONE", k));
            end
            done_edges++;
        end
        done_before = control.done;
    end

    always @(negedge swp[6] or negedge swn[6])
        if (rst_n === 1'b1 && !interrupted && done_edges == 0) check(1'b0, "MSB line low before the first DONE");

    always @(posedge valid) begin
        valid_rise = $realtime;
        valid_interrupted = 1'b0;
        valids++;
        check(valid_rise == clk_rise, "valid rises off the clock edge");
        if (!interrupted) begin
            check($realtime - trk_fall > 8.5 * PERIOD - 1.0 && $realtime - trk_fall < 8.5 * PERIOD + 1.0,
                  $sformatf("valid %0.1f ps after the sampling instant", $realtime - trk_fall));
            check(clkc_pulses == 8, $sformatf("%0d clkc pulses in the frame", clkc_pulses));
            check(done_edges == 8, $sformatf("%0d DONE edges in the frame", done_edges));
        end
    end

    always @(negedge valid)
        if (!valid_interrupted)
            check($realtime - valid_rise > PERIOD - 1.0 && $realtime - valid_rise < PERIOD + 1.0,
                  $sformatf("valid %0.1f ps wide", $realtime - valid_rise));

    always @(code or forced or flag)
        if (valid === 1'b1 && rst_n === 1'b1 && $realtime > valid_rise)
            check(1'b0, "output changed while valid");

    // one frame: applied in the output cycle, checked at the next output
    // Decisions with rdy held low and those whose DL never comes both take the default bit.
    task automatic convert(input int level, input bit [7:0] mask, input bit [7:0] missing = 8'd0);
        bit [7:0] expected, unready;
        unready = mask | missing;
        expected = expected_code(level, unready);
        apply(level);
        force_mask = mask;
        missing_mask = missing;
        @(posedge valid);
        #1;
        check(code === expected, $sformatf("code %b for level %0d, mask %b, missing %b, %b expected",
                                           code, level, mask, missing, expected));
        check(forced === unready, $sformatf("forced %b for mask %b, missing %b", forced, mask, missing));
        check(flag === (unready != 8'd0), $sformatf("flag %b for mask %b, missing %b", flag, mask, missing));
        force_mask = 8'd0;
        missing_mask = 8'd0;
    endtask

    // after release: outputs known and holding until the next whole frame gives its code
    task automatic release_reset(input int level);
        bit done_frame;

        rst_n = 1'b1;
        #1;
        reset_unknowns += unknown_bits();
        check(at_reset_values(1'b1), "reset values on release");
        done_frame = 1'b0;
        for (int edges = 0; edges < 30 && !done_frame; edges++) begin
            @(clk);
            #1;
            reset_unknowns += unknown_bits();
            if (valid === 1'b1) done_frame = 1'b1;
            else begin
                check(code === 8'd0 && flag === 1'b0 && forced === 8'd0, "outputs before the first frame's output");
                if (trk === 1'b1) check(swp === 7'h7f && swn === 7'h7f, "switches while tracking after release");
            end
        end
        check(done_frame, "no output after release");
        check(code === expected_code(level, 8'd0), $sformatf("code %0d after reset, %0d expected", code, level));
        check(forced === 8'd0 && flag === 1'b0, $sformatf("forced %b, flag %b after reset", forced, flag));
    endtask

    // reset asserted at a half cycle of the frame and released at another, many cycles later
    task automatic reset_trial(input int phase, input real assert_offset, input int release_phase,
                               input real release_offset, input int level, input bit [7:0] mask);
        realtime start;
        int release_half;

        apply(level);
        force_mask = mask;
        @(posedge clk);
        start = $realtime;
        #(phase * HALF + assert_offset) rst_n = 1'b0;
        force_mask = 8'd0;
        missing_mask = 8'd0;
        #1 check(at_reset_values(phase % 2 == 1), $sformatf("reset values on assertion in half cycle %0d", phase));

        release_half = phase + 4;
        while (release_half % 24 != release_phase) release_half++;
        for (int edge_index = phase + 1; edge_index <= release_half; edge_index++) begin
            #(start + edge_index * HALF + 1.0 - $realtime);
            check(at_reset_values(1'b1), $sformatf("reset values in reset from half cycle %0d", phase));
        end
        #(start + release_half * HALF + release_offset - $realtime) release_reset(level);
    endtask

    initial begin
        #(TIME_LIMIT);
        check(1'b0, "time limit");
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

    initial begin
        $timeformat(-9, 3, " ns", 0);

        // power-up in reset
        // rst_n starts unknown and falls at 10 ps, so that the asynchronous resets see an edge.
        #10 rst_n = 1'b0;
        apply(200);
        #(3 * PERIOD);
        check(at_reset_values(1'b1), "reset values at power-up");
        #(0.3 * PERIOD) release_reset(200);

        // every code at its centre
        for (int level = 0; level < 256; level++) convert(level, 8'd0);

        // forced decisions, one at a time and together, each followed by a clean frame
        for (int n = 0; n < 8; n++)
            foreach (forced_levels[i]) begin
                convert(forced_levels[i], 8'h80 >> n);
                convert(forced_levels[i], 8'd0);
            end
        foreach (forced_masks[i]) begin
            convert(37 * i + 5, forced_masks[i]);
            convert(37 * i + 5, 8'd0);
        end

        // deadlines that never come, first and last decision among them, then a whole frame
        // of them and one beside a held-low rdy
        for (int n = 0; n < 8; n++)
            foreach (forced_levels[i]) begin
                convert(forced_levels[i], 8'd0, 8'h80 >> n);
                convert(forced_levels[i], 8'd0);
            end
        convert(0, 8'd0, 8'hff);
        convert(100, 8'h10, 8'h81);
        convert(100, 8'd0);

        // reset at every half cycle of a frame, released at every half cycle
        // Asserted 1.2 ns into a half cycle, reset meets a decision between DL and DONE, at
        // 0.4 ns into a low half it comes between clkc's fall and DONE, and at 3.9 ns just
        // before the next edge. Release is 0.1 ns after or before an edge.
        for (int phase = 0; phase < 24; phase++) begin
            reset_trial(phase, 1200.0, (7 * phase + 5) % 24, 100.0, (37 * phase + 11) % 256, 8'd0);
            reset_trial(phase, 3900.0, (11 * phase + 3) % 24, HALF - 100.0, (53 * phase + 140) % 256, 8'hff);
            if (phase % 2 == 1)
                reset_trial(phase, 400.0, (5 * phase + 7) % 24, 100.0, (29 * phase + 60) % 256, 8'h42);
        end

        // a last frame after the trials
        convert(77, 8'd0);

        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end
endmodule

`default_nettype wire
