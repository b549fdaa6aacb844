// -----------------------------------------------------------------------------
// deskew_ctrl_lockstep.sv    replays recorded inputs into the controller RTL
// -----------------------------------------------------------------------------

module deskew_ctrl_lockstep;

    logic        clk = 1'b0;
    logic        rst_n, update_en, early, judge, mon_early, mon_late, reg_write;
    logic [3:0]  reg_addr;
    logic [7:0]  reg_wdata, reg_rdata;
    logic [31:0] coarse, fine;
    logic        sel, lock, lol, cal_fail, selftest_fail;

    deskew_ctrl dut (.*);

    integer stimulus, response, count;
    integer value [0:8];

    // One line in, one edge, one line out
    initial begin
        stimulus = $fopen("stimulus.txt", "r");
        response = $fopen("response.txt", "w");
        if (stimulus == 0) $fatal(1, "stimulus.txt missing");
        {rst_n, update_en, early, judge, mon_early, mon_late, reg_write} = 7'b1000000;
        {reg_addr, reg_wdata} = 12'd0;
        while (!$feof(stimulus)) begin
            count = $fscanf(stimulus, "%d %d %d %d %d %d %d %d %d\n", value[0], value[1],
                            value[2], value[3], value[4], value[5], value[6], value[7], value[8]);
            if (count == 9) begin
                {update_en, early, judge, mon_early, mon_late} =
                    {value[1][0], value[2][0], value[3][0], value[4][0], value[5][0]};
                reg_addr  = value[6][3:0];
                reg_wdata = value[7][7:0];
                reg_write = value[8][0];
                if (value[0] == 0) begin
                    rst_n = 1'b0;
                    #1 rst_n = 1'b1;
                    #1;
                end else begin
                    #1 clk = 1'b1;
                    #1;
                end
                $fwrite(response, "%0d %0d %0d %0d %0d %0d %0d %0d\n", reg_rdata, coarse,
                        fine, sel, lock, lol, cal_fail, selftest_fail);
                #1 clk = 1'b0;
                #1;
            end
        end
        $fclose(response);
        $finish;
    end

endmodule
