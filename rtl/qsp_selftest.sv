// Self-test controller: an offset search on each triple, then the spacing errors around the ring.
module qsp_selftest #(
    parameter int ERROR_WIDTH = 13
) (
    input  logic                         clk,          // cal_clk
    input  logic                         rst_n,
    input  logic                         locked,       // synchronised; low aborts a search
    input  logic                         start,        // one cycle
    input  logic [7:0]                   limit,        // offset steps, steady while a test runs
    input  logic                         result,       // a self-test decision ends on this edge
    input  logic                         cmp,
    output logic                         more,         // a decision is wanted from this edge
    output logic [2:0]                   index,
    output logic signed [7:0]            trial,
    output logic                         busy,
    output logic                         test_fail,
    output logic [8*ERROR_WIDTH-1:0]     errors
);

    typedef enum logic [2:0] {
        IDLE,
        SEARCH,
        TOTAL,                 // first pass: sum of the running sums
        SPACING,               // second pass: the errors
        REPORT                 // busy falls a cycle after test_fail, which crosses on its own flops
    } state_t;

    state_t            state;
    logic [2:0]        triple;
    logic [2:0]        bit_index;
    logic [7:0]        code;          // v + 128
    logic [7:0]        code_next;
    logic [7:0]        found [8];     // each search's v + 128
    logic [7:0]        saturated;
    logic [7:0]        limit_held;
    logic signed [11:0] total;         // sum of a_k = -v_k
    logic signed [15:0] running;       // S8_k, the running sum of 8 a_k - total
    logic signed [19:0] running_total; // sum of S8_k
    logic [2:0]        pass_index;
    logic              last_trial;

    // SEARCH
    // Each trial sets the next bit of u = v + 128 and keeps it when cmp = 0, so the search ends at
    // the largest v whose reading is not above zero. The first trial of every triple is v = 0.
    assign code_next  = cmp ? code : code | (8'd1 << bit_index);
    assign last_trial = triple == 3'd7 && bit_index == 3'd0;
    assign busy       = state != IDLE;

    always_comb begin
        more  = state == SEARCH && !(result && last_trial);
        index = triple;
        trial = $signed((code | (8'd1 << bit_index)) ^ 8'h80);
        if (result) begin
            if (bit_index == 3'd0) begin
                index = triple + 3'd1;
                trial = 8'sd0;
            end else begin
                trial = $signed((code_next | (8'd1 << (bit_index - 3'd1))) ^ 8'h80);
            end
        end
    end

    // SPACING ARITHMETIC
    // With a_k = -v_k and D8_k = 8 a_k - sum(a), S8_k is the running sum of D8 and the error in
    // 64ths of a step is sum(S8) - 8 S8_k, rounded to whole steps with halves away from zero.
    logic signed [8:0]  share;
    logic signed [15:0] difference;
    logic signed [15:0] running_next;
    logic signed [20:0] error_64ths;
    logic [20:0]        magnitude_64ths;
    logic [14:0]        magnitude;
    logic signed [ERROR_WIDTH-1:0] error_rounded;

    assign share           = -$signed({1'b0, found[pass_index]} - 9'sd128);
    assign difference      = 16'(share) * 16'sd8 - 16'(total);
    assign running_next    = running + difference;
    assign error_64ths     = 21'(running_total) - 21'(running_next) * 21'sd8;
    assign magnitude_64ths = error_64ths < 0 ? 21'(-error_64ths) : 21'(error_64ths);
    assign magnitude       = 15'((magnitude_64ths + 21'd32) >> 6);
    assign error_rounded   = error_64ths < 0 ? -$signed(ERROR_WIDTH'(magnitude))
                                             : $signed(ERROR_WIDTH'(magnitude));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            triple        <= '0;
            bit_index     <= 3'd7;
            code          <= '0;
            saturated     <= '0;
            limit_held    <= '0;
            total         <= '0;
            running       <= '0;
            running_total <= '0;
            pass_index    <= '0;
            test_fail     <= 1'b0;
            errors        <= '0;
            for (int k = 0; k < 8; k++) begin
                found[k] <= '0;
            end
        end else if (!locked && state == SEARCH) begin
            state <= IDLE;
        end else begin
            case (state)
                IDLE: begin
                    if (start && locked) begin
                        state      <= SEARCH;
                        triple     <= '0;
                        bit_index  <= 3'd7;
                        code       <= '0;
                        saturated  <= '0;
                        limit_held <= limit;
                        total      <= '0;
                        test_fail  <= 1'b0;
                    end
                end

                SEARCH: begin
                    if (result) begin
                        if (bit_index == 3'd0) begin
                            found[triple]     <= code_next;
                            saturated[triple] <= code_next == 8'h00 || code_next == 8'hFF;
                            total             <= total - 12'(code_next) + 12'sd128;
                            triple            <= triple + 3'd1;
                            bit_index         <= 3'd7;
                            code              <= '0;
                            if (triple == 3'd7) begin
                                state         <= TOTAL;
                                pass_index    <= '0;
                                running       <= '0;
                                running_total <= '0;
                            end
                        end else begin
                            code      <= code_next;
                            bit_index <= bit_index - 3'd1;
                        end
                    end
                end

                TOTAL: begin
                    running       <= running_next;
                    running_total <= running_total + 20'(running_next);
                    pass_index    <= pass_index + 3'd1;
                    if (pass_index == 3'd7) begin
                        state   <= SPACING;
                        running <= '0;
                    end
                end

                SPACING: begin
                    running                                     <= running_next;
                    errors[pass_index*ERROR_WIDTH+:ERROR_WIDTH] <= error_rounded;
                    pass_index                                  <= pass_index + 3'd1;
                    if (magnitude > 15'(limit_held)) begin
                        test_fail <= 1'b1;
                    end
                    if (pass_index == 3'd7) begin
                        state <= REPORT;
                        if (|saturated) begin
                            test_fail <= 1'b1;
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
