// -----------------------------------------------------------------------------
// deskew_cosim.sv    deskew_ctrl with a start-up host for d_cosim
// -----------------------------------------------------------------------------

// The outputs are three vectors because the vlnggen shim handles at most 32
// bits a port. They are declared in the order that the generated model lists
// them (narrow ports first), and the Makefile checks that order on each build.

module deskew_cosim (
    input  logic [23:0] stimulus,
    output logic [8:0]  status,
    output logic [31:0] coarse,
    output logic [31:0] fine
);

    // -------------------------------------------------------------------------
    // Input vector
    // -------------------------------------------------------------------------

    logic       clk, rst_n, update_en, early, judge, mon_early, mon_late;
    logic       preset_start, preset_track, preset_selftest, preset_sel;
    logic [4:0] preset_coarse, preset_fine;
    logic [2:0] interval;

    assign clk             = stimulus[23];
    assign rst_n           = stimulus[22];
    assign update_en       = stimulus[21];
    assign early           = stimulus[20];
    assign judge           = stimulus[19];
    assign mon_early       = stimulus[18];
    assign mon_late        = stimulus[17];
    assign preset_start    = stimulus[16];
    assign preset_track    = stimulus[15];
    assign preset_selftest = stimulus[14];
    assign preset_coarse   = stimulus[13:9];
    assign preset_fine     = stimulus[8:4];
    assign preset_sel      = stimulus[3];
    assign interval        = stimulus[2:0];

    // -------------------------------------------------------------------------
    // Start-up host
    // -------------------------------------------------------------------------

    localparam logic [2:0] HOST_DONE = 3'd5;

    logic [2:0] host_step;
    logic [3:0] reg_addr;
    logic [7:0] reg_wdata;
    logic       reg_write;
    logic [7:0] reg_rdata;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            host_step <= 3'd0;
        else if (host_step != HOST_DONE)
            host_step <= host_step + 3'd1;
    end

    always_comb begin
        reg_write = (host_step != HOST_DONE);
        case (host_step)
            3'd0:    begin reg_addr = 4'd7; reg_wdata = {3'd0, preset_coarse}; end
            3'd1:    begin reg_addr = 4'd8; reg_wdata = {3'd0, preset_fine};   end
            3'd2:    begin reg_addr = 4'd9; reg_wdata = {7'd0, preset_sel};    end
            3'd3:    begin reg_addr = 4'd5; reg_wdata = {5'd0, interval};      end
            3'd4:    begin
                reg_addr  = 4'd0;
                reg_wdata = {4'd0, preset_selftest, preset_track, preset_start, 1'b1};
            end
            default: begin reg_addr = 4'd1; reg_wdata = 8'd0;                  end
        endcase
    end

    // -------------------------------------------------------------------------
    // Controller
    // -------------------------------------------------------------------------

    logic       sel, lock, lol, cal_fail, selftest_fail;
    logic [3:0] state;

    deskew_ctrl controller (
        .clk           (clk),
        .rst_n         (rst_n),
        .update_en     (update_en),
        .early         (early),
        .judge         (judge),
        .mon_early     (mon_early),
        .mon_late      (mon_late),
        .reg_addr      (reg_addr),
        .reg_wdata     (reg_wdata),
        .reg_write     (reg_write),
        .reg_rdata     (reg_rdata),
        .coarse        (coarse),
        .fine          (fine),
        .sel           (sel),
        .lock          (lock),
        .lol           (lol),
        .cal_fail      (cal_fail),
        .selftest_fail (selftest_fail)
    );

    // The state is read through STATUS once the host is done. Until then the
    // port serves the host's writes and the controller is still in IDLE.
    assign state  = (host_step == HOST_DONE) ? reg_rdata[7:4] : 4'd0;
    assign status = {sel, lock, lol, cal_fail, selftest_fail, state};

endmodule
