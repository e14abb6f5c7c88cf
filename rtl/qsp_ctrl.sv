// Quasp control logic: start-up, lock detection, registers, calibration and self-test.
module qsp_ctrl #(
    parameter logic [7:0] LIMIT_RESET = 8'd33   // 12 ps over the largest offset step, 0.3623 ps
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        cal_clk,
    input  logic        cmp,

    // APB3
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // analog controls
    output logic        preset,
    output logic [2:0]  band,
    output logic [3:0]  trim0,
    output logic [3:0]  trim1,
    output logic [3:0]  trim2,
    output logic [3:0]  trim3,
    output logic [3:0]  trim4,
    output logic [3:0]  trim5,
    output logic [3:0]  trim6,
    output logic [3:0]  trim7,
    output logic [7:0]  sel,
    output logic        dsc_reset,
    output logic        dsc_run,
    output logic        dsc_swap,
    output logic        cmp_clk,
    output logic [7:0]  dsc_offset,

    // status
    output logic        locked,
    output logic        cal_done,
    output logic        cal_fail,
    output logic        test_fail,
    output logic        irq
);

    localparam int COUNT_WIDTH = 9;
    localparam int ERROR_WIDTH = 13;

    // RESETS
    logic ref_rst_n;
    logic cal_rst_n;

    qsp_reset_sync u_ref_reset (
        .clk       (ref_clk),
        .rst_n     (rst_n),
        .rst_n_sync(ref_rst_n)
    );

    qsp_reset_sync u_cal_reset (
        .clk       (cal_clk),
        .rst_n     (rst_n),
        .rst_n_sync(cal_rst_n)
    );

    // REF_CLK DOMAIN
    logic [COUNT_WIDTH-1:0] count_gray_cal;
    logic [COUNT_WIDTH-1:0] count_gray;
    logic                   lost;
    logic                   auto_relock;
    logic                   cal_enable;
    logic                   test_start;
    logic                   restart;
    logic [7:0]             limit;
    logic [3:0]             cal_status;        // cal_done, cal_fail, test_fail, test busy
    logic [3:0]             cal_status_cal;
    logic [39:0]            codes;             // calibration offset and the trims
    logic [39:0]            codes_cal;
    logic [8*ERROR_WIDTH-1:0] errors;            // from cal_clk, steady while no test runs

    qsp_edge_counter #(
        .WIDTH(COUNT_WIDTH)
    ) u_edge_counter (
        .clk  (cal_clk),
        .rst_n(cal_rst_n),
        .gray (count_gray_cal)
    );

    qsp_sync #(
        .WIDTH(COUNT_WIDTH)
    ) u_count_sync (
        .clk  (ref_clk),
        .rst_n(ref_rst_n),
        .d    (count_gray_cal),
        .q    (count_gray)
    );

    qsp_startup #(
        .COUNT_WIDTH(COUNT_WIDTH)
    ) u_startup (
        .clk       (ref_clk),
        .rst_n     (ref_rst_n),
        .restart   (restart || (lost && auto_relock)),
        .count_gray(count_gray),
        .preset    (preset),
        .band      (band)
    );

    qsp_lock_detect u_lock_detect (
        .clk    (ref_clk),
        .rst_n  (ref_rst_n),
        .enable (!preset),
        .cal_clk(cal_clk),
        .locked (locked),
        .lost   (lost)
    );

    qsp_regs #(
        .ERROR_WIDTH(ERROR_WIDTH),
        .LIMIT_RESET(LIMIT_RESET)
    ) u_regs (
        .clk        (ref_clk),
        .rst_n      (ref_rst_n),
        .psel       (psel),
        .penable    (penable),
        .pwrite     (pwrite),
        .paddr      (paddr),
        .pwdata     (pwdata),
        .prdata     (prdata),
        .pready     (pready),
        .pslverr    (pslverr),
        .locked     (locked),
        .lost       (lost),
        .preset     (preset),
        .band       (band),
        .cal_done   (cal_status[3]),
        .cal_fail   (cal_status[2]),
        .test_fail  (cal_status[1]),
        .test_busy  (cal_status[0]),
        .trims      (codes[31:0]),
        .dsc_offset (codes[39:32]),
        .errors     (errors),
        .auto_relock(auto_relock),
        .cal_enable (cal_enable),
        .test_start (test_start),
        .restart    (restart),
        .limit      (limit),
        .irq        (irq)
    );

    // CAL_CLK DOMAIN
    logic              locked_cal;
    logic              cal_enable_cal;
    logic              test_start_cal;
    logic              test_more;
    logic [2:0]        test_index;
    logic signed [7:0] test_offset;
    logic              test_result;
    logic              test_busy;
    logic [31:0]       trims;
    logic [7:0]        cal_offset;

    qsp_sync #(
        .WIDTH(2)
    ) u_control_sync (
        .clk  (cal_clk),
        .rst_n(cal_rst_n),
        .d    ({locked, cal_enable}),
        .q    ({locked_cal, cal_enable_cal})
    );

    qsp_pulse_sync u_test_start_sync (
        .source_clk  (ref_clk),
        .source_rst_n(ref_rst_n),
        .pulse       (test_start),
        .target_clk  (cal_clk),
        .target_rst_n(cal_rst_n),
        .q           (test_start_cal)
    );

    qsp_cal u_cal (
        .clk        (cal_clk),
        .rst_n      (cal_rst_n),
        .locked     (locked_cal),
        .enable     (cal_enable_cal),
        .cmp        (cmp),
        .test_more  (test_more),
        .test_index (test_index),
        .test_offset(test_offset),
        .test_result(test_result),
        .sel        (sel),
        .dsc_reset  (dsc_reset),
        .dsc_run    (dsc_run),
        .dsc_swap   (dsc_swap),
        .cmp_clk    (cmp_clk),
        .dsc_offset (dsc_offset),
        .cal_offset (cal_offset),
        .trims      (trims),
        .cal_done   (cal_done),
        .cal_fail   (cal_fail)
    );

    // The limit register is written on ref_clk and taken with the start pulse, which reaches
    // cal_clk two flops after the write that launched it, so the bus has long settled.
    qsp_selftest #(
        .ERROR_WIDTH(ERROR_WIDTH)
    ) u_selftest (
        .clk      (cal_clk),
        .rst_n    (cal_rst_n),
        .locked   (locked_cal),
        .start    (test_start_cal),
        .limit    (limit),
        .result   (test_result),
        .cmp      (cmp),
        .more     (test_more),
        .index    (test_index),
        .trial    (test_offset),
        .busy     (test_busy),
        .test_fail(test_fail),
        .errors   (errors)
    );

    assign {trim7, trim6, trim5, trim4, trim3, trim2, trim1, trim0} = trims;

    // BACK TO REF_CLK
    assign cal_status_cal = {cal_done, cal_fail, test_fail, test_busy};
    assign codes_cal      = {cal_offset, trims};

    qsp_sync #(
        .WIDTH(4)
    ) u_status_sync (
        .clk  (ref_clk),
        .rst_n(ref_rst_n),
        .d    (cal_status_cal),
        .q    (cal_status)
    );

    qsp_snapshot #(
        .WIDTH      (40),
        .RESET_VALUE({8'h00, {8{4'd8}}})
    ) u_codes_snapshot (
        .source_clk  (cal_clk),
        .source_rst_n(cal_rst_n),
        .d           (codes_cal),
        .target_clk  (ref_clk),
        .target_rst_n(ref_rst_n),
        .q           (codes)
    );

endmodule
