// Reset test of the calibration logic from an unknown power-up state.
// Every register starts unknown in Icarus. Each copy of the logic sees EN fall from a
// different power-up condition, and every output bit that is x or z from then on,
// through reset and a whole search, is counted.
`timescale 1ns / 1ps

module sar_cal_reset_tb;

    localparam real PERIOD = 50.0;
    localparam int  COPIES = 3;
    localparam int  RESET_CYCLES = 10;
    localparam int  SEARCH_CYCLES = 20;
    localparam int  SAMPLES_EACH = (RESET_CYCLES + SEARCH_CYCLES) * 50;

    // Power-up conditions:
    // 0: EN and CLK unknown, and CLK starts only once EN has fallen
    // 1: EN held high through power-up with CLK running
    // 2: EN unknown with CLK running, falling while CLK is high
    logic [COPIES-1:0] clk;
    logic [COPIES-1:0] en;
    logic [COPIES-1:0] dec;
    logic [4:0]        code [COPIES];
    logic [COPIES-1:0] done;
    logic [COPIES-1:0] cmp_en;
    logic [COPIES-1:0] sense_en;

    bit [COPIES-1:0] clock_running = '0;
    real fall_at [COPIES] = '{100.0, 313.0, 235.0};

    int unknowns = 0;
    int samples = 0;
    int first_unknown [COPIES] = '{-1, -1, -1};

    function automatic int unknown_bits(input logic [7:0] bits);
        int count = 0;
        for (int index = 0; index < 8; index++)
            if (bits[index] !== 1'b0 && bits[index] !== 1'b1)
                count++;
        return count;
    endfunction

    for (genvar copy = 0; copy < COPIES; copy++) begin : copies
        sar_cal dut (
            .CLK      (clk[copy]),
            .EN       (en[copy]),
            .DEC      (dec[copy]),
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
            case (copy)
                1: begin
                    en[copy] = 1'b1;
                    clock_running[copy] = 1'b1;
                end
                2: clock_running[copy] = 1'b1;
                default: ;
            endcase

            #(fall_at[copy]);
            en[copy] = 1'b0;
            clock_running[copy] = 1'b1;

            // reset with the clock running, then a whole search
            for (int sample = 0; sample < SAMPLES_EACH; sample++) begin
                #1;
                if (sample == RESET_CYCLES * 50)
                    en[copy] = 1'b1;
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

            if (done[copy] !== 1'b1 || code[copy] !== 5'd12)
                $display("copy %0d: the search after reset ended at CODE %b DONE %b", copy, code[copy],
                         done[copy]);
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
