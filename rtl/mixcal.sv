// Power-up offset calibration of the chequer mixer. After reset release we end the comparator's
// auto-zero, let the sense path settle, take the trim sign and then search the four magnitude bits
// from the MSB down, giving each bit WAIT cycles of output settling before it is decided. Each
// decision, the sign's as well, is the majority of VOTES comparator decisions on consecutive edges.
// When the search ends, done rises, the trim is held, the comparator is powered down, lo_code
// passes lo through and the clock is gated off.
//
// rst_n is asserted at once and released through a two-flop synchroniser on clk. Until done,
// lo_code is 7 in reset and alternates between 8 and 7 after release. The clock is gated after
// done because the flip-flops would otherwise draw most of the logic's power. The trim moves just
// after a rising clk edge, while the trim latches are open in phase 1, and is held through phase 2.

module mixcal #(
    parameter int WAIT  = 5,
    // We take five votes because a live 10 MHz IF reaches the output during calibration as a 40 MHz
    // alias of the alternating LO, which takes five evenly spaced phases in five cycles, and their
    // majority holds the alias's error to 0.31 of its peak.
    parameter int VOTES = 5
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

    if (VOTES < 1 || VOTES % 2 == 0) begin : votes_check
        $error("mixcal: VOTES must be odd and at least 1");
    end

    // One counter times the dwell and the vote
    localparam int COUNT_MAX = (WAIT > VOTES) ? WAIT : VOTES;
    localparam int COUNT_WIDTH = (COUNT_MAX > 1) ? $clog2(COUNT_MAX) : 1;
    localparam logic [COUNT_WIDTH-1:0] WAIT_LOAD = (WAIT > 0) ? COUNT_WIDTH'(WAIT - 1) : '0;
    localparam logic [COUNT_WIDTH-1:0] VOTE_LOAD = COUNT_WIDTH'(VOTES - 1);
    localparam int VOTE_WIDTH = $clog2(VOTES + 1);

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

    state_t                 state;
    logic [COUNT_WIDTH-1:0] wait_count;
    logic [VOTE_WIDTH-1:0]  votes;
    logic [VOTE_WIDTH-1:0]  votes_now;
    logic                   majority;
    logic [3:0]             bit_select;
    logic                   lo_alternate;
    logic [1:0]             reset_sync;
    logic                   run_n;
    logic                   clock_enable;
    logic                   gated_clk;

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

    // Vote, the decision of this edge included
    assign votes_now = votes + VOTE_WIDTH'(cmp);
    assign majority  = votes_now > VOTE_WIDTH'(VOTES / 2);

    // Sequence
    // az is written on every edge, so a state flop that leaves reset one edge late cannot leave the
    // comparator in auto-zero for good.
    always_ff @(posedge gated_clk or negedge run_n) begin
        if (!run_n) begin
            state      <= AUTOZERO;
            wait_count <= '0;
            votes      <= '0;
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

                SETTLE: begin
                    wait_count <= VOTE_LOAD;
                    state      <= SIGN;
                end

                // cmp = 1 means outp is high, and trim_sign = 1 pulls it down
                SIGN: begin
                    if (wait_count == '0) begin
                        trim_sign <= majority;
                        votes     <= '0;
                        state     <= SET_BIT;
                    end else begin
                        votes      <= votes_now;
                        wait_count <= wait_count - 1'b1;
                    end
                end

                // A bit set at edge e is voted at edges e + WAIT + 1 to e + WAIT + VOTES, the
                // first of whose cmp was decided on the output after WAIT phase-2 shares.
                SET_BIT: begin
                    trim_mag <= trim_mag | bit_select;
                    if (WAIT > 0) begin
                        wait_count <= WAIT_LOAD;
                        state      <= DWELL;
                    end else begin
                        wait_count <= VOTE_LOAD;
                        state      <= DECIDE;
                    end
                end

                DWELL: begin
                    if (wait_count == '0) begin
                        wait_count <= VOTE_LOAD;
                        state      <= DECIDE;
                    end else begin
                        wait_count <= wait_count - 1'b1;
                    end
                end

                // A decision against the sign means the bit overshot
                DECIDE: begin
                    if (wait_count == '0) begin
                        if (majority != trim_sign)
                            trim_mag <= trim_mag & ~bit_select;
                        votes      <= '0;
                        bit_select <= bit_select >> 1;
                        if (bit_select[0])
                            state <= FINISH;
                        else
                            state <= SET_BIT;
                    end else begin
                        votes      <= votes_now;
                        wait_count <= wait_count - 1'b1;
                    end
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
