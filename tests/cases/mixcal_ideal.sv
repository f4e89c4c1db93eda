// Stand-in for mixcal in the tests of its model bench. It reads the bench's offset and takes the
// code of the bench's own search on settled outputs, with mixcal's reset synchroniser, its done
// edge and its outputs after done. Each define plants one error: CODE_ERROR, SIGN_ERROR, DONE_EDGE=n,
// LO_LATE, SENSE_LEFT_ON, TRIM_MOVES.

`ifndef DONE_EDGE
`define DONE_EDGE 54
`endif

module mixcal #(
    parameter int WAIT  = 5,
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

    logic [1:0] reset_sync;
    int         edges;
    logic [3:0] lo_delayed;

    function automatic logic [4:0] searched_code_of_bench();
        int best;
        best = mixcal_model_tb.searched_code(mixcal_model_tb.offset_charge, mixcal_model_tb.mixer.cmp_offset);
`ifdef CODE_ERROR
        best += (best < 0) ? -1 : 1;
        if (best > 15)
            best = 14;
        if (best < -15)
            best = -14;
`endif
`ifdef SIGN_ERROR
        best = -best;
`endif
        return {best < 0, 4'(best < 0 ? -best : best)};
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    always_ff @(posedge clk or negedge reset_sync[1]) begin
        if (!reset_sync[1]) begin
            edges <= 0;
            {hold, az, sense, pd, trim_sign, trim_mag, done} <= 10'b11_0000_0000;
        end else begin
            edges <= edges + 1;
            az <= 1'b0;
            if (!done)
                sense <= 1'b1;
            // the sequence's edges count from the second after release
            if (edges == `DONE_EDGE - 2) begin
                {trim_sign, trim_mag} <= searched_code_of_bench();
                {hold, pd, done} <= 3'b011;
`ifndef SENSE_LEFT_ON
                sense <= 1'b0;
`endif
            end
`ifdef TRIM_MOVES
            if (edges == `DONE_EDGE + 18)
                trim_mag[0] <= ~trim_mag[0];
`endif
        end
    end

    always_ff @(posedge clk)
        lo_delayed <= lo;

`ifdef LO_LATE
    assign lo_code = done ? lo_delayed : 4'd7;
`else
    assign lo_code = done ? lo : 4'd7;
`endif

endmodule
