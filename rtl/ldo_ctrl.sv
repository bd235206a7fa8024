// Fast current-tracking controller of the lovdropreg switch array. Each
// rising edge of clk takes the comparator decisions latched at the previous
// edge and moves the 8-bit code: to zero above VREF_H, up by eight below
// VREF_L, to the mean of the code and the crossing register when VOUT crosses
// VREF, and otherwise up or down by one. The crossing register is cleared after
// an over-voltage event and after 32 cycles at code zero, because a stale value
// sends the next mean far above the load. In test mode the code follows
// test_code and test_cmp carries the main decision.

module ldo_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       below,
    input  logic       under,
    input  logic       over,
    input  logic       test_en,
    input  logic [7:0] test_code,
    output logic [7:0] code,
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

    // Candidate codes
    logic [7:0] crossing;
    logic       below_prev;
    logic [4:0] zero_count;

    /* verilator lint_off UNUSEDSIGNAL */
    logic [8:0] sum;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [7:0] mean;
    logic [7:0] code_up8;
    logic [7:0] code_up1;
    logic [7:0] code_down1;
    logic       code_zero;
    logic       crossed;
    logic       stale;

    assign sum        = {1'b0, code} + {1'b0, crossing};
    assign mean       = sum[8:1];
    assign code_up8   = (&code[7:3]) ? 8'hff : {code[7:3] + 5'd1, code[2:0]};
    assign code_up1   = (&code) ? 8'hff : code + 8'd1;
    assign code_zero  = (code == 8'd0);
    assign code_down1 = code_zero ? 8'd0 : code - 8'd1;
    assign crossed    = below ^ below_prev;
    assign stale      = code_zero & (&zero_count);

    // Next state
    logic [7:0] code_next;
    logic [7:0] crossing_next;
    logic [4:0] zero_count_next;

    always_comb begin
        if (test_en)      code_next = test_code;
        else if (over)    code_next = 8'd0;
        else if (under)   code_next = code_up8;
        else if (crossed) code_next = mean;
        else if (below)   code_next = code_up1;
        else              code_next = code_down1;

        if (test_en)                crossing_next = test_code;
        else if (over)              crossing_next = 8'd0;
        else if (!under && crossed) crossing_next = mean;
        else if (stale)             crossing_next = 8'd0;
        else                        crossing_next = crossing;

        if (!code_zero)        zero_count_next = 5'd0;
        else if (&zero_count)  zero_count_next = zero_count;
        else                   zero_count_next = zero_count + 5'd1;
    end

    // Registers
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            code       <= 8'd0;
            crossing   <= 8'd0;
            below_prev <= 1'b1;
            zero_count <= 5'd0;
        end else begin
            code       <= code_next;
            crossing   <= crossing_next;
            below_prev <= below;
            zero_count <= zero_count_next;
        end
    end

    assign test_cmp = test_en & below;

endmodule
