// Lock detector: cal_clk sampled on the falling edge of ref_clk must alternate.
module qsp_lock_detect #(
    parameter int LOCK_COUNT = 128
) (
    input  logic clk,         // ref_clk
    input  logic rst_n,
    input  logic enable,      // low while the preset holds the loop
    input  logic cal_clk,
    output logic locked,
    output logic lost         // one cycle on a broken alternation in lock
);

    logic       sample;
    logic       previous;
    logic [1:0] armed;        // enable delayed past the samples taken before it
    logic [7:0] run;          // unbroken alternations, saturating at LOCK_COUNT

    // Sampled at the falling edge, so the samples sit half a reference period from the cal_clk edges in
    // lock. The first compare waits until both samples were taken after enable rose.
    qsp_sync #(
        .FALLING(1'b1)
    ) u_sample_sync (
        .clk  (clk),
        .rst_n(rst_n),
        .d    (cal_clk),
        .q    (sample)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            previous <= 1'b0;
            armed    <= '0;
            run      <= '0;
            locked   <= 1'b0;
            lost     <= 1'b0;
        end else begin
            previous <= sample;
            armed    <= {armed[0], enable};
            lost     <= 1'b0;
            if (!enable || !armed[1]) begin
                run    <= '0;
                locked <= 1'b0;
            end else if (sample != previous) begin
                if (run != 8'(LOCK_COUNT)) begin
                    run <= run + 1'b1;
                end
                if (run == 8'(LOCK_COUNT - 1)) begin
                    locked <= 1'b1;
                end
            end else begin
                run    <= '0;
                locked <= 1'b0;
                lost   <= locked;
            end
        end
    end

endmodule
