// Reset and calibration testbench of mixcal around a behavioural comparator
`timescale 1ns / 1ps

module mixcal_reset_tb;

    localparam int  WAIT = 5;   // the defaults of mixcal
    localparam int  VOTES = 5;
    localparam int  SYNC = 2;   // edges of the reset synchroniser
    localparam int  SIGN_EDGE = 2 + VOTES;   // run edge of the sign decision
    localparam int  DONE_EDGE = SYNC + SIGN_EDGE + 1 + 4 * (WAIT + VOTES + 1);
    localparam int  MAX_CAL_CYCLES = 64;
    localparam real SETTLE_FACTOR = 0.5;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp;
    logic [3:0] lo;

    logic       hold, az, sense, pd, trim_sign, done;
    logic [3:0] trim_mag, lo_code;

    int  failures = 0;
    int  unknown_outputs = 0;
    int  seed = 17;
    int  decision = 0;
    bit  disturbed = 1'b0;
    real offset_lsb = 0.0;
    real output_lsb = 0.0;
    bit  comparator_on = 1'b0;

    mixcal dut (
        .clk, .rst_n, .cmp, .lo,
        .hold, .az, .sense, .pd, .trim_sign, .trim_mag, .done, .lo_code
    );

    always #5 clk = ~clk;

    function automatic real trim_lsb();
        return trim_sign ? -real'(trim_mag) : real'(trim_mag);
    endfunction

    // Comparator and mixer output stand-in
    // The decision at the clk fall sees the output held in phase 1, and the output then moves
    // towards offset plus trim in phase 2. Until sense is on, cmp is a random bit. With disturbed
    // set, two decisions in every five are inverted, the most that a 40 MHz alias can invert while
    // the output is more than 0.31 of the alias's peak from the threshold.
    always @(negedge clk) begin
        if (comparator_on) begin
            if (sense && !az)
                cmp <= (output_lsb > 0.0)
                       ^ (disturbed && (decision % 5 == 1 || decision % 5 == 3));
            else
                cmp <= 1'($random(seed));
            decision++;
            output_lsb = SETTLE_FACTOR * output_lsb
                       + (1.0 - SETTLE_FACTOR) * (offset_lsb + trim_lsb());
        end
    end

    task automatic fail(input string message);
        failures++;
        $display("FAIL: %s (offset %0.2f LSB, t = %0t)", message, offset_lsb, $time);
    endtask

    task automatic check_known(input string where);
        logic [13:0] outputs;
        outputs = {hold, az, sense, pd, trim_sign, trim_mag, done, lo_code};
        for (int i = 0; i < 14; i++) begin
            if ($isunknown(outputs[i])) begin
                unknown_outputs++;
                fail($sformatf("output bit %0d unknown %s", i, where));
            end
        end
    endtask

    task automatic check_reset_values(input string where);
        check_known(where);
        if ({hold, az, sense, pd, trim_sign, trim_mag, done} !== 10'b11_0000_0000)
            fail($sformatf("outputs not at reset values %s", where));
        if (lo_code !== 4'd7)
            fail($sformatf("lo_code %0d, not 7, %s", lo_code, where));
    endtask

    // Reset with unknown inputs
    // rst_n starts unknown, so its fall to 0 is an edge and the check needs no clock.
    task automatic reset_test();
        comparator_on = 1'b0;
        cmp = 1'bx;
        lo  = 4'bxxxx;
        #0.5;
        rst_n = 1'b0;
        #0.5;
        check_reset_values("at reset assertion");
        repeat (16) begin
            @(negedge clk);
            check_reset_values("in reset");
            @(posedge clk);
            #1;
            check_reset_values("after an edge in reset");
        end
    endtask

    // One calibration from reset against an offset in LSB
    // rst_n rises release_ns after a rising clk edge. With late = LATE_STATE or LATE_AZ that flop
    // misses the first edge after the synchroniser releases, as a flop in its recovery window may.
    localparam int LATE_NONE = 0, LATE_STATE = 1, LATE_AZ = 2;

    task automatic calibrate(input real offset, input bit in_range, input real release_ns = 5.0,
                             input int late = LATE_NONE);
        int  done_edge = -1;
        int  run_edge;
        real residual;
        logic [3:0] expected_lo;
        string note = "";

        @(negedge clk);
        rst_n = 1'b0;
        offset_lsb = offset;
        output_lsb = offset;
        comparator_on = 1'b1;
        cmp = 1'b0;
        repeat (16) @(negedge clk);
        check_reset_values("before release");

        @(posedge clk);
        #(release_ns);
        rst_n = 1'b1;
        for (int edge_index = 0; edge_index <= MAX_CAL_CYCLES; edge_index++) begin
            lo = 4'($random(seed));
            if (edge_index == SYNC && late == LATE_STATE)
                force dut.state = dut.state.first();
            if (edge_index == SYNC && late == LATE_AZ)
                force dut.az = 1'b1;
            @(posedge clk);
            #1;
            release dut.state;
            release dut.az;
            check_known($sformatf("after edge %0d", edge_index));

            if (done && done_edge < 0)
                done_edge = edge_index;
            if (done_edge >= 0)
                break;

            // the forced runs only need az to clear and the search to end right
            if (late != LATE_NONE) begin
                if (edge_index > SYNC && az !== 1'b0)
                    fail($sformatf("az still high after edge %0d with a late flop", edge_index));
                continue;
            end

            run_edge = edge_index - SYNC;
            expected_lo = (run_edge < 0) ? 4'd7 : (run_edge[0] ? 4'd7 : 4'd8);
            if (lo_code !== expected_lo)
                fail($sformatf("lo_code %0d after edge %0d, expected %0d", lo_code, edge_index,
                               expected_lo));
            if (az !== (run_edge < 0))
                fail($sformatf("az %b after edge %0d", az, edge_index));
            if (hold !== 1'b1 || pd !== 1'b0)
                fail($sformatf("hold or pd wrong after edge %0d", edge_index));
            if (sense !== (run_edge >= 1))
                fail($sformatf("sense %b after edge %0d", sense, edge_index));
            if (run_edge <= SIGN_EDGE && trim_mag !== 4'b0000)
                fail($sformatf("trim moved before run edge %0d (edge %0d)", SIGN_EDGE + 1,
                               edge_index));
            if (run_edge < SIGN_EDGE && trim_sign !== 1'b0)
                fail($sformatf("trim_sign set before run edge %0d (edge %0d)", SIGN_EDGE,
                               edge_index));
            if (run_edge == SIGN_EDGE + 1 && trim_mag[3] !== 1'b1)
                fail($sformatf("magnitude MSB not set at run edge %0d", SIGN_EDGE + 1));
        end

        // cal_cycles counts the rising edges from the rst_n rise through the one that raises done
        if (done_edge < 0) begin
            fail("done never rose");
            return;
        end
        if (done_edge != DONE_EDGE + (late == LATE_STATE))
            fail($sformatf("done rose at edge %0d, expected %0d", done_edge,
                           DONE_EDGE + (late == LATE_STATE)));
        if (done_edge + 1 > MAX_CAL_CYCLES)
            fail($sformatf("cal_cycles %0d above %0d", done_edge + 1, MAX_CAL_CYCLES));
        if (hold !== 1'b0 || sense !== 1'b0 || pd !== 1'b1 || az !== 1'b0)
            fail("hold, sense, pd or az wrong after done");

        // Sign rule and residual
        if (offset > 0.0 && trim_sign !== 1'b1)
            fail("positive offset without trim_sign");
        if (offset < 0.0 && trim_sign !== 1'b0)
            fail("negative offset with trim_sign");
        residual = offset + trim_lsb();
        if (in_range && (residual > 1.0 || residual < -1.0))
            fail($sformatf("residual %0.3f LSB with trim %b %0d", residual, trim_sign, trim_mag));
        if (!in_range && trim_mag !== 4'd15)
            fail($sformatf("trim %0d below full scale beyond range", trim_mag));

        if (disturbed)
            note = ", two of five decisions inverted";
        $display("offset %6.2f LSB, release %4.2f ns after a rise, late flop %0d: trim_sign %b trim_mag %2d residual %6.3f LSB, done at edge %0d%s",
                 offset, release_ns, late, trim_sign, trim_mag, residual, done_edge, note);

        quiet_test();
    endtask

    // After done only lo_code may move, and it follows lo
    task automatic quiet_test();
        logic [9:0]  held_outputs;
        logic [13:0] held_state;
        held_outputs = {hold, az, sense, pd, trim_sign, trim_mag, done};
        held_state = {dut.state, dut.wait_count, dut.votes, dut.bit_select, dut.lo_alternate};
        repeat (40) begin
            @(negedge clk);
            lo = 4'($random(seed));
            #1;
            if (lo_code !== lo)
                fail($sformatf("lo_code %0d does not follow lo %0d", lo_code, lo));
            @(posedge clk);
            #2;
            lo = 4'($random(seed));
            #1;
            if (lo_code !== lo)
                fail($sformatf("lo_code %0d does not follow lo %0d", lo_code, lo));
            if ({hold, az, sense, pd, trim_sign, trim_mag, done} !== held_outputs)
                fail("outputs moved after done");
            if ({dut.state, dut.wait_count, dut.votes, dut.bit_select, dut.lo_alternate}
                !== held_state)
                fail("internal state toggles after done");
        end
    endtask

    // Reset in the middle of a search acts at once
    task automatic async_reset_test();
        @(negedge clk);
        rst_n = 1'b0;
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        repeat (15) @(posedge clk);
        #3;
        rst_n = 1'b0;
        #0.1;
        check_reset_values("0.1 ns after an asynchronous reset");
    endtask

    initial begin
        reset_test();

        calibrate(0.0, 1'b1);
        calibrate(0.3, 1'b1);
        calibrate(-0.3, 1'b1);
        calibrate(3.5, 1'b1);
        calibrate(-3.5, 1'b1);
        calibrate(8.0, 1'b1);
        calibrate(-8.0, 1'b1);
        calibrate(7.4, 1'b1);
        calibrate(-11.6, 1'b1);
        calibrate(14.9, 1'b1);
        calibrate(-14.9, 1'b1);
        calibrate(18.0, 1'b0);
        calibrate(-18.0, 1'b0);
        calibrate(60.0, 1'b0);
        calibrate(-60.0, 1'b0);

        // reset released at points across the clock period, and with one flop late
        calibrate(-7.4, 1'b1, 0.05);
        calibrate(7.4, 1'b1, 2.5);
        calibrate(-7.4, 1'b1, 4.95);
        calibrate(7.4, 1'b1, 5.05);
        calibrate(-7.4, 1'b1, 7.5);
        calibrate(7.4, 1'b1, 9.95);
        calibrate(-11.6, 1'b1, 9.95, LATE_STATE);
        calibrate(11.6, 1'b1, 0.05, LATE_AZ);
        calibrate(-3.5, 1'b1, 4.95, LATE_AZ);

        // the vote outweighs the inverted decisions
        disturbed = 1'b1;
        calibrate(5.5, 1'b1);
        calibrate(-9.5, 1'b1);
        calibrate(12.5, 1'b1);
        calibrate(-0.5, 1'b1);
        disturbed = 1'b0;

        async_reset_test();

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        if (failures == 0)
            $display("PASS: mixcal reset and calibration");
        $finish;
    end

    // Watchdog
    initial begin
        #200us;
        $display("FAIL: watchdog ran out");
        $finish;
    end

endmodule
