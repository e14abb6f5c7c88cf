`timescale 1ns / 1ps

// Reset test: every output of qsp_ctrl must be known in reset and at every sample after it.
module reset_tb;

    localparam real REF_HALF = 5.0;
    localparam int OUTPUTS = 24;
    localparam int RUN_CYCLES = 1500;
    localparam int SECOND_RESET = 900;

    logic        ref_clk = 1'b0;
    logic        cal_clk = 1'b0;
    logic        rst_n;                  // unknown until the reset is applied
    logic        cmp = 1'b0;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic        clocks_on = 1'b0;

    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;
    logic        preset;
    logic [2:0]  band;
    logic [3:0]  trim0, trim1, trim2, trim3, trim4, trim5, trim6, trim7;
    logic [7:0]  sel;
    logic        dsc_reset, dsc_run, dsc_swap, cmp_clk;
    logic [7:0]  dsc_offset;
    logic        locked, cal_done, cal_fail, test_fail, irq;

    qsp_ctrl dut (
        .ref_clk   (ref_clk),
        .rst_n     (rst_n),
        .cal_clk   (cal_clk),
        .cmp       (cmp),
        .psel      (psel),
        .penable   (penable),
        .pwrite    (pwrite),
        .paddr     (paddr),
        .pwdata    (pwdata),
        .prdata    (prdata),
        .pready    (pready),
        .pslverr   (pslverr),
        .preset    (preset),
        .band      (band),
        .trim0     (trim0),
        .trim1     (trim1),
        .trim2     (trim2),
        .trim3     (trim3),
        .trim4     (trim4),
        .trim5     (trim5),
        .trim6     (trim6),
        .trim7     (trim7),
        .sel       (sel),
        .dsc_reset (dsc_reset),
        .dsc_run   (dsc_run),
        .dsc_swap  (dsc_swap),
        .cmp_clk   (cmp_clk),
        .dsc_offset(dsc_offset),
        .locked    (locked),
        .cal_done  (cal_done),
        .cal_fail  (cal_fail),
        .test_fail (test_fail),
        .irq       (irq)
    );

    // CLOCKS
    // cal_clk toggles just after every ref_clk rising edge, as a locked loop gives it.
    always begin
        #(REF_HALF);
        if (clocks_on) ref_clk = ~ref_clk;
    end

    always @(posedge ref_clk) begin
        #0.5 cal_clk = ~cal_clk;
    end

    // COMPARATOR
    // A short LFSR, so that the trims and the offset move both ways.
    logic [6:0] lfsr = 7'h5B;

    always @(posedge cmp_clk) begin
        #2 cmp = lfsr[0];
        lfsr = {lfsr[5:0], lfsr[6] ^ lfsr[5]};
    end

    // OUTPUT CHECK
    logic [OUTPUTS-1:0] unknown = '0;
    logic [OUTPUTS-1:0] now_unknown;
    int samples = 0;

    string names [OUTPUTS] = '{
        "prdata", "pready", "pslverr", "preset", "band", "trim0", "trim1", "trim2", "trim3", "trim4",
        "trim5", "trim6", "trim7", "sel", "dsc_reset", "dsc_run", "dsc_swap", "cmp_clk", "dsc_offset",
        "locked", "cal_done", "cal_fail", "test_fail", "irq"
    };

    logic lock_seen = 1'b0;
    logic calibration_seen = 1'b0;
    logic test_seen = 1'b0;

    task automatic check_outputs();
        now_unknown = {
            $isunknown(prdata), $isunknown(pready), $isunknown(pslverr), $isunknown(preset),
            $isunknown(band), $isunknown(trim0), $isunknown(trim1), $isunknown(trim2),
            $isunknown(trim3), $isunknown(trim4), $isunknown(trim5), $isunknown(trim6),
            $isunknown(trim7), $isunknown(sel), $isunknown(dsc_reset), $isunknown(dsc_run),
            $isunknown(dsc_swap), $isunknown(cmp_clk), $isunknown(dsc_offset), $isunknown(locked),
            $isunknown(cal_done), $isunknown(cal_fail), $isunknown(test_fail), $isunknown(irq)
        };
        for (int i = 0; i < OUTPUTS; i++) begin
            if (now_unknown[OUTPUTS-1-i] && !unknown[OUTPUTS-1-i]) begin
                $display("unknown output %s at %0t", names[i], $time);
            end
        end
        unknown = unknown | now_unknown;
        samples++;
        if (locked === 1'b1) lock_seen = 1'b1;
        if (dsc_run === 1'b1) calibration_seen = 1'b1;
    endtask

    always @(negedge ref_clk) if (samples > 0) check_outputs();
    always @(negedge cal_clk) if (samples > 0) check_outputs();

    // APB
    task automatic apb(input logic [7:0] address, input logic write, input logic [31:0] data);
        @(negedge ref_clk);
        psel = 1'b1;
        pwrite = write;
        paddr = address;
        pwdata = data;
        @(negedge ref_clk);
        penable = 1'b1;
        check_outputs();
        @(negedge ref_clk);
        psel = 1'b0;
        penable = 1'b0;
        pwrite = 1'b0;
    endtask

    // SEQUENCE
    initial begin
        #0.1 rst_n = 1'b0;
        #1 check_outputs();
        clocks_on = 1'b1;
        repeat (20) @(negedge ref_clk);
        rst_n = 1'b1;

        repeat (SECOND_RESET) @(negedge ref_clk);
        for (int address = 0; address < 'h44; address += 2) begin
            apb(8'(address), 1'b0, '0);
        end
        apb(8'h00, 1'b1, 32'h0000_0007);
        repeat (40) @(negedge ref_clk);
        test_seen = dut.u_selftest.busy === 1'b1;
        rst_n = 1'b0;
        repeat (6) @(negedge ref_clk);
        rst_n = 1'b1;

        repeat (RUN_CYCLES - SECOND_RESET) @(negedge ref_clk);
        for (int i = 0; i < OUTPUTS; i++) begin
            if (unknown[OUTPUTS-1-i]) $display("unknown: %s", names[i]);
        end
        $display("samples = %0d", samples);
        $display("lock_seen = %0d", lock_seen);
        $display("calibration_seen = %0d", calibration_seen);
        $display("self_test_seen = %0d", test_seen);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
