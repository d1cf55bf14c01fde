// Real-number model of barmeta's analog part: both samplers and CDACs, the comparator, the
// deadline and the detector, driven by the conversion control's own lines. Each decision
// compares the top-plate difference with the trip point at that decision's common mode plus
// seeded noise. Its decision time t0 + tau ln(V1/|r|) is captured by DL when it is no later
// than that of the residue which just resolves by DL; otherwise rdy stays low and the bit is
// unknown. The capture holds until the next clkc rise clears it. Every parameter is read from a
// file written from block runs at the same corner.
`timescale 1ps/1fs
`default_nettype none

module barmeta_model #(
    parameter string PARAMETERS = "model.txt",
    parameter int    SEED = 1
) (
    input  real       vinp,      // input at the pins, refreshed by the bench
    input  real       vinn,
    input  real       slope_p,   // its rate of change, V/s
    input  real       slope_n,
    input  wire       trk,
    input  wire       clkc,
    input  wire [6:0] swp,
    input  wire [6:0] swn,
    output logic      rdy,
    output logic      decision
);

    localparam int POINTS = 8;
    localparam real BOLTZMANN = 1.380649e-23;

    // parameters from the block runs
    real vref, kelvin;
    real sampler_gain, sampler_tau, sampler_kappa, sampler_offset, sample_cap;
    real step_p [7], step_n [7];
    real cm_point [POINTS], trip_point [POINTS], noise_point [POINTS];
    real time_cm [2], t0 [2], tau [2], v1 [2], resolve [2], dl [2];

    int seed = SEED;
    string parameter_file;
    real input_time;

    function automatic real gauss();
        return real'($dist_normal(seed, 0, 1_000_000)) / 1.0e6;
    endfunction

    // parameter file: "name index value" a line, index 0 for a scalar
    task automatic read_parameters();
        int file, count, index, total;
        string name;
        real value;
        total = 0;
        file = $fopen(parameter_file, "r");
        if (file == 0) $fatal(1, "model: no parameter file %s", parameter_file);
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %d %f\n", name, index, value);
            if (count != 3) begin
                if ($feof(file)) break;
                $fatal(1, "model: unreadable line in %s", parameter_file);
            end
            total++;
            if (name == "vref") vref = value;
            else if (name == "kelvin") kelvin = value;
            else if (name == "sampler_gain") sampler_gain = value;
            else if (name == "sampler_tau") sampler_tau = value;
            else if (name == "sampler_kappa") sampler_kappa = value;
            else if (name == "sampler_offset") sampler_offset = value;
            else if (name == "sample_cap") sample_cap = value;
            else if (name == "step_p") step_p[index] = value;
            else if (name == "step_n") step_n[index] = value;
            else if (name == "cm") cm_point[index] = value;
            else if (name == "trip") trip_point[index] = value;
            else if (name == "noise") noise_point[index] = value;
            else if (name == "time_cm") time_cm[index] = value;
            else if (name == "t0") t0[index] = value;
            else if (name == "tau") tau[index] = value;
            else if (name == "v1") v1[index] = value;
            else if (name == "resolve") resolve[index] = value;
            else if (name == "dl") dl[index] = value;
            else $fatal(1, "model: unknown parameter %s in %s", name, parameter_file);
        end
        $fclose(file);
        if (total != 7 + 2 * 7 + 3 * POINTS + 6 * 2)
            $fatal(1, "model: %0d parameters in %s, %0d expected", total, parameter_file, 7 + 14 + 3 * POINTS + 12);
    endtask

    // a bench may name another file and seed
    initial begin
        if (!$value$plusargs("model=%s", parameter_file)) parameter_file = PARAMETERS;
        if (!$value$plusargs("seed=%d", seed)) seed = SEED;
        read_parameters();
    end

    // trip point and noise between the measured common modes, on straight lines
    int segment;
    real share;
    task automatic locate_cm(input real cm);
        segment = 0;
        while (segment < POINTS - 2 && cm < cm_point[segment + 1]) segment++;
        share = (cm - cm_point[segment + 1]) / (cm_point[segment] - cm_point[segment + 1]);
        if (share > 1.0) share = 1.0;
        if (share < 0.0) share = 0.0;
    endtask

    // timing between the two common modes of the tau bench, on a log scale
    real log_share;
    task automatic locate_log_cm(input real cm);
        if (cm >= time_cm[0]) log_share = 1.0;
        else if (cm <= time_cm[1]) log_share = 0.0;
        else log_share = ($ln(cm) - $ln(time_cm[1])) / ($ln(time_cm[0]) - $ln(time_cm[1]));
    endtask

    // input between refreshes
    always @(vinp or vinn) input_time = $realtime;

    // sampler: tracking error of the switch's RC, which grows with the signal, then kT/C
    real held_p, held_n;
    function automatic real sampled(input real level, input real slope, input real age);
        real now_level, swing;
        now_level = level + slope * age * 1.0e-12;
        swing = now_level - vref / 2;
        return vref / 2 + sampler_gain * swing - (sampler_tau + sampler_kappa * swing * swing) * slope;
    endfunction

    always @(negedge trk) begin
        real age, thermal;
        age = $realtime - input_time;
        thermal = $sqrt(BOLTZMANN * kelvin / sample_cap);
        held_p = sampled(vinp, slope_p, age) + sampler_offset / 2 + thermal * gauss();
        held_n = sampled(vinn, slope_n, age) - sampler_offset / 2 + thermal * gauss();
    end

    // CDAC: each capacitor dropped from VREF to ground takes its step off the top plate
    function automatic real top_plate(input real held, input bit negative);
        real level;
        level = held;
        for (int k = 0; k < 7; k++)
            if (negative ? swn[k] === 1'b0 : swp[k] === 1'b0) level -= negative ? step_n[k] : step_p[k];
        return level;
    endfunction

    // comparator, deadline and detector, one decision per clkc pulse
    real top_p, top_n, common, residue, t_decision, t_deadline;
    initial begin
        rdy = 1'b0;
        decision = 1'b0;
    end

    // The deadline chain resets with clkc, so a DL that has not come by clkc's fall never comes
    // and the capture stays clear until the next evaluation.
    real trip_now, noise_now, t0_now, tau_now, v1_now, resolve_now, t_latest;
    always @(posedge clkc) begin
        rdy = 1'b0;
        decision = 1'b0;
        top_p = top_plate(held_p, 1'b0);
        top_n = top_plate(held_n, 1'b1);
        common = (top_p + top_n) / 2;
        locate_cm(common);
        trip_now = trip_point[segment + 1] + share * (trip_point[segment] - trip_point[segment + 1]);
        noise_now = noise_point[segment + 1] + share * (noise_point[segment] - noise_point[segment + 1]);
        locate_log_cm(common);
        t0_now = t0[1] + log_share * (t0[0] - t0[1]);
        tau_now = tau[1] + log_share * (tau[0] - tau[1]);
        v1_now = v1[1] + log_share * (v1[0] - v1[1]);
        resolve_now = resolve[1] + log_share * (resolve[0] - resolve[1]);
        t_deadline = dl[1] + log_share * (dl[0] - dl[1]);

        residue = top_p - top_n - trip_now + noise_now * gauss();
        if (residue == 0.0) t_decision = 1.0;
        else t_decision = t0_now + tau_now * $ln(v1_now / (residue < 0.0 ? -residue : residue));
        t_latest = t0_now + tau_now * $ln(v1_now / resolve_now);

        fork : evaluate
            begin
                #(t_deadline * 1.0e12);
                rdy = t_decision <= t_latest;
                decision = rdy ? residue > 0.0 : 1'bx;
            end
            @(negedge clkc) ;
        join_any
        disable evaluate;
    end

endmodule

`default_nettype wire
