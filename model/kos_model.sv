// ------------------------------------------------------------------
// kos_model.sv   real-number model of the 1-1 cascade modulator
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module kos_model (
    input  logic       CLK,
    input  logic       RST,
    input  real        X,
    output logic       Y1,
    output logic [6:0] T
);

    localparam int  OSR          = 16;
    localparam int  KEYS         = 16;
    localparam int  NORMAL_SCALE = 1000000;
    localparam real IDEAL_VDD    = 1.2;

    // ------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------

    real vr;
    real g1, a, b, c;
    real gain1_db, gain2_db;
    bit  gain1_finite, gain2_finite;
    real tau1_ns, tau2_ns;
    real slew1_v_per_ns, slew2_v_per_ns;
    bit  slew1_limited, slew2_limited;
    real phase_ns;
    real offset1_v;
    real thresholds_v [0:6];
    real levels_v     [0:7];
    real noise_v;

    real    p1, p2;
    real    noise_sigma;
    integer seed;

    // ------------------------------------------------------------------
    // Loop state
    // ------------------------------------------------------------------

    real v1, v2;
    real noise;
    real y1_v;
    real v1_next, v2_next;

    // ------------------------------------------------------------------
    // Derived values
    // ------------------------------------------------------------------

    // Pole of a parasitic-insensitive integrator of DC gain A, with load the
    // sum of its sampling capacitors over Ci:
    //     p = (1 + 1/A) / (1 + (1 + load)/A)
    // because the virtual ground sits at -Vout/A, so the sampling capacitors
    // take part of the charge of Ci in every P2. The gain loss of the same
    // result is in the measured weights already.
    function automatic real pole(input real gain_db, input real load);
        real gain;
        gain = 10.0 ** (gain_db / 20.0);
        return (1.0 + 1.0 / gain) / (1.0 + (1.0 + load) / gain);
    endfunction

    task automatic derive;
        p1 = gain1_finite ? pole(gain1_db, g1) : 1.0;

        // Cb and Cc are one unit each switched between complementary
        // levels, so their capacitance is half their weight.
        p2 = gain2_finite ? pole(gain2_db, a + (b + c) / 2.0) : 1.0;

        // noise_v is an estimate (in-band, from .noise). The sequence is
        // white to fs/2, so only 1/OSR of its power falls in the band.
        noise_sigma = noise_v * $sqrt(OSR);
    endtask

    task automatic set_ideal(input real vdd);
        vr             = vdd / 2.0;
        g1             = 0.25;
        a              = 2.0;
        b              = 0.5;
        c              = 0.5;
        gain1_finite   = 1'b0;
        gain2_finite   = 1'b0;
        tau1_ns        = 0.0;
        tau2_ns        = 0.0;
        slew1_limited  = 1'b0;
        slew2_limited  = 1'b0;
        phase_ns       = 12.5;
        offset1_v      = 0.0;
        noise_v        = 0.0;
        for (int i = 0; i < 7; i++)
            thresholds_v[i] = (i - 3) * vr / 8.0;
        for (int j = 0; j < 8; j++)
            levels_v[j] = (2 * j - 7) * vr / 8.0;
        derive();
    endtask

    // ------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------

    function automatic string key_name(input int index);
        case (index)
            0:       return "vr";
            1:       return "g1";
            2:       return "a";
            3:       return "b";
            4:       return "c";
            5:       return "gain1_db";
            6:       return "gain2_db";
            7:       return "tau1_ns";
            8:       return "tau2_ns";
            9:       return "slew1_v_per_ns";
            10:      return "slew2_v_per_ns";
            11:      return "phase_ns";
            12:      return "offset1_v";
            13:      return "thresholds_v";
            14:      return "levels_v";
            15:      return "noise_v";
            default: return "";
        endcase
    endfunction

    function automatic int key_index(input string name);
        for (int i = 0; i < KEYS; i++)
            if (key_name(i) == name)
                return i;
        return -1;
    endfunction

    // Icarus reads "\r" as a plain r, so the codes are written out.
    function automatic bit blank(input byte character);
        return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
    endfunction

    function automatic int token_count(input string line);
        int count;
        count = 0;
        for (int i = 0; i < line.len(); i++)
            if (!blank(line[i]) && (i == 0 || blank(line[i - 1])))
                count++;
        return count;
    endfunction

    function automatic string token(input string line, input int number);
        int count, first;
        count = -1;
        first = 0;
        for (int i = 0; i <= line.len(); i++) begin
            if (i < line.len() && !blank(line[i])) begin
                if (i == 0 || blank(line[i - 1])) begin
                    count++;
                    first = i;
                end
            end else if (i > 0 && !blank(line[i - 1]) && count == number) begin
                return line.substr(first, i - 1);
            end
        end
        return "";
    endfunction

    // $sscanf alone takes a leading number from "0.25abc", so every
    // character is checked first.
    function automatic real number(input string text, input string where);
        real value;
        for (int i = 0; i < text.len(); i++)
            if (!((text[i] >= "0" && text[i] <= "9") || text[i] == "." || text[i] == "+"
                  || text[i] == "-" || text[i] == "e" || text[i] == "E"))
                $fatal(1, "%s: '%s' is not a number", where, text);
        if ($sscanf(text, "%g", value) != 1)
            $fatal(1, "%s: '%s' is not a number", where, text);
        return value;
    endfunction

    task automatic read_line(input string line, input string where, input int fields,
                             inout bit [KEYS-1:0] seen);
        string name;
        int    index, width;

        name  = token(line, 0);
        index = key_index(name);
        if (index < 0)
            $fatal(1, "%s: unknown parameter '%s'", where, name);
        if (seen[index])
            $fatal(1, "%s: '%s' given twice", where, name);
        seen[index] = 1'b1;
        width = name == "thresholds_v" ? 7 : name == "levels_v" ? 8 : 1;
        if (fields != width + 1)
            $fatal(1, "%s: '%s' takes %0d value(s), found %0d", where, name, width, fields - 1);

        if (name == "vr")                  vr        = number(token(line, 1), where);
        else if (name == "g1")             g1        = number(token(line, 1), where);
        else if (name == "a")              a         = number(token(line, 1), where);
        else if (name == "b")              b         = number(token(line, 1), where);
        else if (name == "c")              c         = number(token(line, 1), where);
        else if (name == "tau1_ns")        tau1_ns   = number(token(line, 1), where);
        else if (name == "tau2_ns")        tau2_ns   = number(token(line, 1), where);
        else if (name == "phase_ns")       phase_ns  = number(token(line, 1), where);
        else if (name == "offset1_v")      offset1_v = number(token(line, 1), where);
        else if (name == "noise_v")        noise_v   = number(token(line, 1), where);
        else if (name == "gain1_db") begin
            gain1_finite = token(line, 1) != "none";
            if (gain1_finite) gain1_db = number(token(line, 1), where);
        end else if (name == "gain2_db") begin
            gain2_finite = token(line, 1) != "none";
            if (gain2_finite) gain2_db = number(token(line, 1), where);
        end else if (name == "slew1_v_per_ns") begin
            slew1_limited = token(line, 1) != "none";
            if (slew1_limited) slew1_v_per_ns = number(token(line, 1), where);
        end else if (name == "slew2_v_per_ns") begin
            slew2_limited = token(line, 1) != "none";
            if (slew2_limited) slew2_v_per_ns = number(token(line, 1), where);
        end else if (name == "thresholds_v") begin
            for (int i = 0; i < 7; i++)
                thresholds_v[i] = number(token(line, i + 1), where);
        end else begin
            for (int j = 0; j < 8; j++)
                levels_v[j] = number(token(line, j + 1), where);
        end
    endtask

    task automatic load_params(input string path);
        integer        file;
        string         line, where;
        int            line_number, fields;
        bit [KEYS-1:0] seen;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "%s: cannot open the model parameter file", path);
        seen = '0;
        line_number = 0;

        while ($fgets(line, file) > 0) begin
            line_number++;
            where  = $sformatf("%s:%0d", path, line_number);
            fields = token_count(line);
            if (fields > 0)
                read_line(line, where, fields, seen);
        end
        $fclose(file);

        for (int i = 0; i < KEYS; i++)
            if (!seen[i])
                $fatal(1, "%s: parameter '%s' is missing", path, key_name(i));

        // Range checks
        if (vr <= 0.0 || phase_ns <= 0.0 || tau1_ns < 0.0 || tau2_ns < 0.0 || noise_v < 0.0)
            $fatal(1, "%s: vr and phase_ns must be positive, tau and noise not negative", path);
        if ((slew1_limited && slew1_v_per_ns <= 0.0) || (slew2_limited && slew2_v_per_ns <= 0.0))
            $fatal(1, "%s: a slew rate must be positive", path);
        for (int i = 1; i < 7; i++)
            if (thresholds_v[i] <= thresholds_v[i - 1])
                $fatal(1, "%s: thresholds_v must ascend", path);
        for (int j = 1; j < 8; j++)
            if (levels_v[j] <= levels_v[j - 1])
                $fatal(1, "%s: levels_v must ascend", path);
        derive();
    endtask

    // ------------------------------------------------------------------
    // Settling in P2
    // ------------------------------------------------------------------

    // The measured weights carry the linear settling loss, so the step is
    // scaled back to its full size and only the slew loss beyond the linear
    // case is added. The output slews until its rate falls to slew, then
    // settles with tau for the rest of the phase.
    function automatic real settle(input real start, input real target, input real tau,
                                   input real slew);
        real fraction, step, size, direction, slew_end;
        if (target == start)
            return target;
        fraction  = tau > 0.0 ? 1.0 - $exp(-phase_ns / tau) : 1.0;
        step      = (target - start) / fraction;
        size      = step < 0.0 ? -step : step;
        direction = step < 0.0 ? -1.0 : 1.0;
        if (size <= slew * tau)
            return target;
        slew_end = size / slew - tau;
        if (slew_end >= phase_ns)
            return start + direction * slew * phase_ns;
        if (tau == 0.0)
            return start + step;
        return start + direction * (size - slew * tau * $exp(-(phase_ns - slew_end) / tau));
    endfunction

    // ------------------------------------------------------------------
    // Set-up
    // ------------------------------------------------------------------

    string params_file;

    initial begin
        set_ideal(IDEAL_VDD);
        if ($value$plusargs("model_params=%s", params_file))
            load_params(params_file);
        if (!$value$plusargs("model_seed=%d", seed))
            seed = 1;
        v1 = 0.0;
        v2 = 0.0;
        Y1 = v1 > offset1_v;
        for (int i = 0; i < 7; i++)
            T[i] = v2 > thresholds_v[i];
    end

    // ------------------------------------------------------------------
    // Integration in P2 (CLK high)
    // ------------------------------------------------------------------

    // V1[n+1] = p1 V1[n] + g1 (X[n] + N[n] - Y1[n] vr)
    // V2[n+1] = p2 V2[n] + a V1[n] - b Y1[n] vr - c levels_v[D2[n]]
    // $dist_normal returns an integer, so it is drawn in millionths.
    always @(posedge CLK or posedge RST) begin
        if (RST) begin
            v1 = 0.0;
            v2 = 0.0;
        end else begin
            noise   = noise_sigma > 0.0 ? noise_sigma * $dist_normal(seed, 0, NORMAL_SCALE) / NORMAL_SCALE : 0.0;
            y1_v    = Y1 ? vr : -vr;
            v1_next = p1 * v1 + g1 * (X + noise - y1_v);
            v2_next = p2 * v2 + a * v1 - b * y1_v - c * levels_v[$countones(T)];
            v1      = slew1_limited ? settle(v1, v1_next, tau1_ns, slew1_v_per_ns) : v1_next;
            v2      = slew2_limited ? settle(v2, v2_next, tau2_ns, slew2_v_per_ns) : v2_next;
        end
    end

    // ------------------------------------------------------------------
    // Latches strobe at the end of P2
    // ------------------------------------------------------------------

    // One vector assignment, because a loop over the bits of T doubles the
    // run time in Icarus.
    always @(negedge CLK) begin
        Y1 <= v1 > offset1_v;
        T  <= {v2 > thresholds_v[6], v2 > thresholds_v[5], v2 > thresholds_v[4], v2 > thresholds_v[3],
               v2 > thresholds_v[2], v2 > thresholds_v[1], v2 > thresholds_v[0]};
    end

endmodule
