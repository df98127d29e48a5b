// Reset test of the calibration logic from an unknown power-up state.
// Every register starts unknown in Icarus. Each copy of the logic sees EN fall from a
// different power-up condition, with TRACK, OVR and CODE_IN unknown until a cycle
// before EN rises, and every output bit that is x or z from then on, through reset,
// a whole search and the modes after it, is counted.
`timescale 1ns / 1ps

module sar_cal_reset_tb;

    localparam real PERIOD = 50.0;
    localparam int  COPIES = 5;
    localparam int  RESET_CYCLES = 10;
    localparam int  SEARCH_CYCLES = 30;
    localparam int  SAMPLES_EACH = (RESET_CYCLES + SEARCH_CYCLES) * 50;

    // Power-up conditions:
    // 0: EN and CLK unknown, and CLK starts only once EN has fallen
    // 1: EN held high through power-up with CLK running
    // 2: EN unknown with CLK running, falling while CLK is high
    // 3: as 1, then OVR high as EN rises with CODE_IN at 5, which the window around
    //    10000 limits to 8, and OVR falling with TRACK high, so that the code is
    //    tracked from 8
    // 4: as 2, then TRACK high through the search and tracking after it
    // Copies 3 and 4 update every 8 cycles, so that updates fall inside the samples.
    logic [COPIES-1:0] clk;
    logic [COPIES-1:0] en;
    logic [COPIES-1:0] dec;
    logic [COPIES-1:0] track;
    logic [COPIES-1:0] ovr;
    logic [4:0]        code_in [COPIES];
    logic [4:0]        code [COPIES];
    logic [COPIES-1:0] done;
    logic [COPIES-1:0] cmp_en;
    logic [COPIES-1:0] sense_en;

    bit [COPIES-1:0] clock_running = '0;
    real fall_at [COPIES] = '{100.0, 313.0, 235.0, 313.0, 235.0};
    int  last_code [COPIES] = '{12, 12, 12, 11, 12};

    int unknowns = 0;
    int samples = 0;
    int first_unknown [COPIES] = '{-1, -1, -1, -1, -1};

    function automatic int unknown_bits(input logic [7:0] bits);
        int count = 0;
        for (int index = 0; index < 8; index++)
            if (bits[index] !== 1'b0 && bits[index] !== 1'b1)
                count++;
        return count;
    endfunction

    for (genvar copy = 0; copy < COPIES; copy++) begin : copies
        sar_cal #(.UPDATE_INTERVAL(copy >= 3 ? 8 : 1024)) dut (
            .CLK      (clk[copy]),
            .EN       (en[copy]),
            .DEC      (dec[copy]),
            .TRACK    (track[copy]),
            .OVR      (ovr[copy]),
            .CODE_IN  (code_in[copy]),
            .CODE     (code[copy]),
            .DONE     (done[copy]),
            .CMP_EN   (cmp_en[copy]),
            .SENSE_EN (sense_en[copy])
        );

        always begin
            #(PERIOD / 2);
            if (clock_running[copy])
                clk[copy] = (clk[copy] === 1'b1) ? 1'b0 : 1'b1;
        end

        // sensor with a threshold of 12, unknown while the logic is in reset
        always @* dec[copy] = (en[copy] === 1'b1) ? (code[copy] > 5'd12) : 1'bx;

        initial begin
            logic [7:0] outputs;
            int count;

            en[copy] = 1'bx;
            clk[copy] = 1'bx;
            track[copy] = 1'bx;
            ovr[copy] = 1'bx;
            code_in[copy] = 5'bxxxxx;
            case (copy)
                1, 3: begin
                    en[copy] = 1'b1;
                    clock_running[copy] = 1'b1;
                end
                2, 4: clock_running[copy] = 1'b1;
                default: ;
            endcase

            #(fall_at[copy]);
            en[copy] = 1'b0;
            clock_running[copy] = 1'b1;

            // reset with the clock running, then a whole search
            for (int sample = 0; sample < SAMPLES_EACH; sample++) begin
                #1;
                if (sample == RESET_CYCLES * 50 - 50) begin
                    track[copy] = copy >= 3;
                    ovr[copy] = copy == 3;
                    code_in[copy] = 5'd5;
                end
                if (sample == RESET_CYCLES * 50)
                    en[copy] = 1'b1;
                if (sample == RESET_CYCLES * 50 + 300)
                    ovr[copy] = 1'b0;
                samples++;
                outputs = {code[copy], done[copy], cmp_en[copy], sense_en[copy]};
                count = unknown_bits(outputs);
                unknowns += count;
                if (count > 0 && first_unknown[copy] < 0) begin
                    first_unknown[copy] = sample;
                    $display("unknown output in copy %0d, %0d ns after EN fell: CODE %b DONE %b CMP_EN %b SENSE_EN %b",
                             copy, sample + 1, code[copy], done[copy], cmp_en[copy], sense_en[copy]);
                end
            end

            if (done[copy] !== 1'b1 || code[copy] !== last_code[copy])
                $display("copy %0d: the run after reset ended at CODE %b DONE %b, not %0d", copy,
                         code[copy], done[copy], last_code[copy]);
        end
    end

    initial begin
        #(400.0 + SAMPLES_EACH + 10.0);
        $display("samples = %0d", samples);
        $display("unknowns = %0d", unknowns);
        if (samples != COPIES * SAMPLES_EACH)
            $display("ERROR: %0d samples taken where %0d were planned", samples, COPIES * SAMPLES_EACH);
        $finish;
    end

endmodule
