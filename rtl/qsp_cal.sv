// Calibration sequencer on cal_clk: the decision timing, the decision filter, the trims and the offset servo.
module qsp_cal (
    input  logic              clk,            // cal_clk
    input  logic              rst_n,
    input  logic              locked,         // synchronised; low holds the sequencer in reset
    input  logic              enable,         // synchronised calibration enable
    input  logic              cmp,

    // self-test
    input  logic              test_more,      // the self-test wants the next decision
    input  logic [2:0]        test_index,
    input  logic signed [7:0] test_offset,
    output logic              test_result,    // a self-test decision ends on this edge, cmp valid

    // sensing path
    output logic [7:0]        sel,
    output logic              dsc_reset,
    output logic              dsc_run,
    output logic              dsc_swap,
    output logic              cmp_clk,
    output logic [7:0]        dsc_offset,     // sign and magnitude
    output logic [7:0]        cal_offset,     // the calibration's own offset, also during a self-test
    output logic [31:0]       trims,          // trim k at [4k+3:4k]
    output logic              cal_done,
    output logic              cal_fail
);

    localparam logic [3:0] TRIM_RESET = 4'd8;
    localparam logic [3:0] TRIM_MAX = 4'd15;
    localparam logic signed [7:0] OFFSET_MAX = 8'sd127;
    localparam logic [4:0] FAIL_ROUNDS = 5'd16;

    typedef struct packed {
        logic       valid;
        logic [2:0] target;
        logic       up;
    } write_t;

    // DECISION TIMER
    logic       active;
    logic [1:0] phase;            // e0 to e3 of the decision in flight
    logic       last_cycle;       // from e3 to e4
    logic       latch;            // from the falling edge after e3 to the one after e4
    logic [7:0] sel_rise;
    logic [7:0] sel_fall;
    logic       in_test;          // the decision in flight is the self-test's
    logic       boundary;
    logic       calibrate;
    logic       start;
    logic       start_test;
    logic       start_cal;
    logic       cal_result;

    // CALIBRATION STATE
    logic              started;   // a calibration decision has started since reset
    logic [2:0]        index;     // triple of the present or last calibration decision
    logic [2:0]        next_index;
    logic [1:0]        accumulator [8];
    logic [3:0]        trim [1:7];
    logic signed [7:0] offset;
    logic [1:0]        offset_step;   // {valid, up}; up lowers the offset
    write_t            trim_write;    // lands at the next calibration decision
    write_t            trim_later;    // lands at the one after
    logic [4:0]        stops [8];
    logic [7:0]        stepped;
    logic [7:0]        last_up;
    logic [7:0]        reversed;      // the latest step went against the one before

    // FILTER
    logic [1:0]        sum;
    logic              fire;

    // LANDING
    logic [1:0]        land_offset;
    logic signed [7:0] offset_next;
    logic [3:0]        trim_next [1:7];
    logic [7:0]        at_stop;
    logic              check_stops;

    // TIMING
    assign boundary    = active && phase == 2'd3;
    assign calibrate   = locked && enable;
    assign start       = locked && (boundary || !active) && (test_more || calibrate);
    assign start_test  = start && test_more;
    assign start_cal   = start && !test_more;
    assign test_result = boundary && in_test;
    assign cal_result  = boundary && !in_test && calibrate;
    assign next_index  = started ? index + 3'd1 : 3'd0;

    // A sum of +2 or -2 in a 2-bit accumulator holding -1, 0 or +1 is a step.
    assign sum  = accumulator[index] + (cmp ? 2'b01 : 2'b11);
    assign fire = (accumulator[index] == 2'b01 && cmp) || (accumulator[index] == 2'b11 && !cmp);

    // Writes due at a calibration decision land at its start. The offset step of the closure
    // decision that ends on the same edge lands at once; one held over a self-test lands here.
    always_comb begin
        land_offset = offset_step;
        if (cal_result && index == 3'd0) begin
            land_offset = {fire, cmp};
        end

        offset_next = offset;
        if (start_cal && land_offset[1]) begin
            if (land_offset[0] && offset != -OFFSET_MAX) begin
                offset_next = offset - 8'sd1;
            end else if (!land_offset[0] && offset != OFFSET_MAX) begin
                offset_next = offset + 8'sd1;
            end
        end

        for (int k = 1; k < 8; k++) begin
            trim_next[k] = trim[k];
            if (start_cal && trim_write.valid && trim_write.target == 3'(k)) begin
                if (trim_write.up && trim[k] != TRIM_MAX) begin
                    trim_next[k] = trim[k] + 4'd1;
                end else if (!trim_write.up && trim[k] != 4'd0) begin
                    trim_next[k] = trim[k] - 4'd1;
                end
            end
        end

        at_stop[0] = offset_next == OFFSET_MAX || offset_next == -OFFSET_MAX;
        for (int k = 1; k < 8; k++) begin
            at_stop[k] = trim_next[k] == 4'd0 || trim_next[k] == TRIM_MAX;
        end
        check_stops = start_cal && started && next_index == 3'd0;
    end

    // OUTPUT CODES
    always_comb begin
        trims[3:0] = TRIM_RESET;
        for (int k = 1; k < 8; k++) begin
            trims[4*k+:4] = trim[k];
        end
    end

    function automatic logic [7:0] sign_magnitude(logic signed [7:0] value);
        return value < 0 ? {1'b1, 7'(-value)} : {1'b0, value[6:0]};
    endfunction

    assign cal_offset = sign_magnitude(offset);

    // SENSING CONTROLS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active     <= 1'b0;
            phase      <= '0;
            in_test    <= 1'b0;
            last_cycle <= 1'b0;
            sel_rise   <= '0;
            dsc_reset  <= 1'b0;
            dsc_run    <= 1'b0;
            dsc_swap   <= 1'b0;
            dsc_offset <= '0;
        end else if (!locked) begin
            active     <= 1'b0;
            phase      <= '0;
            in_test    <= 1'b0;
            last_cycle <= 1'b0;
            sel_rise   <= sel_fall;
            dsc_reset  <= 1'b0;
            dsc_run    <= 1'b0;
            dsc_swap   <= 1'b0;
            dsc_offset <= sign_magnitude(offset);
        end else if (start) begin
            active     <= 1'b1;
            phase      <= 2'd0;
            in_test    <= start_test;
            last_cycle <= 1'b0;
            sel_rise   <= sel_fall ^ (8'b1 << (start_test ? test_index : next_index));
            dsc_reset  <= 1'b1;
            dsc_run    <= 1'b0;
            dsc_swap   <= 1'b0;
            dsc_offset <= sign_magnitude(start_test ? test_offset : offset_next);
        end else if (active) begin
            phase <= phase + 2'd1;
            case (phase)
                2'd0: begin
                    dsc_reset <= 1'b0;
                    dsc_run   <= 1'b1;
                end
                2'd1: dsc_swap <= 1'b1;
                2'd2: begin
                    dsc_run    <= 1'b0;
                    last_cycle <= 1'b1;
                end
                default: begin
                    active     <= 1'b0;
                    in_test    <= 1'b0;
                    last_cycle <= 1'b0;
                    dsc_swap   <= 1'b0;
                    dsc_offset <= sign_magnitude(offset);
                end
            endcase
        end
    end

    // LATCH ON THE FALLING EDGE
    // Timing exception: these flops run on the falling edge of cal_clk. The DSC retimes dsc_run on
    // pc, so its integration can end an output period after e3, and the comparator's preamplifier
    // needs 3 ns on the last pulse pair. Latching half a cal_clk period after e3 gives 10 ns at
    // 800 MHz, and keeps sel on the triple until then.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            latch    <= 1'b0;
            sel_fall <= '0;
        end else begin
            latch <= last_cycle;
            if (last_cycle) begin
                sel_fall <= sel_rise;
            end
        end
    end

    // cmp_clk rises on the falling edge after e3 and falls at e4. sel drops on that falling edge and
    // takes the next triple at e4, which may be the same one. Only one flop of each pair changes on
    // any edge, so neither output glitches.
    assign cmp_clk = last_cycle && latch;
    assign sel     = sel_rise ^ sel_fall;

    // CALIBRATION
    // The trims and the offset keep their codes while the sequencer is held; everything else restarts.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int k = 1; k < 8; k++) begin
                trim[k] <= TRIM_RESET;
            end
            offset <= '0;
        end else begin
            for (int k = 1; k < 8; k++) begin
                trim[k] <= trim_next[k];
            end
            offset <= offset_next;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            started     <= 1'b0;
            index       <= '0;
            offset_step <= '0;
            trim_write  <= '0;
            trim_later  <= '0;
            stepped     <= '0;
            last_up     <= '0;
            reversed    <= '0;
            cal_done    <= 1'b0;
            cal_fail    <= 1'b0;
            for (int k = 0; k < 8; k++) begin
                accumulator[k] <= '0;
                stops[k]       <= '0;
            end
        end else if (!calibrate) begin
            started     <= 1'b0;
            index       <= '0;
            offset_step <= '0;
            trim_write  <= '0;
            trim_later  <= '0;
            stepped     <= '0;
            last_up     <= '0;
            reversed    <= '0;
            cal_done    <= 1'b0;
            cal_fail    <= 1'b0;
            for (int k = 0; k < 8; k++) begin
                accumulator[k] <= '0;
                stops[k]       <= '0;
            end
        end else begin
            // result of the decision that ends
            if (cal_result) begin
                accumulator[index] <= fire ? 2'b00 : sum;
                if (fire) begin
                    stepped[index]  <= 1'b1;
                    last_up[index]  <= cmp;
                    reversed[index] <= stepped[index] && last_up[index] != cmp;
                end
            end

            // writes of that decision, and the landing of those due
            if (start_cal) begin
                started     <= 1'b1;
                index       <= next_index;
                offset_step <= '0;
                trim_later  <= '0;
                if (cal_result && index != 3'd0) begin
                    trim_write <= {fire, index, cmp};
                end else begin
                    trim_write <= trim_later;
                end
            end else if (cal_result) begin
                if (index == 3'd0) begin
                    offset_step <= {fire, cmp};
                end else begin
                    trim_later <= {fire, index, cmp};
                end
            end

            // end stops, checked as each round after the first starts
            if (check_stops) begin
                for (int k = 0; k < 8; k++) begin
                    if (!at_stop[k]) begin
                        stops[k] <= '0;
                    end else if (stops[k] != FAIL_ROUNDS) begin
                        stops[k] <= stops[k] + 5'd1;
                    end
                    if (at_stop[k] && stops[k] == FAIL_ROUNDS - 5'd1) begin
                        cal_fail <= 1'b1;
                    end
                end
            end

            // done once every trim and the offset dither at the same time, and held until a restart
            if (&reversed) begin
                cal_done <= 1'b1;
            end
        end
    end

endmodule
