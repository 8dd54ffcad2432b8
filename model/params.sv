// Parameters of the real-number model, read once from the file that the model bench writes

`timescale 1ns / 1ps

package model_params;

    // Parameter file: '#' starts a comment, then one parameter a line as "name value ...".
    // Units follow the names: V, us, nA, fF, kOhm, mV.
    //   vdd 1                      temp 1 (C, information only)
    //   vctrl 16                   VCTRL at trim codes 0..15, string on
    //   vfail 16                   the canary set's static failure voltage at trim codes 0..15
    //   vset 64                    rail DAC output at codes 0..63
    //   ldo_gain ldo_offset        static VRAIL = ldo_gain * VSET + ldo_offset - ldo_rout_kohm * I_load
    //   ldo_rout_kohm 1
    //   ldo_tau_cal_us 1           settling with the 10 uA bleed and the fourfold OTA bias
    //   ldo_tau_sleep_us 1         settling with the 1 uA bleed
    //   hold_r_kohm 1              hold_sw on resistance at the held rail
    //   leak_v N  leak_na N        array leakage against its supply, 2 <= N <= 16
    //   canary_iload_na 1          replica stress load in HOLD
    //   canary_cnode_ff 1          capacitance of the falling high node
    //   canary_kick_mv 1           drop of the high node at the RESET release
    //   canary_flag_mv 1           high node above the low node where the comparator flags
    //   canary_slope_mv 1          rail drop below failure per e-fold fall of the header current
    //   canary_sample_us 1         S falls this long after the RESET release
    //   canary_fall_mv 1           fall below the level sampled as S falls where the fall stage flags
    //   canary_stuck 1             comparators stuck at "fail", as a bit mask

    localparam int CODES = 64;
    localparam int TRIMS = 16;
    localparam int LEAK_POINTS = 16;

    // time step of every analog state
    localparam real STEP_NS = 10.0;

    real vdd, temp;
    real vctrl[TRIMS], vfail[TRIMS], vset[CODES];
    real ldo_gain, ldo_offset, ldo_rout_kohm, ldo_tau_cal_us, ldo_tau_sleep_us;
    real hold_r_kohm;
    real leak_v[LEAK_POINTS], leak_na[LEAK_POINTS];
    int  leak_count;
    real canary_iload_na, canary_cnode_ff, canary_kick_mv, canary_flag_mv, canary_slope_mv;
    real canary_sample_us, canary_fall_mv;
    int  canary_stuck;
    bit  loaded;

    string NAMES[21] = '{
        "vdd", "temp", "vctrl", "vfail", "vset", "ldo_gain", "ldo_offset", "ldo_rout_kohm",
        "ldo_tau_cal_us", "ldo_tau_sleep_us", "hold_r_kohm", "leak_v", "leak_na", "canary_iload_na",
        "canary_cnode_ff", "canary_kick_mv", "canary_flag_mv", "canary_slope_mv", "canary_sample_us",
        "canary_fall_mv", "canary_stuck"
    };

    real values[CODES];

    task automatic read_values(input int fd, input string name, input int count);
        real value;
        for (int i = 0; i < count; i++) begin
            if ($fscanf(fd, "%f", value) != 1) $fatal(1, "model parameters: %s needs %0d values", name, count);
            values[i] = value;
        end
    endtask

    // Lists whose length the file sets run to the end of the line
    task automatic read_list(input int fd, input string name, output int count);
        string line;
        real v0, v1, v2, v3, v4, v5, v6, v7, v8, v9, v10, v11, v12, v13, v14, v15;
        if ($fgets(line, fd) == 0) $fatal(1, "model parameters: %s has no values", name);
        count = $sscanf(line, "%f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f",
                        v0, v1, v2, v3, v4, v5, v6, v7, v8, v9, v10, v11, v12, v13, v14, v15);
        if (count < 0) count = 0;
        values[0] = v0;   values[1] = v1;   values[2] = v2;   values[3] = v3;
        values[4] = v4;   values[5] = v5;   values[6] = v6;   values[7] = v7;
        values[8] = v8;   values[9] = v9;   values[10] = v10; values[11] = v11;
        values[12] = v12; values[13] = v13; values[14] = v14; values[15] = v15;
    endtask

    task automatic load(input string path);
        int fd, count, leak_v_count, leak_na_count;
        string name, rest;
        bit seen[21];

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model parameters: cannot open %s", path);
        leak_v_count = 0;
        leak_na_count = 0;
        foreach (seen[i]) seen[i] = 0;

        while ($fscanf(fd, "%s", name) == 1) begin
            if (name.substr(0, 0) == "#") begin
                void'($fgets(rest, fd));
                continue;
            end
            count = -1;
            foreach (NAMES[i]) if (NAMES[i] == name) begin
                seen[i] = 1;
                count = i;
            end
            if (count < 0) $fatal(1, "model parameters: unknown name %s in %s", name, path);

            if (name == "vctrl" || name == "vfail") begin
                read_values(fd, name, TRIMS);
                for (int i = 0; i < TRIMS; i++)
                    if (name == "vctrl") vctrl[i] = values[i];
                    else                 vfail[i] = values[i];
            end else if (name == "vset") begin
                read_values(fd, name, CODES);
                for (int i = 0; i < CODES; i++) vset[i] = values[i];
            end else if (name == "leak_v" || name == "leak_na") begin
                read_list(fd, name, count);
                for (int i = 0; i < count; i++)
                    if (name == "leak_v") leak_v[i] = values[i];
                    else                  leak_na[i] = values[i];
                if (name == "leak_v") leak_v_count = count;
                else                  leak_na_count = count;
            end else begin
                read_values(fd, name, 1);
                if      (name == "vdd")              vdd = values[0];
                else if (name == "temp")             temp = values[0];
                else if (name == "ldo_gain")         ldo_gain = values[0];
                else if (name == "ldo_offset")       ldo_offset = values[0];
                else if (name == "ldo_rout_kohm")    ldo_rout_kohm = values[0];
                else if (name == "ldo_tau_cal_us")   ldo_tau_cal_us = values[0];
                else if (name == "ldo_tau_sleep_us") ldo_tau_sleep_us = values[0];
                else if (name == "hold_r_kohm")      hold_r_kohm = values[0];
                else if (name == "canary_iload_na")  canary_iload_na = values[0];
                else if (name == "canary_cnode_ff")  canary_cnode_ff = values[0];
                else if (name == "canary_kick_mv")   canary_kick_mv = values[0];
                else if (name == "canary_flag_mv")   canary_flag_mv = values[0];
                else if (name == "canary_slope_mv")  canary_slope_mv = values[0];
                else if (name == "canary_sample_us") canary_sample_us = values[0];
                else if (name == "canary_fall_mv")   canary_fall_mv = values[0];
                else                                 canary_stuck = int'(values[0]);
            end
        end
        $fclose(fd);

        foreach (seen[i]) if (!seen[i]) $fatal(1, "model parameters: %s is missing from %s", NAMES[i], path);
        if (leak_v_count < 2 || leak_v_count != leak_na_count)
            $fatal(1, "model parameters: leak_v and leak_na need the same count, at least 2");
        leak_count = leak_v_count;
        if (vdd <= 0 || ldo_tau_cal_us <= 0 || ldo_tau_sleep_us <= 0 || canary_cnode_ff <= 0
            || canary_slope_mv <= 0 || canary_iload_na < 0 || canary_sample_us <= 0 || canary_fall_mv <= 0)
            $fatal(1, "model parameters: a supply, time, capacitance, slope, fall or load is not positive");
        for (int i = 0; i < leak_count; i++)
            if (leak_na[i] <= 0) $fatal(1, "model parameters: leak_na must be positive");
        for (int i = 1; i < leak_count; i++)
            if (leak_v[i] <= leak_v[i - 1]) $fatal(1, "model parameters: leak_v must rise");
        loaded = 1;
    endtask

    // First-order step toward a target with time constant tau_us
    function automatic real settle(input real value, input real target, input real tau_us);
        return target + (value - target) * $exp(-STEP_NS / (tau_us * 1000.0));
    endfunction

endpackage
