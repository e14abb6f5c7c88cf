// Start-up sequencer: holds the preset and finds the slowest band that reaches the target in three counts.
module qsp_startup #(
    parameter int COUNT_WIDTH = 9,
    parameter int SETTLE_CYCLES = 8,
    parameter int WINDOW_CYCLES = 64,
    parameter int TARGET_COUNT = 32
) (
    input  logic                   clk,          // ref_clk
    input  logic                   rst_n,
    input  logic                   restart,      // one-cycle request for a new search
    input  logic [COUNT_WIDTH-1:0] count_gray,   // cal_clk edge count, already synchronised
    output logic                   preset,
    output logic [2:0]             band
);

    typedef enum logic [1:0] {
        SETTLE,
        COUNT,
        DONE
    } state_t;

    state_t                 state;
    logic [6:0]             timer;
    logic [1:0]             step;         // counts already decided
    logic [COUNT_WIDTH-1:0] window_start;
    logic [COUNT_WIDTH-1:0] count_binary;
    logic [COUNT_WIDTH-1:0] window_count;
    logic                   reaches;
    logic [2:0]             band_next;

    // GRAY TO BINARY
    always_comb begin
        count_binary[COUNT_WIDTH-1] = count_gray[COUNT_WIDTH-1];
        for (int i = COUNT_WIDTH - 2; i >= 0; i--) begin
            count_binary[i] = count_binary[i+1] ^ count_gray[i];
        end
    end

    assign window_count = count_binary - window_start;
    assign reaches      = window_count >= COUNT_WIDTH'(TARGET_COUNT);

    // NEXT BAND
    // Band 3, then 1 or 5, then one of 0, 2, 4 or 6; a final count that falls short moves up one.
    always_comb begin
        case (step)
            2'd0:    band_next = reaches ? band - 3'd2 : band + 3'd2;
            2'd1:    band_next = reaches ? band - 3'd1 : band + 3'd1;
            default: band_next = reaches ? band : band + 3'd1;
        endcase
    end

    // SEARCH
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= SETTLE;
            timer        <= '0;
            step         <= '0;
            window_start <= '0;
            preset       <= 1'b1;
            band         <= 3'd3;
        end else if (restart) begin
            state  <= SETTLE;
            timer  <= '0;
            step   <= '0;
            preset <= 1'b1;
            band   <= 3'd3;
        end else begin
            case (state)
                SETTLE: begin
                    if (timer == 7'(SETTLE_CYCLES - 1)) begin
                        state        <= COUNT;
                        timer        <= '0;
                        window_start <= count_binary;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                COUNT: begin
                    if (timer == 7'(WINDOW_CYCLES - 1)) begin
                        timer <= '0;
                        band  <= band_next;
                        if (step == 2'd2) begin
                            state  <= DONE;
                            preset <= 1'b0;
                        end else begin
                            state <= SETTLE;
                            step  <= step + 1'b1;
                        end
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
