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
    localparam logic [3:0] KSEARCH  = 4'd11;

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
    localparam logic [3:0] ADDR_CHECKS        = 4'd10;

    localparam logic [1:0] WALK_CLEAR = 2'd0;
    localparam logic [1:0] WALK_FIRST = 2'd1;
    localparam logic [1:0] WALK_MOVE  = 2'd2;

    localparam logic [1:0] TEST_MOVE  = 2'd0;
    localparam logic [1:0] TEST_TRIP  = 2'd1;
    localparam logic [1:0] TEST_CLEAR = 2'd2;
    localparam logic [1:0] TEST_NAMED = 2'd3;

    localparam logic [3:0] WALK_LIMIT  = 4'd4;
    localparam logic [4:0] WALK_STEP   = 5'd2;
    localparam logic [2:0] SETTLE_WAIT = 3'd3;
    localparam logic [4:0] CARRY_LOW   = 5'd3;
    localparam logic [4:0] TEST_TOP    = 5'd27;
    localparam logic [4:0] TEST_STEP   = 5'd4;
    localparam logic [4:0] TEST_HALF   = 5'd2;
    localparam logic [4:0] K_MIN       = 5'd1;
    localparam logic [4:0] K_MAX       = 5'd24;
    localparam logic [4:0] K_BELOW     = 5'd3;
    localparam logic [4:0] K_ABOVE     = 5'd4;
    localparam logic [4:0] K_SPLIT     = 5'd15;
    localparam logic [2:0] INTERVAL_MIN = 3'd3;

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

    logic       k_store;
    logic [4:0] k_measured;
    logic [3:0] persist_window, persist_hits;

    assign persist_window = (reg_wdata[7:4] == 4'd0) ? 4'd1 : reg_wdata[7:4];
    assign persist_hits   = (reg_wdata[3:0] == 4'd0)         ? 4'd1
                          : (reg_wdata[3:0] > persist_window) ? persist_window
                          : reg_wdata[3:0];

    // The register block is reset by rst_n itself, so that a write in the two
    // cycles before the sequencer leaves reset is kept. Its flops change only
    // on a write. A start written then is held and acted on at release.
    // INTERVAL, CARRY_K and MON_PERSIST are held to their legal ranges, so they
    // read back as used. An interval below 3 decides on a stale sample at the
    // longest codes at ss (10.23 ns from the code write to EARLY), K = 0 or above
    // 24 makes a carry loop, no hit at all trips the monitor every cycle and more
    // hits than the window holds never trip it.
    // A host write takes precedence over the carry size search.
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
                    ADDR_CARRY_K:       carry_k       <= (reg_wdata < {3'd0, K_MIN}) ? K_MIN
                                                       : (reg_wdata > {3'd0, K_MAX}) ? K_MAX
                                                       : reg_wdata[4:0];
                    ADDR_INTERVAL:      interval      <= (reg_wdata[2:0] < INTERVAL_MIN) ? INTERVAL_MIN
                                                       : reg_wdata[2:0];
                    ADDR_MON_PERSIST:   mon_persist   <= {persist_window, persist_hits};
                    ADDR_PRESET_COARSE: preset_coarse <= reg_wdata[4:0];
                    ADDR_PRESET_FINE:   preset_fine   <= reg_wdata[4:0];
                    ADDR_PRESET_SEL:    preset_sel    <= reg_wdata[0];
                    default: ;
                endcase
            end
            if (k_store && !(reg_write && reg_addr == ADDR_CARRY_K))
                carry_k <= k_measured;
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
    logic        mon_armed, mon_armed_next;
    logic        test_armed, test_armed_next;
    logic        test_done, test_done_next;
    logic [4:0]  test_coarse, test_coarse_next;
    logic        k_kept, k_kept_next;
    logic        measure_k, measure_k_next;
    logic        trip_q, trip_next;
    logic        k_lower, k_lower_next;
    logic signed [7:0] k_base, k_base_next;
    logic [4:0]  k_fine, k_fine_next;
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

    // the bit under test of a successive approximation, as a mask
    function automatic logic [4:0] sar_mask(input logic [2:0] bit_index);
        sar_mask = 5'd1 << bit_index;
    endfunction

    logic               decide;
    logic               age_clear;
    logic               coarse_allowed;
    logic               step_ready;
    logic               flagged;
    logic               monitored;
    logic               trip;
    logic               bottom;
    logic               fine_low;
    logic               searched;
    logic               missed;
    logic               k_valid;
    logic signed [7:0]  k_crossing;
    logic signed [7:0]  k_size;
    logic [4:0]         k_next_bit;
    logic [4:0]         k_trial_early;
    logic [4:0]         k_trial_late;
    logic [14:0]        window_mask;
    logic [14:0]        history_shift;
    logic [4:0]         sar_kept;
    logic [4:0]         sar_trial;
    logic [4:0]         test_entry;
    logic               test_down_now;
    logic               test_ready;
    logic               test_miss;
    logic [4:0]         test_code;
    logic signed [7:0]  moved;
    logic               range_end;
    logic               reversal;
    logic               start_write;
    logic [3:0]         start_data;

    // Entries that several states make. A state names its entry in `entry`,
    // and one block after the state case writes that entry's first values, so
    // that every state enters the same way.
    localparam logic [1:0] ENTRY_NONE  = 2'd0;
    localparam logic [1:0] ENTRY_CSAR  = 2'd1;
    localparam logic [1:0] ENTRY_FSAR  = 2'd2;
    localparam logic [1:0] ENTRY_TRACK = 2'd3;

    logic [1:0] entry;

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
        mon_armed_next     = mon_armed;
        test_armed_next    = test_armed;
        test_done_next     = test_done;
        test_coarse_next   = test_coarse;
        k_kept_next        = k_kept;
        measure_k_next     = measure_k;
        k_lower_next       = k_lower;
        k_base_next        = k_base;
        k_fine_next        = k_fine;
        k_store            = 1'b0;
        missed             = 1'b0;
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
        entry              = ENTRY_NONE;

        // REACQ and the update_en waits let age run past N-1, so a decision
        // is due at any age from N-1 up
        decide         = (age >= interval - 3'd1);
        coarse_allowed = !first_lock || upd_s;
        step_ready     = decide && coarse_allowed;
        flagged        = mon_early_s || mon_late_s;
        sar_kept       = early_s ? (sar_result | sar_mask(sar_bit)) : sar_result;
        sar_trial      = sar_kept | sar_mask(sar_bit - 3'd1);

        // Self-test: each phase moves the coarse code to its place from the code
        // at the test's entry, saved with its first move, once update_en allows
        // (the last decision moves nothing, so it does not wait), and checks the
        // flags that the code before it set: two units, the flag of that
        // direction; four units, either flag; the entry code, neither.
        test_entry     = (test_phase == TEST_MOVE) ? coarse_code : test_coarse;
        test_down_now  = (test_phase == TEST_MOVE) ? (coarse_code > TEST_TOP) : test_down;
        case (test_phase)
            TEST_MOVE: begin
                test_ready = upd_s;
                test_miss  = 1'b0;
                test_code  = test_down_now ? test_entry - TEST_HALF : test_entry + TEST_HALF;
            end
            TEST_NAMED: begin
                test_ready = decide && upd_s;
                test_miss  = test_down ? !mon_early_s : !mon_late_s;
                test_code  = test_down ? test_entry - TEST_STEP : test_entry + TEST_STEP;
            end
            TEST_TRIP: begin
                test_ready = decide && upd_s;
                test_miss  = !flagged;
                test_code  = test_entry;
            end
            default: begin
                test_ready = decide;
                test_miss  = flagged;
                test_code  = test_entry;
            end
        endcase

        // A calibration at coarse 0 whose first fine trial reads late ends below
        // fine 16, where the carry size search has no neighbour, so it reruns at once.
        fine_low       = measure_k ? (sar_bit == 3'd4 && !early_s && !pass)
                                   : (sar_bit == 3'd0 && sar_kept <= CARRY_LOW);
        bottom         = (coarse_code == 5'd0) && fine_low && !rerun;
        searched       = (sar_bit == 3'd0) && measure_k
                         && ((sar_kept <= K_SPLIT) ? (coarse_code != 5'd0) : (coarse_code != 5'd31));

        // next trial for either reading, so that EARLY only selects
        k_next_bit     = (sar_bit == 3'd0) ? 5'd0 : sar_mask(sar_bit - 3'd1);
        k_trial_early  = clamp_code(k_base + $signed({3'd0, sar_result | sar_mask(sar_bit)
                                                      | k_next_bit}));
        k_trial_late   = clamp_code(k_base + $signed({3'd0, sar_result | k_next_bit}));

        // carry size from the crossing found one coarse unit away
        k_crossing     = k_base + $signed({3'd0, sar_kept});
        k_valid        = (sar_kept != 5'd0) && (sar_kept != 5'd7)
                         && (k_crossing >= 8'sd1) && (k_crossing <= 8'sd30);
        k_size         = k_lower ? k_crossing - $signed({3'd0, k_fine})
                                 : $signed({3'd0, k_fine}) - k_crossing;
        k_measured     = (k_size < $signed({3'd0, K_MIN})) ? K_MIN
                       : (k_size > $signed({3'd0, K_MAX})) ? K_MAX : k_size[4:0];
        moved          = early_s ? $signed({3'd0, fine_code}) + 8'sd1
                                 : $signed({3'd0, fine_code}) - 8'sd1;
        range_end      = early_s ? (fine_code == 5'd31 && coarse_code == 5'd31)
                                 : (fine_code == 5'd0 && coarse_code == 5'd0);
        reversal       = move_valid && (move_prev != early_s);

        // monitor window of W cycles, H hits trip it
        // The monitor acts in TRACK as in LOCKED once armed, which every lock
        // does and a failed self-test undoes. The hit count is registered and
        // acted on one edge later, because the count over 15 bits into the
        // next-state logic does not fit one cycle.
        monitored     = (state == TRACK || state == LOCKED) && mon_armed;
        window_mask   = 15'h7fff >> (4'd15 - mon_persist[7:4]);
        history_shift = {history, flagged} & window_mask;
        trip_next     = monitored && (count_ones(history_shift) >= mon_persist[3:0]);
        trip          = monitored && trip_q;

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
                        sel_next       = (judge_ones + {1'b0, judge_s}) < 2'd2;
                        pass_next      = 1'b0;
                        rerun_next     = 1'b0;
                        measure_k_next = 1'b1;
                        entry = ENTRY_CSAR;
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
                        coarse_next  = sar_trial;
                    end else if (sar_kept == 5'd31) begin
                        missed = 1'b1;
                    end else if (sar_kept == 5'd0) begin
                        state_next  = CZERO;
                        coarse_next = 5'd0;
                    end else begin
                        coarse_next = sar_kept;
                        entry = ENTRY_FSAR;
                    end
                end
            end

            CZERO: begin
                if (step_ready) begin
                    age_clear = 1'b1;
                    if (early_s)
                        entry = ENTRY_FSAR;
                    else
                        missed = 1'b1;
                end
            end

            // first SEL up from coarse 0 after both SARs missed
            // The fine range spans about two coarse units, so the fine SAR at the
            // last early code ends at the crossing or within a step of it.
            CWALK: begin
                if (step_ready) begin
                    age_clear = 1'b1;
                    if (early_s && walk_moves != WALK_LIMIT) begin
                        coarse_next     = coarse_code + WALK_STEP;
                        walk_moves_next = walk_moves + 4'd1;
                    end else if (early_s || coarse_code == 5'd0) begin
                        cal_fail_next = 1'b1;
                        state_next    = IDLE;
                    end else begin
                        coarse_next = coarse_code - WALK_STEP;
                        entry = ENTRY_FSAR;
                    end
                end
            end

            // fine successive approximation
            // A lock at coarse 0 low in the fine range leaves no room to track
            // down, so SEL is inverted and the coarse SAR runs once more.
            FSAR: begin
                if (decide && !((bottom || searched) && !coarse_allowed)) begin
                    age_clear       = 1'b1;
                    sar_result_next = sar_kept;
                    if (bottom) begin
                        sel_next       = !sel_q;
                        rerun_next     = 1'b1;
                        measure_k_next = 1'b1;
                        entry = ENTRY_CSAR;
                    end else if (sar_bit != 3'd0) begin
                        sar_bit_next = sar_bit - 3'd1;
                        fine_next    = sar_trial;
                    end else if (searched) begin
                        // below, the window holds K from the register's K - 3 up,
                        // above, from K + 4 down, both searched upward in fine code
                        k_fine_next     = sar_kept;
                        k_lower_next    = (sar_kept <= K_SPLIT);
                        if (sar_kept <= K_SPLIT) begin
                            k_base_next = $signed({3'd0, sar_kept}) + $signed({3'd0, carry_k})
                                          - $signed({3'd0, K_BELOW});
                            coarse_next = coarse_code - 5'd1;
                        end else begin
                            k_base_next = $signed({3'd0, sar_kept}) - $signed({3'd0, carry_k})
                                          - $signed({3'd0, K_ABOVE});
                            coarse_next = coarse_code + 5'd1;
                        end
                        fine_next       = clamp_code(k_base_next + 8'sd4);
                        state_next      = KSEARCH;
                        sar_bit_next    = 3'd2;
                        sar_result_next = 5'd0;
                    end else begin
                        fine_next   = sar_kept;
                        k_kept_next = k_kept || measure_k;
                        entry = ENTRY_TRACK;
                    end
                end
            end

            // carry size search one coarse unit away, three bits
            KSEARCH: begin
                if (step_ready) begin
                    age_clear       = 1'b1;
                    sar_result_next = sar_kept;
                    if (sar_bit != 3'd0) begin
                        sar_bit_next = sar_bit - 3'd1;
                        fine_next    = early_s ? k_trial_early : k_trial_late;
                    end else begin
                        k_store     = k_valid;
                        k_kept_next = !k_valid;
                        coarse_next = k_lower ? coarse_code + 5'd1 : coarse_code - 5'd1;
                        fine_next   = k_fine;
                        entry = ENTRY_TRACK;
                    end
                end
            end

            // bang-bang tracking with carry
            // Once armed, the monitor acts in TRACK as in LOCKED, so that an error
            // that keeps growing before two reversals leads to reacquisition.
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
                        // lock is asserted before the self-test, which waits for
                        // update_en and runs once, at a cold start's first lock
                        if (state == TRACK && reversal) begin
                            if (!reversals) begin
                                reversals_next = 1'b1;
                            end else begin
                                // the monitor is armed at every lock
                                lock_next       = 1'b1;
                                first_lock_next = 1'b1;
                                mon_armed_next  = 1'b1;
                                lol_next        = 1'b0;
                                state_next      = LOCKED;
                                if (test_armed) begin
                                    test_armed_next = 1'b0;
                                    state_next      = SELFTEST;
                                    test_phase_next = TEST_MOVE;
                                end
                            end
                        end
                    end
                end
                if (monitored && !trip)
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
                        measure_k_next = 1'b0;
                        entry = ENTRY_FSAR;
                    end
                end
            end

            // coarse step of two, then four, and restore
            // Every coarse move here waits for update_en, even before the first lock.
            // The half step must trip the flag of its own direction. The whole step
            // can come near half a period at ss, where either flag may trip, so
            // either counts there. The test ends in tracking with lock low, so lock
            // rises again only after two reversals at the restored codes.
            SELFTEST: begin
                if (test_ready) begin
                    age_clear = 1'b1;
                    if (test_miss)
                        selftest_fail_next = 1'b1;
                    case (test_phase)
                        TEST_MOVE: begin
                            test_coarse_next = coarse_code;
                            test_down_next   = test_down_now;
                            coarse_next      = test_code;
                            test_phase_next  = TEST_NAMED;
                        end
                        TEST_NAMED: begin
                            coarse_next     = test_code;
                            test_phase_next = TEST_TRIP;
                        end
                        TEST_TRIP: begin
                            coarse_next     = test_code;
                            test_phase_next = TEST_CLEAR;
                        end
                        default: begin
                            // A failed test leaves the monitor disarmed until the next lock.
                            if (test_miss || selftest_fail_q)
                                mon_armed_next = 1'b0;
                            test_done_next = 1'b1;
                            lock_next      = 1'b0;
                            coarse_next    = test_code;
                            entry          = ENTRY_TRACK;
                        end
                    endcase
                end
            end

            default: begin
                state_next = IDLE;
            end

        endcase

        // A SAR that found no crossing inverts SEL once. A second miss walks the
        // first SEL, because a line several periods long can make every trial of
        // both SARs read alike. A miss in the bottom-of-range rerun goes back to
        // the first SEL, whose crossing lay at coarse 0, and runs the fine SAR there.
        if (missed) begin
            sel_next = !sel_q;
            if (pass) begin
                state_next      = CWALK;
                coarse_next     = 5'd0;
                fine_next       = 5'd0;
                walk_moves_next = 4'd0;
            end else begin
                pass_next = 1'b1;
                if (rerun) begin
                    coarse_next = 5'd0;
                    entry = ENTRY_FSAR;
                end else begin
                    entry = ENTRY_CSAR;
                end
            end
        end

        // first values of the entry named above
        case (entry)
            ENTRY_CSAR: begin
                state_next      = CSAR;
                coarse_next     = 5'd16;
                fine_next       = 5'd0;
                sar_bit_next    = 3'd4;
                sar_result_next = 5'd0;
            end
            ENTRY_FSAR: begin
                state_next      = FSAR;
                fine_next       = 5'd16;
                sar_bit_next    = 3'd4;
                sar_result_next = 5'd0;
            end
            ENTRY_TRACK: begin
                state_next      = TRACK;
                vote_valid_next = 1'b0;
                move_valid_next = 1'b0;
                reversals_next  = 1'b0;
            end
            default: ;
        endcase

        // a CTRL write, or one held over the reset release, overrides the sequencer
        // A stop keeps the codes, and a stop during the self-test keeps those of
        // its entry.
        start_write = ctrl_write || held_start;
        start_data  = ctrl_write ? reg_wdata[3:0] : ctrl;
        if (start_write) begin
            lock_next    = 1'b0;
            history_next = 14'd0;
            if (!start_data[CTRL_START]) begin
                state_next = IDLE;
                if (state == SELFTEST)
                    coarse_next = test_entry;
            end else begin
                cal_fail_next      = 1'b0;
                selftest_fail_next = 1'b0;
                lol_next           = 1'b0;
                first_lock_next    = 1'b0;
                mon_armed_next     = 1'b0;
                test_armed_next    = 1'b0;
                test_done_next     = 1'b0;
                k_kept_next        = 1'b0;
                measure_k_next     = 1'b0;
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
            mon_armed       <= 1'b0;
            test_armed      <= 1'b0;
            test_done       <= 1'b0;
            test_coarse     <= 5'd0;
            k_kept          <= 1'b0;
            measure_k       <= 1'b0;
            trip_q          <= 1'b0;
            k_lower         <= 1'b0;
            k_base          <= 8'sd0;
            k_fine          <= 5'd0;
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
            mon_armed       <= mon_armed_next;
            test_armed      <= test_armed_next;
            test_done       <= test_done_next;
            test_coarse     <= test_coarse_next;
            k_kept          <= k_kept_next;
            measure_k       <= measure_k_next;
            trip_q          <= trip_next;
            k_lower         <= k_lower_next;
            k_base          <= k_base_next;
            k_fine          <= k_fine_next;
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
            ADDR_CHECKS:        reg_rdata = {5'd0, test_done, state == SELFTEST, k_kept};
            default:            reg_rdata = 8'd0;
        endcase
    end

endmodule
