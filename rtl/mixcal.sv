// Power-up offset calibration of the chequer mixer. rst_n is asserted at once and released through
// a two-flop synchroniser on clk. After release we end the comparator's auto-zero, let the sense
// path settle, take the trim sign from the first decision and then search the four magnitude bits
// from the MSB down, waiting WAIT cycles of output settling before each bit's decision. When the
// search ends, done rises, the trim is held, the comparator is powered down and lo_code passes lo
// through; until then lo_code is 7 in reset and alternates between 8 and 7 after release. Once done
// is high the clock is gated off, since nothing here needs it and its flip-flops would draw most of
// the logic's power. The trim moves just after a rising clk edge, while the trim latches are open in
// phase 1, and is held through phase 2.

module mixcal #(
    parameter int WAIT = 7
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic [3:0] lo,
    output logic       hold,
    output logic       az,
    output logic       sense,
    output logic       pd,
    output logic       trim_sign,
    output logic [3:0] trim_mag,
    output logic       done,
    output logic [3:0] lo_code
);

    localparam int WAIT_WIDTH = (WAIT > 1) ? $clog2(WAIT) : 1;
    localparam logic [WAIT_WIDTH-1:0] WAIT_LOAD = (WAIT > 0) ? WAIT_WIDTH'(WAIT - 1) : '0;

    typedef enum logic [2:0] {
        AUTOZERO,
        SENSE_ON,
        SETTLE,
        SIGN,
        SET_BIT,
        DWELL,
        DECIDE,
        FINISH
    } state_t;

    state_t                state;
    logic [WAIT_WIDTH-1:0] wait_count;
    logic [3:0]            bit_select;
    logic                  lo_alternate;
    logic [1:0]            reset_sync;
    logic                  run_n;
    logic                  clock_enable;
    logic                  gated_clk;

    // Clock gate, its enable latched while clk is low so that the gated clock cannot glitch
    always_latch begin
        if (!clk)
            clock_enable = !done;
    end

    assign gated_clk = clk & clock_enable;

    // Reset synchroniser
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign run_n = reset_sync[1];

    // Sequence
    // az is written on every edge, so a state flop that leaves reset one edge late cannot leave the
    // comparator in auto-zero for good.
    always_ff @(posedge gated_clk or negedge run_n) begin
        if (!run_n) begin
            state      <= AUTOZERO;
            wait_count <= '0;
            bit_select <= 4'b1000;
            hold       <= 1'b1;
            az         <= 1'b1;
            sense      <= 1'b0;
            pd         <= 1'b0;
            trim_sign  <= 1'b0;
            trim_mag   <= 4'b0000;
            done       <= 1'b0;
        end else begin
            az <= 1'b0;

            case (state)
                AUTOZERO: state <= SENSE_ON;

                SENSE_ON: begin
                    sense <= 1'b1;
                    state <= SETTLE;
                end

                SETTLE: state <= SIGN;

                // cmp = 1 means outp is high, and trim_sign = 1 pulls it down
                SIGN: begin
                    trim_sign <= cmp;
                    state     <= SET_BIT;
                end

                // A bit set at edge e is read at edge e + WAIT + 1, whose cmp was decided on the
                // output after WAIT phase-2 shares.
                SET_BIT: begin
                    trim_mag   <= trim_mag | bit_select;
                    wait_count <= WAIT_LOAD;
                    if (WAIT > 0)
                        state <= DWELL;
                    else
                        state <= DECIDE;
                end

                DWELL: begin
                    if (wait_count == '0)
                        state <= DECIDE;
                    else
                        wait_count <= wait_count - 1'b1;
                end

                // A decision against the sign means the bit overshot
                DECIDE: begin
                    if (cmp != trim_sign)
                        trim_mag <= trim_mag & ~bit_select;
                    bit_select <= bit_select >> 1;
                    if (bit_select[0])
                        state <= FINISH;
                    else
                        state <= SET_BIT;
                end

                FINISH: begin
                    if (!done) begin
                        done  <= 1'b1;
                        hold  <= 1'b0;
                        sense <= 1'b0;
                        pd    <= 1'b1;
                    end
                end
            endcase
        end
    end

    // LO code
    always_ff @(posedge gated_clk or negedge run_n) begin
        if (!run_n)
            lo_alternate <= 1'b0;
        else if (!done)
            lo_alternate <= ~lo_alternate;
    end

    assign lo_code = done ? lo : {lo_alternate, {3{~lo_alternate}}};

endmodule
