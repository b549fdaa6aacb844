// -----------------------------------------------------------------------------
// logic_power_tb.sv    routed deskew_ctrl through a recorded workload
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_power_tb;

    localparam real PERIOD      = 10.0;
    localparam real INPUT_DELAY = 2.0;

    logic        clk = 1'b0;
    logic        rst_n, update_en, early, judge, mon_early, mon_late, reg_write;
    logic [3:0]  reg_addr;
    logic [7:0]  reg_wdata;
    wire  [7:0]  reg_rdata;
    wire  [31:0] coarse, fine;
    wire         sel, lock, lol, cal_fail, selftest_fail;

    deskew_ctrl dut (.*);

    integer stimulus, response, count, edge_count, window_start;
    integer value [0:8];
    string  vcd_name;

    always #(PERIOD / 2.0) clk = ~clk;

    // Inputs change INPUT_DELAY after a rising edge, and outputs are read just
    // before the next change, so each line is one CLKDIV edge. The activity dump
    // runs from the window's first line to the end of the file.
    initial begin
        if (!$value$plusargs("window_start=%d", window_start)) $fatal(1, "no +window_start");
        if (!$value$plusargs("vcd=%s", vcd_name)) $fatal(1, "no +vcd");
        stimulus = $fopen("stimulus.txt", "r");
        response = $fopen("response.txt", "w");
        if (stimulus == 0) $fatal(1, "stimulus.txt missing");
        {rst_n, update_en, early, judge, mon_early, mon_late, reg_write} = 7'b0000000;
        {reg_addr, reg_wdata} = 12'd0;
        edge_count = 0;

        #(INPUT_DELAY);
        while (!$feof(stimulus)) begin
            count = $fscanf(stimulus, "%d %d %d %d %d %d %d %d %d\n", value[0], value[1],
                            value[2], value[3], value[4], value[5], value[6], value[7], value[8]);
            if (count == 9) begin
                if (edge_count == window_start) begin
                    $dumpfile(vcd_name);
                    $dumpvars(0, dut);
                end
                rst_n = value[0][0];
                {update_en, early, judge, mon_early, mon_late} =
                    {value[1][0], value[2][0], value[3][0], value[4][0], value[5][0]};
                reg_addr  = value[6][3:0];
                reg_wdata = value[7][7:0];
                reg_write = value[8][0];
                #(PERIOD - 0.01);
                $fwrite(response, "%0d %0d %0d %0d %0d %0d %0d %0d\n", reg_rdata, coarse,
                        fine, sel, lock, lol, cal_fail, selftest_fail);
                #0.01;
                edge_count = edge_count + 1;
            end
        end
        $fclose(response);
        $dumpflush;
        $finish;
    end

endmodule
