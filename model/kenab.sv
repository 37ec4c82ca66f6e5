module kenab_model
    import kenab_text::*;
(
    input  real  vinp,
    input  real  vinn,
    input  logic tick,
    output real  vout
);
    timeunit 1ps;
    timeprecision 1fs;

    localparam real pi = 3.14159265358979323846;

    // slews in V/s
    real vdd, vmid, a0, p1_hz, p2_hz, z_hz, slew_rise, slew_fall, a3, zd_hz, pd_hz, knee_rise, knee_fall, b2, b3;
    bit loaded = 0;

    real x1 = 0.0;
    real x2 = 0.0;
    real x3 = 0.0;
    real last_tick = 0.0;

    real dt, e, drive, u;
    real held_dt = 0.0;
    real decay2, decay3;

    // every tick integrates from the previous tick, with the inputs held
    always @(posedge tick) begin
        if (!loaded)
            $fatal(1, "kenab_model: ticked before its parameters were loaded");
        dt = ($realtime - last_tick) / 1s;
        last_tick = $realtime;

        // the decays are taken again only when the step changes, because two $exp calls
        // a tick slowed the step run by about a tenth
        if (dt != held_dt) begin
            decay2 = 1 - $exp(-2*pi*p2_hz*dt);
            decay3 = 1 - $exp(-2*pi*pd_hz*dt);
            held_dt = dt;
        end

        // input stage, linear up to a knee below each slew
        e = vinp - vinn;
        drive = 2*pi*p1_hz*(a0*e - x1 + a3*x1**3);
        if (drive >= 0)
            x1 = x1 + dt*drive/(1 + (drive/slew_rise)**knee_rise)**(1/knee_rise);
        else
            x1 = x1 + dt*drive/(1 + (-drive/slew_fall)**knee_fall)**(1/knee_fall);

        // x1 is held to the rails so that it cannot wind up; the limits are inline
        // because a function call each step slows the run by a fifth
        if (x1 < -vmid)
            x1 = -vmid;
        if (x1 > vdd - vmid)
            x1 = vdd - vmid;

        // the output stage's gain varies with its level, which bends x1 after the integrator
        u = x1 + x1*x1*(b2 + b3*x1);
        x2 = x2 + decay2*(u - x2);
        u = x2 + (p2_hz/z_hz)*(u - x2);

        // doublet
        x3 = x3 + decay3*(u - x3);
        u = x3 + (pd_hz/zd_hz)*(u - x3);

        vout = vmid + u;
        if (vout < 0)
            vout = 0;
        if (vout > vdd)
            vout = vdd;
    end

    // parameter file
    localparam int parameter_count = 15;
    string names[parameter_count] = '{"vdd", "vmid", "a0", "p1_hz", "p2_hz", "z_hz",
                            "slew_rise_v_per_us", "slew_fall_v_per_us", "a3_per_v2",
                            "doublet_zero_hz", "doublet_pole_hz", "knee_rise", "knee_fall",
                            "b2_per_v", "b3_per_v2"};

    task automatic load(input string path);
        real values[parameter_count];
        int lines[parameter_count];
        int channel, number, fields, index;
        string line, name, text;

        foreach (lines[i])
            lines[i] = 0;
        channel = $fopen(path, "r");
        if (channel == 0)
            $fatal(1, "%s: cannot open the parameter file", path);

        number = 0;
        while ($fgets(line, channel) != 0) begin
            number++;
            split(line, fields, name, text);
            if (fields == 0)
                continue;
            if (fields != 2)
                $fatal(1, "%s line %0d: expected a name and a value, found %0d fields", path, number, fields);

            index = -1;
            foreach (names[i])
                if (names[i] == name)
                    index = i;
            if (index < 0)
                $fatal(1, "%s line %0d: unknown parameter '%s'", path, number, name);
            if (lines[index] != 0)
                $fatal(1, "%s line %0d: parameter %s repeated, first given on line %0d", path, number, name, lines[index]);
            if (!is_number(text))
                $fatal(1, "%s line %0d: value '%s' of %s is not a finite number", path, number, text, name);
            values[index] = text.atoreal();
            if (!is_finite(values[index]))
                $fatal(1, "%s line %0d: value '%s' of %s is not a finite number", path, number, text, name);
            lines[index] = number;
        end
        $fclose(channel);

        foreach (names[i])
            if (lines[i] == 0)
                $fatal(1, "%s: parameter %s is missing", path, names[i]);

        vdd = values[0];
        vmid = values[1];
        a0 = values[2];
        p1_hz = values[3];
        p2_hz = values[4];
        z_hz = values[5];
        slew_rise = values[6]*1e6;
        slew_fall = values[7]*1e6;
        a3 = values[8];
        zd_hz = values[9];
        pd_hz = values[10];
        knee_rise = values[11];
        knee_fall = values[12];
        b2 = values[13];
        b3 = values[14];

        if (vmid <= 0 || vmid >= vdd)
            $fatal(1, "%s line %0d: vmid must lie between 0 V and vdd", path, lines[1]);
        foreach (names[i])
            if (names[i] != "vmid" && names[i] != "z_hz" && names[i] != "a3_per_v2" && names[i] != "b2_per_v"
                    && names[i] != "b3_per_v2" && values[i] <= 0)
                $fatal(1, "%s line %0d: %s must be positive", path, lines[i], names[i]);
        if (z_hz == 0)
            $fatal(1, "%s line %0d: z_hz must not be zero", path, lines[5]);

        foreach (names[i])
            $display("%s = %.9g", names[i], values[i]);
        vout = vmid;
        loaded = 1;
    endtask

endmodule
