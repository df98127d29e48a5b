// Gate-level test of the flow's final netlist on the kit's cell models: reset from
// an unknown power-up state, one search against a sensor whose threshold is TARGET,
// then one load through OVR above the override window. Every sample from one cycle
// after EN falls with an output bit at x or z is counted.
`timescale 1ns / 1ps

module sar_cal_gates_tb;

    localparam real PERIOD = 50.0;
    localparam int  TARGET = 13;
    localparam int  DONE_EDGE = 12;           // rising edge after EN at which DONE rises
    localparam int  HOLD_CYCLES = 4;
    localparam int  OVERRIDE_CYCLES = 3;      // CODE_IN set, then two edges after OVR rises
    localparam logic [4:0] WINDOW_TOP = TARGET + 8;
    localparam int  RESET_CYCLES = 10;
    localparam real FALL_AT = 235.0;          // EN falls while CLK is high
    localparam real LEAD = 10.0;              // EN rises this long before an edge
    localparam logic [4:0] RESET_CODE = 5'b10000;

    // the checks below, and one sample a nanosecond from a cycle after EN falls to the end
    localparam int  PLANNED_CHECKS = 5 + HOLD_CYCLES + 1;
    localparam real END_AT = FALL_AT + (RESET_CYCLES + DONE_EDGE + HOLD_CYCLES + OVERRIDE_CYCLES + 2) * PERIOD;
    localparam int  PLANNED_SAMPLES = int'(END_AT - FALL_AT - PERIOD);

    logic       CLK = 1'bx;
    logic       EN = 1'bx;
    logic       DEC = 1'bx;
    logic       TRACK = 1'bx;
    logic       OVR = 1'bx;
    logic [4:0] CODE_IN = 5'bxxxxx;
    wire  [4:0] CODE;
    wire        DONE;
    wire        CMP_EN;
    wire        SENSE_EN;

    sar_cal dut (.*);

    int checks = 0;
    int failures = 0;
    int samples = 0;
    int unknown_samples = 0;
    int edges = 0;

    // 20 MHz from power-up, out of its unknown level at the first half period
    always begin
        #(PERIOD / 2);
        CLK = (CLK === 1'b1) ? 1'b0 : 1'b1;
    end

    always @(posedge CLK)
        edges++;

    // Sensor and StrongARM: the comparator fires when CLK falls with CMP_EN and
    // SENSE_EN high, and the latch holds its decision until the next firing.
    always @(negedge CLK)
        if (CMP_EN === 1'b1 && SENSE_EN === 1'b1)
            DEC <= #2 CODE > TARGET;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    function automatic string outputs();
        return $sformatf("CODE %b DONE %b CMP_EN %b SENSE_EN %b", CODE, DONE, CMP_EN, SENSE_EN);
    endfunction

    function automatic int unknown_bits(input logic [7:0] bits);
        int count = 0;
        for (int index = 0; index < 8; index++)
            if (bits[index] !== 1'b0 && bits[index] !== 1'b1)
                count++;
        return count;
    endfunction

    // codes that the search should show, from 10000 to TARGET, and those seen
    int codes[0:5];
    int code_count = 0;
    int seen[0:5];
    int seen_count = 0;

    task automatic expected_codes();
        int code = 16;
        codes[0] = code;
        code_count = 1;
        for (int bit_index = 4; bit_index >= 0; bit_index--) begin
            int next = code;
            if (next > TARGET)
                next &= ~(1 << bit_index);
            if (bit_index > 0)
                next |= 1 << (bit_index - 1);
            if (next != code) begin
                codes[code_count] = next;
                code_count++;
            end
            code = next;
        end
    endtask

    function automatic bit codes_right();
        bit same = seen_count == code_count;
        for (int index = 0; index < code_count && same; index++)
            same = seen[index] == codes[index];
        return same;
    endfunction

    function automatic string seen_text();
        string text = "";
        for (int index = 0; index < seen_count; index++)
            text = {text, $sformatf(" %b", seen[index][4:0])};
        return text;
    endfunction

    // Samples fall half a nanosecond off the clock's and EN's edges.
    initial begin
        #(FALL_AT + PERIOD + 0.5);
        while ($realtime < END_AT) begin
            samples++;
            if (unknown_bits({CODE, DONE, CMP_EN, SENSE_EN}) > 0) begin
                if (unknown_samples == 0)
                    $display("unknown output %0.1f ns after EN fell: %s", $realtime - FALL_AT, outputs());
                unknown_samples++;
            end
            #1;
        end
    end

    int  done_edge = -1;
    int  first_edge;
    bit  enables_right = 1'b1;
    logic [4:0] last;

    initial begin
        // reset with the clock running, the modes known a cycle before EN rises
        #(FALL_AT);
        EN = 1'b0;
        repeat (RESET_CYCLES - 1) @(posedge CLK);
        TRACK = 1'b0;
        OVR = 1'b0;
        CODE_IN = 5'b00000;
        @(posedge CLK);
        #(PERIOD - LEAD - 1.0);
        check(CODE === RESET_CODE && DONE === 1'b0 && CMP_EN === 1'b0 && SENSE_EN === 1'b0,
              $sformatf("in reset, %s", outputs()));
        #1;
        EN = 1'b1;
        first_edge = edges;

        // the search, with the sensor on from the synchroniser's second edge until
        // DONE and the comparator in the second cycle of every bit
        expected_codes();
        seen[0] = CODE;
        seen_count = 1;
        last = CODE;
        for (int step = 0; step < DONE_EDGE + 2; step++) begin
            @(posedge CLK);
            #1;
            if (done_edge < 0) begin
                enables_right &= SENSE_EN === (step >= 1 && step < DONE_EDGE - 1);
                enables_right &= CMP_EN === (step >= 2 && step % 2 == 0 && step < DONE_EDGE - 1);
                if (CODE !== last && seen_count < 6) begin
                    seen[seen_count] = CODE;
                    seen_count++;
                end
                last = CODE;
            end
            if (DONE === 1'b1 && done_edge < 0)
                done_edge = edges - first_edge;
        end
        check(done_edge == DONE_EDGE, $sformatf("DONE rose at edge %0d after EN, not %0d", done_edge, DONE_EDGE));
        check(CODE === TARGET[4:0], $sformatf("search ended at CODE %b, not %b", CODE, TARGET[4:0]));
        check(codes_right(), {"codes on the way differ from the search's:", seen_text()});
        check(enables_right, "SENSE_EN or CMP_EN wrong during the search");

        // DONE and the code hold with the sensor off
        for (int cycle = 0; cycle < HOLD_CYCLES; cycle++) begin
            @(posedge CLK);
            #1;
            check(DONE === 1'b1 && CODE === TARGET[4:0] && CMP_EN === 1'b0 && SENSE_EN === 1'b0,
                  $sformatf("cycle %0d after DONE, %s", cycle + 1, outputs()));
        end

        // CODE_IN 31 is limited to the top of the window around TARGET
        CODE_IN = 5'd31;
        @(posedge CLK);
        #10;
        OVR = 1'b1;
        repeat (2) @(posedge CLK);
        #1;
        check(DONE === 1'b1 && CODE === WINDOW_TOP && CMP_EN === 1'b0 && SENSE_EN === 1'b0,
              $sformatf("CODE_IN 31 in override, %s, not %b", outputs(), WINDOW_TOP));
    end

    initial begin
        #(END_AT + 1.0);
        if (checks != PLANNED_CHECKS) begin
            $display("ERROR: %0d checks ran where %0d were planned", checks, PLANNED_CHECKS);
            failures++;
        end
        if (samples != PLANNED_SAMPLES) begin
            $display("ERROR: %0d samples taken where %0d were planned", samples, PLANNED_SAMPLES);
            failures++;
        end
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("samples = %0d", samples);
        $display("unknown_samples = %0d", unknown_samples);
        $finish;
    end

endmodule
