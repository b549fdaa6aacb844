// -----------------------------------------------------------------------------
// tb_reset.sv    unknown-output check of deskew_ctrl after reset
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_reset;

    localparam int OUTPUT_BITS = 77;
    localparam int IDLE_CYCLES = 16;
    localparam int RUN_CYCLES  = 400;
    localparam int RELEASES    = 3;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        update_en = 1'b1;
    logic        early = 1'b0;
    logic        judge = 1'b0;
    logic        mon_early = 1'b0;
    logic        mon_late = 1'b0;
    logic [3:0]  reg_addr = 4'd0;
    logic [7:0]  reg_wdata = 8'd0;
    logic        reg_write = 1'b0;
    logic [7:0]  reg_rdata;
    logic [31:0] coarse, fine;
    logic        sel, lock, lol, cal_fail, selftest_fail;

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown = '0;
    int                     unknown_count;
    int                     started = 0;
    real                    release_offset [RELEASES] = '{-0.001, 0.0, 0.001};

    deskew_ctrl dut (.*);

    assign outputs = {reg_rdata, coarse, fine, sel, lock, lol, cal_fail, selftest_fail};

    always #5 clk = !clk;

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    // The flops start unknown and the reset is asserted with the clock
    // running, then released away from a clock edge. The outputs are checked
    // in IDLE before the start, because a start writes most of them anyway.
    // Icarus has no metastability, so the later releases near an edge show only
    // that either capture of the release leaves the outputs known and a start taken.
    initial begin
        #12 rst_n = 1'b0;
        #31 rst_n = 1'b1;

        repeat (IDLE_CYCLES) begin
            @(negedge clk);
            reg_addr = reg_addr + 4'd1;
        end

        @(negedge clk);
        reg_addr  = 4'd0;
        reg_wdata = 8'h01;
        reg_write = 1'b1;
        @(negedge clk);
        reg_write = 1'b0;

        repeat (RUN_CYCLES) begin
            @(negedge clk);
            reg_addr = reg_addr + 4'd1;
            early    = $urandom_range(0, 1);
            judge    = $urandom_range(0, 1);
        end

        // Releases within a picosecond of a CLKDIV edge, each followed by a
        // start written while the sequencer is still held
        for (int n = 0; n < RELEASES; n++) begin
            @(negedge clk);
            rst_n     = 1'b0;
            reg_write = 1'b0;
            @(posedge clk);
            #(10.0 + release_offset[n]) rst_n = 1'b1;
            @(negedge clk);
            reg_addr  = 4'd0;
            reg_wdata = 8'h01;
            reg_write = 1'b1;
            @(negedge clk);
            reg_addr  = 4'd1;
            reg_write = 1'b0;
            repeat (4) @(negedge clk);
            if (reg_rdata[7:4] != 4'd0)
                started++;
        end

        unknown_count = 0;
        for (int i = 0; i < OUTPUT_BITS; i++)
            unknown_count += unknown[i];
        $display("reset_unknown_outputs = %0d", unknown_count);
        $display("reset_release_starts = %0d of %0d", started, RELEASES);
        if (unknown_count > 0)
            $display("unknown output bits: %b", unknown);
        $finish;
    end

    // -------------------------------------------------------------------------
    // Check on every falling edge after release
    // -------------------------------------------------------------------------

    always @(negedge clk) begin
        if (rst_n && $time > 50)
            for (int i = 0; i < OUTPUT_BITS; i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                    unknown[i] = 1'b1;
    end

endmodule
