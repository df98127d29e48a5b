// Calibration logic for the bias code of the gain pair.
// A rising EN starts a 5-bit successive-approximation search from 10000, two clock
// cycles a bit (settle, then compare), and DONE rises once the LSB is decided.
// With TRACK high after DONE, every UPDATE_INTERVAL cycles the sensor is powered for
// four cycles to judge code + 1 and then the code, and the code steps by one only
// when both readings agree that it is off target, so the search's result stays put.
// With OVR high, CODE follows CODE_IN, limited to OVERRIDE_WINDOW codes either side of
// the last search's result (10000 before any search), and DONE is high with the sensor
// off. When OVR falls the logic tracks from the loaded code if TRACK is high, or
// searches afresh.
`timescale 1ns / 1ps

module sar_cal #(
    parameter int UPDATE_INTERVAL = 1024,
    // At IREF 55 uA, 105 C and 1.32 V code c carries at most 0.409 mA a side per unit
    // of 6 + c, and a calibrated part at most about 8.6 mA, so 8 codes above the
    // search's result stay under the strips' 12.3 mA. 8 also covers the track
    // record's loads from the far end of temperature, up to 7 codes off.
    parameter int OVERRIDE_WINDOW = 8
) (
    input  logic       CLK,
    input  logic       EN,
    input  logic       DEC,
    input  logic       TRACK,
    input  logic       OVR,
    input  logic [4:0] CODE_IN,
    output logic [4:0] CODE,
    output logic       DONE,
    output logic       CMP_EN,
    output logic       SENSE_EN
);

    localparam int COUNT_BITS = $clog2(UPDATE_INTERVAL);
    localparam logic [COUNT_BITS-1:0] LAST = COUNT_BITS'(UPDATE_INTERVAL - 1);
    localparam logic [4:0] RESET_CODE = 5'b10000;
    localparam logic [4:0] TOP_CODE = 5'b11111;

    // The four update cycles end the interval and must not wrap into its start.
    if (UPDATE_INTERVAL < 5)
        $error("sar_cal: UPDATE_INTERVAL must be at least 5 cycles");
    if (OVERRIDE_WINDOW < 0 || OVERRIDE_WINDOW > 31)
        $error("sar_cal: OVERRIDE_WINDOW must be 0 to 31 codes");
    localparam logic [5:0] WINDOW = 6'(OVERRIDE_WINDOW);

    logic [1:0]            run_sync;
    logic [1:0]            override_sync;
    logic [1:0]            track_sync;
    logic [4:0]            code_in_first;
    logic [4:0]            code_in_sync;
    logic                  started;
    logic                  override;
    logic                  track;
    logic [4:0]            decided;
    logic [4:0]            window_low;
    logic [4:0]            window_high;
    logic [4:0]            load;

    logic [4:0]            code;
    logic [4:0]            found;
    logic [4:0]            trial;
    logic                  compare;
    logic                  done;
    logic                  loaded;
    logic                  sense;
    logic                  raised;
    logic                  plus_above;
    logic [COUNT_BITS-1:0] count;

    // synchronisers
    // OVR goes through two chains, one for the search and one for override, so that
    // each output below is a gate whose inputs never move in opposite directions
    // when EN rises, with OVR low or high. At an OVR edge the chains can part for one
    // cycle, with neither or both set, which the gates and the priority of override
    // below both cover.
    always_ff @(posedge CLK or negedge EN) begin
        if (!EN) begin
            run_sync      <= 2'b00;
            override_sync <= 2'b00;
            track_sync    <= 2'b00;
            code_in_first <= 5'b00000;
            code_in_sync  <= 5'b00000;
        end else begin
            run_sync      <= {run_sync[0], !OVR};
            override_sync <= {override_sync[0], OVR};
            track_sync    <= {track_sync[0], TRACK};
            code_in_first <= CODE_IN;
            code_in_sync  <= code_in_first;
        end
    end

    assign started  = run_sync[1];
    assign override = override_sync[1];
    assign track    = track_sync[1];

    // search decision, and the override load limited to the window around its result
    assign decided     = (DEC ? code & ~trial : code) | (trial >> 1);
    assign window_low  = ({1'b0, found} > WINDOW) ? 5'({1'b0, found} - WINDOW) : 5'd0;
    assign window_high = ({1'b0, found} + WINDOW > 6'd31) ? TOP_CODE : 5'({1'b0, found} + WINDOW);
    assign load        = (code_in_sync < window_low)  ? window_low :
                         (code_in_sync > window_high) ? window_high : code_in_sync;

    // Every register below holds while started and override are both low, so EN
    // rising close to a clock edge cannot upset them, and only the synchronisers see
    // that release.
    always_ff @(posedge CLK or negedge EN) begin
        if (!EN) begin
            code       <= RESET_CODE;
            found      <= RESET_CODE;
            trial      <= RESET_CODE;
            compare    <= 1'b0;
            done       <= 1'b0;
            loaded     <= 1'b0;
            sense      <= 1'b0;
            raised     <= 1'b0;
            plus_above <= 1'b0;
            count      <= '0;
        end else if (override) begin
            // override, the search made ready to start again
            code    <= load;
            trial   <= RESET_CODE;
            compare <= 1'b0;
            done    <= 1'b1;
            loaded  <= 1'b1;
            sense   <= 1'b0;
            raised  <= 1'b0;
            count   <= '0;
        end else if (started) begin
            if (loaded) begin
                // OVR has fallen: track from the loaded code, or search
                loaded <= 1'b0;
                if (!track) begin
                    code <= RESET_CODE;
                    done <= 1'b0;
                end
            end else if (!done) begin
                // search
                if (!compare) begin
                    compare <= 1'b1;
                end else begin
                    compare <= 1'b0;
                    code    <= decided;
                    trial   <= trial >> 1;
                    done    <= trial[0];
                    if (trial[0])
                        found <= decided;
                end
            end else if (track) begin
                // tracking update in the last four cycles of each interval
                count <= (count == LAST) ? '0 : count + 1'b1;
                if (count == LAST - 4) begin
                    sense  <= 1'b1;
                    raised <= code != TOP_CODE;
                    if (code != TOP_CODE)
                        code <= code + 1'b1;
                end else if (count == LAST - 3 || count == LAST - 1) begin
                    compare <= 1'b1;
                end else if (count == LAST - 2) begin
                    compare    <= 1'b0;
                    plus_above <= DEC;
                    raised     <= 1'b0;
                    if (raised)
                        code <= code - 1'b1;
                end else if (count == LAST) begin
                    compare <= 1'b0;
                    sense   <= 1'b0;
                    if (!plus_above && !DEC && code != TOP_CODE)
                        code <= code + 1'b1;
                    else if (plus_above && DEC && code != 5'b00000)
                        code <= code - 1'b1;
                end
            end else begin
                // hold, an update under way given up at the code it started from
                compare <= 1'b0;
                sense   <= 1'b0;
                raised  <= 1'b0;
                count   <= '0;
                if (raised)
                    code <= code - 1'b1;
            end
        end
    end

    // outputs
    // In override CODE is the synchroniser's, limited to the window, so it follows
    // CODE_IN two edges after OVR rises. CMP_EN's gates move only after a rising
    // edge, while CLK is high, so the comparator's strobe (CLK low and CMP_EN) cannot
    // glitch. SENSE_EN's inputs move in opposite directions only when the override
    // synchroniser passes at the very edge that starts an update, which can give a
    // pulse as short as the two flops' skew, far too short for the sensor's header.
    assign CODE     = override ? load : code;
    assign DONE     = done || override;
    assign CMP_EN   = compare && started && !override;
    assign SENSE_EN = started && !override && (!done || sense);

endmodule
