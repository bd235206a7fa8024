// Usage: connect clk and code from the controller, read below, under, over and the real vout, and call
// set_load(amps) and set_vout(volts); +params=FILE loads a corner's parameters, else the tt set below is used.
`timescale 1ns / 1ps

module ldo_plant (
    input  logic       clk,
    input  logic [7:0] code,
    output logic       below,
    output logic       under,
    output logic       over,
    output real        vout
);

    // Typical set, typed in from the parameter file of the model bench at tt (signoff sim, bench model,
    // --corner tt, 2026-12-23). That array is exactly binary, so a leakage and one unit give every
    // code, and the curves keep every second point of its 22.5 mV sweep.
    real vin = 1.2;
    real cap = 100e-9;
    real esr = 0.02;
    real clock_period = 100e-9;
    int  substeps = 100;
    real code_delay = 2e-9;

    real tap_main = 0.8999042;
    real tap_low = 0.8774065;
    real tap_high = 0.9448994;
    real offset_main = 0.0518e-3;
    real offset_low = -0.1475e-3;
    real offset_high = -0.5484e-3;
    real delay_main = 3.702e-9;
    real delay_low = 3.693e-9;
    real delay_high = 4.157e-9;

    // Array current at VOUT 0.9 V per code, and against VOUT at codes 0 and 255
    localparam int CURVE_POINTS = 128;
    real i_code [0:255];
    int  curve_count;
    real curve_vout [0:CURVE_POINTS-1];
    real curve_full [0:CURVE_POINTS-1];
    real curve_zero [0:CURVE_POINTS-1];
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

    task automatic load_typical;
        for (int c = 0; c < 256; c++) i_code[c] = TYPICAL_LEAKAGE + c * TYPICAL_UNIT;
        curve_count = TYPICAL_POINTS;
        for (int k = 0; k < TYPICAL_POINTS; k++) begin
            curve_vout[k] = 0.045 * k;
            curve_zero[k] = typical_zero[k];
            curve_full[k] = typical_full[k];
        end
    endtask

    // Parameter file
    string params_file;

    function automatic void fail(input string message);
        $display("ldo_plant: %s", message);
        $fatal(1);
    endfunction

    task automatic read_params(input string path);
        int    fd;
        int    count;
        string name;
        real   value;
        int    index;
        int    seen_codes;

        fd = $fopen(path, "r");
        if (fd == 0) fail({"cannot open ", path});
        seen_codes = 0;
        curve_count = 0;
        while (!$feof(fd)) begin
            count = $fscanf(fd, "%s %g\n", name, value);
            if (count == -1) break;
            if (count != 2) fail({"unparsed line in ", path});
            if ($sscanf(name, "i_code.%d", index) == 1) begin
                if (index < 0 || index > 255) fail({"code out of range: ", name});
                i_code[index] = value;
                seen_codes++;
            end else if ($sscanf(name, "curve_vout.%d", index) == 1) begin
                if (index < 0 || index >= CURVE_POINTS) fail({"curve point out of range: ", name});
                curve_vout[index] = value;
                if (index + 1 > curve_count) curve_count = index + 1;
            end else if ($sscanf(name, "curve_full.%d", index) == 1) begin
                if (index < 0 || index >= CURVE_POINTS) fail({"curve point out of range: ", name});
                curve_full[index] = value;
            end else if ($sscanf(name, "curve_zero.%d", index) == 1) begin
                if (index < 0 || index >= CURVE_POINTS) fail({"curve point out of range: ", name});
                curve_zero[index] = value;
            end else begin
                if (name == "vin") vin = value;
                else if (name == "cap") cap = value;
                else if (name == "esr") esr = value;
                else if (name == "clock_period") clock_period = value;
                else if (name == "substeps") substeps = int'(value);
                else if (name == "code_delay") code_delay = value;
                else if (name == "tap_main") tap_main = value;
                else if (name == "tap_low") tap_low = value;
                else if (name == "tap_high") tap_high = value;
                else if (name == "offset_main") offset_main = value;
                else if (name == "offset_low") offset_low = value;
                else if (name == "offset_high") offset_high = value;
                else if (name == "delay_main") delay_main = value;
                else if (name == "delay_low") delay_low = value;
                else if (name == "delay_high") delay_high = value;
                else if (name == "vin_ref") vin_ref = value;
                else if (name == "vin_slope") vin_slope = value;
                else fail({"unknown parameter ", name});
            end
        end
        $fclose(fd);
        if (seen_codes != 256) fail({"fewer than 256 code currents in ", path});
        if (curve_count < 2) fail({"fewer than two curve points in ", path});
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

    function automatic real curve_at(input real x, input int k, input bit full);
        real t;
        t = (x - curve_vout[k]) / (curve_vout[k + 1] - curve_vout[k]);
        if (full) return curve_full[k] + t * (curve_full[k + 1] - curve_full[k]);
        else      return curve_zero[k] + t * (curve_zero[k + 1] - curve_zero[k]);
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
        shape_scale = 1.0 / (curve_at(0.9, k, 1) - curve_at(0.9, k, 0));
        supply_factor = 1.0 + vin_slope * (vin - vin_ref);
    endtask

    function real array_current(input logic [7:0] c, input real v);
        real zero_at;
        real full_at;
        segment = find_segment(v, segment);
        zero_at = curve_at(v, segment, 0);
        full_at = curve_at(v, segment, 1);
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

    // Code seen by the array after the gate drivers
    logic [7:0] code_applied = 8'd0;

    always @(code) code_applied <= #(code_delay * 1e9) code;

    // Capacitor with its ESR, explicit Euler at a fixed step
    // The array current takes VOUT from the previous step, because the ESR drop it adds is below 1 uV.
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
            v_cap = v_cap + (i_array - i_load) / cap * step_s;
            vout = v_cap + esr * (i_array - i_load);
        end
    end

    // Comparators sample at the rising edge and their latches change after the clock-to-output delay
    initial begin
        below = 1'b1;
        under = 1'b1;
        over = 1'b0;
    end

    always @(posedge clk) begin
        below <= #(delay_main * 1e9) (vout < tap_main + offset_main);
        under <= #(delay_low * 1e9) (vout < tap_low + offset_low);
        over <= #(delay_high * 1e9) (vout > tap_high + offset_high);
    end

endmodule
