// Unit testbench of the control logic

`timescale 1ns / 1ps

module cindel_control_tb;

    localparam real REFERENCE_HZ     = 40.0e6;
    localparam real TOP_CENTRE_HZ    = 1300.0e6;
    localparam real BAND_STEP        = 0.15;
    localparam real REACH_HIGH       = 1.187;
    localparam real REACH_LOW        = 0.762;
    localparam int  SETTLE_CYCLES    = 24;
    localparam int  COLD_START_LIMIT = 480;
    localparam int  STATE_SEARCH     = 2;
    localparam int  STATE_ACQUIRE    = 4;
    localparam int  STATE_HALT       = 7;
    localparam int  ACQUIRE_CYCLES   = 160;
    localparam int  HOLDOFF_LIMIT    = 160;
    localparam int  PHASES           = 48;

    logic       clk_ref = 1'b0;
    logic       rst_n = 1'b0;
    logic       fb = 1'b0;
    logic       near = 1'b0;
    logic       reg_write = 1'b0;
    logic [2:0] reg_address = 3'd0;
    logic [7:0] reg_write_data = 8'd0;
    logic [7:0] reg_read_data;
    logic [3:0] band;
    logic [4:0] icp;
    logic [4:0] ratio;
    logic       preset;
    logic       bias_en;
    logic       clk_enable;
    logic       lock;
    logic       lol;
    logic       cal_fail;
    logic       ratio_err;
    logic       assist_up;
    logic       assist_down;

    cindel_control dut (
        .clk_ref        (clk_ref),
        .rst_n          (rst_n),
        .fb             (fb),
        .near           (near),
        .reg_write      (reg_write),
        .reg_address    (reg_address),
        .reg_write_data (reg_write_data),
        .reg_read_data  (reg_read_data),
        .band           (band),
        .icp            (icp),
        .ratio          (ratio),
        .preset         (preset),
        .bias_en        (bias_en),
        .clk_enable     (clk_enable),
        .lock           (lock),
        .lol            (lol),
        .cal_fail       (cal_fail),
        .ratio_err      (ratio_err),
        .assist_up      (assist_up),
        .assist_down    (assist_down)
    );

    // Run the 40 MHz reference
    always #12.5 clk_ref = ~clk_ref;

    // Loop stand-in. Band centres come from a table, by default falling as
    // 1/(1 + 0.15 band) from the top band, scaled per case for a spread, or
    // read from the vco bench's centres at a corner. With the preset closed the
    // ring runs at its centre; with it open the loop reaches N fref within the
    // band's reach (-23.8 %, +18.7 %) and holds the window after 24 quiet cycles.
    real scale = 1.0;
    real centre_table [16];
    string centre_source = "stand-in";
    bit  never_near = 1'b0;
    int  kick_cycles = 0;
    int  quiet_cycles = 0;
    real start_delay_ns = 0.0;
    real vco_hz;
    real half_period_ns;

    function automatic real band_centre(input int code);
        return scale * centre_table[code];
    endfunction

    // Fill the table with the stand-in's own centres
    task automatic use_standin_centres();
        for (int code = 0; code < 16; code++) begin
            centre_table[code] = TOP_CENTRE_HZ / (1.0 + BAND_STEP * code);
        end
        centre_source = "stand-in";
    endtask

    // Read the 16 centres of a corner, in MHz, after one heading line. A
    // missing or garbled file ends the run, so it can never pass.
    task automatic read_centres(input string corner);
        string folder;
        string path;
        string heading;
        string name;
        real   value;
        int    file;
        int    items;
        if (!$value$plusargs("cases=%s", folder)) folder = "tests/cases";
        path = $sformatf("%s/band_centres_%s.txt", folder, corner);
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("FATAL cannot open %s", path);
            $finish;
        end
        items = $fgets(heading, file);
        for (int code = 0; code < 16; code++) begin
            items = $fscanf(file, "%s = %f\n", name, value);
            if (items != 2 || name != $sformatf("centre_b%0d_mhz", code) || !(value > 0.0)) begin
                $display("FATAL %s: no centre_b%0d_mhz line", path, code);
                $finish;
            end
            centre_table[code] = value * 1.0e6;
        end
        $fclose(file);
        scale         = 1.0;
        centre_source = path;
    endtask

    initial use_standin_centres();

    function automatic bit reachable(input int code, input int divide);
        real target_hz;
        target_hz = divide * REFERENCE_HZ;
        return target_hz <= REACH_HIGH * band_centre(code) && target_hz >= REACH_LOW * band_centre(code);
    endfunction

    always @* begin
        if (preset) begin
            vco_hz = band_centre(band);
        end else if (ratio * REFERENCE_HZ > REACH_HIGH * band_centre(band)) begin
            vco_hz = REACH_HIGH * band_centre(band);
        end else if (ratio * REFERENCE_HZ < REACH_LOW * band_centre(band)) begin
            vco_hz = REACH_LOW * band_centre(band);
        end else begin
            vco_hz = ratio * REFERENCE_HZ;
        end
        half_period_ns = 0.5e9 * ratio / vco_hz;
    end

    // Divide the ring, stopped while the bias is off. The first edge after the
    // bias rises waits start_delay_ns more, which sets the phase of fb against
    // the reference for the whole run.
    always begin
        fb = 1'b0;
        wait (bias_en === 1'b1);
        #(start_delay_ns);
        while (bias_en === 1'b1) begin
            #(half_period_ns) fb = ~fb;
        end
    end

    // Raise the window flag once the loop has settled
    logic [3:0] last_band;
    logic [4:0] last_ratio;

    // A glitch, once armed, drops the flag for glitch_low cycles after it has
    // been back for glitch_back cycles, without disturbing the loop.
    bit glitch_armed = 1'b0;
    bit glitch_seen = 1'b0;
    int glitch_back = 2;
    int glitch_low = 6;
    int mask_cycles = 0;

    always @(posedge clk_ref) begin
        if (bias_en !== 1'b1 || preset || band != last_band || ratio != last_ratio
            || kick_cycles > 0 || !reachable(band, ratio)) begin
            quiet_cycles = 0;
        end else begin
            quiet_cycles = quiet_cycles + 1;
        end
        if (kick_cycles > 0) begin
            kick_cycles = kick_cycles - 1;
        end
        if (glitch_armed && quiet_cycles == SETTLE_CYCLES + glitch_back) begin
            mask_cycles  = glitch_low;
            glitch_armed = 1'b0;
            glitch_seen  = 1'b1;
        end
        last_band  = band;
        last_ratio = ratio;
        near <= #2 !never_near && mask_cycles == 0 && quiet_cycles >= SETTLE_CYCLES;
        if (mask_cycles > 0) begin
            mask_cycles = mask_cycles - 1;
        end
    end

    // Case bookkeeping
    int passed = 0;
    int failed = 0;
    int case_errors = 0;
    string case_name;

    task automatic begin_case(input string name);
        case_name   = name;
        case_errors = 0;
        $display("case %s", name);
    endtask

    task automatic end_case();
        if (case_errors == 0) begin
            passed++;
            $display("PASS %s", case_name);
        end else begin
            failed++;
            $display("FAIL %s (%0d errors)", case_name, case_errors);
        end
    endtask

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            case_errors++;
            $display("  error at %0.1f ns: %s", $realtime, message);
        end
    endtask

    // Register access on the falling edge, taken on the next rising edge
    task automatic write_register(input logic [2:0] address, input logic [7:0] data);
        @(negedge clk_ref);
        reg_write      = 1'b1;
        reg_address    = address;
        reg_write_data = data;
        @(negedge clk_ref);
        reg_write      = 1'b0;
        reg_address    = 3'd0;
        reg_write_data = 8'd0;
    endtask

    task automatic read_register(input logic [2:0] address, output logic [7:0] data);
        @(negedge clk_ref);
        reg_address = address;
        #1 data = reg_read_data;
        reg_address = 3'd0;
    endtask

    // Reset with a loop of the given spread, then write the ratio during bias
    task automatic cold_start(input real spread, input int divide);
        scale        = spread;
        never_near   = 1'b0;
        kick_cycles  = 0;
        glitch_armed = 1'b0;
        mask_cycles  = 0;
        rst_n        = 1'b0;
        repeat (4) @(posedge clk_ref);
        @(negedge clk_ref) rst_n = 1'b1;

        // Write once the reset release has passed its two flops
        repeat (2) @(posedge clk_ref);
        write_register(3'd0, divide[7:0]);
    endtask

    task automatic wait_for_lock(input int limit, output int cycles);
        cycles = 0;
        while (lock !== 1'b1 && cycles < limit) begin
            @(posedge clk_ref);
            cycles++;
        end
    endtask

    task automatic wait_for_halt(input int limit, output int cycles);
        cycles = 0;
        while (dut.sequencer.state !== STATE_HALT && cycles < limit) begin
            @(posedge clk_ref);
            cycles++;
        end
    endtask

    // Nearest band centre whose window holds N, from the stand-in's own table
    function automatic int expected_band(input int divide);
        real best;
        int  choice;
        real centre;
        real target_hz;
        choice    = -1;
        best      = 1.0e12;
        target_hz = divide * REFERENCE_HZ;
        for (int code = 0; code < 16; code++) begin
            centre = band_centre(code);
            if (0.85 * centre <= target_hz && target_hz <= 1.06 * centre
                && (centre > target_hz ? centre - target_hz : target_hz - centre) < best) begin
                best   = centre > target_hz ? centre - target_hz : target_hz - centre;
                choice = code;
            end
        end
        return choice;
    endfunction

    // Round 704 N / M, the pump code at the centre being 22
    function automatic int rounded_code(input int divide, input int centre);
        return (1408 * divide + centre) / (2 * centre);
    endfunction

    // Window of a band's true centre, as the logic's window but in real numbers
    function automatic bit holds(input int code, input int divide);
        real target_hz;
        target_hz = divide * REFERENCE_HZ;
        return 0.85 * band_centre(code) <= target_hz && target_hz <= 1.06 * band_centre(code);
    endfunction

    // Band centre on the count's scale, M = 32 fc / fref
    function automatic real true_count_centre(input int code);
        return 32.0 * band_centre(code) / REFERENCE_HZ;
    endfunction

    // Judge a lock at a ratio: a band whose window holds it, the code from the
    // band's own count, and a count of that band at this ratio, so within one
    // count (N on the scale of M) of its true centre
    task automatic judge_lock(input int divide, input string label);
        int  centre;
        real error;
        centre = dut.band_search.chosen_centre;
        error  = centre - true_count_centre(band);
        check(lock === 1'b1, $sformatf("%s: no lock, cal_fail %b, band %0d, M %0d", label, cal_fail, band,
                                       centre));
        if (lock === 1'b1) begin
            check(ratio == divide, $sformatf("%s: ratio %0d, not %0d", label, ratio, divide));
            check(holds(band, divide), $sformatf("%s: band %0d at %0.1f MHz does not hold %0d", label, band,
                                                 band_centre(band) / 1.0e6, divide));
            check(icp == rounded_code(divide, centre),
                  $sformatf("%s: code %0d for N %0d and M %0d", label, icp, divide, centre));
            check(error < divide && error > -divide,
                  $sformatf("%s: M %0d for band %0d, whose centre counts %0.1f", label, centre, band,
                            true_count_centre(band)));
            check(preset === 1'b0 && cal_fail === 1'b0, $sformatf("%s: preset or cal_fail high in lock", label));
        end
    endtask

    // Check every count that the search takes, on the search's own terms, not
    // only the chosen one. A count of fb edges over 32 cycles reads one low or
    // one high by phase, so M lies within N of the counted band's true centre.
    bit watch_counts = 1'b1;

    always @(posedge clk_ref) begin
        if (watch_counts && dut.band_search.searching && dut.frequency_counter.done
            && !dut.band_search.count_start && !dut.band_search.start && !dut.band_search.clear) begin
            check(dut.frequency_counter.centre - true_count_centre(dut.band_search.band) < ratio
                  && true_count_centre(dut.band_search.band) - dut.frequency_counter.centre < ratio,
                  $sformatf("count of band %0d at N %0d gave M %0d, whose centre counts %0.1f",
                            dut.band_search.band, ratio, dut.frequency_counter.centre,
                            true_count_centre(dut.band_search.band)));
        end
    end

    // The band moves only while the preset holds vtune. The preset is
    // sampled on the falling edge before, so a move on the edge that closes
    // it counts as a move with the preset open.
    logic preset_at_fall = 1'b1;

    always @(negedge clk_ref) preset_at_fall = preset;

    always @(band) begin
        if (rst_n === 1'b1 && dut.reset_n === 1'b1 && preset_at_fall !== 1'b1) begin
            check(1'b0, $sformatf("band moved to %0d with the preset open", band));
        end
    end

    // Count acquisitions that ran out of time
    int acquire_expired = 0;

    always @(posedge clk_ref) begin
        if (dut.sequencer.state == STATE_ACQUIRE && dut.sequencer.timer == ACQUIRE_CYCLES - 1) begin
            acquire_expired++;
        end
    end

    task automatic wait_for_state(input int state, input int limit, output int cycles);
        cycles = 0;
        while (dut.sequencer.state != state && cycles < limit) begin
            @(posedge clk_ref);
            cycles++;
        end
    endtask

    // Watch every change of ratio during a walk
    bit  watch_walk = 1'b0;
    int  last_seen_ratio;
    int  highest_ratio;
    int  lowest_ratio;
    int  steps;
    real last_fall_ns;
    bit  lock_dropped;
    bit  clock_dropped;

    int  window_held = 0;

    always @(negedge clk_ref) last_fall_ns = $realtime;

    // Count the window flag as the walker samples it, and check that a step
    // ends only after 8 held cycles
    int  window_missed = 0;
    real bias_rise_ns = 0.0;

    real search_ns = 0.0;

    always @(posedge bias_en) bias_rise_ns = $realtime;

    always @(dut.sequencer.state) begin
        if (dut.sequencer.state == STATE_SEARCH) search_ns = $realtime;
    end

    always @(posedge clk_ref) begin
        window_held   = dut.near_sync ? window_held + 1 : 0;
        window_missed = (dut.near_sync || dut.holdoff) ? 0 : window_missed + 1;
    end

    // Check lock after 32 held windows and LOL after 4 misses outside a step
    always @(posedge lock) begin
        check(window_held >= 32, $sformatf("lock after %0d held windows", window_held));
    end

    always @(posedge lol) begin
        check(window_missed >= 4 && window_missed <= 6,
              $sformatf("LOL after %0d missed windows", window_missed));
    end

    always @(dut.ratio_walker.state) begin
        if (watch_walk && dut.ratio_walker.state == 0) begin
            check(window_held >= 8, $sformatf("step at ratio %0d ended after %0d held cycles",
                                              ratio, window_held));
        end
    end

    always @(ratio) begin
        if (watch_walk) begin
            steps++;
            check(ratio == last_seen_ratio + 1 || ratio == last_seen_ratio - 1,
                  $sformatf("ratio stepped from %0d to %0d", last_seen_ratio, ratio));
            check($realtime == last_fall_ns && clk_ref == 1'b0,
                  $sformatf("ratio %0d not presented on a falling edge", ratio));
            if (ratio > highest_ratio) highest_ratio = ratio;
            if (ratio < lowest_ratio) lowest_ratio = ratio;
            last_seen_ratio = ratio;
        end
    end

    always @(posedge clk_ref) begin
        if (watch_walk) begin
            check(icp == rounded_code(ratio, dut.band_search.chosen_centre),
                  $sformatf("code %0d with ratio %0d and centre %0d", icp, ratio,
                            dut.band_search.chosen_centre));
            if (lock !== 1'b1) lock_dropped = 1'b1;
            if (clk_enable !== 1'b1) clock_dropped = 1'b1;
        end
    end

    task automatic start_watch();
        last_seen_ratio = ratio;
        highest_ratio   = ratio;
        lowest_ratio    = ratio;
        steps           = 0;
        lock_dropped    = 1'b0;
        clock_dropped   = 1'b0;
        watch_walk      = 1'b1;
    endtask

    // Search and lock at one ratio
    task automatic search_case(input int divide);
        int cycles;
        int choice;
        begin_case($sformatf("search_n%0d", divide));
        cold_start(1.0, divide);
        wait_for_lock(COLD_START_LIMIT, cycles);
        choice = expected_band(divide);
        check(lock === 1'b1, $sformatf("no lock within %0d cycles", COLD_START_LIMIT));
        check(band == choice, $sformatf("band %0d chosen, nearest centre is band %0d", band, choice));
        check(ratio == divide, $sformatf("ratio %0d presented", ratio));
        check(icp >= 19 && icp <= 23, $sformatf("pump code %0d outside 19 to 23", icp));
        check(icp == rounded_code(divide, dut.band_search.chosen_centre),
              $sformatf("pump code %0d for centre %0d", icp, dut.band_search.chosen_centre));
        check(preset === 1'b0 && bias_en === 1'b1 && cal_fail === 1'b0, "preset, bias or cal_fail wrong in lock");
        @(posedge clk_ref);
        check(clk_enable === 1'b1, "clk_enable low in lock");
        $display("  band %0d, code %0d, centre %0d, locked %0d cycles after the write",
                 band, icp, dut.band_search.chosen_centre, cycles);
        end_case();
    endtask

    // Calibration that cannot succeed
    task automatic cal_fail_case(input string name, input real spread, input int divide);
        int cycles;
        begin_case(name);
        cold_start(spread, divide);
        wait_for_halt(COLD_START_LIMIT, cycles);
        repeat (4) @(posedge clk_ref);
        check(cal_fail === 1'b1, "cal_fail not raised");
        check(preset === 1'b1, "preset not closed");
        check(lock === 1'b0 && clk_enable === 1'b0, "lock or clk_enable high");
        check(bias_en === 1'b1, "bias turned off");
        $display("  halted after %0d cycles in band %0d", cycles, band);
        end_case();
    endtask


    // Gate, lock and band after a write, until the band moves
    task automatic watch_gate(input int band_before, input int limit, output real gate_ns,
                              output real band_change_ns);
        int cycles;
        gate_ns        = -1.0;
        band_change_ns = -1.0;
        cycles         = 0;
        while (band_change_ns < 0.0 && cycles < limit) begin
            @(clk_enable or band or posedge clk_ref);
            if (clk_enable === 1'b0 && gate_ns < 0.0) gate_ns = $realtime;
            if (band != band_before && band_change_ns < 0.0) band_change_ns = $realtime;
            if (clk_ref) cycles++;
        end
    endtask

    // A ratio write at every cycle of one search at 28 restarts it at 14
    task automatic restart_sweep_case();
        int cycles;
        int search_cycles;
        int errors_before;
        int failed_writes;
        begin_case("restart_sweep_n28_to_n14");

        // Time one search
        cold_start(1.0, 28);
        wait_for_state(STATE_SEARCH, 200, cycles);
        search_cycles = 0;
        while (dut.sequencer.state == STATE_SEARCH && search_cycles < 1000) begin
            @(posedge clk_ref);
            search_cycles++;
        end
        $display("  one search at N = 28 lasts %0d cycles", search_cycles);

        // Write 14 at each cycle of it, and one either side
        failed_writes = 0;
        for (int offset = 0; offset <= search_cycles + 1; offset++) begin
            cold_start(1.0, 28);
            wait_for_state(STATE_SEARCH, 200, cycles);
            acquire_expired = 0;
            errors_before   = case_errors;
            repeat (offset) @(posedge clk_ref);
            write_register(3'd0, 8'd14);
            wait_for_lock(COLD_START_LIMIT, cycles);
            judge_lock(14, $sformatf("write %0d cycles into the search", offset));
            check(acquire_expired == 0, $sformatf("write %0d cycles into the search: ACQUIRE ran out %0d times",
                                                  offset, acquire_expired));
            if (case_errors > errors_before) failed_writes++;
        end
        $display("  %0d of %0d writes failed", failed_writes, search_cycles + 2);
        end_case();
    endtask

    // The window returns for 2 cycles after a step, then drops for 6
    task automatic walk_holdoff_case();
        int cycles;
        begin_case("walk_holdoff");
        cold_start(1.0, 21);
        wait_for_lock(COLD_START_LIMIT, cycles);
        start_watch();
        glitch_seen  = 1'b0;
        glitch_back  = 2;
        glitch_low   = 6;
        glitch_armed = 1'b1;
        write_register(3'd0, 8'd20);
        cycles = 0;
        while ((ratio != 5'd20 || dut.ratio_walker.state != 0) && cycles < 400) begin
            @(posedge clk_ref);
            cycles++;
        end
        repeat (20) @(posedge clk_ref);
        watch_walk = 1'b0;
        check(glitch_seen, "the window never dropped after the step");
        check(ratio == 5'd20 && steps == 1, $sformatf("walk to 20 ended at %0d after %0d steps", ratio, steps));
        check(!lock_dropped && !clock_dropped && lol === 1'b0, "lock or clk_enable dropped, or LOL set");
        end_case();
    endtask

    // The window never returns after a step: LOL once the hold-off gives up
    task automatic walk_holdoff_limit_case();
        int  cycles;
        real taken_ns;
        real step_ns;
        real lol_ns;
        begin_case("walk_holdoff_limit");
        cold_start(1.0, 21);
        wait_for_lock(COLD_START_LIMIT, cycles);
        write_register(3'd0, 8'd20);

        // Time the step from the rising edge that took the write, half a period before the task returns
        taken_ns = $realtime - 12.5;
        @(ratio);
        step_ns    = $realtime;
        check(step_ns - taken_ns >= 6 * 25.0 && step_ns - taken_ns <= 12 * 25.0,
              $sformatf("ratio presented %0.1f cycles after the write", (step_ns - taken_ns) / 25.0));
        $display("  ratio presented %0.1f cycles after the write was taken", (step_ns - taken_ns) / 25.0);
        never_near = 1'b1;
        cycles = 0;
        while (lol !== 1'b1 && cycles < 2 * HOLDOFF_LIMIT) begin
            @(posedge clk_ref);
            cycles++;
        end
        lol_ns = $realtime;
        check(lol === 1'b1, "no LOL after the hold-off gave up");
        check(lol_ns - step_ns >= HOLDOFF_LIMIT * 25.0 && lol_ns - step_ns <= (HOLDOFF_LIMIT + 10) * 25.0,
              $sformatf("LOL %0.1f cycles after the step", (lol_ns - step_ns) / 25.0));
        $display("  LOL %0.1f cycles after the step", (lol_ns - step_ns) / 25.0);
        never_near = 1'b0;
        end_case();
    endtask

    // A BAND write while locked gates clk_out, counts the band and acquires it
    task automatic band_write_locked_case();
        int  cycles;
        int  band_before;
        real write_ns;
        real gate_ns;
        real band_change_ns;
        begin_case("band_write_locked");
        cold_start(1.0, 21);
        wait_for_lock(COLD_START_LIMIT, cycles);
        band_before = band;
        write_register(3'd1, 8'h07);
        repeat (4) @(posedge clk_ref);
        check(lock === 1'b1 && clk_enable === 1'b1 && band == band_before, "BAND_OVERRIDE alone disturbed the lock");
        acquire_expired = 0;
        write_register(3'd2, 8'd3);
        write_ns = $realtime;
        watch_gate(band_before, 100, gate_ns, band_change_ns);
        check(gate_ns >= 0.0 && gate_ns - write_ns <= 3 * 25.0 && band_change_ns > gate_ns,
              $sformatf("clk_enable fell at %0.1f ns, band moved at %0.1f ns after the write", gate_ns - write_ns,
                        band_change_ns - write_ns));
        check(lock === 1'b0 && dut.walk === 1'b0, "lock or walk kept once the band moved");
        wait_for_lock(COLD_START_LIMIT, cycles);
        judge_lock(21, "after the write");
        check(band == 4'd3, $sformatf("locked in band %0d, not the written 3", band));
        check(lol === 1'b0, "LOL set by a band write");
        check(acquire_expired == 0, "ACQUIRE ran out");
        $display("  gated %0.1f ns and band moved %0.1f ns after the write, locked %0d cycles later",
                 gate_ns - write_ns, band_change_ns - write_ns, cycles);
        end_case();
    endtask

    // A BAND write during a walk ends the walk
    task automatic band_write_walk_case();
        int  cycles;
        int  band_before;
        real write_ns;
        real gate_ns;
        real band_change_ns;
        begin_case("band_write_during_walk");
        cold_start(1.0, 21);
        wait_for_lock(COLD_START_LIMIT, cycles);
        band_before = band;
        write_register(3'd1, 8'h07);
        write_register(3'd0, 8'd19);
        cycles = 0;
        while (ratio != 5'd20 && cycles < 100) begin
            @(posedge clk_ref);
            cycles++;
        end
        check(ratio == 5'd20 && lock === 1'b1, "the walk took no first step");
        acquire_expired = 0;
        write_register(3'd2, 8'd5);
        write_ns = $realtime;
        watch_gate(band_before, 100, gate_ns, band_change_ns);
        check(gate_ns >= 0.0 && gate_ns - write_ns <= 3 * 25.0 && band_change_ns > gate_ns,
              $sformatf("clk_enable fell at %0.1f ns, band moved at %0.1f ns after the write", gate_ns - write_ns,
                        band_change_ns - write_ns));
        check(lock === 1'b0 && dut.walk === 1'b0 && dut.holdoff === 1'b0 && dut.ratio_walker.state == 0,
              "lock, walk or hold-off kept once the band moved");
        wait_for_lock(COLD_START_LIMIT, cycles);
        judge_lock(19, "after the write");
        check(band == 4'd5, $sformatf("locked in band %0d, not the written 5", band));
        check(lol === 1'b0, "LOL set by a band write");
        check(acquire_expired == 0, "ACQUIRE ran out");
        end_case();
    endtask

    // Ratio writes 50 cycles apart keep the search from ending
    task automatic back_to_back_search_case();
        int cycles;
        int left;
        begin_case("back_to_back_search_writes");
        cold_start(1.0, 28);
        wait_for_state(STATE_SEARCH, 200, cycles);
        acquire_expired = 0;
        left = 0;
        for (int write = 0; write < 6; write++) begin
            for (int cycle = 0; cycle < 50; cycle++) begin
                @(posedge clk_ref);
                if (dut.sequencer.state != STATE_SEARCH || preset !== 1'b1 || lock !== 1'b0) left++;
            end
            write_register(3'd0, write % 2 ? 8'd22 : 8'd20);
        end
        check(left == 0, $sformatf("search left, or preset opened, in %0d cycles of the writes", left));
        wait_for_lock(COLD_START_LIMIT, cycles);
        judge_lock(22, "after the last write");
        check(acquire_expired == 0, "ACQUIRE ran out");
        $display("  locked %0d cycles after the last write", cycles);
        end_case();
    endtask

    // BAND writes 20 cycles apart during a search with the override
    task automatic back_to_back_band_case();
        int cycles;
        int left;
        begin_case("back_to_back_band_writes");
        cold_start(1.0, 21);
        write_register(3'd1, 8'h07);
        wait_for_state(STATE_SEARCH, 200, cycles);
        acquire_expired = 0;
        left = 0;
        for (int write = 0; write < 4; write++) begin
            for (int cycle = 0; cycle < 20; cycle++) begin
                @(posedge clk_ref);
                if (dut.sequencer.state != STATE_SEARCH || preset !== 1'b1) left++;
            end
            write_register(3'd2, write % 2 ? 8'd3 : 8'd4);
        end
        check(left == 0, $sformatf("search left, or preset opened, in %0d cycles of the writes", left));
        wait_for_lock(COLD_START_LIMIT, cycles);
        judge_lock(21, "after the last write");
        check(band == 4'd3, $sformatf("locked in band %0d, not the last written 3", band));
        check(acquire_expired == 0, "ACQUIRE ran out");
        end_case();
    endtask

    // Packets of the relock assist, timed from the ratio's change
    real ratio_change_ns = 0.0;
    real packet_rise_ns = 0.0;
    real packet_widths_ns [$];
    real packet_delays_ns [$];
    int  packet_signs [$];

    always @(ratio) ratio_change_ns = $realtime;

    always @(posedge assist_up or posedge assist_down) begin
        packet_rise_ns = $realtime;
        packet_delays_ns.push_back($realtime - ratio_change_ns);
        packet_signs.push_back(assist_up === 1'b1 ? 1 : -1);
    end

    always @(negedge assist_up or negedge assist_down) begin
        if (rst_n === 1'b1 && packet_signs.size() > packet_widths_ns.size()) begin
            packet_widths_ns.push_back($realtime - packet_rise_ns);
        end
    end

    // Packet length of the walker's table, in reference cycles
    function automatic real packet_width_ns(input int divide);
        case (divide)
            19:      return 2 * 25.0;
            20:      return 2 * 25.0;
            21:      return 2 * 25.0;
            default: return -1.0;
        endcase
    endfunction

    // Judge the packets of a walk of steps of one from start to target
    task automatic judge_packets(input string label, input int start, input int target);
        int steps;
        int sign;
        int targets [4];
        sign  = target > start ? 1 : -1;
        steps = target > start ? target - start : start - target;
        for (int index = 0; index < 4; index++) begin
            targets[index] = start + sign * (index + 1);
        end
        check(packet_signs.size() == steps && packet_widths_ns.size() == steps,
              $sformatf("%s: %0d packets for %0d steps", label, packet_signs.size(), steps));
        for (int index = 0; index < steps && index < packet_widths_ns.size(); index++) begin
            check(packet_signs[index] == sign,
                  $sformatf("%s: step to %0d took a packet of sign %0d", label, targets[index], packet_signs[index]));
            check(packet_widths_ns[index] > packet_width_ns(targets[index]) - 0.1
                  && packet_widths_ns[index] < packet_width_ns(targets[index]) + 0.1,
                  $sformatf("%s: step to %0d took %0.1f ns, not %0.1f ns", label, targets[index],
                            packet_widths_ns[index], packet_width_ns(targets[index])));
            check(packet_delays_ns[index] > 12.4 && packet_delays_ns[index] < 12.6,
                  $sformatf("%s: packet %0.1f ns after the ratio changed, not 12.5 ns", label,
                            packet_delays_ns[index]));
        end
        $display("  %s: %0d packets", label, packet_signs.size());
    endtask

    task automatic clear_packets();
        packet_widths_ns.delete();
        packet_delays_ns.delete();
        packet_signs.delete();
    endtask

    // RELOCK_ASSIST set: one packet a step of the right sign and length, none
    // for a walk without it or for a BAND write
    task automatic relock_assist_case();
        int cycles;
        int band_before;
        begin_case("relock_assist");
        cold_start(1.0, 21);
        wait_for_lock(COLD_START_LIMIT, cycles);

        // Walk without the assist
        clear_packets();
        write_register(3'd0, 8'd20);
        repeat (100) @(posedge clk_ref);
        check(ratio == 5'd20 && packet_signs.size() == 0,
              $sformatf("ratio %0d, %0d packets with the assist off", ratio, packet_signs.size()));

        // Walk down and up with the assist
        write_register(3'd1, 8'h13);
        check(dut.relock_assist === 1'b1, "RELOCK_ASSIST not set by a CTRL write of 0x13");
        clear_packets();
        write_register(3'd0, 8'd19);
        repeat (100) @(posedge clk_ref);
        judge_packets("down to 19", 20, 19);
        clear_packets();
        write_register(3'd0, 8'd21);
        repeat (200) @(posedge clk_ref);
        judge_packets("up to 21", 19, 21);
        check(ratio == 5'd21 && lock === 1'b1 && lol === 1'b0,
              $sformatf("ratio %0d, lock %b, LOL %b after the walk", ratio, lock, lol));

        // No packet for a BAND write
        band_before = band;
        clear_packets();
        write_register(3'd1, 8'h17);
        write_register(3'd2, 8'd3);
        repeat (10) @(posedge clk_ref);
        check(lock === 1'b0, "lock kept after a BAND write");
        wait_for_lock(COLD_START_LIMIT, cycles);
        check(band == 4'd3 && lock === 1'b1 && packet_signs.size() == 0,
              $sformatf("band %0d, lock %b, %0d packets after a BAND write", band, lock, packet_signs.size()));
        write_register(3'd1, 8'h03);
        end_case();
    endtask

    // Count band 8 right after band 15 at ss, from start phases over band 15's
    // fb period. Band 15 is the slowest band, and band 8's count at N = 20
    // (20.01 on the true centre) leaves no room for a late first sample.
    // Clear the override and restart with a ratio write, so that the search
    // itself moves the band on the edge that asks for the count.
    task automatic slow_to_fast_count_case();
        int  cycles;
        int  errors_before;
        int  failed_phases;
        real period_ns;
        begin_case("count_after_slowest_band_ss_n20");
        read_centres("ss");
        period_ns = 1.0e9 * 20 / band_centre(15);
        failed_phases = 0;
        for (int phase = 0; phase < PHASES; phase++) begin
            start_delay_ns  = period_ns * phase / PHASES;
            errors_before   = case_errors;
            acquire_expired = 0;

            // Hold band 15 through BIAS and into its count
            cold_start(1.0, 20);
            write_register(3'd1, 8'h07);
            write_register(3'd2, 8'd15);
            wait_for_state(STATE_SEARCH, 200, cycles);
            repeat (8) @(posedge clk_ref);
            write_register(3'd1, 8'h03);
            check(band == 4'd15 && dut.frequency_counter.counting === 1'b1,
                  $sformatf("phase %0d of %0d: band 15 not counting", phase, PHASES));

            // Restart the search from band 8
            write_register(3'd0, 8'd20);
            wait_for_lock(COLD_START_LIMIT, cycles);
            judge_lock(20, $sformatf("phase %0d of %0d", phase, PHASES));
            check(acquire_expired == 0, $sformatf("phase %0d of %0d: ACQUIRE ran out", phase, PHASES));
            if (case_errors > errors_before) failed_phases++;
        end
        $display("  %s: %0d of %0d start phases over %0.1f ns failed", centre_source, failed_phases, PHASES,
                 period_ns);
        start_delay_ns = 0.0;
        use_standin_centres();
        end_case();
    endtask

    // Cold start from start phases spread over the longest fb period of any
    // band, with the centres that the vco bench measured at a corner
    task automatic phase_case(input string corner, input int divide);
        int  cycles;
        int  errors_before;
        int  failed_phases;
        real period_ns;
        begin_case($sformatf("cold_start_phases_%s_n%0d", corner, divide));
        read_centres(corner);
        period_ns = 0.0;
        for (int code = 0; code < 16; code++) begin
            if (1.0e9 * divide / band_centre(code) > period_ns) period_ns = 1.0e9 * divide / band_centre(code);
        end
        failed_phases = 0;
        for (int phase = 0; phase < PHASES; phase++) begin
            start_delay_ns = period_ns * phase / PHASES;
            errors_before  = case_errors;
            acquire_expired = 0;
            cold_start(1.0, divide);
            wait_for_lock(COLD_START_LIMIT, cycles);
            judge_lock(divide, $sformatf("phase %0d of %0d", phase, PHASES));
            check(acquire_expired == 0, $sformatf("phase %0d of %0d: ACQUIRE ran out", phase, PHASES));
            if (case_errors > errors_before) failed_phases++;
        end
        $display("  %s: %0d of %0d start phases over %0.1f ns failed", centre_source, failed_phases, PHASES,
                 period_ns);
        start_delay_ns = 0.0;
        use_standin_centres();
        end_case();
    endtask

    initial begin
        int          cycles;
        logic [7:0]  value;
        int          start_ratio;
        int          band_before;
        real         write_ns;
        real         gate_ns;
        real         band_change_ns;
        real         bias_off_ns;
        string       corners [2];
        int          ratios [4];

        $display("control logic unit testbench");

        // Registers after reset
        begin_case("registers");
        cold_start(1.0, 21);
        read_register(3'd1, value);
        check(value == 8'h03, $sformatf("CTRL reads %02h", value));
        read_register(3'd0, value);
        check(value == 8'd21, $sformatf("RATIO reads %0d", value));
        cycles = 0;
        while (dut.sequencer.state != STATE_SEARCH && cycles < 200) begin
            @(posedge clk_ref);
            cycles++;
        end
        check(search_ns - bias_rise_ns == 80 * 25.0,
              $sformatf("search began %0.1f ns after bias_en rose", search_ns - bias_rise_ns));
        write_register(3'd2, 8'd3);
        read_register(3'd2, value);
        check(value == {4'd0, band}, "BAND write taken without BAND_OVERRIDE");
        check(bias_en === 1'b1 && preset === 1'b1 && clk_enable === 1'b0, "bias state outputs wrong");
        end_case();

        // Search at both ends and the middle
        search_case(14);
        search_case(21);
        search_case(28);

        // Every band too slow for 28, every band too fast for 14
        cal_fail_case("cal_fail_slow_n28", 0.6, 28);
        cal_fail_case("cal_fail_fast_n14", 2.0, 14);

        // Loop that never holds the window: two searches, then CAL_FAIL
        begin_case("acquire_gives_up");
        cold_start(1.0, 21);
        never_near = 1'b1;
        wait_for_halt(3 * COLD_START_LIMIT, cycles);
        check(cal_fail === 1'b1 && preset === 1'b1 && lock === 1'b0, "no CAL_FAIL with the preset closed");
        check(dut.sequencer.retried === 1'b1, "halted without the second search");
        $display("  halted after %0d cycles", cycles);
        never_near = 1'b0;
        end_case();

        // Refused ratio
        begin_case("refused_ratio");
        cold_start(1.0, 21);
        wait_for_lock(COLD_START_LIMIT, cycles);
        write_register(3'd0, 8'd30);
        write_register(3'd0, 8'd13);
        repeat (4) @(posedge clk_ref);
        check(ratio_err === 1'b1, "RATIO_ERR not set");
        check(ratio == 5'd21 && lock === 1'b1 && clk_enable === 1'b1, "running ratio or lock disturbed");
        read_register(3'd0, value);
        check(value == 8'd21, $sformatf("RATIO reads %0d", value));
        read_register(3'd4, value);
        check(value[3] == 1'b1, "STATUS.RATIO_ERR clear");
        write_register(3'd4, 8'h08);
        check(ratio_err === 1'b0, "RATIO_ERR not cleared by writing 1");
        end_case();

        // Walk down two steps, then back-to-back writes 0.2 us apart
        begin_case("walk_retarget");
        cold_start(1.0, 21);
        wait_for_lock(COLD_START_LIMIT, cycles);
        start_watch();
        write_register(3'd0, 8'd19);
        cycles = 0;
        while ((ratio != 5'd19 || dut.ratio_walker.state != 0) && cycles < 400) begin
            @(posedge clk_ref);
            cycles++;
        end
        check(ratio == 5'd19 && steps == 2, $sformatf("walk to 19 ended at %0d after %0d steps", ratio, steps));
        start_watch();
        write_register(3'd0, 8'd21);
        #200;
        write_register(3'd0, 8'd20);
        repeat (200) @(posedge clk_ref);
        watch_walk = 1'b0;
        check(ratio == 5'd20, $sformatf("retargeted walk ended at %0d", ratio));
        check(highest_ratio == 20, $sformatf("walk overshot the new target to %0d", highest_ratio));
        check(!lock_dropped && !clock_dropped && lol === 1'b0, "lock or clk_enable dropped during the walk");
        end_case();

        // Out-of-band write gates the clock before the band moves
        begin_case("out_of_band");
        cold_start(1.0, 21);
        wait_for_lock(COLD_START_LIMIT, cycles);
        band_before = band;
        write_register(3'd0, 8'd28);
        write_ns = $realtime;
        gate_ns = -1.0;
        band_change_ns = -1.0;
        cycles = 0;
        while (band_change_ns < 0.0 && cycles < 100) begin
            @(clk_enable or band or posedge clk_ref);
            if (clk_enable === 1'b0 && gate_ns < 0.0) gate_ns = $realtime;
            if (band != band_before && band_change_ns < 0.0) band_change_ns = $realtime;
            if (clk_ref) cycles++;
        end
        check(gate_ns >= 0.0 && band_change_ns > gate_ns,
              $sformatf("clk_enable fell at %0.1f ns, band moved at %0.1f ns", gate_ns, band_change_ns));
        check(lock === 1'b0, "lock high during the search");
        wait_for_lock(COLD_START_LIMIT, cycles);
        check(lock === 1'b1 && ratio == 5'd28 && band == expected_band(28), "no relock at 28 in the right band");
        $display("  gated %0.1f ns and band moved %0.1f ns after the write", gate_ns - write_ns,
                 band_change_ns - write_ns);
        end_case();

        // Clearing EN gates the clock 4 cycles before the bias
        begin_case("clear_enable");
        cold_start(1.0, 21);
        wait_for_lock(COLD_START_LIMIT, cycles);
        write_register(3'd1, 8'h02);
        gate_ns = -1.0;
        bias_off_ns = -1.0;
        cycles = 0;
        while (bias_off_ns < 0.0 && cycles < 40) begin
            @(clk_enable or bias_en or posedge clk_ref);
            if (clk_enable === 1'b0 && gate_ns < 0.0) gate_ns = $realtime;
            if (bias_en === 1'b0 && bias_off_ns < 0.0) bias_off_ns = $realtime;
            if (clk_ref) cycles++;
        end
        check(gate_ns >= 0.0 && bias_off_ns - gate_ns == 100.0,
              $sformatf("bias_en fell %0.1f ns after clk_enable", bias_off_ns - gate_ns));
        check(lock === 1'b0 && preset === 1'b1, "lock high or preset open once stopped");
        write_register(3'd1, 8'h03);
        wait_for_lock(COLD_START_LIMIT, cycles);
        check(lock === 1'b1, "no relock after EN is set again");
        end_case();

        // Loss of lock with automatic relock
        begin_case("loss_of_lock");
        cold_start(1.0, 21);
        wait_for_lock(COLD_START_LIMIT, cycles);
        kick_cycles = 12;
        cycles = 0;
        while (lol !== 1'b1 && cycles < 40) begin
            @(posedge clk_ref);
            cycles++;
        end
        check(lol === 1'b1, "LOL not raised");
        @(posedge clk_ref);
        check(clk_enable === 1'b0 && lock === 1'b0, "clk_enable or lock high after LOL");
        cycles = 0;
        while (dut.sequencer.state != STATE_SEARCH && cycles < 20) begin
            @(posedge clk_ref);
            cycles++;
        end
        check(dut.sequencer.state == STATE_SEARCH, "no search after LOL");
        wait_for_lock(COLD_START_LIMIT, cycles);
        check(lock === 1'b1 && lol === 1'b1, "no relock, or LOL not sticky");
        write_register(3'd4, 8'h02);
        check(lol === 1'b0, "LOL not cleared by writing 1");
        end_case();

        // Band and pump code overrides
        begin_case("overrides");
        cold_start(1.0, 21);
        write_register(3'd1, 8'h07);
        write_register(3'd2, 8'd3);
        cycles = 0;
        while (lock !== 1'b1 && cycles < COLD_START_LIMIT) begin
            @(posedge clk_ref);
            check(band == 4'd3, $sformatf("band %0d while BAND_OVERRIDE holds 3", band));
            cycles++;
        end
        check(lock === 1'b1, "no lock in the overridden band");
        check(icp == rounded_code(21, dut.band_search.chosen_centre), "pump code not from band 3's count");
        write_register(3'd1, 8'h0f);
        write_register(3'd3, 8'd25);
        check(icp == 5'd25, $sformatf("pump code %0d with ICP_OVERRIDE at 25", icp));
        read_register(3'd3, value);
        check(value == 8'd25, $sformatf("ICP reads %0d", value));
        write_register(3'd2, 8'd6);
        write_register(3'd0, 8'd20);
        wait_for_halt(COLD_START_LIMIT, cycles);
        check(cal_fail === 1'b1 && preset === 1'b1, "band 6 accepted for 20");
        end_case();

        // A write during the search restarts it at the new ratio
        begin_case("write_during_search");
        cold_start(1.0, 14);
        cycles = 0;
        while (dut.sequencer.state != STATE_SEARCH && cycles < 200) begin
            @(posedge clk_ref);
            cycles++;
        end
        repeat (50) @(posedge clk_ref);
        write_register(3'd0, 8'd28);
        wait_for_lock(COLD_START_LIMIT, cycles);
        check(lock === 1'b1 && ratio == 5'd28 && band == expected_band(28),
              $sformatf("locked %0b at ratio %0d in band %0d", lock, ratio, band));
        end_case();

        // Faults of a restart, a step's hold-off and a band override
        restart_sweep_case();
        walk_holdoff_case();
        walk_holdoff_limit_case();
        band_write_locked_case();
        band_write_walk_case();
        back_to_back_search_case();
        back_to_back_band_case();

        // Packets of the relock assist
        relock_assist_case();

        // Cold starts over the start phase at the corners' centres
        corners = '{"ss", "ff"};
        ratios  = '{14, 21, 27, 28};
        foreach (corners[corner]) begin
            foreach (ratios[index]) begin
                phase_case(corners[corner], ratios[index]);
            end
        end

        // Count right after a change from the slowest band
        slow_to_fast_count_case();

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
