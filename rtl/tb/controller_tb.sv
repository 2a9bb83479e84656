// ==============================================================================
// controller_tb.sv : self-checking testbench around a converter model
// ==============================================================================

`timescale 1ps/1ps

module controller_tb;

    localparam integer PERIOD   = 6250;
    localparam integer DECIDE   = 2000;       // comparator output after the falling edge
    localparam real    VREF     = 1.2;
    localparam real    LSB      = VREF / 512.0;
    localparam real    TRIM_LSB = 0.75e-3;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       runlen16 = 1'b0;
    logic       cmp = 1'b0;
    logic       sample, short, dvalid, cal_done;
    logic [8:0] up, dn;
    logic [5:0] trim;
    logic [9:0] dout;

    controller dut (.cmp_clk(), .*);

    always #(PERIOD / 2) clk = ~clk;

    // --------------------------------------------------------------------------
    // Converter model
    // --------------------------------------------------------------------------

    real    vin = 0.0;
    real    offset = 0.0;
    real    noise_mv = 0.0;
    integer seed = 7;

    function automatic real dac_step();
        real sum;
        sum = 0.0;
        for (int k = 0; k < 9; k++)
            sum += (real'(up[k]) - real'(dn[k])) * (2.0 ** k) * LSB;
        return sum;
    endfunction

    function automatic real trim_shift(input logic [5:0] code);
        return (real'(code) - 31.5) * TRIM_LSB;
    endfunction

    // SHORT joins the top plates, so the comparator sees no input then.
    always @(negedge clk) begin
        real residue;
        #(DECIDE);
        residue = short ? 0.0 : vin - dac_step();
        residue += offset - trim_shift(trim);
        if (noise_mv > 0.0)
            residue += noise_mv * 1e-3 * $dist_normal(seed, 0, 1000) / 1000.0;
        cmp = residue > 0.0;
    end

    // --------------------------------------------------------------------------
    // Checks
    // --------------------------------------------------------------------------

    integer failures = 0;
    integer checks = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0t ps: %s", $time, what);
        end
    endtask

    function automatic integer ideal_code(input real volts);
        integer code;
        code = $rtoi($floor(volts / LSB)) + 512;
        if (code < 0) code = 0;
        if (code > 1023) code = 1023;
        return code;
    endfunction

    function automatic integer ideal_trim(input real volts);
        integer code;
        code = 0;
        for (int c = 0; c < 64; c++)
            if (volts - trim_shift(c[5:0]) > 0.0) code = c;
        return code;
    endfunction

    // --------------------------------------------------------------------------
    // Trim search monitor
    // --------------------------------------------------------------------------

    // Each trial must be judged on exactly the first run of decisions evaluated
    // with its own code.
    integer trial_ones, trial_count, trial_bit;
    logic [5:0] trial_code;
    bit     searching = 0;

    function automatic integer lowest_one(input logic [5:0] code);
        for (int b = 0; b < 6; b++)
            if (code[b]) return b;
        return -1;
    endfunction

    task automatic judge_trial(input logic [5:0] next_code, input bit final_code);
        integer run, b;
        bit     keep;
        run  = runlen16 ? 16 : 1;
        b    = trial_bit;
        keep = trial_ones > run / 2;
        check(trial_count >= run, $sformatf("trial %0d saw %0d decisions", trial_code, trial_count));
        check(next_code[b] == keep, $sformatf("trial %0d with %0d ones of %0d kept %b", trial_code,
                                              trial_ones, run, next_code[b]));
        if (b < 5)
            check((next_code >> (b + 1)) == (trial_code >> (b + 1)), "upper trim bits moved");
        if (!final_code)
            check(b > 0 && next_code == ((next_code >> b) << b) + (1 << (b - 1)),
                  $sformatf("trial %0d followed by %0d", trial_code, next_code));
        else
            check(b == 0, $sformatf("search ended at bit %0d", b));
    endtask

    localparam integer SETTLE = 6;
    integer settled = 0;

    always @(posedge clk) begin
        logic [5:0] shown;
        bit         taken;
        integer     run;
        shown = trim;
        taken = cmp;
        run   = runlen16 ? 16 : 1;
        #1;
        if (!rst_n) begin
            searching = 0;
            settled   = 0;
        end else if (!searching && short && !cal_done && settled < SETTLE) begin
            // the top plates settle on SHORT with the trim code at zero
            check(trim == 6'd0, $sformatf("trim code %0d while SHORT settles", trim));
            settled += 1;
        end else if (!searching && short && !cal_done) begin
            searching   = 1;
            settled     = 0;
            trial_code  = trim;
            trial_bit   = lowest_one(trim);
            trial_ones  = 0;
            trial_count = 0;
            check(trim == 6'd32, $sformatf("first trial code %0d", trim));
        end else if (searching) begin
            // decision of the cycle that just ended, made with the code shown in it
            if (shown == trial_code && trial_count < run) begin
                trial_ones  += taken;
                trial_count += 1;
            end
            if (cal_done) begin
                judge_trial(trim, 1);
                searching = 0;
            end else if (trim != trial_code) begin
                judge_trial(trim, 0);
                trial_code  = trim;
                trial_bit   = lowest_one(trim);
                trial_ones  = 0;
                trial_count = 0;
            end
        end
    end

    // --------------------------------------------------------------------------
    // Sequence monitor
    // --------------------------------------------------------------------------

    // Icarus 13 miscounts $countones of an expression, so the bits are summed here.
    function automatic integer switched();
        integer count;
        count = 0;
        for (int k = 0; k < 9; k++)
            count += up[k] | dn[k];
        return count;
    endfunction

    integer sample_run = 0;
    bit     sample_before = 0, short_before = 0, cal_done_before = 0;
    integer phase = 0, conversions = 0;

    always @(posedge clk) begin
        #1;
        if (rst_n) begin
            check(!(sample && short), "sample and short both high");
            check((up & dn) == 9'd0, "up and dn both high on one bit");
            if (!cal_done)
                check(up == 9'd0 && dn == 9'd0, "DAC switched during calibration");
            if (sample_before && !sample)
                check(sample_run == 5, $sformatf("sample high for %0d cycles", sample_run));
            if (short && !short_before)
                check(sample_before && !sample, "short closed without sample opening");
            sample_run = sample ? sample_run + 1 : 0;

            // conversion cycle, zero from the edge that raises cal_done
            if (cal_done) begin
                phase = cal_done_before ? (phase + 1) % 16 : 0;
                if (phase == 0 && cal_done_before)
                    conversions++;
                check(sample == (phase < 5), $sformatf("sample %b in cycle %0d", sample, phase));
                check(dvalid == (phase == 0 && conversions > 0),
                      $sformatf("dvalid %b in cycle %0d", dvalid, phase));
                check(switched() == ((phase > 5 && phase < 15) ? phase - 5 : 0),
                      $sformatf("%0d DAC bits switched in cycle %0d (up %b dn %b)", switched(), phase, up, dn));
            end else begin
                conversions = 0;
            end
        end else begin
            sample_run = 0;
        end
        cal_done_before = cal_done;
        sample_before = sample;
        short_before  = short;
    end

    // --------------------------------------------------------------------------
    // Scenarios
    // --------------------------------------------------------------------------

    real cal_time_ns = -1.0;

    task automatic reset_and_calibrate(input bit long_run, input real offset_mv, input real sigma_mv,
                                       output real took_ns);
        integer cycles;
        realtime released;

        // asynchronous entry, away from the clock edge
        @(posedge clk);
        #1000;
        rst_n = 1'b0;
        #1;
        check(!sample && !short && up == 9'd0 && dn == 9'd0 && !cal_done && !dvalid,
              "outputs not cleared by reset");
        offset   = offset_mv * 1e-3;
        noise_mv = sigma_mv;
        runlen16 = long_run;
        vin      = 0.0;
        repeat (3) @(posedge clk);
        check(!sample && !short && up == 9'd0 && dn == 9'd0, "outputs moved during reset");

        @(negedge clk);
        rst_n    = 1'b1;
        released = $realtime;
        cycles   = 0;
        while (!cal_done && cycles < 400) begin
            @(posedge clk);
            cycles++;
            #1;
        end
        took_ns = ($realtime - released - 1) / 1000.0;
        check(cycles == 14 + 6 * (long_run ? 17 : 2),
              $sformatf("calibration took %0d edges with runlen16 %b", cycles, long_run));
        check(!short && sample, "conversion did not start with calibration done");
        if (sigma_mv == 0.0)
            check(trim == ideal_trim(offset), $sformatf("trim %0d for offset %.2f mV, expected %0d",
                                                       trim, offset_mv, ideal_trim(offset)));
    endtask

    task automatic convert(input real volts);
        integer expected, strobes;
        logic [5:0] held;
        // a conversion samples from cal_done or the previous strobe onwards
        held     = trim;
        vin      = volts;
        expected = ideal_code(volts + offset - trim_shift(trim));
        strobes  = 0;
        repeat (16) begin
            @(posedge clk);
            #1;
            if (dvalid) strobes++;
        end
        check(strobes == 1, $sformatf("%0d strobes in one conversion", strobes));
        check(dout == expected[9:0], $sformatf("code %0d for %.4f V, expected %0d", dout, volts, expected));
        check(trim == held, "trim moved during conversion");
    endtask

    real inputs[8] = '{-1.05, -0.7512, -0.30, -0.0011, 0.0013, 0.2987, 0.75, 1.05};
    real offsets_mv[6] = '{5.0, -7.3, 0.2, -0.2, 30.0, -30.0};

    initial begin
        real took;

        #(PERIOD * 3);

        // conversions and the sign search with runs of one
        foreach (offsets_mv[i]) begin
            reset_and_calibrate(0, offsets_mv[i], 0.0, took);
            // the first conversion after calibration
            @(posedge clk);
            #1;
            foreach (inputs[k])
                convert(inputs[k] + 0.37 * LSB);
        end

        // out-of-range inputs clip
        convert(1.3);
        convert(-1.3);

        // runs of sixteen, noise-free
        foreach (offsets_mv[i]) begin
            reset_and_calibrate(1, offsets_mv[i], 0.0, took);
            if (cal_time_ns < took) cal_time_ns = took;
            @(posedge clk);
            #1;
            convert(0.5);
        end

        // runs of sixteen against noise, judged by the trial monitor
        for (int s = 0; s < 6; s++) begin
            reset_and_calibrate(1, 1.5 * (s - 2.5), 1.0, took);
        end

        check(checks > 500, "too few checks ran");
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("cal_time_ns = %.3f", cal_time_ns);
        $finish;
    end

    initial begin
        #(PERIOD * 20000);
        $display("FAIL: time-out");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
