// ===========================================================================
// lucsac_cal.sv    Sense amplifier offset search after wake
// ===========================================================================

`timescale 1ns / 1ps

module lucsac_cal #(
    parameter int N_WAKE = 8
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       CLR_N,
    input  logic       DOUT,
    output logic       CAL,
    output logic       CAL_DONE,
    output logic [3:0] TRIM_T,
    output logic [3:0] TRIM_C
);

    localparam int WAIT_BITS = (N_WAKE > 1) ? $clog2(N_WAKE) : 1;

    // -----------------------------------------------------------------------
    // State
    // -----------------------------------------------------------------------

    logic                 clear_n;
    logic                 clock;
    logic [1:0]           awake_q;
    logic                 awake;
    logic [WAIT_BITS-1:0] wait_q,   wait_d;
    logic [2:0]           group_q,  group_d;
    logic [1:0]           firing_q, firing_d;
    logic [1:0]           ones_q,   ones_d;
    logic                 dout_q;
    logic                 sign_q,   sign_d;
    logic                 cal_d,    done_d;
    logic [3:0]           code,     code_d;
    logic [3:0]           tested;
    logic                 majority;

    // CLR_N, low while PD is high or the rail is down, clears everything
    // without a clock, so a short power-down or one with the clock stopped
    // still forces a fresh calibration.
    assign clear_n = RST_N & CLR_N;

    // The kit's clock gate stops the registers' clock once CAL_DONE is set.
    // The clear reopens it without a clock.
    sg13g2_lgcp_1 clock_gate (
        .GCLK (clock),
        .CLK  (CLK),
        .GATE (~CAL_DONE)
    );

    assign awake    = awake_q[1];
    assign code     = TRIM_T | TRIM_C;
    assign tested   = 4'b1000 >> (group_q - 3'd1);
    assign majority = ones_q[1] | (ones_q[0] & dout_q);

    // -----------------------------------------------------------------------
    // Wake wait and search
    // -----------------------------------------------------------------------

    always_comb begin
        wait_d   = wait_q;
        group_d  = group_q;
        firing_d = firing_q;
        ones_d   = ones_q;
        sign_d   = sign_q;
        cal_d    = CAL;
        done_d   = CAL_DONE;
        code_d   = code;

        // wake wait
        if (awake && !CAL && !CAL_DONE) begin
            if (wait_q == WAIT_BITS'(N_WAKE - 1))
                cal_d = 1'b1;
            else
                wait_d = wait_q + 1'b1;
        end

        // Firings, four per group. A decision is counted one cycle late, so
        // the first firing after a code change still holds the old code and
        // is not counted. The other three give the majority.
        if (CAL) begin
            if (firing_q != 2'd3) begin
                firing_d = firing_q + 2'd1;
                if (firing_q != 2'd0)
                    ones_d = ones_q + {1'b0, dout_q};
            end else begin
                firing_d = 2'd0;
                ones_d   = 2'd0;
                group_d  = group_q + 3'd1;

                if (group_q == 3'd0) begin
                    sign_d = majority;
                    code_d = 4'b1000;
                end else begin
                    if (majority != sign_q)
                        code_d = code & ~tested;
                    code_d = code_d | (tested >> 1);
                end

                if (group_q == 3'd4) begin
                    cal_d  = 1'b0;
                    done_d = 1'b1;
                end
            end
        end
    end

    // -----------------------------------------------------------------------
    // Registers
    // -----------------------------------------------------------------------

    // DOUT is taken on the falling edge, just before the next firing can
    // move it. A firing near the flip point can take most of a period to
    // reach DOUT at the slow corner, so the rising edge after it is too soon.
    always_ff @(negedge clock or negedge clear_n) begin
        if (!clear_n)
            dout_q <= 1'b0;
        else
            dout_q <= DOUT;
    end

    always_ff @(posedge clock or negedge clear_n) begin
        if (!clear_n) begin
            awake_q  <= '0;
            wait_q   <= '0;
            group_q  <= '0;
            firing_q <= '0;
            ones_q   <= '0;
            sign_q   <= 1'b0;
            CAL      <= 1'b0;
            CAL_DONE <= 1'b0;
            TRIM_T   <= '0;
            TRIM_C   <= '0;
        end else begin
            // release of clear_n is asynchronous to CLK
            awake_q  <= {awake_q[0], 1'b1};
            wait_q   <= wait_d;
            group_q  <= group_d;
            firing_q <= firing_d;
            ones_q   <= ones_d;
            sign_q   <= sign_d;
            CAL      <= cal_d;
            CAL_DONE <= done_d;
            TRIM_T   <= sign_d ? code_d : 4'b0000;
            TRIM_C   <= sign_d ? 4'b0000 : code_d;
        end
    end

endmodule
