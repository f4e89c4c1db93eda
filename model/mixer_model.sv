// Real-number model of the chequer mixer, one sample a clock cycle. Every rising clk edge ends
// phase 1, in which each cell has tracked the input through its switches, strobes the comparator
// on the output of the last share, and then shares the cells, the trim DAC's charge and the output
// offset onto the outputs in phase 2. Sampling and sharing are both incomplete, so each cell starts
// phase 1 from the value that the last share left on it.
//
// Block parameters come from plusargs (all required, SI units) so that one build serves every
// corner; tests/model and chequer/model.py write them from the block simulations.

`timescale 1ps / 1fs

module mixer_model (
    input  logic       clk,
    input  logic [3:0] lo_code,
    input  logic       hold,
    input  logic       az,
    input  logic       sense,
    input  logic       pd,
    input  logic       trim_sign,
    input  logic [3:0] trim_mag,
    input  real        offset_charge,   // C a cycle, into outp against outn
    output logic       cmp,
    output real        vout             // differential, outp - outn
);

    localparam int CELLS = 15;
    localparam real PI = 3.14159265358979;

    // block parameters
    real ci, cout;                  // unit and output capacitance, differential
    real plate_load;                // a cell's plate parasitics, which sample and share with it
    real array_charge;              // charge a cycle that the array puts on the outputs at zero output
    real tau_sample, tau_cells;     // phase 1: all cells together through the source, and cell against cell
    real tau_share;                 // phase 2: cells against the output
    real t_sample, t_share;         // conducting widths of the two phases
    real trim_zero;                 // trim charge a cycle at code 0
    real trim_positive [0:3];       // charge a cycle of one magnitude bit alone, sign 0
    real trim_negative [0:3];       // the same with sign 1
    real trim_load;                 // all fifteen trim units on the outputs, reset every phase 1
    real cmp_offset;                // comparator threshold, output referred
    real hold_resistance;           // hold pair, a side to vcm

    // IF tone at the source, open circuit, behind its own resistance a side
    real amplitude, frequency, tone_phase, tone_start, tone_stop, source_resistance;

    real plate [0:CELLS-1];          // plate voltage of each cell, top - bottom

    function automatic real need(input string key);
        real value;
        if (!$value$plusargs({key, "=%f"}, value))
            $fatal(1, "mixer_model: no +%s", key);
        return value;
    endfunction

    initial begin
        ci          = need("ci");
        cout        = need("cout");
        plate_load  = need("plate_load");
        array_charge = need("array_charge");
        tau_sample  = need("tau_sample");
        tau_cells   = need("tau_cells");
        tau_share   = need("tau_share");
        t_sample    = need("t_sample");
        t_share     = need("t_share");
        trim_zero   = need("trim_zero");
        trim_load   = need("trim_load");
        cmp_offset  = need("cmp_offset");
        hold_resistance = need("hold_resistance");
        amplitude   = need("amplitude");
        frequency   = need("frequency");
        tone_phase  = need("tone_phase");
        tone_start  = need("tone_start");
        tone_stop   = need("tone_stop");
        source_resistance = need("source_resistance");
        for (int b = 0; b < 4; b++) begin
            trim_positive[b] = need($sformatf("trim_positive%0d", b));
            trim_negative[b] = need($sformatf("trim_negative%0d", b));
        end
        if (ci <= 0 || cout <= 0 || tau_sample <= 0 || tau_cells <= 0 || tau_share <= 0
            || t_sample <= 0 || t_share <= 0 || trim_load < 0 || plate_load < 0
            || hold_resistance <= 0 || source_resistance <= 0)
            $fatal(1, "mixer_model: a capacitance, resistance, time constant or width is not positive");

        for (int i = 0; i < CELLS; i++)
            plate[i] = 0.0;
        vout = 0.0;
        cmp  = 1'b0;
    end

    // Input as the sampling RC tracks it: the steady-state response to the tone. A cell's own
    // start decays on top of it. The hold pair only divides a live source, and we keep the
    // sampling time constant of the open input then, which is a few degrees at 10 MHz.
    function automatic real tracked(input real t);
        real omega, lag, division;
        if (t < tone_start || t >= tone_stop)
            return 0.0;
        division = hold ? hold_resistance / (source_resistance + hold_resistance) : 1.0;
        omega = 2.0 * PI * frequency;
        lag   = $atan(omega * tau_sample);
        return division * amplitude / $sqrt(1.0 + (omega * tau_sample) ** 2)
               * $sin(omega * (t - tone_start) + tone_phase - lag);
    endfunction

    // Trim charge a cycle, each set bit adding its own step to the code-0 charge
    function automatic real trim_charge(input logic sign, input logic [3:0] magnitude);
        real charge = trim_zero;
        for (int b = 0; b < 4; b++)
            if (magnitude[b])
                charge += (sign ? trim_negative[b] : trim_positive[b]) - trim_zero;
        return charge;
    endfunction

    logic [3:0] code;
    real        now, mean, settled, total, final_value, spread, unit;
    real        shared [0:CELLS-1];

    always @(posedge clk) begin
        // The LO code launched on the last edge is captured here, and mixcal's outputs of this
        // edge reach the trim latches and the comparator's controls before phase 1 ends.
        code = lo_code;
        now  = $realtime * 1e-12;
        #10;

        // phase 1 ends: the mean of the cells follows the source, each cell's own part decays
        mean = 0.0;
        for (int i = 0; i < CELLS; i++)
            mean += plate[i] / CELLS;
        settled = tracked(now) + (mean - tracked(now - t_sample)) * $exp(-t_sample / tau_sample);
        for (int i = 0; i < CELLS; i++)
            plate[i] = settled + (plate[i] - mean) * $exp(-t_sample / tau_cells);

        // strobe on the output of the last share
        cmp = (sense && !pd && !az) ? (vout > cmp_offset) : 1'b0;

        // phase 2: code n crosses cells 0 to n-1
        mean = 0.0;
        for (int i = 0; i < CELLS; i++) begin
            shared[i] = (i < code) ? -plate[i] : plate[i];
            mean += shared[i] / CELLS;
        end
        unit  = ci + plate_load;
        total = cout + CELLS * unit + trim_load * trim_mag / 15.0;
        final_value = (cout * vout + CELLS * unit * mean + trim_charge(trim_sign, trim_mag)
                       + array_charge + offset_charge) / total;

        // The output and the mean of the cells close on the final value with tau_share. A cell's
        // own part sees its switches alone, which are slower by the ratio of the capacitances.
        spread = $exp(-t_share / (tau_share * total / cout));
        vout = final_value + (vout - final_value) * $exp(-t_share / tau_share);
        for (int i = 0; i < CELLS; i++) begin
            shared[i] = final_value + (mean - final_value) * $exp(-t_share / tau_share)
                        + (shared[i] - mean) * spread;
            plate[i] = (i < code) ? -shared[i] : shared[i];
        end
    end

endmodule
