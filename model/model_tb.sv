// The model around mixcal as the IP runs it: reset, calibration, then mixing on an LO code table.
// Writes one line a clock edge: edge, output, LO code used, trim sign and magnitude, cmp, done.

`timescale 1ps / 1fs

// The search's own settings unless a sweep sets others (iverilog -P)
module model_tb #(
    parameter int WAIT  = 5,
    parameter int VOTES = 5
);

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [3:0] lo = 4'd0;
    logic       hold, az, sense, pd, trim_sign, done, cmp;
    logic [3:0] trim_mag, lo_code;
    real        vout, offset_charge;

    real    t0, period, release_time, launch;
    int     cycles, file, codes_file, count, code;
    string  codes_path, out_path;
    logic [3:0] table_codes [0:4095];

    mixcal #(.WAIT(WAIT), .VOTES(VOTES)) calibration (
        .clk       (clk),
        .rst_n     (rst_n),
        .cmp       (cmp),
        .lo        (lo),
        .hold      (hold),
        .az        (az),
        .sense     (sense),
        .pd        (pd),
        .trim_sign (trim_sign),
        .trim_mag  (trim_mag),
        .done      (done),
        .lo_code   (lo_code)
    );

    mixer_model mixer (
        .clk           (clk),
        .lo_code       (lo_code),
        .hold          (hold),
        .az            (az),
        .sense         (sense),
        .pd            (pd),
        .trim_sign     (trim_sign),
        .trim_mag      (trim_mag),
        .offset_charge (offset_charge),
        .cmp           (cmp),
        .vout          (vout)
    );

    function automatic real need(input string key);
        real value;
        if (!$value$plusargs({key, "=%f"}, value))
            $fatal(1, "model_tb: no +%s", key);
        return value;
    endfunction

    initial begin
        t0            = need("t0") * 1e12;
        period        = need("period") * 1e12;
        release_time  = need("release") * 1e12;
        launch        = need("launch") * 1e12;
        offset_charge = need("offset_charge");
        if (!$value$plusargs("cycles=%d", cycles) || cycles < 1)
            $fatal(1, "model_tb: no +cycles");
        if (!$value$plusargs("codes=%s", codes_path))
            $fatal(1, "model_tb: no +codes");
        if (!$value$plusargs("out=%s", out_path))
            $fatal(1, "model_tb: no +out");

        // LO code table, one code a line
        codes_file = $fopen(codes_path, "r");
        if (codes_file == 0)
            $fatal(1, "model_tb: cannot read %s", codes_path);
        count = 0;
        while (count < 4096 && $fscanf(codes_file, "%d\n", code) == 1) begin
            if (code < 0 || code > 15)
                $fatal(1, "model_tb: %0d is no LO code", code);
            table_codes[count] = code[3:0];
            count++;
        end
        $fclose(codes_file);
        if (count < cycles)
            $fatal(1, "model_tb: %0d LO codes for %0d cycles", count, cycles);

        file = $fopen(out_path, "w");
        if (file == 0)
            $fatal(1, "model_tb: cannot write %s", out_path);
    end

    // clk rises at t0 + k period
    initial begin
        #(need("t0") * 1e12);
        forever begin
            clk = 1'b1;
            #(period / 2);
            clk = 1'b0;
            #(period / 2);
        end
    end

    // power-up reset, asserted at once and released asynchronously to the clock
    initial begin
        #1 rst_n = 1'b0;
        #(need("release") * 1e12 - 1.0);
        rst_n = 1'b1;
    end

    // code k launched after clk edge k
    initial begin
        #(need("t0") * 1e12 + need("launch") * 1e12);
        for (int k = 0; k < cycles; k++) begin
            lo = table_codes[k];
            #(period);
        end
    end

    // one line an edge, once the model has shared
    initial begin
        #(need("t0") * 1e12 + 100.0);
        for (int k = 0; k < cycles; k++) begin
            $fdisplay(file, "%0d %.9e %0d %0d %0d %0d %0d", k, vout, mixer.code, trim_sign, trim_mag, cmp, done);
            #(period);
        end
        $fclose(file);
        $finish;
    end

endmodule
