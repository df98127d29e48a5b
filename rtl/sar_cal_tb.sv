// Self-checking testbench of the calibration logic around a model of the gm sensor.
// The sensor's decision is 1 when the code under trial is above the threshold, so a
// search must end at the threshold itself, and tracking must hold it there and follow
// the threshold by one step an update. The product's update interval of 1024 is used.
`timescale 1ns / 1ps

module sar_cal_tb;

    localparam real PERIOD = 50.0;
    localparam int  STEPS = 14;               // rising edges from EN to one past DONE
    localparam int  DONE_EDGE = 12;           // rising edge after EN at which DONE rises
    localparam int  HOLD_CYCLES = 8;
    localparam int  STOP_CYCLES = 20;
    localparam logic [4:0] RESET_CODE = 5'b10000;

    localparam int  INTERVAL = 1024;          // the logic's default, the product's
    localparam int  TRACK_SYNC = 2;           // edges for TRACK, OVR and CODE_IN to pass
    localparam int  NEW_STATES = 8;
    localparam int  WINDOW = 8;               // the logic's OVERRIDE_WINDOW

    // checks per part, so that a part that stops early shows in the count
    localparam int SEARCH_CHECKS = 2 * 32 * (8 + HOLD_CYCLES);
    localparam int ABORT_CHECKS = 4 * STEPS * 2 * 4;
    localparam int STOP_CHECKS = 2 * STEPS * 2 * 4;
    localparam int TRACK_CHECKS = 32 * (2 + 4 * 3) + 3 + 3;
    localparam int TRACK_FALL_CHECKS = 2 + 3 + 5 * 3;
    localparam int OVERRIDE_CHECKS = 32 * (3 + 6 + 1 + 3 + 3) + 4 * 2 + 2;
    localparam int NEW_ABORT_CHECKS = NEW_STATES * 2 * 3;
    localparam int NEW_STOP_CHECKS = NEW_STATES * 2 * 3;
    localparam int WINDOW_CHECKS = 5 * (1 + 5 * 2) + (2 + 5 * 2) + (1 + 2 + 3 + 2 * 2)
                                   + (3 * (1 + 2 * 2) + 2);
    localparam int EXPECTED_CHECKS = SEARCH_CHECKS + ABORT_CHECKS + STOP_CHECKS + TRACK_CHECKS
                                     + TRACK_FALL_CHECKS + OVERRIDE_CHECKS + NEW_ABORT_CHECKS
                                     + NEW_STOP_CHECKS + WINDOW_CHECKS;

    logic       CLK = 1'b0;
    logic       EN = 1'b0;
    logic       DEC = 1'bx;
    logic       TRACK = 1'b0;
    logic       OVR = 1'b0;
    logic [4:0] CODE_IN = 5'b00000;
    logic [4:0] CODE;
    logic       DONE;
    logic       CMP_EN;
    logic       SENSE_EN;

    sar_cal dut (.*);

    int  threshold = 0;
    int  failures = 0;
    int  checks = 0;
    int  edges = 0;
    bit  clock_running = 1'b1;
    bit  dec_noise = 1'b0;
    bit  contrary = 1'b0;
    logic [4:0] contrary_plus = 5'b00000;
    bit  watch_outputs = 1'b0;
    int  output_changes = 0;
    real en_time;

    // 20 MHz clock, which stops at its present level while clock_running is low
    always begin
        #(PERIOD / 2);
        if (clock_running)
            CLK = ~CLK;
    end

    always @(posedge CLK)
        edges++;

    // Sensor and StrongARM. The comparator fires when CLK falls with CMP_EN high,
    // and only with the sensor on. The decision is unknown from a change of code
    // until the comparator has fired on it, so a decision read at the wrong cycle,
    // or with the sensor off, turns the code unknown.
    always @(CODE or posedge CMP_EN)
        if (!dec_noise)
            DEC = 1'bx;

    // The threshold runs from -1 (every code reads above) to 32 (none does). With
    // contrary set, code + 1 of the held code reads below and every other code above,
    // which no monotonic sensor gives.
    always @(negedge CLK)
        if (!dec_noise && CMP_EN === 1'b1 && SENSE_EN === 1'b1)
            DEC <= #2 contrary ? (CODE !== contrary_plus) : ($signed({1'b0, CODE}) > threshold);

    // a decision line that toggles after DONE, which the logic must ignore
    always #7
        if (dec_noise)
            DEC = (DEC === 1'b1) ? 1'b0 : 1'b1;

    always @(CODE or DONE or CMP_EN or SENSE_EN)
        if (watch_outputs)
            output_changes++;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0.1f ns, threshold %0d: %s", $realtime, threshold, what);
        end
    endtask

    function automatic bit at_reset();
        return CODE === RESET_CODE && DONE === 1'b0 && CMP_EN === 1'b0 && SENSE_EN === 1'b0;
    endfunction

    function automatic string outputs();
        return $sformatf("CODE %b DONE %b CMP_EN %b SENSE_EN %b", CODE, DONE, CMP_EN, SENSE_EN);
    endfunction

    // codes that the search should show, from 10000 to the result
    int codes[0:5];
    int code_count;

    task automatic expected_codes(input int target);
        int code = 16;
        int count = 1;
        codes[0] = code;
        for (int bit_index = 4; bit_index >= 0; bit_index--) begin
            int next = code;
            if (next > target)
                next &= ~(1 << bit_index);
            if (bit_index > 0)
                next |= 1 << (bit_index - 1);
            if (next != code) begin
                codes[count] = next;
                count++;
            end
            code = next;
        end
        code_count = count;
    endtask

    // EN low for three cycles with the clock running, then wait until lead ns
    // before a rising edge and raise EN
    task automatic start(input real lead);
        EN = 1'b0;
        clock_running = 1'b1;
        dec_noise = 1'b0;
        repeat (3) @(posedge CLK);
        #(PERIOD - lead);
        EN = 1'b1;
        en_time = $realtime;
    endtask

    // Waits for DONE for at most limit rising edges and gives the edges it took
    task automatic wait_done(input int limit, input int first_edge, output int taken,
                             output real done_time);
        taken = -1;
        done_time = -1.0;
        for (int count = 0; count < limit && DONE !== 1'b1; count++) begin
            @(posedge CLK);
            #1;
        end
        if (DONE === 1'b1) begin
            taken = edges - first_edge;
            done_time = $realtime - 1.0;
        end
    endtask

    // A whole search, with the codes on the way and DONE held after it
    task automatic search(input int target, input real lead);
        int seen[0:5];
        int seen_count;
        int first_edge;
        int taken;
        real done_time;
        logic [4:0] last;
        bit in_order;
        bit enables_right;

        threshold = target;
        expected_codes(target);
        start(lead);
        first_edge = edges;

        seen_count = 1;
        seen[0] = CODE;
        last = CODE;
        enables_right = 1'b1;
        for (int step = 0; step < DONE_EDGE + 4 && DONE !== 1'b1; step++) begin
            @(posedge CLK);
            #1;
            // the sensor is on from the synchroniser's second edge until DONE, and
            // the comparator in the second cycle of every bit
            enables_right &= SENSE_EN === (step >= 1 && step < DONE_EDGE - 1);
            enables_right &= CMP_EN === (step >= 2 && step % 2 == 0 && step < DONE_EDGE - 1);
            if (CODE !== last && seen_count < 6) begin
                seen[seen_count] = CODE;
                seen_count++;
            end
            last = CODE;
        end
        taken = edges - first_edge;
        done_time = $realtime - 1.0;

        in_order = seen_count == code_count;
        for (int index = 0; index < code_count && in_order; index++)
            in_order = seen[index] == codes[index];
        check(in_order, "codes on the way differ from the search's");
        check(enables_right, "SENSE_EN or CMP_EN wrong on the way");
        check(DONE === 1'b1, $sformatf("DONE low after %0d edges", taken));
        check(CODE === target[4:0], $sformatf("ends at %b", CODE));
        check(taken == DONE_EDGE, $sformatf("DONE after %0d edges", taken));
        check(DONE !== 1'b1 || (done_time - en_time >= 11 * PERIOD && done_time - en_time <= 12 * PERIOD),
              $sformatf("DONE %0.1f ns after EN", done_time - en_time));
        check(CMP_EN === 1'b0 && SENSE_EN === 1'b0, $sformatf("sensor on after DONE, %s", outputs()));

        // DONE and the code hold, whatever the decision line does
        dec_noise = 1'b1;
        output_changes = 0;
        watch_outputs = 1'b1;
        for (int cycle = 0; cycle < HOLD_CYCLES; cycle++) begin
            @(posedge CLK);
            #1;
            check(DONE === 1'b1 && CODE === target[4:0] && CMP_EN === 1'b0 && SENSE_EN === 1'b0,
                  $sformatf("cycle %0d after DONE, %s", cycle + 1, outputs()));
        end
        watch_outputs = 1'b0;
        check(output_changes == 0, $sformatf("%0d output changes after DONE", output_changes));
        dec_noise = 1'b0;
        EN = 1'b0;
    endtask

    // EN falls after step rising edges, offset ns into the cycle
    task automatic abort(input int target, input int step, input real offset);
        int taken;
        int edge_at_fall;
        real done_time;

        threshold = target;
        start(PERIOD - 1.0);
        repeat (step) @(posedge CLK);
        #offset;
        EN = 1'b0;
        edge_at_fall = edges;
        #1;
        check(at_reset() && edges == edge_at_fall,
              $sformatf("1 ns after EN fell at step %0d, %s", step, outputs()));
        repeat (3) @(posedge CLK);
        #1;
        check(at_reset(), $sformatf("3 cycles after EN fell at step %0d, %s", step, outputs()));

        // recalibrates from reset
        #(PERIOD - 11.0);
        EN = 1'b1;
        en_time = $realtime;
        wait_done(DONE_EDGE + 4, edges, taken, done_time);
        check(DONE === 1'b1 && taken == DONE_EDGE,
              $sformatf("DONE after %0d edges of the search after step %0d", taken, step));
        check(CODE === target[4:0], $sformatf("search after step %0d ends at %b", step, CODE));
        EN = 1'b0;
    endtask

    // CLK stops after step rising edges, high or low, for STOP_CYCLES periods
    task automatic stop_clock(input int target, input int step, input bit level);
        int taken;
        int first_edge;
        real done_time;
        logic [7:0] held;

        threshold = target;
        if (step == 0) begin
            // CLK stops before EN rises, so the search must never start
            EN = 1'b0;
            clock_running = 1'b1;
            repeat (3) @(posedge CLK);
            if (!level)
                @(negedge CLK);
            #1;
            clock_running = 1'b0;
            #(PERIOD);
            EN = 1'b1;
            en_time = $realtime;
        end else begin
            start(10.0);
            repeat (step) @(posedge CLK);
            if (!level)
                @(negedge CLK);
            #1;
            clock_running = 1'b0;
        end
        first_edge = edges - step;

        held = {CODE, DONE, CMP_EN, SENSE_EN};
        output_changes = 0;
        watch_outputs = 1'b1;
        #(STOP_CYCLES * PERIOD);
        watch_outputs = 1'b0;
        check(CLK === level && edges == first_edge + step, "clock did not stop");
        check(output_changes == 0 && {CODE, DONE, CMP_EN, SENSE_EN} === held,
              $sformatf("%0d output changes with CLK stopped at step %0d, %s", output_changes, step,
                        outputs()));

        clock_running = 1'b1;
        wait_done(DONE_EDGE + 4, first_edge, taken, done_time);
        // a clock stopped after DONE has already passed DONE_EDGE
        check(DONE === 1'b1 && taken == (step > DONE_EDGE ? step : DONE_EDGE),
              $sformatf("DONE after %0d edges with CLK stopped at step %0d", taken, step));
        check(CODE === target[4:0], $sformatf("CLK stopped at step %0d, ends at %b", step, CODE));
        EN = 1'b0;
    endtask

    // Tracking

    int next_decision;    // rising edge at which the next update decides

    function automatic logic [4:0] plus_one(input logic [4:0] code);
        return (code == 5'd31) ? code : code + 5'd1;
    endfunction

    // one step from code toward the threshold, as a monotonic sensor would take it
    function automatic logic [4:0] toward(input logic [4:0] code, input int target);
        if (code < target && code != 5'd31)
            return code + 5'd1;
        if (code > target && code != 5'd0)
            return code - 5'd1;
        return code;
    endfunction

    // the code that override gives for CODE_IN asked after a search that found found
    function automatic logic [4:0] allowed(input logic [4:0] asked, input int found);
        int low = (found > WINDOW) ? found - WINDOW : 0;
        int high = (found + WINDOW < 31) ? found + WINDOW : 31;
        if (asked < low)
            return low[4:0];
        if (asked > high)
            return high[4:0];
        return asked;
    endfunction

    // Runs to the update that decides at next_decision from base, checking the quiet
    // cycles before it, its four cycles (code + 1 settled and compared, then the
    // code) and the code that it leaves
    task automatic update(input logic [4:0] base, input logic [4:0] expected, input string what);
        bit quiet = 1'b1;
        bit cycles_right = 1'b1;
        int quiet_cycles = 0;

        while (edges < next_decision - 4) begin
            quiet &= DONE === 1'b1 && CODE === base && SENSE_EN === 1'b0 && CMP_EN === 1'b0;
            quiet_cycles++;
            @(posedge CLK);
            #1;
        end
        for (int cycle = 0; cycle < 4; cycle++) begin
            cycles_right &= DONE === 1'b1 && SENSE_EN === 1'b1 && CMP_EN === (cycle % 2 == 1)
                            && CODE === (cycle < 2 ? plus_one(base) : base);
            @(posedge CLK);
            #1;
        end
        check(quiet && quiet_cycles > 0,
              $sformatf("%s: outputs moved before the update from %0d", what, base));
        check(cycles_right, $sformatf("%s: update cycles from %0d wrong, %s", what, base, outputs()));
        check(CODE === expected && DONE === 1'b1 && SENSE_EN === 1'b0 && CMP_EN === 1'b0,
              $sformatf("%s: update from %0d gave %s, not %0d", what, base, outputs(), expected));
        next_decision += INTERVAL;
    endtask

    // Waits a few edges past DONE_EDGE for DONE and checks that it rose at edge
    // done_edge with the code at target
    task automatic searched(input int target, input int done_edge, input string what);
        for (int count = 0; count < DONE_EDGE + 4 && DONE !== 1'b1; count++) begin
            @(posedge CLK);
            #1;
        end
        check(DONE === 1'b1 && edges == done_edge && CODE === target[4:0],
              $sformatf("%s: DONE at edge %0d, not %0d, %s", what, edges, done_edge, outputs()));
    endtask

    // A search to target with TRACK high, then updates as the threshold moves one
    // up, back and one down. Past code 31 and below code 0 nothing changes.
    task automatic track_threshold(input int target);
        int first_edge;
        logic [4:0] high = (target == 31) ? 5'd31 : target[4:0] + 5'd1;
        logic [4:0] low = (target == 0) ? 5'd0 : target[4:0] - 5'd1;

        threshold = target;
        TRACK = 1'b1;
        start(10.0);
        first_edge = edges;
        for (int count = 0; count < DONE_EDGE + 4 && DONE !== 1'b1; count++) begin
            @(posedge CLK);
            #1;
        end
        check(DONE === 1'b1 && edges - first_edge == DONE_EDGE,
              $sformatf("DONE after %0d edges with TRACK high", edges - first_edge));
        check(CODE === target[4:0], $sformatf("search with TRACK high ends at %b", CODE));
        next_decision = first_edge + DONE_EDGE + INTERVAL;

        update(target[4:0], target[4:0], "fixed point");
        threshold = target + 1;
        update(target[4:0], high, "threshold one up");
        threshold = target;
        update(high, target[4:0], "threshold back");
        threshold = target - 1;
        update(target[4:0], low, "threshold one down");
        EN = 1'b0;
        TRACK = 1'b0;
    endtask

    // Readings that contradict each other leave the code where it is
    task automatic track_contrary();
        threshold = 12;
        TRACK = 1'b1;
        start(10.0);
        next_decision = edges + DONE_EDGE + INTERVAL;
        repeat (DONE_EDGE + 1) @(posedge CLK);
        contrary_plus = 5'd13;
        contrary = 1'b1;
        update(5'd12, 5'd12, "contrary readings");
        contrary = 1'b0;
        EN = 1'b0;
        TRACK = 1'b0;
    endtask

    // TRACK raised after DONE starts the interval once it is synchronised
    task automatic track_late();
        threshold = 12;
        start(10.0);
        repeat (DONE_EDGE + 5) @(posedge CLK);
        #10;
        TRACK = 1'b1;
        next_decision = edges + TRACK_SYNC + INTERVAL;
        threshold = 13;
        update(5'd12, 5'd13, "TRACK raised after DONE");
        EN = 1'b0;
        TRACK = 1'b0;
    endtask

    // TRACK falls 10 ns into cycle of the update (-1 is the cycle before it). An
    // update is given up when TRACK falls before its third cycle, at the code it
    // started from, and completes otherwise. Either way no update follows.
    task automatic track_fall(input int cycle);
        bit quiet = 1'b1;
        logic [4:0] expected = (cycle >= 2) ? 5'd13 : 5'd12;

        threshold = 12;
        TRACK = 1'b1;
        start(10.0);
        next_decision = edges + DONE_EDGE + INTERVAL;
        repeat (DONE_EDGE + 1) @(posedge CLK);
        threshold = 13;
        while (edges < next_decision - 4 + cycle) begin
            @(posedge CLK);
            #1;
        end
        #9;
        TRACK = 1'b0;
        repeat (3) @(posedge CLK);
        #1;
        check(SENSE_EN === 1'b0 && CMP_EN === 1'b0,
              $sformatf("TRACK fell in update cycle %0d, sensor on 3 edges later, %s", cycle, outputs()));
        while (edges < next_decision + 2) begin
            @(posedge CLK);
            #1;
        end
        check(CODE === expected && DONE === 1'b1 && SENSE_EN === 1'b0 && CMP_EN === 1'b0,
              $sformatf("TRACK fell in update cycle %0d, %s", cycle, outputs()));
        while (edges < next_decision + INTERVAL + 4) begin
            quiet &= CODE === expected && DONE === 1'b1 && SENSE_EN === 1'b0 && CMP_EN === 1'b0;
            @(posedge CLK);
            #1;
        end
        check(quiet, $sformatf("an update came after TRACK fell in cycle %0d", cycle));
        EN = 1'b0;
    endtask

    // TRACK falling between updates holds the code with the sensor off
    task automatic track_fall_idle();
        bit quiet = 1'b1;

        threshold = 12;
        TRACK = 1'b1;
        start(10.0);
        next_decision = edges + DONE_EDGE + INTERVAL;
        repeat (DONE_EDGE + 100) @(posedge CLK);
        #10;
        TRACK = 1'b0;
        threshold = 13;
        output_changes = 0;
        watch_outputs = 1'b1;
        while (edges < next_decision + INTERVAL + 4) begin
            quiet &= CODE === 5'd12 && DONE === 1'b1 && SENSE_EN === 1'b0 && CMP_EN === 1'b0;
            @(posedge CLK);
            #1;
        end
        watch_outputs = 1'b0;
        check(quiet, $sformatf("TRACK low between updates, %s", outputs()));
        check(output_changes == 0, $sformatf("%0d output changes in hold", output_changes));

        // TRACK high again starts a whole interval
        #10;
        TRACK = 1'b1;
        next_decision = edges + TRACK_SYNC + INTERVAL;
        update(5'd12, 5'd13, "TRACK raised again");
        EN = 1'b0;
        TRACK = 1'b0;
    endtask

    // OVR rises 10 ns into a cycle of an update: from its second edge the sensor and
    // comparator are off, and CODE is CODE_IN's within the window
    task automatic override_in_update(input int cycle);
        bit override_right = 1'b1;

        threshold = 12;
        TRACK = 1'b1;
        CODE_IN = 5'd25;
        start(10.0);
        next_decision = edges + DONE_EDGE + INTERVAL;
        while (edges < next_decision - 4 + cycle) begin
            @(posedge CLK);
            #1;
        end
        #9;
        OVR = 1'b1;
        repeat (TRACK_SYNC) @(posedge CLK);
        #1;
        for (int step = 0; step < 6; step++) begin
            override_right &= CODE === allowed(5'd25, 12) && DONE === 1'b1 && SENSE_EN === 1'b0
                              && CMP_EN === 1'b0;
            @(posedge CLK);
            #1;
        end
        check(override_right, $sformatf("OVR in update cycle %0d, %s", cycle, outputs()));

        // released with TRACK high, the code stays loaded
        OVR = 1'b0;
        repeat (TRACK_SYNC + 3) @(posedge CLK);
        #1;
        check(CODE === allowed(5'd25, 12) && DONE === 1'b1 && SENSE_EN === 1'b0 && CMP_EN === 1'b0,
              $sformatf("OVR released after update cycle %0d, %s", cycle, outputs()));
        EN = 1'b0;
        TRACK = 1'b0;
    endtask

    // The two synchroniser chains of OVR can part for a cycle when OVR moves close to
    // an edge. With both set, override wins and the sensor and comparator are off.
    task automatic split_chains();
        threshold = 12;
        CODE_IN = 5'd3;
        start(10.0);
        repeat (3) @(posedge CLK);
        #1;
        force dut.override_sync = 2'b11;
        #10;
        check(SENSE_EN === 1'b0 && CMP_EN === 1'b0 && DONE === 1'b1 && CODE === allowed(5'd3, 16),
              $sformatf("chains parted in the search, %s", outputs()));
        @(posedge CLK);
        #1;
        check(SENSE_EN === 1'b0 && CMP_EN === 1'b0 && DONE === 1'b1 && CODE === allowed(5'd3, 16),
              $sformatf("chains parted for an edge, %s", outputs()));
        release dut.override_sync;
        EN = 1'b0;
        CODE_IN = 5'd0;
    endtask

    // Override

    // Loads code through OVR: as EN rises (around 10000), over a calibrated code of
    // 12, then releases it with TRACK high (tracking from there) and with TRACK low
    // (a search)
    task automatic override_code(input logic [4:0] load);
        real lead = load[0] ? 10.0 : PERIOD - 1.0;
        logic [4:0] before_search = allowed(load, 16);
        logic [4:0] after_search = allowed(load, 12);
        bit sensor_seen = 1'b0;
        bit loaded_right = 1'b1;
        int fall_edge;

        // OVR high as EN rises: DONE and the code two edges later, no search
        threshold = 12;
        CODE_IN = load;
        OVR = 1'b1;
        start(lead);
        for (int step = 1; step <= 6; step++) begin
            @(posedge CLK);
            #1;
            sensor_seen |= SENSE_EN !== 1'b0 || CMP_EN !== 1'b0;
            if (step == 1)
                check(CODE === RESET_CODE && DONE === 1'b0,
                      $sformatf("OVR with EN, one edge: %s", outputs()));
            if (step == 2)
                check(CODE === before_search && DONE === 1'b1,
                      $sformatf("OVR with EN, two edges: %s, not %b", outputs(), before_search));
        end
        check(!sensor_seen, "OVR with EN: the sensor or comparator came on");
        EN = 1'b0;
        OVR = 1'b0;

        // OVR rises lead ns before an edge over the calibrated code
        start(10.0);
        repeat (DONE_EDGE + 2) @(posedge CLK);
        #(PERIOD - lead);
        OVR = 1'b1;
        @(posedge CLK);
        #1;
        check(CODE === 5'd12 && DONE === 1'b1, $sformatf("OVR, one edge: %s", outputs()));
        @(posedge CLK);
        #1;
        check(CODE === after_search && DONE === 1'b1 && SENSE_EN === 1'b0 && CMP_EN === 1'b0,
              $sformatf("OVR, two edges: %s, not %b", outputs(), after_search));

        // held whatever the decision line does
        dec_noise = 1'b1;
        output_changes = 0;
        watch_outputs = 1'b1;
        repeat (4) @(posedge CLK);
        #1;
        watch_outputs = 1'b0;
        dec_noise = 1'b0;
        check(output_changes == 0, $sformatf("%0d output changes in override", output_changes));

        // CODE follows a change of one bit of CODE_IN two edges later
        #10;
        CODE_IN = load ^ 5'b00001;
        @(posedge CLK);
        #1;
        check(CODE === after_search, $sformatf("CODE_IN changed, one edge: %s", outputs()));
        @(posedge CLK);
        #1;
        check(CODE === allowed(load ^ 5'b00001, 12),
              $sformatf("CODE_IN changed, two edges: %s", outputs()));
        CODE_IN = load;
        repeat (2) @(posedge CLK);
        #1;
        check(CODE === after_search && DONE === 1'b1, $sformatf("CODE_IN back: %s", outputs()));

        // OVR falls with TRACK high: tracking from the loaded code
        TRACK = 1'b1;
        repeat (3) @(posedge CLK);
        #10;
        OVR = 1'b0;
        fall_edge = edges;
        for (int step = 1; step <= 3; step++) begin
            @(posedge CLK);
            #1;
            loaded_right &= CODE === after_search && DONE === 1'b1 && SENSE_EN === 1'b0
                            && CMP_EN === 1'b0;
        end
        check(loaded_right, $sformatf("OVR fell with TRACK high: %s", outputs()));
        next_decision = fall_edge + TRACK_SYNC + 1 + INTERVAL;
        update(after_search, toward(after_search, threshold), "tracking from a loaded code");

        // OVR falls with TRACK low: a search from 10000
        OVR = 1'b1;
        repeat (4) @(posedge CLK);
        TRACK = 1'b0;
        repeat (3) @(posedge CLK);
        #10;
        OVR = 1'b0;
        fall_edge = edges;
        repeat (TRACK_SYNC) @(posedge CLK);
        #1;
        check(CODE === after_search && DONE === 1'b1 && SENSE_EN === 1'b0,
              $sformatf("OVR fell with TRACK low, two edges: %s", outputs()));
        @(posedge CLK);
        #1;
        check(CODE === RESET_CODE && DONE === 1'b0 && SENSE_EN === 1'b1 && CMP_EN === 1'b0,
              $sformatf("OVR fell with TRACK low, three edges: %s", outputs()));
        searched(12, fall_edge + TRACK_SYNC + 1 + DONE_EDGE - 2, "search after OVR fell");
        EN = 1'b0;
    endtask

    // Override window

    // five loads after each search of window_targets, and the codes that they give
    int window_targets[0:4] = '{0, 3, 12, 28, 31};
    int window_asked[0:24] = '{31, 9, 8, 1, 0,       // window 0 to 8
                               31, 12, 11, 2, 0,     // 0 to 11
                               31, 21, 13, 4, 3,     // 4 to 20
                               0, 19, 20, 29, 31,    // 20 to 31
                               0, 22, 23, 30, 31};   // 23 to 31
    int window_given[0:24] = '{8, 8, 8, 1, 0,
                               11, 11, 11, 2, 0,
                               20, 20, 13, 4, 4,
                               20, 20, 20, 29, 31,
                               23, 23, 23, 30, 31};

    // One load through OVR with TRACK high: given shows two edges after OVR rises,
    // with DONE high and the sensor off, and is the code that tracking starts from
    // after OVR falls at edge fall_edge
    task automatic window_load(input logic [4:0] asked, input logic [4:0] given, input string what,
                               output int fall_edge);
        CODE_IN = asked;
        @(posedge CLK);
        #10;
        OVR = 1'b1;
        repeat (TRACK_SYNC) @(posedge CLK);
        #1;
        check(CODE === given && DONE === 1'b1 && SENSE_EN === 1'b0 && CMP_EN === 1'b0,
              $sformatf("%s: CODE_IN %0d in override, %s, not %0d", what, asked, outputs(), given));
        #9;
        OVR = 1'b0;
        fall_edge = edges;
        repeat (TRACK_SYNC + 1) @(posedge CLK);
        #1;
        check(CODE === given && DONE === 1'b1 && SENSE_EN === 1'b0 && CMP_EN === 1'b0,
              $sformatf("%s: CODE_IN %0d loaded, %s, not %0d", what, asked, outputs(), given));
    endtask

    // A search to target with TRACK high, so that each load below can be released
    // into tracking
    task automatic tracked_search(input int target, input string what);
        threshold = target;
        TRACK = 1'b1;
        start(10.0);
        searched(target, edges + DONE_EDGE, what);
    endtask

    // Loads above, inside and below the window after a search to each of
    // window_targets, at both rails and in the middle
    task automatic override_window(input int index);
        int target = window_targets[index];
        int fall_edge;

        tracked_search(target, $sformatf("search to %0d before the loads", target));
        for (int load = index * 5; load < index * 5 + 5; load++)
            window_load(window_asked[load][4:0], window_given[load][4:0],
                        $sformatf("found %0d", target), fall_edge);
        EN = 1'b0;
        TRACK = 1'b0;
    endtask

    // Before any search the window is 8 to 24, around 10000
    task automatic override_before_search();
        int fall_edge;

        threshold = 12;
        TRACK = 1'b1;
        CODE_IN = 5'd31;
        OVR = 1'b1;
        start(10.0);
        repeat (TRACK_SYNC) @(posedge CLK);
        #1;
        check(CODE === 5'd24 && DONE === 1'b1 && SENSE_EN === 1'b0 && CMP_EN === 1'b0,
              $sformatf("CODE_IN 31 with EN, %s, not 24", outputs()));
        #9;
        OVR = 1'b0;
        repeat (TRACK_SYNC + 1) @(posedge CLK);
        #1;
        check(CODE === 5'd24 && DONE === 1'b1 && SENSE_EN === 1'b0 && CMP_EN === 1'b0,
              $sformatf("CODE_IN 31 with EN loaded, %s, not 24", outputs()));
        window_load(5'd0, 5'd8, "before a search", fall_edge);
        window_load(5'd7, 5'd8, "before a search", fall_edge);
        window_load(5'd8, 5'd8, "before a search", fall_edge);
        window_load(5'd25, 5'd24, "before a search", fall_edge);
        window_load(5'd20, 5'd20, "before a search", fall_edge);
        EN = 1'b0;
        TRACK = 1'b0;
    endtask

    // Tracking is not limited, and the window stays around the search's result
    // after it, so that loads repeated over tracking cannot walk the code away
    task automatic override_walk();
        int fall_edge;

        tracked_search(10, "search to 10 before the walk");
        window_load(5'd31, 5'd18, "top of the window", fall_edge);
        threshold = 31;
        next_decision = fall_edge + TRACK_SYNC + 1 + INTERVAL;
        update(5'd18, 5'd19, "tracking past the window");
        window_load(5'd31, 5'd18, "after tracking past the window", fall_edge);
        window_load(5'd0, 5'd2, "after tracking past the window", fall_edge);
        EN = 1'b0;
        TRACK = 1'b0;
    endtask

    // The window follows every search that ends, after EN toggles and after OVR falls
    // with TRACK low, and goes back to 8 to 24 with EN low
    task automatic override_new_search();
        int fall_edge;

        tracked_search(5, "first search");
        window_load(5'd31, 5'd13, "after the first search", fall_edge);
        window_load(5'd0, 5'd0, "after the first search", fall_edge);

        tracked_search(26, "search after EN toggled");
        window_load(5'd0, 5'd18, "after EN toggled", fall_edge);
        window_load(5'd31, 5'd31, "after EN toggled", fall_edge);

        // OVR falling with TRACK low searches again, here to 2
        TRACK = 1'b0;
        CODE_IN = 5'd26;
        #10;
        OVR = 1'b1;
        repeat (4) @(posedge CLK);
        #10;
        threshold = 2;
        OVR = 1'b0;
        fall_edge = edges;
        repeat (TRACK_SYNC + 1) @(posedge CLK);
        #1;
        searched(2, fall_edge + TRACK_SYNC + 1 + DONE_EDGE - 2, "search after OVR fell");
        TRACK = 1'b1;
        window_load(5'd31, 5'd10, "after the search that OVR started", fall_edge);
        window_load(5'd0, 5'd0, "after the search that OVR started", fall_edge);

        // EN low puts the window back around 10000
        TRACK = 1'b0;
        CODE_IN = 5'd0;
        OVR = 1'b1;
        start(10.0);
        repeat (TRACK_SYNC) @(posedge CLK);
        #1;
        check(CODE === 5'd8 && DONE === 1'b1 && SENSE_EN === 1'b0 && CMP_EN === 1'b0,
              $sformatf("CODE_IN 0 with EN after a search to 2, %s, not 8", outputs()));
        EN = 1'b0;
        OVR = 1'b0;

        // and a search cut short by OVR after three bits leaves it there
        threshold = 31;
        start(10.0);
        repeat (8) @(posedge CLK);
        #10;
        OVR = 1'b1;
        repeat (TRACK_SYNC) @(posedge CLK);
        #1;
        check(CODE === 5'd8 && DONE === 1'b1 && SENSE_EN === 1'b0 && CMP_EN === 1'b0,
              $sformatf("CODE_IN 0 in a search to 31, %s, not 8", outputs()));
        EN = 1'b0;
        OVR = 1'b0;
    endtask

    // EN low and a stopped CLK in the new states

    // Brings the logic into state and returns 1 ns after a rising edge inside it,
    // with the code that it must hold or reach by edge settle_edge:
    // 0 tracking between updates, 1 to 4 the four update cycles, 5 override,
    // 6 the cycle after OVR has fallen with TRACK high, 7 hold after TRACK fell.
    task automatic enter_state(input int state, output logic [4:0] final_code,
                               output int settle_edge);
        int fall_edge;

        threshold = 20;
        TRACK = state != 5;
        OVR = state == 6;
        CODE_IN = 5'd7;
        start(10.0);
        next_decision = edges + DONE_EDGE + INTERVAL;
        case (state)
            0, 1, 2, 3, 4: begin
                repeat (DONE_EDGE + 1) @(posedge CLK);
                threshold = 21;
                final_code = 5'd21;
                settle_edge = next_decision;
                while (edges < (state == 0 ? next_decision - 500 : next_decision - 5 + state)) begin
                    @(posedge CLK);
                    #1;
                end
            end
            5: begin
                repeat (DONE_EDGE + 2) @(posedge CLK);
                #10;
                OVR = 1'b1;
                repeat (5) @(posedge CLK);
                final_code = allowed(5'd7, 20);
                settle_edge = edges + 2;
            end
            6: begin
                repeat (5) @(posedge CLK);
                #10;
                OVR = 1'b0;
                fall_edge = edges;
                threshold = 21;
                repeat (TRACK_SYNC) @(posedge CLK);
                final_code = allowed(5'd7, 16) + 5'd1;
                settle_edge = fall_edge + TRACK_SYNC + 1 + INTERVAL;
            end
            default: begin
                repeat (DONE_EDGE + 100) @(posedge CLK);
                #10;
                TRACK = 1'b0;
                threshold = 21;
                repeat (10) @(posedge CLK);
                final_code = 5'd20;
                settle_edge = next_decision + 4;
            end
        endcase
        #1;
    endtask

    // EN falls offset ns into a cycle of state, with TRACK and OVR as they are
    task automatic abort_state(input int state, input real offset);
        logic [4:0] final_code;
        int settle_edge;
        int edge_at_fall;

        enter_state(state, final_code, settle_edge);
        #(offset - 1.0);
        EN = 1'b0;
        edge_at_fall = edges;
        #1;
        check(at_reset() && edges == edge_at_fall,
              $sformatf("1 ns after EN fell in state %0d, %s", state, outputs()));
        repeat (3) @(posedge CLK);
        #1;
        check(at_reset(), $sformatf("3 cycles after EN fell in state %0d, %s", state, outputs()));

        TRACK = 1'b0;
        OVR = 1'b0;
        threshold = 20;
        start(10.0);
        searched(20, edges + DONE_EDGE, $sformatf("search after EN fell in state %0d", state));
        EN = 1'b0;
    endtask

    // CLK stops in state, high or low, for STOP_CYCLES periods
    task automatic stop_state(input int state, input bit level);
        logic [4:0] final_code;
        int settle_edge;
        int stop_edge;
        logic [7:0] held;

        enter_state(state, final_code, settle_edge);
        if (!level)
            @(negedge CLK);
        #1;
        clock_running = 1'b0;
        stop_edge = edges;
        held = {CODE, DONE, CMP_EN, SENSE_EN};
        output_changes = 0;
        watch_outputs = 1'b1;
        #(STOP_CYCLES * PERIOD);
        watch_outputs = 1'b0;
        check(CLK === level && edges == stop_edge, "clock did not stop");
        check(output_changes == 0 && {CODE, DONE, CMP_EN, SENSE_EN} === held,
              $sformatf("%0d output changes with CLK stopped in state %0d, %s", output_changes,
                        state, outputs()));

        clock_running = 1'b1;
        while (edges < settle_edge) begin
            @(posedge CLK);
            #1;
        end
        check(CODE === final_code && DONE === 1'b1 && SENSE_EN === 1'b0 && CMP_EN === 1'b0,
              $sformatf("CLK stopped in state %0d, then %s, not %0d", state, outputs(), final_code));
        EN = 1'b0;
        TRACK = 1'b0;
        OVR = 1'b0;
    endtask

    int abort_targets[0:3] = '{0, 31, 10, 21};
    int stop_targets[0:1] = '{5, 26};

    initial begin
        // every threshold, with EN 10 ns before an edge and 1 ns after one
        for (int target = 0; target < 32; target++) begin
            search(target, 10.0);
            search(target, PERIOD - 1.0);
        end

        // EN low at every step, with CLK high and with CLK low
        foreach (abort_targets[index])
            for (int step = 0; step < STEPS; step++) begin
                abort(abort_targets[index], step, 5.0);
                abort(abort_targets[index], step, 30.0);
            end

        // CLK stopped at every step, high and low
        foreach (stop_targets[index])
            for (int step = 0; step < STEPS; step++) begin
                stop_clock(stop_targets[index], step, 1'b1);
                stop_clock(stop_targets[index], step, 1'b0);
            end

        // tracking at every threshold, with the ends, contrary readings and a late TRACK
        for (int target = 0; target < 32; target++)
            track_threshold(target);
        track_contrary();
        track_late();

        // TRACK falling between updates and in every cycle of one
        track_fall_idle();
        for (int cycle = -1; cycle < 4; cycle++)
            track_fall(cycle);

        // every code through OVR
        for (int load = 0; load < 32; load++)
            override_code(load[4:0]);
        for (int cycle = 0; cycle < 4; cycle++)
            override_in_update(cycle);
        split_chains();

        // the override window at both rails, before any search, over tracking and
        // after new searches
        foreach (window_targets[index])
            override_window(index);
        override_before_search();
        override_walk();
        override_new_search();

        // EN low and CLK stopped in every new state
        for (int state = 0; state < NEW_STATES; state++) begin
            abort_state(state, 5.0);
            abort_state(state, 30.0);
            stop_state(state, 1'b1);
            stop_state(state, 1'b0);
        end

        if (checks != EXPECTED_CHECKS) begin
            $display("ERROR: %0d checks ran where %0d were planned", checks, EXPECTED_CHECKS);
            failures++;
        end
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // a search that hangs stops the run without a summary
    initial begin
        #(2_000_000 * PERIOD);
        $display("ERROR: the testbench did not finish");
        $fatal(1);
    end

endmodule
