// APB3 register block on ref_clk.
module qsp_regs #(
    parameter int ERROR_WIDTH = 16,
    parameter logic [7:0] LIMIT_RESET = 8'd33
) (
    input  logic                          clk,            // ref_clk
    input  logic                          rst_n,

    // APB3
    input  logic                          psel,
    input  logic                          penable,
    input  logic                          pwrite,
    input  logic [7:0]                    paddr,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [31:0]                   pwdata,         // bits 31:8 are never stored
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [31:0]                   prdata,
    output logic                          pready,
    output logic                          pslverr,

    // status, all in the ref_clk domain
    input  logic                          locked,
    input  logic                          lost,           // one cycle per loss of lock
    input  logic                          preset,
    input  logic [2:0]                    band,
    input  logic                          cal_done,
    input  logic                          cal_fail,
    input  logic                          test_fail,
    input  logic                          test_busy,
    input  logic [31:0]                   trims,
    input  logic [7:0]                    dsc_offset,
    input  logic [8*ERROR_WIDTH-1:0]      errors,         // steady while test_busy is low

    // control
    output logic                          auto_relock,
    output logic                          cal_enable,
    output logic                          test_start,     // one cycle
    output logic                          restart,        // one cycle
    output logic [7:0]                    limit,
    output logic                          irq
);

    // ADDRESS MAP
    localparam logic [7:0] CONTROL     = 8'h00;
    localparam logic [7:0] STATUS      = 8'h04;
    localparam logic [7:0] IRQ_ENABLE  = 8'h08;
    localparam logic [7:0] IRQ_PENDING = 8'h0C;
    localparam logic [7:0] BAND        = 8'h10;
    localparam logic [7:0] TRIM        = 8'h14;
    localparam logic [7:0] DSC_OFFSET  = 8'h18;
    localparam logic [7:0] LIMIT       = 8'h1C;
    localparam logic [7:0] ERROR_FIRST = 8'h20;
    localparam logic [7:0] ERROR_LAST  = 8'h3C;

    logic [2:0]  irq_enable;     // loss of lock, cal_fail, self-test finished
    logic [2:0]  irq_pending;
    logic [2:0]  irq_event;
    logic        cal_fail_seen;
    logic        test_busy_seen;
    logic        access;
    logic        mapped;
    logic        writable;
    logic        write;
    logic [31:0] error_word;
    logic [8*ERROR_WIDTH-1:0] errors_held;

    // DECODE
    assign access = psel && penable;

    always_comb begin
        mapped   = 1'b1;
        writable = 1'b0;
        case (paddr)
            CONTROL, IRQ_ENABLE, IRQ_PENDING, LIMIT: writable = 1'b1;
            STATUS, BAND, TRIM, DSC_OFFSET: ;
            default: mapped = paddr >= ERROR_FIRST && paddr <= ERROR_LAST && paddr[1:0] == 2'b00;
        endcase
    end

    assign write   = access && pwrite && writable;
    assign pready  = 1'b1;
    assign pslverr = access && (!mapped || (pwrite && !writable));

    // READ
    assign error_word = 32'($signed(errors_held[paddr[4:2]*ERROR_WIDTH+:ERROR_WIDTH]));

    always_comb begin
        prdata = '0;
        if (access && !pwrite) begin
            case (paddr)
                CONTROL:     prdata = {30'd0, cal_enable, auto_relock};
                STATUS:      prdata = {25'd0, preset, test_busy, test_fail, cal_fail, cal_done,
                                       irq_pending[0], locked};
                IRQ_ENABLE:  prdata = {29'd0, irq_enable};
                IRQ_PENDING: prdata = {29'd0, irq_pending};
                BAND:        prdata = {29'd0, band};
                TRIM:        prdata = trims;
                DSC_OFFSET:  prdata = {24'd0, dsc_offset};
                LIMIT:       prdata = {24'd0, limit};
                default:     prdata = mapped ? error_word : '0;
            endcase
        end
    end

    // CONTROL
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            auto_relock <= 1'b1;
            cal_enable  <= 1'b1;
            test_start  <= 1'b0;
            restart     <= 1'b0;
            irq_enable  <= '0;
            limit       <= LIMIT_RESET;
        end else begin
            test_start <= 1'b0;
            restart    <= 1'b0;
            if (write) begin
                case (paddr)
                    CONTROL: begin
                        auto_relock <= pwdata[0];
                        cal_enable  <= pwdata[1];
                        test_start  <= pwdata[2];
                        restart     <= pwdata[3];
                    end
                    IRQ_ENABLE: irq_enable <= pwdata[2:0];
                    LIMIT:      limit      <= pwdata[7:0];
                    default: ;
                endcase
            end
        end
    end

    // SPACING ERRORS
    // The self-test writes its errors before busy falls and leaves them until the next test, so
    // they are copied whole once the synchronised busy has fallen.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            errors_held <= '0;
        end else if (test_busy_seen && !test_busy) begin
            errors_held <= errors;
        end
    end

    // INTERRUPTS
    // A new event wins over a clear in the same cycle, so that no event is lost.
    assign irq_event = {test_busy_seen && !test_busy, cal_fail && !cal_fail_seen, lost};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            irq_pending    <= '0;
            cal_fail_seen  <= 1'b0;
            test_busy_seen <= 1'b0;
            irq            <= 1'b0;
        end else begin
            cal_fail_seen  <= cal_fail;
            test_busy_seen <= test_busy;
            if (write && paddr == IRQ_PENDING) begin
                irq_pending <= (irq_pending & ~pwdata[2:0]) | irq_event;
            end else begin
                irq_pending <= irq_pending | irq_event;
            end
            irq <= |(irq_pending & irq_enable);
        end
    end

endmodule
