// d_cosim wrapper of mixcal with one vector each way, because vlnggen reorders separate ports.
// pins_in  = {rst_n, clk, cmp, lo[3:0]}
// pins_out = {done, hold, az, sense, pd, trim_sign, trim_mag[3:0], lo_code[3:0]}
// The first node of each d_cosim list is the vector's MSB (rst_n, done).

module mixcal_cosim (
    input  wire [6:0]  pins_in,
    output wire [13:0] pins_out
);

    mixcal #(.WAIT(5), .VOTES(5)) calibration (
        .clk       (pins_in[5]),
        .rst_n     (pins_in[6]),
        .cmp       (pins_in[4]),
        .lo        (pins_in[3:0]),
        .hold      (pins_out[12]),
        .az        (pins_out[11]),
        .sense     (pins_out[10]),
        .pd        (pins_out[9]),
        .trim_sign (pins_out[8]),
        .trim_mag  (pins_out[7:4]),
        .done      (pins_out[13]),
        .lo_code   (pins_out[3:0])
    );

endmodule
