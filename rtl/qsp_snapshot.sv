// Toggle handshake that copies a bus across clocks whole, as often as the round trip allows.
module qsp_snapshot #(
    parameter int WIDTH = 8,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  logic             source_clk,
    input  logic             source_rst_n,
    input  logic [WIDTH-1:0] d,
    input  logic             target_clk,
    input  logic             target_rst_n,
    output logic [WIDTH-1:0] q
);

    logic [WIDTH-1:0] hold;
    logic             request;
    logic             request_sync;
    logic             acknowledge;
    logic             acknowledge_sync;

    // SOURCE SIDE
    // hold stays still from the toggle until the acknowledge comes back
    always_ff @(posedge source_clk or negedge source_rst_n) begin
        if (!source_rst_n) begin
            hold    <= RESET_VALUE;
            request <= 1'b0;
        end else if (acknowledge_sync == request) begin
            hold    <= d;
            request <= ~request;
        end
    end

    qsp_sync u_acknowledge_sync (
        .clk  (source_clk),
        .rst_n(source_rst_n),
        .d    (acknowledge),
        .q    (acknowledge_sync)
    );

    // TARGET SIDE
    qsp_sync u_request_sync (
        .clk  (target_clk),
        .rst_n(target_rst_n),
        .d    (request),
        .q    (request_sync)
    );

    always_ff @(posedge target_clk or negedge target_rst_n) begin
        if (!target_rst_n) begin
            q           <= RESET_VALUE;
            acknowledge <= 1'b0;
        end else if (request_sync != acknowledge) begin
            q           <= hold;
            acknowledge <= request_sync;
        end
    end

endmodule
