// Real-number model of the SHIL TRNG macro, stepped at the ring5 edges.
`timescale 1ps/1fs

module shil_trng_model #(
    parameter real F_OSC_HZ = 210.0e6,         // ring5, free-running
    parameter real F_EXT_HZ = 420.0e6,         // ring3, free-running
    parameter real OMEGA_L0 = 8.0e7,           // lock strength of each code, rad/s
    parameter real OMEGA_L1 = 8.0e7,
    parameter real OMEGA_L2 = 8.0e7,
    parameter real OMEGA_L3 = 8.0e7,
    parameter real OMEGA_L4 = 8.0e7,
    parameter real AXIS_DEG = 90.0,            // lock phase against the divider at zero detuning
    parameter real RESTART_DEG = 0.0,          // first ring5 edge after a closure, against the divider at the closing edge
    parameter real KAPPA = 0.0,                // ring3 jitter, s per root second
    parameter real HOLD_DEG = -1.0,            // 0 to 360 holds every closure there
    parameter real SWITCH_PERIOD_S = 200.0e-9, // sw_clk, high for half of it
    parameter integer SEED = 1,
    parameter bit TRACE = 0                    // print each ring5 edge after a closure
) (
    input  wire en,
    input  wire sw_clk,
    input  wire cal,
    input  wire trim0,
    input  wire trim1,
    input  wire trim2,
    input  wire trim3,
    output reg  rnd,
    output reg  osc_clk,
    output reg  div_clk
);

    localparam real PI = 3.14159265358979;
    localparam real PS = 1.0e-12;
    localparam real F_DIV_HZ = F_EXT_HZ / 2.0;

    integer seed = SEED;
    real    en_time;                           // s
    real    walk;                              // divider cycles gathered from ring3 jitter
    real    walk_time;                         // s
    real    theta;                             // ring5 phase against f_ext/2, less the axis, rad
    integer code;

    initial begin
        rnd = 1'b0;
        osc_clk = 1'b0;
        div_clk = 1'b0;
        en_time = 0.0;
        walk = 0.0;
        walk_time = 0.0;
    end

    always @* code = trim0 + trim1 + trim2 + trim3;

    function automatic real omega_l(input integer code);
        case (code)
            0: omega_l = OMEGA_L0;
            1: omega_l = OMEGA_L1;
            2: omega_l = OMEGA_L2;
            3: omega_l = OMEGA_L3;
            default: omega_l = OMEGA_L4;
        endcase
    endfunction

    function automatic real normal();
        normal = $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    function automatic real wrap_deg(input real angle);
        wrap_deg = angle - 360.0 * $floor(angle / 360.0);
    endfunction

    // DIVIDER PHASE
    // ring3 and its divider run from en. Their phase walks by kappa squared times the time since the
    // last look, which is all the memory that the jitter keeps.
    function automatic real divider_cycles(input real now);
        walk = walk + KAPPA * $sqrt(now - walk_time) * F_DIV_HZ * normal();
        walk_time = now;
        divider_cycles = F_DIV_HZ * (now - en_time) + walk;
    endfunction

    always @(posedge en) begin
        en_time = $realtime * PS;
        walk = 0.0;
        walk_time = en_time;
    end

    // LOCK
    // Each ring5 edge advances theta by its period times d(theta)/dt = 2 pi (f_osc - f_ext/2) - omega_L sin 2 theta,
    // the period itself following the pulled ring5 rate.
    localparam integer MAX_EDGES = 1024;

    task automatic close(input real now);
        real    start_deg, edge_time, period, omega, detune, final_deg, sum_sin, sum_cos, distance, step;
        real    phase [0:MAX_EDGES-1];
        real    times [0:MAX_EDGES-1];
        integer edges, n, settled;

        if (HOLD_DEG >= 0.0)
            start_deg = HOLD_DEG + 360.0 * KAPPA * $sqrt(SWITCH_PERIOD_S) * F_DIV_HZ * normal();
        else
            start_deg = 360.0 * divider_cycles(now);
        theta = (AXIS_DEG - start_deg - RESTART_DEG) * PI / 180.0;

        omega = omega_l(code);
        detune = 2.0 * PI * (F_OSC_HZ - F_DIV_HZ);
        edges = $rtoi(SWITCH_PERIOD_S / 2.0 * F_OSC_HZ);
        if (edges > MAX_EDGES)
            edges = MAX_EDGES;
        if (edges < 8)
            edges = 8;
        edge_time = now + RESTART_DEG / 360.0 / F_DIV_HZ;

        // Once the ring sits on its lock the remaining edges repeat, so bit runs stop there
        step = 1.0;
        for (n = 0; n < edges && (TRACE || n < 8 || step > 1.0e-4 || step < -1.0e-4); n = n + 1) begin
            phase[n] = wrap_deg(AXIS_DEG - theta * 180.0 / PI);
            times[n] = edge_time;
            if (TRACE)
                $display("edge %0.3f %0.4f", edge_time / PS, phase[n]);
            period = 1.0 / (F_OSC_HZ - omega * $sin(2.0 * theta) / (2.0 * PI));
            step = period * (detune - omega * $sin(2.0 * theta));
            theta = theta + step;
            edge_time = edge_time + period;
        end
        edges = n;

        // SETTLED EDGE
        // As the settle bench reads the transistors: the mean of the last eight edges is the final
        // phase, and the ring has settled from the edge after the last one more than 18 degrees off it.
        sum_sin = 0.0;
        sum_cos = 0.0;
        for (n = edges - 8; n < edges; n = n + 1) begin
            sum_sin = sum_sin + $sin(phase[n] * PI / 180.0);
            sum_cos = sum_cos + $cos(phase[n] * PI / 180.0);
        end
        final_deg = wrap_deg($atan2(sum_sin, sum_cos) * 180.0 / PI);
        settled = 0;
        for (n = 0; n < edges; n = n + 1) begin
            distance = wrap_deg(phase[n] - final_deg + 180.0) - 180.0;
            if (distance > 18.0 || distance < -18.0)
                settled = n + 1;
        end
        if (settled >= edges)
            settled = edges - 1;

        // The sampler reads ring5 high at the divider's rising edge when ring5 rose in the second half of
        // the divider cycle before it. rnd takes the bit one divider cycle after the ring has settled.
        rnd <= #((times[settled] + 1.0 / F_DIV_HZ - now) / PS) final_deg > 180.0;
        if (TRACE)
            $display("closure %0.3f settled %0.3f final %0.4f", now / PS, times[settled] / PS, final_deg);
    endtask

    always @(posedge sw_clk)
        if (en && !cal)
            close($realtime * PS);

    // COUNT MODE
    // Injection open, so ring5 runs at its own frequency from a start of its own.
    always @(posedge cal) begin : count_mode
        real next_osc, next_div, cycles;
        next_osc = $realtime * PS + 0.5 / F_OSC_HZ;
        cycles = divider_cycles($realtime * PS);
        next_div = $realtime * PS + (1.0 - (cycles - $floor(cycles))) / F_DIV_HZ;
        while (cal && en) begin
            if (next_osc <= next_div) begin
                #((next_osc - $realtime * PS) / PS);
                osc_clk = cal && en ? ~osc_clk : 1'b0;
                next_osc = next_osc + 0.5 / F_OSC_HZ;
            end else begin
                #((next_div - $realtime * PS) / PS);
                div_clk = cal && en ? ~div_clk : 1'b0;
                next_div = next_div + 0.5 / F_DIV_HZ;
            end
        end
        osc_clk = 1'b0;
        div_clk = 1'b0;
    end

endmodule
