// -----------------------------------------------------------------------------
// deskew_ctrl.sv    sequencer, code tracking and registers of the DLL
// -----------------------------------------------------------------------------

module deskew_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        update_en,
    input  logic        early,
    input  logic        judge,
    input  logic        mon_early,
    input  logic        mon_late,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_write,
    output logic [7:0]  reg_rdata,
    output logic [31:0] coarse,
    output logic [31:0] fine,
    output logic        sel,
    output logic        lock,
    output logic        lol,
    output logic        cal_fail,
    output logic        selftest_fail
);

    // -------------------------------------------------------------------------
    // Constants
    // -------------------------------------------------------------------------

    localparam logic [3:0] IDLE     = 4'd0;
    localparam logic [3:0] SETTLE   = 4'd1;
    localparam logic [3:0] JUDGE    = 4'd2;
    localparam logic [3:0] CSAR     = 4'd3;
    localparam logic [3:0] CZERO    = 4'd4;
    localparam logic [3:0] CWALK    = 4'd5;
    localparam logic [3:0] FSAR     = 4'd6;
    localparam logic [3:0] TRACK    = 4'd7;
    localparam logic [3:0] LOCKED   = 4'd8;
    localparam logic [3:0] REACQ    = 4'd9;
    localparam logic [3:0] SELFTEST = 4'd10;

    localparam logic [3:0] ADDR_CTRL          = 4'd0;
    localparam logic [3:0] ADDR_STATUS        = 4'd1;
    localparam logic [3:0] ADDR_COARSE        = 4'd2;
    localparam logic [3:0] ADDR_FINE          = 4'd3;
    localparam logic [3:0] ADDR_CARRY_K       = 4'd4;
    localparam logic [3:0] ADDR_INTERVAL      = 4'd5;
    localparam logic [3:0] ADDR_MON_PERSIST   = 4'd6;
    localparam logic [3:0] ADDR_PRESET_COARSE = 4'd7;
    localparam logic [3:0] ADDR_PRESET_FINE   = 4'd8;
    localparam logic [3:0] ADDR_PRESET_SEL    = 4'd9;

    localparam logic [1:0] WALK_CLEAR = 2'd0;
    localparam logic [1:0] WALK_FIRST = 2'd1;
    localparam logic [1:0] WALK_MOVE  = 2'd2;

    localparam logic [1:0] TEST_MOVE  = 2'd0;
    localparam logic [1:0] TEST_TRIP  = 2'd1;
    localparam logic [1:0] TEST_CLEAR = 2'd2;

    localparam logic [3:0] WALK_LIMIT  = 4'd4;
    localparam logic [2:0] SETTLE_WAIT = 3'd3;
    localparam logic [4:0] CARRY_LOW   = 5'd3;
    localparam logic [4:0] TEST_TOP    = 5'd27;
    localparam logic [4:0] TEST_STEP   = 5'd4;

    localparam int CTRL_START    = 0;
    localparam int CTRL_PRESET   = 1;
    localparam int CTRL_TRACK    = 2;
    localparam int CTRL_SELFTEST = 3;

    // -------------------------------------------------------------------------
    // Reset release
    // -------------------------------------------------------------------------

    logic rst_meta, rst_sync, running;

    // running is a copy of rst_sync for logic, which keeps the reset net off data pins
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_meta <= 1'b0;
            rst_sync <= 1'b0;
            running  <= 1'b0;
        end else begin
            rst_meta <= 1'b1;
            rst_sync <= rst_meta;
            running  <= rst_meta;
        end
    end

    // -------------------------------------------------------------------------
    // Input synchronisers
    // -------------------------------------------------------------------------

    logic early_s, judge_s, mon_early_s, mon_late_s;
    logic update_meta, upd_s;

    always_ff @(posedge clk or negedge rst_sync) begin
        if (!rst_sync) begin
            early_s     <= 1'b0;
            judge_s     <= 1'b0;
            mon_early_s <= 1'b0;
            mon_late_s  <= 1'b0;
            update_meta <= 1'b0;
            upd_s       <= 1'b0;
        end else begin
            early_s     <= early;
            judge_s     <= judge;
            mon_early_s <= mon_early;
            mon_late_s  <= mon_late;
            update_meta <= update_en;
            upd_s       <= update_meta;
        end
    end

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------

    logic [3:0] ctrl;
    logic [4:0] carry_k;
    logic [2:0] interval;
    logic [7:0] mon_persist;
    logic [4:0] preset_coarse;
    logic [4:0] preset_fine;
    logic       preset_sel;
    logic       held_start;

    logic ctrl_write;
    assign ctrl_write = reg_write && (reg_addr == ADDR_CTRL);

    // The register block is reset by rst_n itself, so that a write in the two
    // cycles before the sequencer leaves reset is kept. Its flops change only
    // on a write. A start written then is held and acted on at release.
    // INTERVAL stores 1 for a written 0, so it reads back as used.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ctrl          <= 4'd0;
            carry_k       <= 5'd14;
            interval      <= 3'd3;
            mon_persist   <= 8'h64;
            preset_coarse <= 5'd16;
            preset_fine   <= 5'd0;
            preset_sel    <= 1'b0;
            held_start    <= 1'b0;
        end else begin
            if (reg_write) begin
                case (reg_addr)
                    ADDR_CTRL:          ctrl          <= reg_wdata[3:0];
                    ADDR_CARRY_K:       carry_k       <= reg_wdata[4:0];
                    ADDR_INTERVAL:      interval      <= (reg_wdata[2:0] == 3'd0) ? 3'd1 : reg_wdata[2:0];
                    ADDR_MON_PERSIST:   mon_persist   <= reg_wdata;
                    ADDR_PRESET_COARSE: preset_coarse <= reg_wdata[4:0];
                    ADDR_PRESET_FINE:   preset_fine   <= reg_wdata[4:0];
                    ADDR_PRESET_SEL:    preset_sel    <= reg_wdata[0];
                    default: ;
                endcase
            end
            if (ctrl_write)
                held_start <= !running && reg_wdata[CTRL_START];
            else if (running)
                held_start <= 1'b0;
        end
    end

    // -------------------------------------------------------------------------
    // Sequencer state
    // -------------------------------------------------------------------------

    logic [3:0]  state, state_next;
    logic [4:0]  coarse_code, coarse_next;
    logic [4:0]  fine_code, fine_next;
    logic        sel_q, sel_next;
    logic        lock_q, lock_next;
    logic        lol_q, lol_next;
    logic        cal_fail_q, cal_fail_next;
    logic        selftest_fail_q, selftest_fail_next;
    logic        first_lock, first_lock_next;
    logic        test_armed, test_armed_next;
    logic [2:0]  age, age_next;
    logic [2:0]  sar_bit, sar_bit_next;
    logic [4:0]  sar_result, sar_result_next;
    logic        pass, pass_next;
    logic        rerun, rerun_next;
    logic [1:0]  judge_count, judge_count_next;
    logic [1:0]  judge_ones, judge_ones_next;
    logic        vote_prev, vote_prev_next;
    logic        vote_valid, vote_valid_next;
    logic        move_prev, move_prev_next;
    logic        move_valid, move_valid_next;
    logic        reversals, reversals_next;
    logic [1:0]  walk_phase, walk_phase_next;
    logic        walk_up, walk_up_next;
    logic [3:0]  walk_moves, walk_moves_next;
    logic [1:0]  test_phase, test_phase_next;
    logic        test_down, test_down_next;
    logic [13:0] history, history_next;

    // -------------------------------------------------------------------------
    // Next-state logic
    // -------------------------------------------------------------------------

    function automatic logic [4:0] clamp_code(input logic signed [7:0] value);
        if (value < 0)
            clamp_code = 5'd0;
        else if (value > 31)
            clamp_code = 5'd31;
        else
            clamp_code = value[4:0];
    endfunction

    function automatic logic [3:0] count_ones(input logic [14:0] bits);
        count_ones = 4'd0;
        for (int i = 0; i < 15; i++)
            count_ones = count_ones + {3'd0, bits[i]};
    endfunction

    logic               decide;
    logic               age_clear;
    logic               coarse_allowed;
    logic               step_ready;
    logic               flagged;
    logic               trip;
    logic               bottom;
    logic [14:0]        window_mask;
    logic [14:0]        history_shift;
    logic [4:0]         sar_kept;
    logic signed [7:0]  moved;
    logic               range_end;
    logic               reversal;
    logic               start_write;
    logic [3:0]         start_data;

    always_comb begin
        state_next         = state;
        coarse_next        = coarse_code;
        fine_next          = fine_code;
        sel_next           = sel_q;
        lock_next          = lock_q;
        lol_next           = lol_q;
        cal_fail_next      = cal_fail_q;
        selftest_fail_next = selftest_fail_q;
        first_lock_next    = first_lock;
        test_armed_next    = test_armed;
        sar_bit_next       = sar_bit;
        sar_result_next    = sar_result;
        pass_next          = pass;
        rerun_next         = rerun;
        judge_count_next   = judge_count;
        judge_ones_next    = judge_ones;
        vote_prev_next     = vote_prev;
        vote_valid_next    = vote_valid;
        move_prev_next     = move_prev;
        move_valid_next    = move_valid;
        reversals_next     = reversals;
        walk_phase_next    = walk_phase;
        walk_up_next       = walk_up;
        walk_moves_next    = walk_moves;
        test_phase_next    = test_phase;
        test_down_next     = test_down;
        history_next       = 14'd0;
        age_clear          = 1'b0;

        // REACQ and the update_en waits let age run past N-1, so a decision
        // is due at any age from N-1 up
        decide         = (age >= interval - 3'd1);
        coarse_allowed = !first_lock || upd_s;
        step_ready     = decide && coarse_allowed;
        flagged        = mon_early_s || mon_late_s;
        sar_kept       = early_s ? (sar_result | (5'd1 << sar_bit)) : sar_result;
        bottom         = (coarse_code == 5'd0) && (sar_kept <= CARRY_LOW) && !rerun;
        moved          = early_s ? $signed({3'd0, fine_code}) + 8'sd1
                                 : $signed({3'd0, fine_code}) - 8'sd1;
        range_end      = early_s ? (fine_code == 5'd31 && coarse_code == 5'd31)
                                 : (fine_code == 5'd0 && coarse_code == 5'd0);
        reversal       = move_valid && (move_prev != early_s);

        // monitor window of W cycles, H hits trip it
        window_mask   = 15'h7fff >> (4'd15 - mon_persist[7:4]);
        history_shift = {history, flagged} & window_mask;
        trip          = (state == LOCKED) && first_lock && !selftest_fail_q
                        && (count_ones(history_shift) >= mon_persist[3:0]);

        case (state)

            // wait for a start
            IDLE: ;

            // codes held until a coarse change is allowed, then cleared
            SETTLE: begin
                if (coarse_code != 5'd0 || fine_code != 5'd0 || sel_q) begin
                    if (coarse_allowed) begin
                        coarse_next = 5'd0;
                        fine_next   = 5'd0;
                        sel_next    = 1'b0;
                        age_clear   = 1'b1;
                    end
                end else if (age >= SETTLE_WAIT) begin
                    state_next       = JUDGE;
                    judge_count_next = 2'd0;
                    judge_ones_next  = 2'd0;
                    age_clear        = 1'b1;
                end
            end

            // half-period selection, majority of three
            JUDGE: begin
                if (step_ready) begin
                    age_clear = 1'b1;
                    if (judge_count == 2'd2) begin
                        sel_next        = (judge_ones + {1'b0, judge_s}) < 2'd2;
                        state_next      = CSAR;
                        pass_next       = 1'b0;
                        rerun_next      = 1'b0;
                        coarse_next     = 5'd16;
                        fine_next       = 5'd0;
                        sar_bit_next    = 3'd4;
                        sar_result_next = 5'd0;
                    end else begin
                        judge_count_next = judge_count + 2'd1;
                        judge_ones_next  = judge_ones + {1'b0, judge_s};
                    end
                end
            end

            // coarse successive approximation
            CSAR: begin
                if (step_ready) begin
                    age_clear       = 1'b1;
                    sar_result_next = sar_kept;
                    if (sar_bit != 3'd0) begin
                        sar_bit_next = sar_bit - 3'd1;
                        coarse_next  = sar_kept | (5'd1 << (sar_bit - 3'd1));
                    end else if (sar_kept == 5'd31) begin
                        state_next  = CWALK;
                        coarse_next = 5'd0;
                    end else if (sar_kept == 5'd0) begin
                        state_next  = CZERO;
                        coarse_next = 5'd0;
                    end else begin
                        state_next      = FSAR;
                        coarse_next     = sar_kept;
                        fine_next       = 5'd16;
                        sar_bit_next    = 3'd4;
                        sar_result_next = 5'd0;
                    end
                end
            end

            CZERO: begin
                if (step_ready) begin
                    age_clear = 1'b1;
                    if (early_s) begin
                        state_next      = FSAR;
                        fine_next       = 5'd16;
                        sar_bit_next    = 3'd4;
                        sar_result_next = 5'd0;
                    end else if (!pass) begin
                        sel_next        = !sel_q;
                        pass_next       = 1'b1;
                        state_next      = CSAR;
                        coarse_next     = 5'd16;
                        fine_next       = 5'd0;
                        sar_bit_next    = 3'd4;
                        sar_result_next = 5'd0;
                    end else begin
                        cal_fail_next = 1'b1;
                        state_next    = IDLE;
                    end
                end
            end

            // walk up from code 0 when every trial read early
            CWALK: begin
                if (step_ready) begin
                    age_clear = 1'b1;
                    if (early_s) begin
                        if (coarse_code != 5'd31) begin
                            coarse_next = coarse_code + 5'd1;
                        end else begin
                            cal_fail_next = 1'b1;
                            state_next    = IDLE;
                        end
                    end else if (coarse_code != 5'd0) begin
                        coarse_next     = coarse_code - 5'd1;
                        state_next      = FSAR;
                        fine_next       = 5'd16;
                        sar_bit_next    = 3'd4;
                        sar_result_next = 5'd0;
                    end else if (!pass) begin
                        sel_next        = !sel_q;
                        pass_next       = 1'b1;
                        state_next      = CSAR;
                        coarse_next     = 5'd16;
                        fine_next       = 5'd0;
                        sar_bit_next    = 3'd4;
                        sar_result_next = 5'd0;
                    end else begin
                        cal_fail_next = 1'b1;
                        state_next    = IDLE;
                    end
                end
            end

            // fine successive approximation
            // A result at coarse 0 within the carry threshold leaves no room to
            // track down, so SEL is inverted and the coarse SAR runs once more.
            FSAR: begin
                if (decide && !(sar_bit == 3'd0 && bottom && !coarse_allowed)) begin
                    age_clear       = 1'b1;
                    sar_result_next = sar_kept;
                    if (sar_bit != 3'd0) begin
                        sar_bit_next = sar_bit - 3'd1;
                        fine_next    = sar_kept | (5'd1 << (sar_bit - 3'd1));
                    end else if (bottom) begin
                        sel_next        = !sel_q;
                        rerun_next      = 1'b1;
                        state_next      = CSAR;
                        coarse_next     = 5'd16;
                        fine_next       = 5'd0;
                        sar_bit_next    = 3'd4;
                        sar_result_next = 5'd0;
                    end else begin
                        fine_next       = sar_kept;
                        state_next      = TRACK;
                        vote_valid_next = 1'b0;
                        move_valid_next = 1'b0;
                        reversals_next  = 1'b0;
                    end
                end
            end

            // bang-bang tracking with carry
            TRACK, LOCKED: begin
                if (trip) begin
                    lol_next        = 1'b1;
                    lock_next       = 1'b0;
                    state_next      = REACQ;
                    walk_phase_next = WALK_CLEAR;
                    age_clear       = 1'b1;
                end else if (decide) begin
                    age_clear = 1'b1;
                    if (!(vote_valid && vote_prev == early_s)) begin
                        vote_prev_next  = early_s;
                        vote_valid_next = 1'b1;
                    end else if (range_end) begin
                        lock_next  = 1'b0;
                        lol_next   = 1'b1;
                        state_next = SETTLE;
                    end else begin
                        vote_valid_next = 1'b0;
                        move_prev_next  = early_s;
                        move_valid_next = 1'b1;
                        if (moved >= 8'sd28 && coarse_code != 5'd31 && coarse_allowed) begin
                            coarse_next = coarse_code + 5'd1;
                            fine_next   = clamp_code(moved - $signed({3'd0, carry_k}));
                        end else if (moved <= $signed({3'd0, CARRY_LOW}) && coarse_code != 5'd0
                                     && coarse_allowed) begin
                            coarse_next = coarse_code - 5'd1;
                            fine_next   = clamp_code(moved + $signed({3'd0, carry_k}));
                        end else begin
                            fine_next   = clamp_code(moved);
                        end
                        if (state == TRACK && reversal) begin
                            if (!reversals) begin
                                reversals_next = 1'b1;
                            end else if (test_armed) begin
                                test_armed_next = 1'b0;
                                state_next      = SELFTEST;
                                test_phase_next = TEST_MOVE;
                            end else begin
                                lock_next       = 1'b1;
                                first_lock_next = 1'b1;
                                lol_next        = 1'b0;
                                state_next      = LOCKED;
                            end
                        end
                    end
                end
                if (state == LOCKED && !trip)
                    history_next = history_shift[13:0];
            end

            // coarse walk after a monitor trip or a preset start
            // Fine is cleared on the edge after entry, so a preset fine code
            // is applied for one cycle only.
            REACQ: begin
                if (walk_phase == WALK_CLEAR) begin
                    fine_next       = 5'd0;
                    age_clear       = 1'b1;
                    walk_phase_next = WALK_FIRST;
                    walk_moves_next = 4'd0;
                end else if (step_ready) begin
                    age_clear       = 1'b1;
                    walk_phase_next = WALK_MOVE;
                    if (walk_phase == WALK_FIRST)
                        walk_up_next = early_s;
                    if (walk_phase == WALK_FIRST || walk_up == early_s) begin
                        if (walk_moves == WALK_LIMIT
                            || (early_s && coarse_code == 5'd31)
                            || (!early_s && coarse_code == 5'd0)) begin
                            lock_next   = 1'b0;
                            state_next  = SETTLE;
                            coarse_next = 5'd0;
                            fine_next   = 5'd0;
                            sel_next    = 1'b0;
                        end else begin
                            coarse_next     = early_s ? coarse_code + 5'd1 : coarse_code - 5'd1;
                            walk_moves_next = walk_moves + 4'd1;
                        end
                    end else begin
                        if (walk_up)
                            coarse_next = coarse_code - 5'd1;
                        state_next      = FSAR;
                        fine_next       = 5'd16;
                        sar_bit_next    = 3'd4;
                        sar_result_next = 5'd0;
                    end
                end
            end

            // coarse step of four, monitor must trip, then clear on restore
            // Every coarse move here waits for update_en, even before the first lock.
            SELFTEST: begin
                case (test_phase)
                    TEST_MOVE: begin
                        if (upd_s) begin
                            test_down_next  = coarse_code > TEST_TOP;
                            coarse_next     = (coarse_code > TEST_TOP) ? coarse_code - TEST_STEP
                                                                       : coarse_code + TEST_STEP;
                            test_phase_next = TEST_TRIP;
                            age_clear       = 1'b1;
                        end
                    end
                    TEST_TRIP: begin
                        if (decide && upd_s) begin
                            if (!flagged)
                                selftest_fail_next = 1'b1;
                            coarse_next     = test_down ? coarse_code + TEST_STEP
                                                        : coarse_code - TEST_STEP;
                            test_phase_next = TEST_CLEAR;
                            age_clear       = 1'b1;
                        end
                    end
                    default: begin
                        if (decide) begin
                            if (flagged)
                                selftest_fail_next = 1'b1;
                            lock_next       = 1'b1;
                            first_lock_next = 1'b1;
                            lol_next        = 1'b0;
                            vote_valid_next = 1'b0;
                            state_next      = LOCKED;
                            age_clear       = 1'b1;
                        end
                    end
                endcase
            end

            default: begin
                state_next = IDLE;
            end

        endcase

        // a CTRL write, or one held over the reset release, overrides the sequencer
        start_write = ctrl_write || held_start;
        start_data  = ctrl_write ? reg_wdata[3:0] : ctrl;
        if (start_write) begin
            lock_next    = 1'b0;
            history_next = 14'd0;
            if (!start_data[CTRL_START]) begin
                state_next = IDLE;
            end else begin
                cal_fail_next      = 1'b0;
                selftest_fail_next = 1'b0;
                lol_next           = 1'b0;
                first_lock_next    = 1'b0;
                test_armed_next    = 1'b0;
                age_clear          = 1'b1;
                if (start_data[CTRL_PRESET]) begin
                    coarse_next = preset_coarse;
                    fine_next   = preset_fine;
                    sel_next    = preset_sel;
                    if (start_data[CTRL_SELFTEST]) begin
                        state_next      = SELFTEST;
                        test_phase_next = TEST_MOVE;
                    end else if (start_data[CTRL_TRACK]) begin
                        state_next      = TRACK;
                        vote_valid_next = 1'b0;
                        move_valid_next = 1'b0;
                        reversals_next  = 1'b0;
                    end else begin
                        state_next      = REACQ;
                        walk_phase_next = WALK_CLEAR;
                    end
                end else begin
                    state_next      = SETTLE;
                    test_armed_next = 1'b1;
                    coarse_next     = 5'd0;
                    fine_next       = 5'd0;
                    sel_next        = 1'b0;
                end
            end
        end

        age_next = age_clear ? 3'd0 : (age == 3'd7) ? 3'd7 : age + 3'd1;
    end

    // -------------------------------------------------------------------------
    // State and output flops
    // -------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_sync) begin
        if (!rst_sync) begin
            state           <= IDLE;
            coarse_code     <= 5'd0;
            fine_code       <= 5'd0;
            coarse          <= 32'd0;
            fine            <= 32'd0;
            sel_q           <= 1'b0;
            lock_q          <= 1'b0;
            lol_q           <= 1'b0;
            cal_fail_q      <= 1'b0;
            selftest_fail_q <= 1'b0;
            first_lock      <= 1'b0;
            test_armed      <= 1'b0;
            age             <= 3'd0;
            sar_bit         <= 3'd0;
            sar_result      <= 5'd0;
            pass            <= 1'b0;
            rerun           <= 1'b0;
            judge_count     <= 2'd0;
            judge_ones      <= 2'd0;
            vote_prev       <= 1'b0;
            vote_valid      <= 1'b0;
            move_prev       <= 1'b0;
            move_valid      <= 1'b0;
            reversals       <= 1'b0;
            walk_phase      <= WALK_CLEAR;
            walk_up         <= 1'b0;
            walk_moves      <= 4'd0;
            test_phase      <= TEST_MOVE;
            test_down       <= 1'b0;
            history         <= 14'd0;
        end else begin
            state           <= state_next;
            coarse_code     <= coarse_next;
            fine_code       <= fine_next;
            coarse          <= (32'd1 << coarse_next) - 32'd1;
            fine            <= (32'd1 << fine_next) - 32'd1;
            sel_q           <= sel_next;
            lock_q          <= lock_next;
            lol_q           <= lol_next;
            cal_fail_q      <= cal_fail_next;
            selftest_fail_q <= selftest_fail_next;
            first_lock      <= first_lock_next;
            test_armed      <= test_armed_next;
            age             <= age_next;
            sar_bit         <= sar_bit_next;
            sar_result      <= sar_result_next;
            pass            <= pass_next;
            rerun           <= rerun_next;
            judge_count     <= judge_count_next;
            judge_ones      <= judge_ones_next;
            vote_prev       <= vote_prev_next;
            vote_valid      <= vote_valid_next;
            move_prev       <= move_prev_next;
            move_valid      <= move_valid_next;
            reversals       <= reversals_next;
            walk_phase      <= walk_phase_next;
            walk_up         <= walk_up_next;
            walk_moves      <= walk_moves_next;
            test_phase      <= test_phase_next;
            test_down       <= test_down_next;
            history         <= history_next;
        end
    end

    assign sel           = sel_q;
    assign lock          = lock_q;
    assign lol           = lol_q;
    assign cal_fail      = cal_fail_q;
    assign selftest_fail = selftest_fail_q;

    // -------------------------------------------------------------------------
    // Read port
    // -------------------------------------------------------------------------

    always_comb begin
        case (reg_addr)
            ADDR_CTRL:          reg_rdata = {4'd0, ctrl};
            ADDR_STATUS:        reg_rdata = {state, selftest_fail_q, cal_fail_q, lol_q, lock_q};
            ADDR_COARSE:        reg_rdata = {3'd0, coarse_code};
            ADDR_FINE:          reg_rdata = {3'd0, fine_code};
            ADDR_CARRY_K:       reg_rdata = {3'd0, carry_k};
            ADDR_INTERVAL:      reg_rdata = {5'd0, interval};
            ADDR_MON_PERSIST:   reg_rdata = mon_persist;
            ADDR_PRESET_COARSE: reg_rdata = {3'd0, preset_coarse};
            ADDR_PRESET_FINE:   reg_rdata = {3'd0, preset_fine};
            ADDR_PRESET_SEL:    reg_rdata = {7'd0, preset_sel};
            default:            reg_rdata = 8'd0;
        endcase
    end

endmodule
