// Self-checking testbench of mixcal around the real-number model of the mixer
`timescale 1ns / 1ps

module mixcal_model_tb;

    localparam int  MAX_CAL_CYCLES = 64;
    localparam int  EDGE_LIMIT = 100;       // edges a case waits for done before giving up
    localparam int  RESET_CYCLES = 16;
    localparam int  QUIET_CYCLES = 40;
    localparam int  SETTLE_CYCLES = 8;      // after done, before the residual is read
    localparam real LAUNCH = 0.2;           // ns after a rising edge, as the IP launches lo
    localparam real SAMPLE = 1.0;           // ns after a rising edge, once the model has shared
    localparam real SWEEP_RELEASE = 3.0;    // ns after a rising edge

    // After done the plates' memory of the random LO codes moves the output by up to 2.5% of
    // itself from cycle to cycle, which the mean over the settled cycles mostly takes out. We
    // allow 20 uV beyond half a step and the comparator's offset for what is left of it.
    localparam real MARGIN = 20e-6;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [3:0] lo = 4'd0;
    logic       hold, az, sense, pd, trim_sign, done, cmp;
    logic [3:0] trim_mag, lo_code;
    real        vout;
    real        offset_charge = 0.0;

    int failures = 0;
    int nearest_misses = 0;     // counted, not failures: codes short of the nearest level
    int calibrations = 0;
    int seed = 29;

    mixcal #(.WAIT(5), .VOTES(5)) dut (
        .clk, .rst_n, .cmp, .lo,
        .hold, .az, .sense, .pd, .trim_sign, .trim_mag, .done, .lo_code
    );

    mixer_model mixer (
        .clk, .lo_code, .hold, .az, .sense, .pd, .trim_sign, .trim_mag, .offset_charge,
        .cmp, .vout
    );

    // rising edges at 5 + 10 k ns
    always #5 clk = ~clk;

    // random lo, launched after every rising edge
    always @(posedge clk) begin
        #(LAUNCH);
        lo = 4'($urandom(seed));
    end

    task automatic fail(input string name, input string message);
        failures++;
        $display("FAIL %s: %s", name, message);
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic string code_text(input logic sign, input logic [3:0] bits);
        return $sformatf("trim_sign %b trim_mag %0d", sign, bits);
    endfunction

    // Trim levels
    // A signed code c stands for trim_sign = (c < 0) and trim_mag = |c|, so a positive offset
    // is cancelled by a negative code.
    function automatic int signed_code(input logic sign, input logic [3:0] bits);
        return sign ? -int'(bits) : int'(bits);
    endfunction

    function automatic real level(input int code);
        return mixer.trim_charge(code < 0, 4'(code < 0 ? -code : code));
    endfunction

    // settled output with trim code c, from the charge balance of the model's outputs
    function automatic real settled_output(input real charge, input int code);
        real capacitance;
        capacitance = mixer.CELLS * (mixer.ci + mixer.plate_load)
                    + mixer.trim_load * (code < 0 ? -code : code) / 15.0;
        return (charge + level(code) + mixer.array_charge) / capacitance;
    endfunction

    function automatic real largest_step();
        real step = 0.0;
        for (int code = -15; code < 15; code++)
            if (magnitude(settled_output(0.0, code + 1) - settled_output(0.0, code)) > step)
                step = magnitude(settled_output(0.0, code + 1) - settled_output(0.0, code));
        return step;
    endfunction

    // Offset charge that code -steps cancels: levels interpolated, and beyond the ends
    // extended by the end step
    function automatic real offset_of(input real steps);
        int low;
        low = int'($floor(-steps));
        if (low < -15)
            low = -15;
        if (low > 14)
            low = 14;
        return -(level(low) + (-steps - low) * (level(low + 1) - level(low)))
               - mixer.array_charge;
    endfunction

    // No code can be expected unless every level lies above the one below it
    task automatic check_levels();
        for (int code = -14; code <= 15; code++)
            if (!(level(code) > level(code - 1)))
                $fatal(1, "mixcal_model_tb: trim level %0d (%g C) is not above level %0d (%g C)",
                       code, level(code), code - 1, level(code - 1));
    endtask

    // The search as mixcal is meant to run it, on settled outputs: the sign from the output at
    // code 0, then each magnitude bit from the MSB, kept while the output stays on the offset's
    // side of the comparator's threshold. It stops one step short of crossing the threshold, so
    // it leaves up to a whole step, which the trim step and residual rows budget for.
    function automatic int searched_code(input real charge, input real threshold);
        logic       sign;
        logic [3:0] bits = 4'b0000;
        sign = settled_output(charge, 0) > threshold;
        for (int b = 3; b >= 0; b--) begin
            bits[b] = 1'b1;
            if ((settled_output(charge, signed_code(sign, bits)) > threshold) != sign)
                bits[b] = 1'b0;
        end
        return signed_code(sign, bits);
    endfunction

    // A decision is the majority of the reads after 5 to 9 shares of the bit just set (WAIT and
    // VOTES of 5). On an output that settles steadily that is the middle read, after 7 shares.
    // Each share leaves Cout over the shared total of the last step, 0.42 at typ, so 0.2% of it
    // remains; a threshold moved by 2% of the MSB's eight steps covers that with the output's ripple.
    function automatic real decision_tolerance();
        return 0.02 * 8.0 * largest_step() + MARGIN;
    endfunction

    // Code chosen against the search on settled outputs, and against the nearest level
    task automatic check_code(input string name, input real charge);
        real   output_of [-15:15];
        int    code, best, expected, early, late;

        for (int c = -15; c <= 15; c++)
            output_of[c] = settled_output(charge, c);
        best = 0;
        for (int c = -15; c <= 15; c++)
            if (magnitude(output_of[c]) < magnitude(output_of[best]))
                best = c;

        // Icarus gives $isunknown of a concatenation as 1, so the reduction looks for the unknown
        if ((^{trim_sign, trim_mag}) === 1'bx) begin
            fail(name, $sformatf("trim unknown after done (%s)", code_text(trim_sign, trim_mag)));
            return;
        end
        code = signed_code(trim_sign, trim_mag);

        // Near a threshold crossing the settling and the ripple decide, so the codes of the
        // search with the threshold moved either way are taken too.
        expected = searched_code(charge, mixer.cmp_offset);
        early = searched_code(charge, mixer.cmp_offset - decision_tolerance());
        late = searched_code(charge, mixer.cmp_offset + decision_tolerance());
        if (code != expected && code != early && code != late)
            fail(name, $sformatf("code %0d (%s) leaves %.3f mV, the search gives code %0d (%0d to %0d), %.3f mV",
                                 code, code_text(trim_sign, trim_mag), output_of[code] * 1e3,
                                 expected, early, late, output_of[expected] * 1e3));

        // not a failure: the nearest level, which a search with a half-step offset would reach
        if (code != best && magnitude(output_of[code]) > magnitude(output_of[best]) + decision_tolerance())
            nearest_misses++;

        // more than half a step beyond the end levels, full scale of the right sign
        if (charge > offset_of(15.5) && {trim_sign, trim_mag} !== 5'b1_1111)
            fail(name, $sformatf("offset beyond +full range with %s, not trim_sign 1 trim_mag 15",
                                 code_text(trim_sign, trim_mag)));
        if (charge < offset_of(-15.5) && {trim_sign, trim_mag} !== 5'b0_1111)
            fail(name, $sformatf("offset beyond -full range with %s, not trim_sign 0 trim_mag 15",
                                 code_text(trim_sign, trim_mag)));
    endtask

    // After done only lo_code moves, following lo; the residual is the mean settled output
    task automatic check_quiet(input string name, input real charge, input int cycles);
        logic [4:0] trim;
        int  wrong_controls = 0, wrong_code = 0, moved_trim = 0;
        int  first_controls = -1, first_code = -1, first_trim = -1;
        real total = 0.0, residual, limit;

        trim = {trim_sign, trim_mag};
        for (int cycle = 0; cycle < QUIET_CYCLES; cycle++) begin
            @(posedge clk);
            #0.1;
            if (lo_code !== lo && wrong_code++ == 0)
                first_code = cycle;
            #(SAMPLE - 0.1);
            if (lo_code !== lo && wrong_code++ == 0)
                first_code = cycle;
            if ({hold, az, pd, sense, done} !== 5'b00101 && wrong_controls++ == 0)
                first_controls = cycle;
            if ({trim_sign, trim_mag} !== trim && moved_trim++ == 0)
                first_trim = cycle;
            if (cycle >= SETTLE_CYCLES)
                total += vout;
        end
        residual = magnitude(total / (QUIET_CYCLES - SETTLE_CYCLES));

        if (wrong_controls > 0)
            fail(name, $sformatf("hold, az, pd, sense or done wrong on %0d of %0d cycles after done, first %0d; now %b %b %b %b %b",
                                 wrong_controls, QUIET_CYCLES, first_controls, hold, az, pd, sense, done));
        if (wrong_code > 0)
            fail(name, $sformatf("lo_code differs from lo %0d times in %0d cycles after done, first in cycle %0d",
                                 wrong_code, QUIET_CYCLES, first_code));
        if (moved_trim > 0)
            fail(name, $sformatf("trim moved on %0d cycles after done, first %0d: from %b to %s",
                                 moved_trim, first_trim, trim, code_text(trim_sign, trim_mag)));

        // inside the range, at most a step beyond the comparator's offset and the settling
        limit = largest_step() + magnitude(mixer.cmp_offset) + decision_tolerance();
        if (charge <= offset_of(15.5) && charge >= offset_of(-15.5) && residual > limit)
            fail(name, $sformatf("residual %.3f mV above %.3f mV with %s", residual * 1e3,
                                 limit * 1e3, code_text(trim_sign, trim_mag)));

        $display("case %-20s offset %8.3f fC: %s after %0d cycles, residual %.3f mV (settled %.3f mV)",
                 name, charge * 1e15, code_text(trim_sign, trim_mag), cycles, residual * 1e3,
                 settled_output(charge, signed_code(trim_sign, trim_mag)) * 1e3);
    endtask

    // Rising edges from the rst_n rise through the one that raises done, 0 if it never rises
    task automatic wait_done(input string name, output int cycles);
        cycles = 0;
        for (int edge_count = 1; edge_count <= EDGE_LIMIT; edge_count++) begin
            @(posedge clk);
            #(SAMPLE);
            if (done === 1'b1) begin
                cycles = edge_count;
                break;
            end
        end
        if (cycles == 0)
            fail(name, $sformatf("done not risen %0d edges after release", EDGE_LIMIT));
        else if (cycles > MAX_CAL_CYCLES)
            fail(name, $sformatf("done rose %0d edges after release, above %0d", cycles,
                                 MAX_CAL_CYCLES));
    endtask

    // One calibration, rst_n released release_ns after a rising edge. With restart_edge > 0,
    // rst_n falls again 4 ns after that edge of the search, the offset becomes second_charge,
    // and the calibration after the second release is checked.
    task automatic calibrate(input string name, input real charge,
                             input real release_ns = SWEEP_RELEASE, input int restart_edge = 0,
                             input real second_charge = 0.0);
        int cycles;

        calibrations++;
        @(posedge clk);
        #4;
        rst_n = 1'b0;
        offset_charge = charge;
        repeat (RESET_CYCLES) @(posedge clk);
        #(release_ns);
        rst_n = 1'b1;

        if (restart_edge > 0) begin
            repeat (restart_edge) @(posedge clk);
            #4;
            if (done !== 1'b0)
                fail(name, $sformatf("done already high at edge %0d of the search", restart_edge));
            rst_n = 1'b0;
            #0.1;
            if ({hold, az, sense, pd, trim_sign, trim_mag, done} !== 10'b11_0000_0000)
                fail(name, $sformatf("second reset not acting: hold %b az %b sense %b pd %b %s done %b",
                                     hold, az, sense, pd, code_text(trim_sign, trim_mag), done));
            charge = second_charge;
            offset_charge = charge;
            repeat (RESET_CYCLES) @(posedge clk);
            #(release_ns);
            rst_n = 1'b1;
        end

        wait_done(name, cycles);
        if (cycles == 0)
            return;
        check_code(name, charge);
        check_quiet(name, charge, cycles);
    endtask

    // offsets in trim steps, a positive one cancelled by trim_sign 1
    real sweep [$] = '{
        0.0, 0.3, -0.3, 0.5, -0.5, 0.7, -0.7, 1.0, -1.0, 1.5, -1.5, 2.4, -2.6, 3.5, -3.5,
        4.8, -5.2, 6.5, -6.5, 7.0, -7.0, 7.5, -7.5, 8.0, -8.0, 8.5, -8.5, 9.3, -9.7, 10.5,
        -10.5, 11.8, -12.2, 13.5, -13.5, 14.4, -14.6, 14.5, -14.5, 15.0, -15.0, 15.4, -15.4,
        15.8, -15.8, 18.0, -18.0, 40.0, -40.0
    };

    // release points after a rising edge, 20 and 50 ps before and after an edge among them
    real releases [$] = '{0.02, 0.05, 0.8, 1.7, 2.5, 3.6, 5.0, 6.3, 7.5, 8.8, 9.95, 9.98};
    real release_offsets [$] = '{6.3, -6.3, 11.7, -2.2, 0.6, -14.8, 9.4, -4.6, 3.3, -8.8, 12.5, -0.6};

    initial begin
        // the model reads its plusargs at time 0
        #1;
        check_levels();

        foreach (sweep[i])
            calibrate($sformatf("offset %+.1f steps", sweep[i]), offset_of(sweep[i]));

        foreach (releases[i])
            calibrate($sformatf("release %.2f ns", releases[i]), offset_of(release_offsets[i]),
                      releases[i]);

        // second reset after four of the sign's five votes, in a dwell and after four of the last
        // bit's votes
        calibrate("reset at edge 9", offset_of(9.6), 1.7, 9, offset_of(-5.4));
        calibrate("reset at edge 25", offset_of(-3.2), 6.3, 25, offset_of(11.4));
        calibrate("reset at edge 53", offset_of(4.4), 9.95, 53, offset_of(-13.7));

        $display("calibrations run: %0d", calibrations);
        $display("nearest_level_misses = %0d", nearest_misses);
        $display("failures = %0d", failures);
        $finish;
    end

    // A case that never ends stops the bench without a figure
    initial begin
        #1ms;
        $fatal(1, "mixcal_model_tb: watchdog ran out");
    end

endmodule
