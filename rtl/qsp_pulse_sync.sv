// One-cycle pulse carried across clocks as a toggle; pulses must be further apart than the round trip.
module qsp_pulse_sync (
    input  logic source_clk,
    input  logic source_rst_n,
    input  logic pulse,
    input  logic target_clk,
    input  logic target_rst_n,
    output logic q
);

    logic toggle;
    logic toggle_sync;
    logic toggle_seen;

    always_ff @(posedge source_clk or negedge source_rst_n) begin
        if (!source_rst_n) begin
            toggle <= 1'b0;
        end else if (pulse) begin
            toggle <= ~toggle;
        end
    end

    qsp_sync u_toggle_sync (
        .clk  (target_clk),
        .rst_n(target_rst_n),
        .d    (toggle),
        .q    (toggle_sync)
    );

    always_ff @(posedge target_clk or negedge target_rst_n) begin
        if (!target_rst_n) begin
            toggle_seen <= 1'b0;
            q           <= 1'b0;
        end else begin
            toggle_seen <= toggle_sync;
            q           <= toggle_sync != toggle_seen;
        end
    end

endmodule
