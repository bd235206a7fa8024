// Fast current-tracking controller of the lovdropreg switch array. Each rising
// edge of clk takes the comparator decisions latched at the previous edge and
// moves the 8-bit code: to zero above VREF_H, up by eight below VREF_L, to a
// quarter at the first exit from under after reset, to a half above VREF_U, to
// the mean of the code and the crossing register when VOUT crosses VREF, and
// otherwise up or down by one. Over and upper turn on the discharge sink, which
// stays on until the main comparator reports VOUT below VREF. The quartering is
// armed by reset and disarmed by its own use or by the first crossing of VREF,
// so a reset while the rail is regulated never quarters the code at a later
// exit from under.

module ldo_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       below,
    input  logic       under,
    input  logic       over,
    input  logic       upper,
    input  logic       test_en,
    input  logic [7:0] test_code,
    output logic [7:0] code,
    output logic       sink,
    output logic       test_cmp
);

    // Reset synchroniser
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Test mode pins
    logic [1:0] test_sync;
    logic [7:0] test_value;
    logic       test_mode;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            test_sync  <= 2'b00;
            test_value <= 8'd0;
        end else begin
            test_sync  <= {test_sync[0], test_en};
            test_value <= test_code;
        end
    end

    assign test_mode = test_sync[1];

    // Candidate codes
    logic [7:0] crossing;
    logic       below_prev;
    logic       under_prev;
    logic       quarter_armed;
    logic       halved_last;
    logic       halved_before;
    logic [4:0] zero_count;

    /* verilator lint_off UNUSEDSIGNAL */
    logic [8:0] sum;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [7:0] mean;
    logic [7:0] code_up8;
    logic [7:0] code_up1;
    logic [7:0] code_down1;
    logic [7:0] code_half;
    logic [7:0] code_quarter;
    logic       code_zero;
    logic       crossed;
    logic       stale;
    logic       quarter;
    logic       halve;

    assign sum          = {1'b0, code} + {1'b0, crossing};
    assign mean         = sum[8:1];
    assign code_up8     = (&code[7:3]) ? 8'hff : {code[7:3] + 5'd1, code[2:0]};
    assign code_up1     = (&code) ? 8'hff : code + 8'd1;
    assign code_zero    = (code == 8'd0);
    assign code_down1   = code_zero ? 8'd0 : code - 8'd1;
    assign code_half    = {1'b0, code[7:1]};
    assign code_quarter = {2'b00, code[7:2]};
    assign crossed      = below ^ below_prev;
    assign stale        = code_zero & (&zero_count);
    assign quarter      = !under & under_prev & quarter_armed;
    assign halve        = upper & ~halved_last & ~halved_before;

    // Next state
    logic [7:0] code_next;
    logic [7:0] crossing_next;
    logic       sink_next;
    logic       quarter_next;
    logic       halve_next;
    logic       halved_keep;
    logic [4:0] zero_count_next;

    always_comb begin
        code_next     = code_down1;
        crossing_next = stale ? 8'd0 : crossing;
        sink_next     = sink;
        halve_next    = 1'b0;
        halved_keep   = 1'b1;
        quarter_next  = quarter_armed & ~crossed;

        if (test_mode) begin
            code_next     = test_value;
            crossing_next = test_value;
            sink_next     = 1'b0;
            halved_keep   = 1'b0;
            quarter_next  = quarter_armed;
        end else if (over) begin
            code_next     = 8'd0;
            crossing_next = 8'd0;
            sink_next     = 1'b1;
        end else if (under) begin
            code_next     = code_up8;
            sink_next     = 1'b0;
        end else if (quarter) begin
            code_next     = code_quarter;
            sink_next     = 1'b0;
            quarter_next  = 1'b0;
        end else if (halve) begin
            code_next     = code_half;
            crossing_next = code_half;
            sink_next     = 1'b1;
            halve_next    = 1'b1;
        end else if (crossed) begin
            code_next     = mean;
            crossing_next = mean;
            sink_next     = 1'b0;
        end else if (below) begin
            code_next     = code_up1;
            sink_next     = 1'b0;
        end

        if (!code_zero)        zero_count_next = 5'd0;
        else if (&zero_count)  zero_count_next = zero_count;
        else                   zero_count_next = zero_count + 5'd1;
    end

    // Registers
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            code          <= 8'd0;
            crossing      <= 8'd0;
            sink          <= 1'b0;
            below_prev    <= 1'b1;
            under_prev    <= 1'b0;
            quarter_armed <= 1'b1;
            halved_last   <= 1'b0;
            halved_before <= 1'b0;
            zero_count    <= 5'd0;
        end else begin
            code          <= code_next;
            crossing      <= crossing_next;
            sink          <= sink_next;
            below_prev    <= below;
            under_prev    <= under;
            quarter_armed <= quarter_next;
            halved_last   <= halve_next;
            halved_before <= halved_last & halved_keep;
            zero_count    <= zero_count_next;
        end
    end

    assign test_cmp = test_mode & below;

endmodule
