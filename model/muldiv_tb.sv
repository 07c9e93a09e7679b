// Testbench that drives the real-number model through a table of points or a waveform.
`timescale 1ns / 1ps

module muldiv_tb #(
    parameter real gain_low,
    parameter real gain_high,
    parameter real feed1_low,
    parameter real feed1_high,
    parameter real feed2_low,
    parameter real feed2_high,
    parameter real offset_low,
    parameter real offset_high,
    parameter real pole_low_hz,
    parameter real pole_high_hz,
    parameter real out_min_low,
    parameter real out_max_low,
    parameter real out_min_high,
    parameter real out_max_high,
    parameter real ib1_low,
    parameter real ib1_high,
    parameter real step_s
) ();

    localparam real pi = 3.14159265358979;

    real  iin1, iin2, ib1_in, ib1_out, iout;
    logic range;
    logic divisor_from_bias;

    muldiv #(
        .gain_low(gain_low), .gain_high(gain_high),
        .feed1_low(feed1_low), .feed1_high(feed1_high),
        .feed2_low(feed2_low), .feed2_high(feed2_high),
        .offset_low(offset_low), .offset_high(offset_high),
        .pole_low_hz(pole_low_hz), .pole_high_hz(pole_high_hz),
        .out_min_low(out_min_low), .out_max_low(out_max_low),
        .out_min_high(out_min_high), .out_max_high(out_max_high),
        .ib1_low(ib1_low), .ib1_high(ib1_high),
        .step_s(step_s)
    ) dut (
        .iin1(iin1), .iin2(iin2), .ib1_in(ib1_in), .range(range),
        .ib1_out(ib1_out), .iout(iout)
    );

    // ib1_out returns into ib1_in unless a divisor drives it
    real divisor;
    always @* ib1_in = divisor_from_bias ? ib1_out : divisor;

    string mode, input_path, output_path;
    integer input_file, output_file;

    function automatic real required(input string name);
        string format;
        real value;
        format = {name, "=%g"};
        if (!$value$plusargs(format, value))
            $fatal(1, "muldiv_tb: no +%s", name);
        return value;
    endfunction

    // Inputs change half a step after each pole update, so every update
    // sees settled inputs.
    task automatic half_step;
        #(step_s * 0.5e9);
    endtask

    // POINTS
    // Each line holds range, I_in1 and I_in2; I_B1 comes from the bias.
    task automatic run_points;
        real settle_s, first, second;
        integer selected, fields, count;
        settle_s = required("settle_s");
        if (!$value$plusargs("points=%s", input_path))
            $fatal(1, "muldiv_tb: no +points");
        input_file = $fopen(input_path, "r");
        if (input_file == 0)
            $fatal(1, "muldiv_tb: cannot read %s", input_path);
        divisor_from_bias = 1'b1;
        $fdisplay(output_file, "range iin1 iin2 ib1 iout");
        count = 0;
        half_step();
        forever begin
            fields = $fscanf(input_file, "%d %g %g\n", selected, first, second);
            if (fields == -1)
                break;
            if (fields != 3 || (selected != 0 && selected != 1))
                $fatal(1, "muldiv_tb: line %0d of %s is not: range iin1 iin2", count + 1, input_path);
            range = selected[0];
            iin1 = first;
            iin2 = second;
            #(settle_s * 1.0e9);
            $fdisplay(output_file, "%0d %.9e %.9e %.9e %.9e", range, iin1, iin2, ib1_in, iout);
            count = count + 1;
        end
        if (count == 0)
            $fatal(1, "muldiv_tb: %s holds no points", input_path);
        $fclose(input_file);
    endtask

    // TRIANGLE DIVISOR
    task automatic run_triangle;
        real low, high, frequency, duration_s, record_s, phase, now;
        integer steps, every, index;
        range = required("range") != 0.0;
        iin1 = required("iin1");
        iin2 = required("iin2");
        low = required("ib1_min");
        high = required("ib1_max");
        frequency = required("frequency");
        duration_s = required("duration_s");
        record_s = required("record_s");
        every = $rtoi(required("sample_every"));
        divisor_from_bias = 1'b0;
        $fdisplay(output_file, "time ib1 iout");
        steps = $rtoi(duration_s / step_s);
        half_step();
        for (index = 0; index < steps; index = index + 1) begin
            now = (index + 0.5) * step_s;
            phase = now * frequency - $floor(now * frequency);
            divisor = low + (high - low) * (phase < 0.5 ? 2.0 * phase : 2.0 - 2.0 * phase);
            #(step_s * 1.0e9);
            if (now >= record_s && index % every == 0)
                $fdisplay(output_file, "%.9e %.9e %.9e", now, divisor, iout);
        end
    endtask

    // TWO SINES
    task automatic run_sines;
        real amplitude1, frequency1, amplitude2, frequency2, duration_s, record_s, now;
        integer steps, every, index;
        range = required("range") != 0.0;
        amplitude1 = required("amplitude1");
        frequency1 = required("frequency1");
        amplitude2 = required("amplitude2");
        frequency2 = required("frequency2");
        duration_s = required("duration_s");
        record_s = required("record_s");
        every = $rtoi(required("sample_every"));
        divisor_from_bias = 1'b1;
        $fdisplay(output_file, "time iin1 iin2 iout");
        steps = $rtoi(duration_s / step_s);
        half_step();
        for (index = 0; index < steps; index = index + 1) begin
            now = (index + 0.5) * step_s;
            iin1 = amplitude1 * $sin(2.0 * pi * frequency1 * now);
            iin2 = amplitude2 * $sin(2.0 * pi * frequency2 * now);
            #(step_s * 1.0e9);
            if (now >= record_s && index % every == 0)
                $fdisplay(output_file, "%.9e %.9e %.9e %.9e", now, iin1, iin2, iout);
        end
    endtask

    initial begin
        iin1 = 0.0;
        iin2 = 0.0;
        divisor = 0.0;
        range = 1'b0;
        divisor_from_bias = 1'b1;
        if (!$value$plusargs("mode=%s", mode))
            $fatal(1, "muldiv_tb: no +mode");
        if (!$value$plusargs("out=%s", output_path))
            $fatal(1, "muldiv_tb: no +out");
        output_file = $fopen(output_path, "w");
        if (output_file == 0)
            $fatal(1, "muldiv_tb: cannot write %s", output_path);
        if (mode == "points")
            run_points();
        else if (mode == "triangle")
            run_triangle();
        else if (mode == "sines")
            run_sines();
        else
            $fatal(1, "muldiv_tb: unknown +mode=%s", mode);
        $fclose(output_file);
        $finish;
    end

endmodule
