// sar_cal with one input and one output vector, for ngspice's d_cosim
// d_cosim maps the bits of a vector to its pins MSB first, and it needs an explicit
// timescale, because Icarus time would otherwise count in whole seconds. The build
// sets UPDATE_INTERVAL for a shorter tracking interval (make rtl).
`timescale 1ns / 1ps

module sar_cal_cosim #(
    parameter int UPDATE_INTERVAL = 1024
) (
    input  logic [9:0] pins_in,   // {CODE_IN[4:0], OVR, TRACK, DEC, EN, CLK}
    output logic [7:0] pins_out   // {SENSE_EN, CMP_EN, DONE, CODE[4:0]}
);

    sar_cal #(.UPDATE_INTERVAL(UPDATE_INTERVAL)) calibration (
        .CLK      (pins_in[0]),
        .EN       (pins_in[1]),
        .DEC      (pins_in[2]),
        .TRACK    (pins_in[3]),
        .OVR      (pins_in[4]),
        .CODE_IN  (pins_in[9:5]),
        .CODE     (pins_out[4:0]),
        .DONE     (pins_out[5]),
        .CMP_EN   (pins_out[6]),
        .SENSE_EN (pins_out[7])
    );

endmodule
