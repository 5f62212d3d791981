// hohsigmadelta real-number model

`timescale 1ps / 1fs

module hohsigmadelta_model #(
    parameter int SEED_OFFSET = 0
) (
    input  logic clk,
    input  real  u,            // input, in units of full scale
    input  logic force_en,     // loop opened at the flip-flop
    input  logic force_bit,
    input  logic noise_en,
    input  logic metastable_en,
    output logic dout,
    output real  x1,           // first integrator output, units of 0.15 V
    output real  x2,           // second integrator output, units of 0.05 V
    output real  vc,           // comparator input at the last decision, V
    output int   unresolved
);

    localparam real T = 15625.0;           // clock period, ps
    localparam int STEPS = 64;
    localparam real DT = T / STEPS;
    localparam real V_FS = 0.5;            // full scale, differential
    localparam real R_SOURCE = 1000.0;     // bench source resistance per side
    localparam real V_REGEN = 5e-3;        // overdrive of cmp_delay_s
    localparam real X1_UNIT = 0.15;
    localparam real X2_UNIT = 0.05;

    // parameters from block simulations at the corner (model/params.tcl)
    real r_in_ohm, r2_ohm;                 // passives: resistor replicas
    real c1_f, c2_f;                       // transition: x1 and x2 steps over DAC charge
    real rc2_s;                            // transition: x2 step over the x1 integral
    real sum_gain;                         // direct: x2 to comparator input
    real direct_v;                         // direct: comparator input per decision
    real gain1_db, gain2_db;               // ota1, ota2: OTA gain in the integrator
    real lag1_s, lag2_s;                   // ota1, ota2: closed-loop lag
    real on1_s, off1_s, tail1_s;           // transition: DAC1 current edges and tail
    real on2_s, off2_s, tail2_s;           // transition: DAC2 current edges and tail
    real tcq_s;                            // timing: clock to Q
    real cmp_delay_s, cmp_tau_s;           // comparator: delay at 5 mV, regeneration
    real noise_v;                          // noise: input-referred density, V/rtHz
    real q1 [4], q2 [4];                   // transition: DAC charge by (previous, current) bit

    // derived in seconds, volts and amperes
    real period_s, dt_s, leak1, leak2, sigma_v;

    // states
    real v1, v1o, v2, v2o;
    int  bit_now, bit_before;              // decisions k and k - 1, as +1 and -1
    real q_out;                            // flip-flop output as +1 and -1
    real x1_decision;                      // x1 at the last decision, units
    int  periods;
    longint unsigned rng;

    function automatic int pair_index(int previous, int current);
        return (previous > 0 ? 2 : 0) + (current > 0 ? 1 : 0);
    endfunction

    // xorshift64 and Box-Muller, so a seed gives the same record in any simulator
    function automatic real uniform();
        rng ^= rng << 13;
        rng ^= rng >> 7;
        rng ^= rng << 17;
        return (real'(rng >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gaussian();
        real a, b;
        a = uniform();
        b = uniform();
        return $sqrt(-2.0 * $ln(a)) * $cos(2.0 * 3.141592653589793 * b);
    endfunction

    // read the parameter file named by +params
    task automatic load();
        string path, line;
        logic [8*24-1:0] key;
        real value;
        int fd, count;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "model: no +params");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model: cannot read %s", path);
        count = 0;
        while ($fgets(line, fd)) begin
            if ($sscanf(line, "%s %f", key, value) != 2) $fatal(1, "model: garbled line %s", line);
            count++;
            case (key)
                "r_in_ohm": r_in_ohm = value;
                "r2_ohm": r2_ohm = value;
                "c1_f": c1_f = value;
                "c2_f": c2_f = value;
                "rc2_s": rc2_s = value;
                "sum_gain": sum_gain = value;
                "direct_v": direct_v = value;
                "gain1_db": gain1_db = value;
                "gain2_db": gain2_db = value;
                "lag1_s": lag1_s = value;
                "lag2_s": lag2_s = value;
                "on1_s": on1_s = value;
                "off1_s": off1_s = value;
                "tail1_s": tail1_s = value;
                "on2_s": on2_s = value;
                "off2_s": off2_s = value;
                "tail2_s": tail2_s = value;
                "tcq_s": tcq_s = value;
                "cmp_delay_s": cmp_delay_s = value;
                "cmp_tau_s": cmp_tau_s = value;
                "noise_v": noise_v = value;
                "q_mm_dac1": q1[0] = value;
                "q_mp_dac1": q1[1] = value;
                "q_pm_dac1": q1[2] = value;
                "q_pp_dac1": q1[3] = value;
                "q_mm_dac2": q2[0] = value;
                "q_mp_dac2": q2[1] = value;
                "q_pm_dac2": q2[2] = value;
                "q_pp_dac2": q2[3] = value;
                default: $fatal(1, "model: unknown parameter %s", key);
            endcase
        end
        $fclose(fd);
        if (count != 29) $fatal(1, "model: %0d parameters in %s, expected 29", count, path);
    endtask

    initial begin
        int seed;
        load();
        period_s = T * 1e-12;
        dt_s = DT * 1e-12;

        // Finite OTA gain leaves V/A on the virtual ground, which bleeds through the input
        // resistor and, for half of each period, the DAC resistor.
        leak1 = (1.0 / (r_in_ohm + R_SOURCE) + 0.5 * $abs(q1[3]) / (period_s / 2.0 * 2.0 * V_FS))
                / (10.0 ** (gain1_db / 20.0) * c1_f);
        leak2 = (1.0 / r2_ohm + 0.5 * $abs(q2[3]) / (period_s / 2.0 * 2.0 * V_FS))
                / (10.0 ** (gain2_db / 20.0) * c2_f);

        // white input noise held for one step
        sigma_v = noise_v * $sqrt(1.0 / (2.0 * dt_s));

        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        rng = 64'h9E3779B97F4A7C15 ^ longint'(seed * 1000 + SEED_OFFSET + 1);
        repeat (8) void'(uniform());

        // reset state: integrators empty, latch at -1
        v1 = 0.0; v1o = 0.0; v2 = 0.0; v2o = 0.0;
        bit_now = -1;
        bit_before = -1;
        q_out = -1.0;
        dout = 1'b0;
        unresolved = 0;
        periods = 0;
    end

    assign x1 = v1o / X1_UNIT;
    assign x2 = v2o / X2_UNIT;

    // share of one pulse's charge that falls in the step from t
    // The current is flat from T/2 + on to T + off, then decays with the switch node's time
    // constant, and the flat part and the tail together carry the pulse's charge.
    function automatic real pulse_share(real t, real start, real on_s, real off_s, real tail_s);
        real a, b, flat, width, tail_part;
        width = period_s / 2.0 + off_s - on_s;
        a = (t > start + on_s) ? t : start + on_s;
        b = (t + dt_s < start + period_s / 2.0 + off_s) ? t + dt_s : start + period_s / 2.0 + off_s;
        flat = (b > a) ? b - a : 0.0;
        a = (t > start + period_s / 2.0 + off_s) ? t : start + period_s / 2.0 + off_s;
        tail_part = 0.0;
        if (t + dt_s > a)
            tail_part = tail_s * ($exp(-(a - start - period_s / 2.0 - off_s) / tail_s)
                                  - $exp(-(t + dt_s - start - period_s / 2.0 - off_s) / tail_s));
        return (flat + tail_part) / (width + tail_s);
    endfunction

    // one step of both integrators from time t within period k
    // Pulse k - 1 may still run after the edge, and pulse k starts after T/2.
    task automatic step(real t, real input_v, int previous2, int previous, int current);
        real i_in, i_dac1, i_dac2, a1, a2;
        i_dac1 = pulse_share(t, period_s / 2.0, on1_s, off1_s, tail1_s)
                 * q1[pair_index(previous, current)] / dt_s;
        i_dac2 = pulse_share(t, period_s / 2.0, on2_s, off2_s, tail2_s)
                 * q2[pair_index(previous, current)] / dt_s;
        if (periods > 0) begin
            i_dac1 += pulse_share(t, -period_s / 2.0, on1_s, off1_s, tail1_s)
                      * q1[pair_index(previous2, previous)] / dt_s;
            i_dac2 += pulse_share(t, -period_s / 2.0, on2_s, off2_s, tail2_s)
                      * q2[pair_index(previous2, previous)] / dt_s;
        end
        i_in = input_v / (r_in_ohm + R_SOURCE);

        // ideal integrators with their leak, then each OTA's lag
        v1 = v1 + dt_s * ((i_in + i_dac1) / c1_f - leak1 * v1);
        a1 = 1.0 - $exp(-dt_s / lag1_s);
        v1o = v1o + a1 * (v1 - v1o);
        v2 = v2 + dt_s * (v1o / rc2_s + i_dac2 / c2_f - leak2 * v2);
        a2 = 1.0 - $exp(-dt_s / lag2_s);
        v2o = v2o + a2 * (v2 - v2o);
    endtask

    // decide at the rising edge, then run the period in steps
    always @(posedge clk) begin : period
        real start, resolve, input_v;
        int previous2, decision;

        // comparator input: second integrator and the direct path from Q
        vc = sum_gain * v2o + direct_v * q_out;
        x1_decision = v1o / X1_UNIT;
        decision = (vc >= 0.0) ? 1 : -1;

        // unresolved if the latch has not settled when the flip-flop samples it
        resolve = cmp_delay_s + cmp_tau_s * $ln(V_REGEN / (($abs(vc) > 1e-15) ? $abs(vc) : 1e-15));
        if (resolve > period_s / 2.0) begin
            unresolved++;
            if (metastable_en) decision = (uniform() < 0.5) ? 1 : -1;
        end
        if (force_en) decision = force_bit ? 1 : -1;

        previous2 = bit_before;
        bit_before = bit_now;
        bit_now = decision;
        q_out = decision;
        dout <= #(T / 2.0 + tcq_s * 1e12) (decision > 0);

        start = $realtime;
        for (int j = 0; j < STEPS; j++) begin
            #(start + j * DT - $realtime);
            input_v = u * V_FS + (noise_en ? sigma_v * gaussian() : 0.0);
            step(j * dt_s, input_v, previous2, bit_before, bit_now);
        end
        periods++;
    end

endmodule
