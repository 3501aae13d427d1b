// ===========================================================================
// lucsac_cal_vl.v    Calibration logic with one port vector each way
// ===========================================================================

// The d_cosim shim of a Verilator model orders separate ports as it likes,
// so d_cosim sees the logic through one input and one output vector, MSB
// first.

`timescale 1ns / 1ps

module lucsac_cal_vl (
    input  wire [3:0] in,
    output wire [9:0] out
);

    lucsac_cal cal (
        .CLK      (in[3]),
        .RST_N    (in[2]),
        .CLR_N    (in[1]),
        .DOUT     (in[0]),
        .CAL      (out[9]),
        .CAL_DONE (out[8]),
        .TRIM_T   (out[7:4]),
        .TRIM_C   (out[3:0])
    );

endmodule
