// Real-number model of the nanowatt current-mode multiplier/divider.
`timescale 1ns / 1ps

module muldiv #(
    parameter real gain_low,        // I_out per I_in1*I_in2/I_B1
    parameter real gain_high,
    parameter real feed1_low,       // I_out per I_in1/I_B1 alone, A
    parameter real feed1_high,
    parameter real feed2_low,       // I_out per I_in2 alone
    parameter real feed2_high,
    parameter real offset_low,      // I_out with no input, A
    parameter real offset_high,
    parameter real pole_low_hz,
    parameter real pole_high_hz,
    parameter real out_min_low,     // A
    parameter real out_max_low,
    parameter real out_min_high,
    parameter real out_max_high,
    parameter real ib1_low,         // I_B1 of the bias cell, A
    parameter real ib1_high,
    parameter real step_s           // update interval of the output pole
) (
    input  real  iin1,              // into the pin, A
    input  real  iin2,
    input  real  ib1_in,            // divisor into the pin, A
    input  logic range,             // 1 selects the high range
    output real  ib1_out,
    output real  iout               // out of the pin, A
);

    localparam real pi = 3.14159265358979;

    function automatic real clamp(input real value, input real low, input real high);
        clamp = value < low ? low : value > high ? high : value;
    endfunction

    real gain, feed1, feed2, offset, pole_hz, out_min, out_max;
    real ratio, target;

    // RANGE
    always @* begin
        gain    = range ? gain_high : gain_low;
        feed1   = range ? feed1_high : feed1_low;
        feed2   = range ? feed2_high : feed2_low;
        offset  = range ? offset_high : offset_low;
        pole_hz = range ? pole_high_hz : pole_low_hz;
        out_min = range ? out_min_high : out_min_low;
        out_max = range ? out_max_high : out_max_low;
        ib1_out = range ? ib1_high : ib1_low;
    end

    // PRODUCT
    // OTA1 sinks at most its own tail, so I_in1/I_B1 stops at +-1, and
    // with no divisor x runs to a rail.
    always @* begin
        if (ib1_in > 0.0)
            ratio = clamp(iin1 / ib1_in, -1.0, 1.0);
        else
            ratio = iin1 > 0.0 ? 1.0 : iin1 < 0.0 ? -1.0 : 0.0;
        target = clamp(gain * ratio * iin2 + feed1 * ratio + feed2 * iin2 + offset,
                       out_min, out_max);
    end

    // OUTPUT POLE
    // The exact step response of one pole, so any step is stable.
    initial iout = 0.0;

    always #(step_s * 1.0e9)
        iout = target + (iout - target) * $exp(-2.0 * pi * pole_hz * step_s);

endmodule
