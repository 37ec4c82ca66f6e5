module kenab_tb;
    timeunit 1ps;
    timeprecision 1fs;

    localparam real pi = 3.14159265358979323846;

    // the -1 network and the sampling capacitor
    localparam real rs = 1e3;
    localparam real rin = 10e3;
    localparam real rf = 10e3;
    localparam real cload = 10e-12;

    real v_cm, v_src, v_in, v_sum, v_out;
    logic tick = 0;

    kenab_model dut (.vinp(v_cm), .vinn(v_sum), .tick(tick), .vout(v_out));

    string params, mode, record;
    real dt, half;
    int channel;

    // step source
    localparam real ramp = 1e-9;
    real low_in, high_in;

    // sine source
    localparam real amplitude = 1.1;
    longint period;
    bit sine;

    function automatic real number_arg(string name, real fallback);
        string text;

        if (!$value$plusargs({name, "=%s"}, text))
            return fallback;
        if (!kenab_text::is_number(text) || !kenab_text::is_finite(text.atoreal()))
            $fatal(1, "kenab_tb: +%s=%s is not a finite number", name, text);
        return text.atoreal();
    endfunction

    function automatic string string_arg(string name);
        string text;

        if (!$value$plusargs({name, "=%s"}, text) || text == "")
            $fatal(1, "kenab_tb: +%s= is missing", name);
        return text;
    endfunction

    function automatic longint steps_in(real span, string what);
        longint steps = longint'(span/dt);

        if (steps < 1 || $abs(steps*dt - span) > 1e-6*dt)
            $fatal(1, "kenab_tb: %s of %g s is not a whole number of %g s time steps", what, span, dt);
        return steps;
    endfunction

    // the sum node is algebraic, with the model's output an ideal source, and the load
    // current is reported only, because the fitted model already carries the load
    task automatic run(longint start, longint stop, longint every);
        real t, previous, current, peak;

        peak = 0.0;
        previous = v_out;
        for (longint k = 0; k <= stop; k++) begin
            t = k*dt;
            if (sine)
                v_src = v_cm + amplitude*$sin(2*pi*(k % period)/period);
            else if (t < 1e-6)
                v_src = low_in;
            else if (t < 1e-6 + ramp)
                v_src = low_in + (high_in - low_in)*(t - 1e-6)/ramp;
            else if (t < 2e-6)
                v_src = high_in;
            else if (t < 2e-6 + ramp)
                v_src = high_in + (low_in - high_in)*(t - 2e-6)/ramp;
            else
                v_src = low_in;

            v_sum = (v_src*rf + v_out*(rs + rin))/(rs + rin + rf);
            v_in = v_src - rs*(v_src - v_sum)/(rs + rin);

            if (k >= start) begin
                current = cload*(v_out - previous)/dt + (v_out - v_sum)/rf;
                if ($abs(current) > peak)
                    peak = $abs(current);
                if ((k - start) % every == 0)
                    $fwrite(channel, " %.8e  %.8e  %.8e  %.8e \n", t, v_out, t, sine ? v_in : v_src);
            end
            previous = v_out;

            if (k < stop) begin
                #(half) tick = 1;
                #(half) tick = 0;
            end
        end
        $display("steps = %0d", stop);
        $display("load_peak_ua = %.6g", peak*1e6);
    endtask

    // output step from 1.15 V to 2.15 V at 1 us and back at 2 us, other levels by plusargs
    task automatic run_step();
        real low_out, high_out;

        low_out = number_arg("low_out", 1.15);
        high_out = number_arg("high_out", 2.15);
        if (!(low_out > 0 && high_out > low_out && high_out < dut.vdd))
            $fatal(1, "kenab_tb: +low_out=%g and +high_out=%g are not two rising levels between 0 V and vdd",
                low_out, high_out);
        low_in = v_cm + (v_cm - low_out)*1.1;
        high_in = v_cm + (v_cm - high_out)*1.1;
        run(steps_in(0.5e-6, "the record start"), steps_in(3e-6, "the run"),
            steps_in(0.1e-9, "the record interval"));
    endtask

    // whole periods of exactly samples points, settled for at least 2 periods and 5 us
    task automatic run_sine();
        real freq, samples, periods, run_freq;
        longint every, settle;

        if (!$test$plusargs("freq="))
            $fatal(1, "kenab_tb: +freq= is missing");
        freq = number_arg("freq", 0);
        samples = number_arg("samples", 512);
        periods = number_arg("periods", 2);
        if (freq <= 0)
            $fatal(1, "kenab_tb: +freq=%g is not a positive frequency", freq);
        if (samples != $floor(samples) || samples < 64)
            $fatal(1, "kenab_tb: +samples=%g is not a whole number of at least 64", samples);
        if (periods != $floor(periods) || periods < 2)
            $fatal(1, "kenab_tb: +periods=%g is not a whole number of at least 2", periods);

        every = longint'(1.0/(freq*samples*dt));
        if (every < 1)
            every = 1;
        period = longint'(samples)*every;
        run_freq = 1.0/(period*dt);
        settle = longint'($ceil(5e-6*run_freq));
        if (settle < 2)
            settle = 2;

        $display("frequency_hz = %.17g", run_freq);
        $display("samples_per_period = %0d", longint'(samples));
        $display("steps_per_sample = %0d", every);
        $display("settle_periods = %0d", settle);
        $display("record_periods = %0d", longint'(periods));
        run(settle*period, (settle + longint'(periods))*period, every);
    endtask

    initial begin
        params = string_arg("params");
        mode = string_arg("mode");
        record = string_arg("record");
        dt = number_arg("dt", 10e-12);
        if (dt <= 0 || dt > 1e-9)
            $fatal(1, "kenab_tb: +dt=%g is not a time step above 0 s and up to 1 ns", dt);

        // the tick is high and low for half a step each, on the 1 fs grid
        half = dt/2*1s;
        if ($abs(half*1000 - $floor(half*1000 + 0.5)) > 1e-6)
            $fatal(1, "kenab_tb: +dt=%g is not a whole number of 2 fs", dt);
        if (mode != "step" && mode != "sine")
            $fatal(1, "kenab_tb: unknown mode '%s', expected step or sine", mode);

        sine = mode == "sine";
        dut.load(params);
        v_cm = dut.vdd/2;
        channel = $fopen(record, "w");
        if (channel == 0)
            $fatal(1, "kenab_tb: cannot write the record %s", record);
        $display("time_step_s = %.6g", dt);

        if (mode == "step")
            run_step();
        else
            run_sine();
        $fclose(channel);
        $finish(0);
    end
endmodule
