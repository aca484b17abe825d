// Real-number model of the modulator
`timescale 1ns / 1ps
module modulator_model (
    input  logic clk,
    input  logic cal,
    input  real  inp,
    input  real  inn,
    output logic dout
);

    localparam int FLICKER_POLES = 14;
    localparam real FS = 4.0e6;
    localparam real PI = 3.14159265358979;

    // loop coefficients, and measured errors in volts of x1 a clock
    real k1, dac, leak1;
    real k2, leak2;
    real b0, c1, c2;
    real offset_normal, offset_cal, chopper_normal, chopper_cal;
    real transition, cm_cal;
    real comparator_offset;
    real x1_limit, x2_limit;

    // noise: white sigma a clock, flicker coefficient K of K / f in V^2, both in volts of x1
    real sigma1, flicker1_chopped, flicker1_unchopped;
    real sigma2, flicker2;
    real chop;

    // state
    real x1, x2, v, u, cm, error1, error2;
    real section [3][FLICKER_POLES];
    int  y, previous_y, phase;
    longint unsigned seed;
    int  clocks;

    // Read a required parameter
    function automatic real required(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "modulator_model: parameter +%s is missing", name);
        return value;
    endfunction

    // Gaussian sample from a 64-bit xorshift and Box-Muller
    function automatic real uniform();
        seed ^= seed << 13;
        seed ^= seed >> 7;
        seed ^= seed << 17;
        return (real'(seed >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gaussian();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * PI * uniform());
    endfunction

    // Sum of first-order sections with poles from 1 Hz to 3.2 MHz, two a decade, which is K / f
    // within about 0.1 dB between its end poles.
    function automatic real pole(input int index);
        return 1.0 * (10.0 ** (real'(index) / 2.0));
    endfunction

    function automatic real flicker_step(input int bank, input real coefficient);
        real sum, a, variance;
        sum = 0.0;
        for (int index = 0; index < FLICKER_POLES; index++) begin
            a = $exp(-2.0 * PI * pole(index) / FS);
            variance = coefficient * $ln(10.0) / 2.0;
            section[bank][index] = a * section[bank][index] + $sqrt(variance * (1.0 - a * a)) * gaussian();
            sum += section[bank][index];
        end
        return sum;
    endfunction

    initial begin
        longint unsigned given_seed;
        real start_x1, start_x2;
        int  start_y, start_phase;
        k1 = required("k1");
        dac = required("dac");
        leak1 = required("leak1");
        k2 = required("k2");
        leak2 = required("leak2");
        b0 = required("b0");
        c1 = required("c1");
        c2 = required("c2");
        offset_normal = required("offset_normal");
        offset_cal = required("offset_cal");
        chopper_normal = required("chopper_normal");
        chopper_cal = required("chopper_cal");
        transition = required("transition");
        cm_cal = required("cm_cal");
        comparator_offset = required("comparator_offset");
        x1_limit = required("x1_limit");
        x2_limit = required("x2_limit");
        sigma1 = required("sigma1");
        flicker1_chopped = required("flicker1_chopped");
        flicker1_unchopped = required("flicker1_unchopped");
        sigma2 = required("sigma2");
        flicker2 = required("flicker2");
        chop = required("chop");
        start_x1 = required("x1");
        start_x2 = required("x2");
        if (!$value$plusargs("y=%d", start_y)) $fatal(1, "modulator_model: parameter +y is missing");
        if (!$value$plusargs("phase=%d", start_phase)) $fatal(1, "modulator_model: parameter +phase is missing");
        if (!$value$plusargs("seed=%d", given_seed)) $fatal(1, "modulator_model: parameter +seed is missing");

        // Start from a given state so that a transistor run can be continued
        x1 = start_x1;
        x2 = start_x2;
        previous_y = start_y;
        phase = start_phase;
        seed = given_seed * 64'd2654435761 + 64'd88172645463325252;
        for (int bank = 0; bank < 3; bank++)
            for (int index = 0; index < FLICKER_POLES; index++)
                section[bank][index] = 0.0;
        for (int index = 0; index < 1000; index++) void'(uniform());
        dout = (start_y > 0);
        clocks = 0;
    end

    // Decide at the end of P1 and integrate in P2, so DOUT moves after CLK falls
    always @(negedge clk) begin
        // in calibration both sides of C_S1 and C_U sample INN
        u = cal ? 0.0 : inp - inn;

        // summer and comparator
        v = b0 * u + c1 * x1 + c2 * x2 + comparator_offset;
        y = (v > 0.0) ? 1 : -1;
        dout <= (y > 0);

        // first integrator input errors: offset, chopper-correlated charge, charge per transition
        error1 = sigma1 * gaussian();
        if (cal) begin
            cm = inn;
            error1 += offset_cal + chopper_cal * y * phase + cm_cal * cm;
        end else begin
            error1 += offset_normal + chopper_normal * y * phase;
        end
        if (y != previous_y)
            error1 += transition;

        // ota1 flicker: only the part inside the choppers is modulated
        error1 += (chop != 0.0 ? phase : 1) * flicker_step(0, flicker1_chopped);
        error1 += flicker_step(1, flicker1_unchopped);
        error2 = sigma2 * gaussian() + flicker_step(2, flicker2);

        // loop equations
        x2 = (1.0 - leak2) * x2 + k2 * (x1 + error2);
        x1 = (1.0 - leak1) * x1 + k1 * (u - dac * y) + error1;

        // outputs clip where the OTAs leave their swing, as in overload
        x1 = (x1 > x1_limit) ? x1_limit : ((x1 < -x1_limit) ? -x1_limit : x1);
        x2 = (x2 > x2_limit) ? x2_limit : ((x2 < -x2_limit) ? -x2_limit : x2);

        previous_y = y;
        phase = -phase;
        clocks++;
    end

endmodule
