// tx_logic's duty calibration on the model, from reset to DCC_DONE or DCC_FAIL, +runs times (default
// once) with the sensor's noise seeded from +seed, +seed + 1 and so on. CK312 stands still while RST
// is asserted, as the CMOS divider holds it, and the word clocks are counted from the release.
// STATUS and DCC_CODE are read through the register port. With +track_cycles a run goes on tracking
// after DCC_DONE, and a second line gives the tracking's figures. +schedule=FILE adds register writes
// and steps of the incoming duty at given word clocks, one a line:
//   reset|done CYCLE write ADDRESS VALUE
//   reset|done CYCLE shift PS
// counted from the release of reset or from the run's first DCC_DONE. A write at word clock N is
// taken by the register port on the N-th rising edge of WCLK.
`timescale 1ps / 1ps

module dcc_top #(
    parameter int SETTLE = 256
);

    localparam real HALF_PERIOD_PS = 1600.0;
    localparam int TIMEOUT = 4096;
    localparam int LIMIT = TIMEOUT + 16;
    localparam logic [3:0] CONTROL_ADDRESS = 4'd0;
    localparam logic [3:0] OVERRIDE_ADDRESS = 4'd2;
    localparam logic [3:0] STATUS_ADDRESS = 4'd3;
    localparam logic [3:0] CODE_ADDRESS = 4'd4;
    localparam logic [3:0] INTERVAL_ADDRESS = 4'd5;
    localparam logic [3:0] STEPS_ADDRESS = 4'd6;
    localparam logic [3:0] THRESHOLD_OVERRIDE_ADDRESS = 4'd8;
    // CONTROL: driver enable, tracking enable, threshold override enable, restart, tracking load
    localparam logic [7:0] DRIVER_BIT = 8'h02;
    localparam logic [7:0] TRACK_BIT = 8'h20;
    localparam logic [7:0] THRESHOLD_BIT = 8'h40;
    localparam logic [7:0] RESTART_BIT = 8'h08;
    localparam logic [7:0] LOAD_BIT = 8'h80;

    logic ck312 = 1'b0;
    logic rst = 1'b0;
    logic running = 1'b0;
    logic [3:0] address = STATUS_ADDRESS;
    logic [7:0] wdata = 8'h00;
    logic we = 1'b0;
    logic [7:0] rdata, ser;
    logic wclk, sign, chop, cmp, sensed, drven, tsign;
    logic restart = 1'b0;
    int stuck = -1;
    int stuck_after = -1;
    int stuck_now = -1;
    int seed = 1;
    int runs = 1;
    logic [6:0] dcct;
    logic [3:0] dccb;
    logic [3:0] posts;
    logic [3:0] tmag;
    real evenodd_ps;
    real weight = 1.0;
    real shift_ps = 0.0;

    int cycles = 0;
    int first_done = -1;
    int first_fail = -1;
    int chop_changes = 0;
    int attempts = 0;
    int rejected = 0;
    int low_code = -1;
    int high_code = -1;
    int trace = 0;
    logic chop_before = 1'b0;

    // Tracking options
    int track_cycles = 0;
    int ramp_cycles = 0;
    int restart_after = -1;
    int threshold_override = -1;
    int track_load = -1;
    int track_interval = -1;
    bit track_off = 1'b0;
    bit has_cold = 1'b0;

    tx_logic #(
        .SETTLE (SETTLE)
    ) logic_top (
        .CK312 (ck312),
        .RST   (rst),
        .DATA  (16'h0000),
        .CMP   (cmp),
        .ADDR  (address),
        .WDATA (wdata),
        .WE    (we),
        .RDATA (rdata),
        .SER   (ser),
        .WCLK  (wclk),
        .SIGN  (sign),
        .DCCT  (dcct),
        .DCCB  (dccb),
        .CHOP  (chop),
        .TSIGN (tsign),
        .TMAG  (tmag),
        .POSTS (posts),
        .DRVEN (drven)
    );

    dcc_clock buffer (
        .SIGN       (sign),
        .DCCT       (dcct),
        .DCCB       (dccb),
        .WEIGHT     (weight),
        .SHIFT_PS   (shift_ps),
        .EVENODD_PS (evenodd_ps)
    );

    dcc_sensor sensor (
        .WCLK       (wclk),
        .CHOP       (chop),
        .RESTART    (restart),
        .SEED       (seed),
        .EVENODD_PS (evenodd_ps),
        .WEIGHT     (weight),
        .TSIGN      (tsign),
        .TMAG       (tmag),
        .CMP        (sensed)
    );

    // +stuck=0 or +stuck=1 holds the comparator's output at that level, +stuck_after from DCC_DONE on
    assign cmp = (stuck >= 0) ? stuck[0] : (stuck_now >= 0) ? stuck_now[0] : sensed;

    always #(HALF_PERIOD_PS) if (running) ck312 = ~ck312;

    // Word clocks after the release, status read after each edge
    always @(posedge wclk) if (!rst) begin
        cycles++;
        #1;
        if (chop != chop_before)
            chop_changes++;
        chop_before = chop;
        if (logic_top.finished) begin
            attempts++;
            if (!logic_top.passed)
                rejected++;
        end
        if (first_done < 0 && logic_top.done)
            first_done = cycles;
        if (first_fail < 0 && logic_top.fail)
            first_fail = cycles;
        if (trace != 0)
            $display("trace %0d code %0d evenodd %0.2f chop %b cmp %b sequencer %0d search %0d tracker %0d", cycles,
                     logic_top.code, evenodd_ps, chop, cmp, int'(logic_top.bringup.state), int'(logic_top.search.stage),
                     int'(logic_top.tracker.state));
    end

    // Scheduled writes and duty steps
    localparam int EVENTS = 32;
    int events = 0;
    int latest_reset_event = 0;
    bit has_schedule = 1'b0;
    bit event_after_done[EVENTS];
    bit event_is_shift[EVENTS];
    int event_cycle[EVENTS];
    logic [3:0] event_address[EVENTS];
    logic [7:0] event_value[EVENTS];
    real event_shift_ps[EVENTS];
    bit scheduled_write = 1'b0;

    task automatic read_schedule(input string path);
        string line, anchor, kind;
        int file, found, cycle, where, value;
        real step;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "dcc_top: cannot open schedule %s", path);
        while ($fgets(line, file) > 0) begin
            if (line.len() == 0 || line.substr(0, 0) == "#" || line == "\n")
                continue;
            if (events == EVENTS)
                $fatal(1, "dcc_top: %s holds more than %0d events", path, EVENTS);
            found = $sscanf(line, "%s %d %s", anchor, cycle, kind);
            if (found != 3 || !(anchor == "reset" || anchor == "done") || cycle < 1)
                $fatal(1, "dcc_top: %s: unreadable event '%s'", path, line);
            event_after_done[events] = anchor == "done";
            event_cycle[events] = cycle;
            if (kind == "write") begin
                found = $sscanf(line, "%s %d %s %d %d", anchor, cycle, kind, where, value);
                if (found != 5 || where < 0 || where > 15 || value < 0 || value > 255)
                    $fatal(1, "dcc_top: %s: unreadable write '%s'", path, line);
                event_is_shift[events] = 1'b0;
                event_address[events] = 4'(where);
                event_value[events] = 8'(value);
            end else if (kind == "shift") begin
                found = $sscanf(line, "%s %d %s %f", anchor, cycle, kind, step);
                if (found != 4)
                    $fatal(1, "dcc_top: %s: unreadable shift '%s'", path, line);
                event_is_shift[events] = 1'b1;
                event_shift_ps[events] = step;
            end else
                $fatal(1, "dcc_top: %s: unknown event '%s'", path, line);
            if (!event_after_done[events] && cycle > latest_reset_event)
                latest_reset_event = cycle;
            events++;
        end
        $fclose(file);
    endtask

    function automatic bit event_due(input int index, input int edge_number);
        if (event_after_done[index])
            return first_done >= 0 && edge_number == first_done + event_cycle[index];
        return edge_number == event_cycle[index];
    endfunction

    // Set up between two edges for the next one, and released just after it, before the status is read
    always @(negedge wclk) if (!rst && running)
        for (int index = 0; index < events; index++)
            if (event_due(index, cycles + 1)) begin
                if (event_is_shift[index])
                    shift_ps += event_shift_ps[index];
                else begin
                    if (we)
                        $fatal(1, "dcc_top: two register writes on word clock %0d", cycles + 1);
                    address = event_address[index];
                    wdata = event_value[index];
                    we = 1'b1;
                    scheduled_write = 1'b1;
                end
            end

    always @(posedge wclk) if (scheduled_write) begin
        #1;
        we = 1'b0;
        address = STATUS_ADDRESS;
        scheduled_write = 1'b0;
    end

    // Mode-change figures from the release on, sampled mid-cycle: votes taken while the DCC override
    // holds the code, the least word clocks from a change of the applied code to a vote, word clocks
    // with DCC_FAIL and the tracked code off the accepted one, the least word clocks between two
    // tracking steps, and the DCC_DONE rises. A vote counts where the search or the tracker takes it in.
    localparam int NEVER = 1000000;
    int judged_held, least_settle, unparked, least_gap, dones, since_change, last_step;
    logic [7:0] applied_before, steps_before;
    logic done_before;

    task automatic clear_monitors();
        judged_held = 0;
        least_settle = NEVER;
        unparked = 0;
        least_gap = NEVER;
        dones = 0;
        since_change = 0;
        last_step = -1;
        applied_before = 8'd128;
        steps_before = 8'd0;
        done_before = 1'b0;
    endtask

    always @(negedge wclk) if (!rst) begin
        logic vote;
        if (logic_top.applied != applied_before)
            since_change = 0;
        else
            since_change++;
        applied_before = logic_top.applied;

        vote = (logic_top.search.stage != 0 && logic_top.search.voting && !logic_top.search.PARK
                && !logic_top.search.START)
            || (logic_top.tracker.threshold_search.stage != 0 && logic_top.tracker.threshold_search.voting
                && !logic_top.tracker.threshold_search.PARK && !logic_top.tracker.threshold_search.START)
            || (logic_top.tracker.asking && logic_top.tracker.voting && logic_top.tracker.ENABLE
                && !logic_top.tracker.HOLD && !logic_top.tracker.RESTART && !logic_top.tracker.LOAD);
        if (vote && logic_top.override_enable)
            judged_held++;
        if (vote && since_change < least_settle)
            least_settle = since_change;

        if (logic_top.fail && int'(logic_top.tracker.state) != 0 && logic_top.code != logic_top.tracker.accepted)
            unparked++;

        if (logic_top.steps < steps_before)
            last_step = -1;
        else if (logic_top.steps != steps_before) begin
            if (last_step >= 0 && cycles - last_step < least_gap)
                least_gap = cycles - last_step;
            last_step = cycles;
        end
        steps_before = logic_top.steps;

        if (logic_top.done && !done_before)
            dones++;
        done_before = logic_top.done;
    end

    function automatic int shown(input int value);
        return (value == NEVER) ? -1 : value;
    endfunction

    // The two searches' codes of the last finished attempt, taken before the edge that ends each search
    int pending_low = -1;

    always @(negedge wclk) if (!rst && logic_top.search.decided && logic_top.search.over) begin
        if (logic_top.search.CHOP) begin
            low_code = pending_low;
            high_code = logic_top.search.final_code;
        end else
            pending_low = logic_top.search.final_code;
    end

    // Sensor difference of the blended table at a code, and the code where it crosses zero. The
    // difference falls with the code, and the null moves little between word clocks, so the walk
    // starts from the last one.
    int null_floor = 128;

    function automatic real difference_mv(input int at, input real blend);
        real gain, zero;
        gain = blend * sensor.gain_mv_per_ps + (1.0 - blend) * sensor.gain_cold_mv_per_ps;
        zero = blend * sensor.zero_mv + (1.0 - blend) * sensor.zero_cold_mv;
        return gain * (blend * buffer.own[at] + (1.0 - blend) * buffer.cold[at] + shift_ps) + zero;
    endfunction

    function automatic real null_code(input real blend);
        real here, next;
        while (null_floor > 1 && difference_mv(null_floor, blend) < 0.0)
            null_floor--;
        while (null_floor < 254 && difference_mv(null_floor + 1, blend) >= 0.0)
            null_floor++;
        here = difference_mv(null_floor, blend);
        next = difference_mv(null_floor + 1, blend);
        if (here == next)
            return null_floor;
        return null_floor + here / (here - next);
    endfunction

    // Figures of the tracking, at every word clock after DCC_DONE while DONE or FAIL stands, so a
    // restart's own search is left out
    bit watching = 1'b0;
    int after_done = 0;
    int accepted_code, lowest, highest, excursion;
    real worst_evenodd, null_distance, null_now;

    function automatic int distance(input int first, input int second);
        return (first > second) ? first - second : second - first;
    endfunction

    always @(negedge wclk) if (!rst && watching) begin
        int applied;
        after_done++;
        if (ramp_cycles > 0)
            weight = (after_done >= 2 * ramp_cycles) ? 0.0 :
                     (after_done >= ramp_cycles) ? 2.0 - real'(after_done) / ramp_cycles :
                     real'(after_done) / ramp_cycles;
        #1;
        if (logic_top.done || logic_top.fail) begin
            applied = logic_top.applied;
            // The tracker takes the accepted code one word clock after DCC_DONE
            if (int'(logic_top.tracker.state) != 0)
                accepted_code = logic_top.tracker.accepted;
            null_now = null_code(weight);
            if (applied < lowest)
                lowest = applied;
            if (applied > highest)
                highest = applied;
            if (distance(applied, accepted_code) > excursion)
                excursion = distance(applied, accepted_code);
            if ((evenodd_ps < 0.0 ? -evenodd_ps : evenodd_ps) > worst_evenodd)
                worst_evenodd = evenodd_ps < 0.0 ? -evenodd_ps : evenodd_ps;
            if ((applied > null_now ? applied - null_now : null_now - applied) > null_distance)
                null_distance = applied > null_now ? applied - null_now : null_now - applied;
        end
    end

    // Register port, written between two falling edges and read without a clock
    task automatic write_register(input logic [3:0] where, input logic [7:0] value);
        @(negedge wclk);
        address = where;
        wdata = value;
        we = 1'b1;
        @(negedge wclk);
        we = 1'b0;
        address = STATUS_ADDRESS;
    endtask

    task automatic read_register(input logic [3:0] where, output logic [7:0] value);
        address = where;
        #2;
        value = rdata;
        address = STATUS_ADDRESS;
    endtask

    task automatic wait_for_result(output logic done, output logic fail, output int waited);
        waited = 0;
        do begin
            @(posedge wclk);
            #2;
            done = rdata[1];
            fail = rdata[2];
            waited++;
        end while (!done && !fail && waited < LIMIT);
    endtask

    // A word clock that never starts would otherwise run forever
    int budget = 0;

    initial begin
        #1;
        wait (budget > 0);
        #(4.0 * HALF_PERIOD_PS * budget);
        $fatal(1, "dcc_top: no result after %0d word clocks of time", budget);
    end

    initial begin
        logic done, fail;
        logic [7:0] control, value, steps, code, status;
        int run_budget, recalibration;
        string schedule;
        trace = $test$plusargs("trace");
        if ($value$plusargs("schedule=%s", schedule)) begin
            read_schedule(schedule);
            has_schedule = 1'b1;
        end
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("runs=%d", runs));
        void'($value$plusargs("stuck=%d", stuck));
        void'($value$plusargs("stuck_after=%d", stuck_after));
        void'($value$plusargs("track_cycles=%d", track_cycles));
        void'($value$plusargs("ramp_cycles=%d", ramp_cycles));
        void'($value$plusargs("restart_after=%d", restart_after));
        void'($value$plusargs("threshold_override=%d", threshold_override));
        void'($value$plusargs("track_load=%d", track_load));
        void'($value$plusargs("track_interval=%d", track_interval));
        track_off = $test$plusargs("track_off");
        has_cold = $test$plusargs("table_cold=");
        if (stuck > 1 || stuck_after > 1)
            $fatal(1, "dcc_top: +stuck and +stuck_after must be 0 or 1");
        if (runs < 1)
            $fatal(1, "dcc_top: +runs must be at least 1");
        if (ramp_cycles < 0 || track_cycles < 0 || threshold_override > 31 || track_load > 255 || track_interval > 255)
            $fatal(1, "dcc_top: a tracking option is out of range");
        if (ramp_cycles > 0 && !has_cold)
            $fatal(1, "dcc_top: +ramp_cycles needs +table_cold");
        if (ramp_cycles > 0 && !$test$plusargs("track_cycles="))
            track_cycles = 2 * ramp_cycles;
        if ((track_cycles > 0 || track_load >= 0 || threshold_override >= 0) && !$test$plusargs("threshold="))
            $fatal(1, "dcc_top: tracking needs the threshold trim's table (+threshold)");
        if ((stuck_after >= 0 || restart_after >= 0) && track_cycles == 0)
            $fatal(1, "dcc_top: +stuck_after and +restart_after need tracking cycles");
        if (has_schedule && track_cycles == 0)
            $fatal(1, "dcc_top: +schedule needs tracking cycles");
        run_budget = LIMIT + 128 + latest_reset_event + track_cycles + ((restart_after >= 0) ? restart_after + LIMIT : 0);
        budget = run_budget * runs;

        control = DRIVER_BIT | (track_off ? 8'h00 : TRACK_BIT) | ((threshold_override >= 0) ? THRESHOLD_BIT : 8'h00);
        for (int run = 0; run < runs; run++) begin
            #100 rst = 1'b1;
            restart = 1'b1;
            cycles = 0;
            chop_changes = 0;
            attempts = 0;
            rejected = 0;
            low_code = -1;
            high_code = -1;
            pending_low = -1;
            chop_before = 1'b0;
            stuck_now = -1;
            weight = (ramp_cycles > 0) ? 0.0 : 1.0;
            shift_ps = 0.0;
            first_done = -1;
            first_fail = -1;
            clear_monitors();
            address = STATUS_ADDRESS;
            #(10 * HALF_PERIOD_PS) rst = 1'b0;
            restart = 1'b0;
            #(HALF_PERIOD_PS / 2) running = 1'b1;

            // Registers of the tracking, written during the settle count
            if (track_off || threshold_override >= 0 || track_interval >= 0 || track_load >= 0) begin
                if (threshold_override >= 0)
                    write_register(THRESHOLD_OVERRIDE_ADDRESS, 8'(threshold_override));
                if (track_interval >= 0)
                    write_register(INTERVAL_ADDRESS, 8'(track_interval));
                if (track_load >= 0) begin
                    write_register(OVERRIDE_ADDRESS, 8'(track_load));
                    write_register(CONTROL_ADDRESS, control | LOAD_BIT);
                end else
                    write_register(CONTROL_ADDRESS, control);
            end

            address = STATUS_ADDRESS;
            do begin
                @(posedge wclk);
                #2;
                done = rdata[1];
                fail = rdata[2];
            end while (!done && !fail && cycles < LIMIT + latest_reset_event);

            // A failed calibration counts one word clock past the time-out, unless a write moved it
            if (fail && cycles != TIMEOUT && !has_schedule)
                $error("dcc_top: DCC_FAIL after %0d word clocks, not at the time-out", cycles);
            read_register(CODE_ADDRESS, code);
            $display("dcc run=%0d seed=%0d cycles=%0d code=%0d done=%0d fail=%0d chop_changes=%0d low=%0d high=%0d attempts=%0d rejected=%0d",
                     run, seed, fail ? TIMEOUT + 1 : cycles, code, done, fail, chop_changes, low_code, high_code,
                     attempts, rejected);

            if (track_cycles > 0 && (done || has_schedule)) begin
                accepted_code = code;
                lowest = code;
                highest = code;
                excursion = 0;
                worst_evenodd = 0.0;
                null_distance = 0.0;
                null_floor = code < 1 ? 1 : code > 254 ? 254 : code;
                after_done = 0;
                watching = 1'b1;
                if (stuck_after >= 0)
                    stuck_now = stuck_after;
                recalibration = -1;
                if (restart_after >= 0) begin
                    repeat (restart_after) @(posedge wclk);
                    write_register(CONTROL_ADDRESS, control | RESTART_BIT);
                    wait_for_result(done, fail, recalibration);
                    if (!done && !fail)
                        recalibration = -1;
                end
                repeat (track_cycles) @(posedge wclk);
                watching = 1'b0;
                #10;
                read_register(CODE_ADDRESS, code);
                read_register(STEPS_ADDRESS, steps);
                read_register(STATUS_ADDRESS, status);
                read_register(INTERVAL_ADDRESS, value);
                $display("track run=%0d seed=%0d steps=%0d code=%0d accepted=%0d lowest=%0d highest=%0d excursion=%0d threshold=%0d worst_evenodd=%0.3f null_distance=%0.3f null=%0.3f done=%0d fail=%0d tracking=%0d interval=%0d recalibration=%0d least_gap=%0d judged_held=%0d least_settle=%0d unparked=%0d dones=%0d first_done=%0d first_fail=%0d",
                         run, seed, steps, code, logic_top.tracker.accepted, lowest, highest, excursion, logic_top.tracker.base,
                         worst_evenodd, null_distance, null_code(weight), status[1], status[2], status[4], value,
                         recalibration, shown(least_gap), judged_held, shown(least_settle), unparked, dones, first_done, first_fail);
            end

            // Clock held low, as in reset, before the next run
            @(negedge ck312);
            running = 1'b0;
            seed++;
        end
        $finish;
    end

endmodule
