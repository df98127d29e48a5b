// Self-checking testbench of the calibration logic around a model of the gm sensor.
// The sensor's decision is 1 when the code under trial is above the threshold, so a
// search must end at the threshold itself. We run it for every threshold, drop EN at
// every step, stop CLK at every step, and hold the result after DONE.
`timescale 1ns / 1ps

module sar_cal_tb;

    localparam real PERIOD = 50.0;
    localparam int  STEPS = 14;               // rising edges from EN to one past DONE
    localparam int  DONE_EDGE = 12;           // rising edge after EN at which DONE rises
    localparam int  HOLD_CYCLES = 8;
    localparam int  STOP_CYCLES = 20;
    localparam logic [4:0] RESET_CODE = 5'b10000;

    // checks per part, so that a part that stops early shows in the count
    localparam int SEARCH_CHECKS = 2 * 32 * (8 + HOLD_CYCLES);
    localparam int ABORT_CHECKS = 4 * STEPS * 2 * 4;
    localparam int STOP_CHECKS = 2 * STEPS * 2 * 4;
    localparam int EXPECTED_CHECKS = SEARCH_CHECKS + ABORT_CHECKS + STOP_CHECKS;

    logic       CLK = 1'b0;
    logic       EN = 1'b0;
    logic       DEC = 1'bx;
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

    always @(negedge CLK)
        if (!dec_noise && CMP_EN === 1'b1 && SENSE_EN === 1'b1)
            DEC <= #2 (CODE > threshold);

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
