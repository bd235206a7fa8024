// Usage: connect clk, code and sink from the controller, read below, under, over, upper and the real vout, and
// call set_load(amps) and set_vout(volts); +params=FILE loads a corner's parameters, else the tt set below is used.
`timescale 1ns / 1ps

module ldo_plant (
    input  logic       clk,
    input  logic [7:0] code,
    input  logic       sink,
    output logic       below,
    output logic       under,
    output logic       over,
    output logic       upper,
    output real        vout
);

    // Typical set, typed in from the parameter file of the model bench at tt (CI run of commit fd2fb0d,
    // 2026-12-24). That array is exactly binary, so a leakage and one unit give every code, and the
    // curves keep every second point of its 22.5 mV sweep.
    real vin = 1.2;
    real cap = 100e-9;
    real esr = 0.02;
    real clock_period = 100e-9;
    int  substeps = 100;
    real code_delay = 2e-9;

    real tap_main = 0.8999047;
    real tap_low = 0.8774071;
    real tap_high = 0.9449;
    real tap_upper = 0.9074039;
    real offset_main = -0.5476e-3;
    real offset_low = -0.5480e-3;
    real offset_high = -0.1479e-3;
    real offset_upper = -0.3478e-3;
    real delay_main = 4.495e-9;
    real delay_low = 4.512e-9;
    real delay_high = 4.610e-9;
    real delay_upper = 4.585e-9;

    // Array current at VOUT 0.9 V per code, against VOUT at codes 0 and 255, and sink current against VOUT
    localparam int CURVE_POINTS = 128;
    real i_code [0:255];
    int  curve_count;
    real curve_vout [0:CURVE_POINTS-1];
    real curve_full [0:CURVE_POINTS-1];
    real curve_zero [0:CURVE_POINTS-1];
    real curve_sink [0:CURVE_POINTS-1];
    real vin_ref = 1.2;
    real vin_slope = 4.34304;

    localparam real TYPICAL_LEAKAGE = 72.1146e-9;
    localparam real TYPICAL_UNIT = 26.98884e-6;
    localparam int  TYPICAL_POINTS = 22;
    real typical_zero [0:TYPICAL_POINTS-1] = '{
        83.502e-9, 83.219e-9, 82.927e-9, 82.619e-9, 82.296e-9, 81.955e-9, 81.595e-9, 81.215e-9,
        80.811e-9, 80.381e-9, 79.922e-9, 79.430e-9, 78.900e-9, 78.328e-9, 77.705e-9, 77.022e-9,
        76.269e-9, 75.430e-9, 74.482e-9, 73.394e-9, 72.115e-9, 70.559e-9};
    real typical_full [0:TYPICAL_POINTS-1] = '{
        11.49231e-3, 11.44730e-3, 11.39997e-3, 11.34972e-3, 11.29574e-3, 11.23691e-3, 11.17164e-3,
        11.09771e-3, 11.01211e-3, 10.91075e-3, 10.78838e-3, 10.63860e-3, 10.45403e-3, 10.22686e-3,
        9.94933e-3, 9.61420e-3, 9.21509e-3, 8.74654e-3, 8.20395e-3, 7.58355e-3, 6.88222e-3,
        6.09745e-3};
    real typical_sink [0:TYPICAL_POINTS-1] = '{
        0.0, 0.23342e-3, 0.44300e-3, 0.62917e-3, 0.79234e-3, 0.93288e-3, 1.05108e-3, 1.14713e-3,
        1.22132e-3, 1.27508e-3, 1.31232e-3, 1.33828e-3, 1.35724e-3, 1.37183e-3, 1.38360e-3, 1.39344e-3,
        1.40190e-3, 1.40934e-3, 1.41599e-3, 1.42202e-3, 1.42755e-3, 1.43266e-3};

    task automatic load_typical;
        for (int c = 0; c < 256; c++) i_code[c] = TYPICAL_LEAKAGE + c * TYPICAL_UNIT;
        curve_count = TYPICAL_POINTS;
        for (int k = 0; k < TYPICAL_POINTS; k++) begin
            curve_vout[k] = 0.045 * k;
            curve_zero[k] = typical_zero[k];
            curve_full[k] = typical_full[k];
            curve_sink[k] = typical_sink[k];
        end
    endtask

    // Parameter file
    // Every scalar, every code current and every point of the four curves must be given exactly once,
    // as "name value" on a line of its own.
    string params_file;

    localparam int SCALAR_COUNT = 20;
    string SCALARS [SCALAR_COUNT] = '{
        "vin", "vin_ref", "vin_slope", "cap", "esr", "clock_period", "substeps", "code_delay",
        "tap_main", "tap_low", "tap_high", "tap_upper", "offset_main", "offset_low", "offset_high",
        "offset_upper", "delay_main", "delay_low", "delay_high", "delay_upper"};
    localparam int CURVE_COUNT = 4;
    string CURVES [CURVE_COUNT] = '{"curve_vout", "curve_zero", "curve_full", "curve_sink"};

    function automatic void fail(input string message);
        $display("ldo_plant: %s", message);
        $fatal(1);
    endfunction

    function automatic int scalar_index(input string name);
        for (int k = 0; k < SCALAR_COUNT; k++)
            if (name == SCALARS[k]) return k;
        return -1;
    endfunction

    // Icarus compares a string case item as a vector, so this is an if chain
    task automatic set_scalar(input string name, input real value);
        if (name == "vin") vin = value;
        else if (name == "vin_ref") vin_ref = value;
        else if (name == "vin_slope") vin_slope = value;
        else if (name == "cap") cap = value;
        else if (name == "esr") esr = value;
        else if (name == "clock_period") clock_period = value;
        else if (name == "substeps") begin
            substeps = int'(value);
            if (real'(substeps) != value) fail($sformatf("substeps %g is not a whole number", value));
        end
        else if (name == "code_delay") code_delay = value;
        else if (name == "tap_main") tap_main = value;
        else if (name == "tap_low") tap_low = value;
        else if (name == "tap_high") tap_high = value;
        else if (name == "tap_upper") tap_upper = value;
        else if (name == "offset_main") offset_main = value;
        else if (name == "offset_low") offset_low = value;
        else if (name == "offset_high") offset_high = value;
        else if (name == "offset_upper") offset_upper = value;
        else if (name == "delay_main") delay_main = value;
        else if (name == "delay_low") delay_low = value;
        else if (name == "delay_high") delay_high = value;
        else if (name == "delay_upper") delay_upper = value;
        else fail({"no variable for ", name});
    endtask

    task automatic set_curve(input int curve, input int index, input real value);
        case (curve)
            0: curve_vout[index] = value;
            1: curve_zero[index] = value;
            2: curve_full[index] = value;
            default: curve_sink[index] = value;
        endcase
    endtask

    // name.N with N written plainly, so that i_code.7x or i_code.007 is not taken for i_code.7
    function automatic int indexed(input string name, input string prefix, input int limit);
        int    index;
        string digits;
        if (name.len() <= prefix.len() + 1) return -1;
        if (name.substr(0, prefix.len()) != {prefix, "."}) return -1;
        digits = name.substr(prefix.len() + 1, name.len() - 1);
        if ($sscanf(digits, "%d", index) != 1) return -1;
        if (digits != $sformatf("%0d", index)) return -1;
        if (index < 0 || index >= limit) fail({"index out of range: ", name});
        return index;
    endfunction

    task automatic read_params(input string path);
        int    fd;
        int    line_number;
        int    count;
        string line;
        string name;
        string rest;
        real   value;
        int    index;
        int    curve;
        bit    seen_scalar [SCALAR_COUNT];
        bit    seen_code [256];
        bit    seen_point [CURVE_COUNT][CURVE_POINTS];

        fd = $fopen(path, "r");
        if (fd == 0) fail({"cannot open ", path});
        foreach (seen_scalar[k]) seen_scalar[k] = 1'b0;
        foreach (seen_code[k]) seen_code[k] = 1'b0;
        foreach (seen_point[c, k]) seen_point[c][k] = 1'b0;
        curve_count = 0;
        line_number = 0;

        while ($fgets(line, fd) != 0) begin
            line_number++;
            name = "";
            rest = "";
            count = $sscanf(line, "%s %g %s", name, value, rest);
            if (count <= 0 && name == "") continue;
            if (count != 2 || value != value)
                fail($sformatf("unparsed line %0d of %s: %s", line_number, path, line));

            index = indexed(name, "i_code", 256);
            if (index >= 0) begin
                if (seen_code[index]) fail({"repeated code current ", name});
                seen_code[index] = 1'b1;
                i_code[index] = value;
                continue;
            end

            curve = -1;
            for (int c = 0; c < CURVE_COUNT && curve < 0; c++) begin
                index = indexed(name, CURVES[c], CURVE_POINTS);
                if (index >= 0) curve = c;
            end
            if (curve >= 0) begin
                if (seen_point[curve][index]) fail({"repeated curve point ", name});
                seen_point[curve][index] = 1'b1;
                set_curve(curve, index, value);
                if (index + 1 > curve_count) curve_count = index + 1;
                continue;
            end

            index = scalar_index(name);
            if (index < 0) fail($sformatf("unknown parameter on line %0d of %s: %s", line_number, path, name));
            if (seen_scalar[index]) fail({"repeated parameter ", name});
            seen_scalar[index] = 1'b1;
            set_scalar(name, value);
        end
        $fclose(fd);

        for (int k = 0; k < SCALAR_COUNT; k++)
            if (!seen_scalar[k]) fail({"missing parameter ", SCALARS[k], " in ", path});
        for (int k = 0; k < 256; k++)
            if (!seen_code[k]) fail($sformatf("missing code current i_code.%0d in %s", k, path));
        if (curve_count < 2) fail({"fewer than two curve points in ", path});
        for (int c = 0; c < CURVE_COUNT; c++)
            for (int k = 0; k < curve_count; k++)
                if (!seen_point[c][k]) fail($sformatf("missing curve point %s.%0d in %s", CURVES[c], k, path));
        for (int k = 1; k < curve_count; k++)
            if (curve_vout[k] <= curve_vout[k - 1]) fail($sformatf("curve_vout does not rise at point %0d", k));
        if (substeps < 1) fail("substeps must be at least 1");
    endtask

    // Array current
    // I_array(code, VOUT, VIN) = (I_zero(VOUT) + (I_code[code] - I_code[0]) * shape(VOUT)) * supply,
    // where shape is the full-code current over the leakage, normalised to 1 at 0.9 V, and supply is
    // linear in VIN around the recorded value. The curve segment is kept from the last step, because
    // VOUT moves by far less than a segment per step.
    int  segment = 0;
    real shape_scale;
    real supply_factor;

    localparam int ZERO = 0;
    localparam int FULL = 1;
    localparam int SINK = 2;

    function automatic real curve_at(input real x, input int k, input int which);
        real t;
        t = (x - curve_vout[k]) / (curve_vout[k + 1] - curve_vout[k]);
        case (which)
            FULL:    return curve_full[k] + t * (curve_full[k + 1] - curve_full[k]);
            SINK:    return curve_sink[k] + t * (curve_sink[k + 1] - curve_sink[k]);
            default: return curve_zero[k] + t * (curve_zero[k + 1] - curve_zero[k]);
        endcase
    endfunction

    function automatic int find_segment(input real x, input int start);
        int k;
        k = start;
        while (k > 0 && x < curve_vout[k]) k--;
        while (k < curve_count - 2 && x > curve_vout[k + 1]) k++;
        return k;
    endfunction

    task automatic prepare_array;
        int k;
        k = find_segment(0.9, 0);
        shape_scale = 1.0 / (curve_at(0.9, k, FULL) - curve_at(0.9, k, ZERO));
        supply_factor = 1.0 + vin_slope * (vin - vin_ref);
    endtask

    function real array_current(input logic [7:0] c, input real v);
        real zero_at;
        real full_at;
        segment = find_segment(v, segment);
        zero_at = curve_at(v, segment, ZERO);
        full_at = curve_at(v, segment, FULL);
        return (zero_at + (i_code[c] - i_code[0]) * (full_at - zero_at) * shape_scale) * supply_factor;
    endfunction

    // Load and start value
    real i_load = 0.0;
    real v_cap = 0.0;
    real i_array = 0.0;

    task automatic set_load(input real amps);
        i_load = amps;
    endtask

    task automatic set_vout(input real volts);
        v_cap = volts;
        vout = volts;
    endtask

    // Sink current, from the segment that array_current found for the same VOUT
    function real sink_current(input real v);
        return curve_at(v, segment, SINK);
    endfunction

    // Code and sink as the array and the sink see them after their drivers
    logic [7:0] code_applied = 8'd0;
    logic       sink_applied = 1'b0;
    real        i_sink = 0.0;

    always @(code) code_applied <= #(code_delay * 1e9) code;
    always @(sink) sink_applied <= #(code_delay * 1e9) sink;

    // Capacitor with its ESR, explicit Euler at a fixed step
    // The array and sink currents take VOUT from the previous step, because the ESR drop they add is
    // below 1 uV.
    real step_s;
    real step_ns;

    initial begin
        load_typical();
        if ($value$plusargs("params=%s", params_file)) read_params(params_file);
        step_s = clock_period / substeps;
        step_ns = step_s * 1e9;
        prepare_array();
        forever begin
            #(step_ns);
            i_array = array_current(code_applied, vout);
            i_sink = (sink_applied === 1'b1) ? sink_current(vout) : 0.0;
            v_cap = v_cap + (i_array - i_sink - i_load) / cap * step_s;
            vout = v_cap + esr * (i_array - i_sink - i_load);
        end
    end

    // Comparators sample at the rising edge and their latches change after the clock-to-output delay
    initial begin
        below = 1'b1;
        under = 1'b1;
        over = 1'b0;
        upper = 1'b0;
    end

    always @(posedge clk) begin
        below <= #(delay_main * 1e9) (vout < tap_main + offset_main);
        under <= #(delay_low * 1e9) (vout < tap_low + offset_low);
        over <= #(delay_high * 1e9) (vout > tap_high + offset_high);
        upper <= #(delay_upper * 1e9) (vout > tap_upper + offset_upper);
    end

endmodule
