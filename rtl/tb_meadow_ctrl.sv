// ==========================================================================
// tb_meadow_ctrl.sv   self-checking testbench of the control logic
// ==========================================================================

`timescale 1ns / 1ps

module tb_meadow_ctrl;

    localparam int N_WAKE   = 15;
    localparam int N_FREEZE = 7;
    localparam int N_FAST   = 6;
    localparam int SEED     = 20260317;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        pd = 1'b0;
    logic [13:0] coarse = '0;
    logic [30:0] fine = '0;
    logic [7:0]  d;
    logic        dv;
    logic        pd_analog;
    logic        lock_run;
    logic        lock_fine;

    int failures = 0;
    int unknown_outputs = 0;
    int checks = 0;
    bit checking = 1'b0;
    int seed = SEED;

    meadow_ctrl #(.N_WAKE(N_WAKE), .N_FREEZE(N_FREEZE), .N_FAST(N_FAST)) dut (
        .clk(clk), .rst_n(rst_n), .pd(pd), .coarse(coarse), .fine(fine),
        .d(d), .dv(dv), .pd_analog(pd_analog), .lock_run(lock_run), .lock_fine(lock_fine)
    );

    // ----------------------------------------------------------------------
    // Reference model
    // ----------------------------------------------------------------------

    // Conversion n is sampled at a fall. Its coarse count is taken at the
    // next rise, its fine count at the fall after, and its code appears at
    // the fall after that.
    int model_coarse = 0;
    int model_code = 0;
    int model_d = 0;
    int model_falls = 0;
    bit model_dv;
    bit model_lock_run;
    bit model_lock_fine;

    function automatic int ones(input logic [30:0] bits);
        int count = 0;
        for (int i = 0; i < 31; i++)
            if (bits[i] === 1'b1) count++;
        return count;
    endfunction

    always @(posedge clk or negedge rst_n)
        if (!rst_n) model_coarse = 0;
        else        model_coarse = ones({17'b0, coarse});

    always @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            model_code = 0;
            model_d    = 0;
        end else begin
            model_d    = model_code;
            model_code = 16 * model_coarse + ones(fine);
        end

    // Falls counted since the release: two for the synchroniser, then
    // N_WAKE for the counter. The lock controls rise on the way, at the
    // falls that bring the count to N_FREEZE and to N_FREEZE + N_FAST.
    always @(negedge clk or posedge pd or negedge rst_n)
        if (!rst_n || pd)           model_falls = 0;
        else if (model_falls < 1000) model_falls++;

    assign model_dv        = rst_n && !pd && model_falls >= N_WAKE + 2;
    assign model_lock_run  = rst_n && !pd && model_falls >= N_FREEZE + 2;
    assign model_lock_fine = rst_n && !pd && model_falls >= N_FREEZE + N_FAST + 2;

    // ----------------------------------------------------------------------
    // Checks
    // ----------------------------------------------------------------------

    task automatic check(input string where);
        if (!checking) return;
        checks++;
        for (int i = 0; i < 8; i++)
            if (d[i] !== 1'b0 && d[i] !== 1'b1) unknown_outputs++;
        if (dv !== 1'b0 && dv !== 1'b1) unknown_outputs++;
        if (pd_analog !== 1'b0 && pd_analog !== 1'b1) unknown_outputs++;
        if (lock_run !== 1'b0 && lock_run !== 1'b1) unknown_outputs++;
        if (lock_fine !== 1'b0 && lock_fine !== 1'b1) unknown_outputs++;

        if (d !== 8'(model_d) || dv !== model_dv || pd_analog !== pd ||
            lock_run !== model_lock_run || lock_fine !== model_lock_fine) begin
            failures++;
            if (failures <= 20)
                $display({"%0t %s: d=%0d dv=%b pd_analog=%b lock=%b%b, ",
                          "expected d=%0d dv=%b pd_analog=%b lock=%b%b"},
                         $time, where, d, dv, pd_analog, lock_run, lock_fine,
                         model_d, model_dv, pd, model_lock_run, model_lock_fine);
        end
    endtask

    // ----------------------------------------------------------------------
    // Stimulus
    // ----------------------------------------------------------------------

    int bubble_pct = 0;

    function automatic logic [30:0] thermometer(input int count, input int width);
        logic [30:0] bits = '0;
        for (int i = 0; i < width; i++)
            bits[i] = i < count;
        if ($urandom_range(99) < bubble_pct && count > 0 && count < width) begin
            int at = $urandom_range(width - 1);
            bits[at] = ~bits[at];
        end
        return bits;
    endfunction

    int fixed_level = -1;

    task automatic drive_coarse();
        if (fixed_level >= 0) coarse = fixed_level ? '1 : '0;
        else                  coarse = 14'(thermometer($urandom_range(14), 14));
    endtask

    task automatic drive_fine();
        if (fixed_level >= 0) fine = fixed_level ? '1 : '0;
        else                  fine = thermometer($urandom_range(31), 31);
    endtask

    // Comparator outputs are unknown from UNKNOWN_LEAD before the edge at
    // which their comparators fire until new outputs are driven 3 ns after
    // it, coarse around the fall and fine around the rise. Logic that takes
    // either at the wrong edge then reads x.
    localparam real UNKNOWN_LEAD = 1.0;

    // One half period: the edge, checks after it and at its end, new
    // comparator outputs and, if asked, a PD or reset event at a given offset.
    task automatic half(input logic level, input real event_at = -1.0,
                        input int what = 0, input logic value = 1'b0);
        clk = level;
        fork
            #25;
            begin
                #2 check(level ? "rise" : "fall");
                #1 if (level) drive_fine(); else drive_coarse();
            end
            #24.5 check(level ? "end of high" : "end of low");
            #(25.0 - UNKNOWN_LEAD) if (level) coarse = 'x; else fine = 'x;
            if (event_at >= 0.0) begin
                #(event_at);
                if (what == 0) pd = value; else rst_n = value;
                #0.3 check(what == 0 ? "pd event" : "reset event");
            end
        join
    endtask

    task automatic cycles(input int count);
        repeat (count) begin
            half(1'b1);
            half(1'b0);
        end
    endtask

    task automatic stopped(input real length);
        repeat (int'(length / 5.0)) begin
            #5 check("stopped");
        end
    endtask

    // ----------------------------------------------------------------------
    // Lock schedule
    // ----------------------------------------------------------------------

    // Known answers, in falls after the release, independent of the model
    localparam int RUN_FALL  = 9;
    localparam int FINE_FALL = 15;
    localparam int DV_FALL   = 17;

    task automatic schedule_miss(input string name, input string what, input int seen,
                                 input int expected);
        failures++;
        $display("%0t %s: %s first high at fall %0d, expected %0d",
                 $time, name, what, seen, expected);
    endtask

    // Enters with PD high and the next half period high, releases PD at
    // release_at into that half or into the low half after it, then walks
    // 20 falls. Each output is read at the end of the low phase after a
    // fall and again at the end of the tracking phase that follows.
    task automatic lock_schedule(input string name, input bit in_low, input real release_at);
        int seen_run = 0, seen_fine = 0, seen_dv = 0;
        logic [2:0] after_fall;

        if (in_low) begin
            half(1'b1);
            half(1'b0, release_at, 0, 1'b0);
            half(1'b1);
        end else
            half(1'b1, release_at, 0, 1'b0);
        if (pd !== 1'b0) begin
            failures++;
            $display("%0t %s: PD still high after the release", $time, name);
        end

        for (int fall = 1; fall <= 20; fall++) begin
            half(1'b0);
            after_fall = {lock_run, lock_fine, dv};
            if (lock_run === 1'b1 && seen_run == 0) seen_run = fall;
            if (lock_fine === 1'b1 && seen_fine == 0) seen_fine = fall;
            if (dv === 1'b1 && seen_dv == 0) seen_dv = fall;
            if ((seen_run != 0 && lock_run !== 1'b1) || (seen_fine != 0 && lock_fine !== 1'b1)) begin
                failures++;
                $display("%0t %s: a lock control fell at fall %0d", $time, name, fall);
            end
            if (lock_fine === 1'b1 && lock_run !== 1'b1) begin
                failures++;
                $display("%0t %s: fine step without lock_run at fall %0d", $time, name, fall);
            end

            half(1'b1);
            if ({lock_run, lock_fine, dv} !== after_fall) begin
                failures++;
                $display("%0t %s: outputs moved in the tracking phase after fall %0d",
                         $time, name, fall);
            end
        end

        if (seen_run != RUN_FALL)   schedule_miss(name, "lock_run", seen_run, RUN_FALL);
        if (seen_fine != FINE_FALL) schedule_miss(name, "lock_fine", seen_fine, FINE_FALL);
        if (seen_dv != DV_FALL)     schedule_miss(name, "dv", seen_dv, DV_FALL);
    endtask

    initial begin
        void'($urandom(seed));

        // reset, then PD, both from a known level so that every clear sees
        // an edge after time zero
        #1 rst_n = 1'b0;
        #1 pd = 1'b1;
        #8 checking = 1'b1;
        check("reset");
        #20 rst_n = 1'b1;
        cycles(3);

        // release just before a fall, then a normal stream
        half(1'b1, 24.8, 0, 1'b0);
        half(1'b0);
        cycles(60);

        // bubbles
        bubble_pct = 50;
        cycles(80);
        bubble_pct = 0;

        // release just after a fall
        half(1'b1, 10.0, 0, 1'b1);
        half(1'b0);
        cycles(3);
        half(1'b1);
        half(1'b0, 0.2, 0, 1'b0);
        cycles(30);

        // release just before and just after a rise
        half(1'b0, 12.0, 0, 1'b1);
        cycles(2);
        half(1'b1);
        half(1'b0, 24.8, 0, 1'b0);
        cycles(25);
        half(1'b1, 5.0, 0, 1'b1);
        half(1'b0);
        cycles(2);
        half(1'b1, 0.2, 0, 1'b0);
        half(1'b0);
        cycles(25);

        // PD with CLK stopped low, released while still stopped
        half(1'b1);
        clk = 1'b0;
        #2 check("stop");
        #1 drive_coarse();
        stopped(100.0);
        pd = 1'b1;
        #0.3 check("pd, clk stopped");
        stopped(300.0);
        pd = 1'b0;
        #0.3 check("release, clk stopped");
        stopped(200.0);
        cycles(25);

        // PD with CLK stopped high
        half(1'b1);
        stopped(150.0);
        pd = 1'b1;
        #0.3 check("pd, clk stopped high");
        stopped(150.0);
        pd = 1'b0;
        #0.3 check("release, clk stopped high");
        stopped(100.0);
        half(1'b0);
        cycles(25);

        // short PD pulses between two edges, in each phase
        fork
            half(1'b1);
            begin #8 pd = 1'b1; #6 pd = 1'b0; #0.3 check("pulse in high phase"); end
        join
        half(1'b0);
        cycles(25);
        half(1'b1);
        fork
            half(1'b0);
            begin #7 pd = 1'b1; #4 pd = 1'b0; #0.3 check("pulse in low phase"); end
        join
        cycles(25);

        // reset in the middle of a stream
        half(1'b1, 13.0, 1, 1'b0);
        half(1'b0);
        half(1'b1);
        half(1'b0, 9.0, 1, 1'b1);
        cycles(25);

        // reset during the wake sequence
        half(1'b1, 4.0, 0, 1'b1);
        half(1'b0, 4.0, 0, 1'b0);
        cycles(6);
        half(1'b1, 17.0, 1, 1'b0);
        half(1'b0, 11.0, 1, 1'b1);
        cycles(25);

        // lock schedule after releases in each phase, near and far from a fall
        half(1'b1, 6.0, 0, 1'b1);
        half(1'b0);
        lock_schedule("release mid high", 1'b0, 12.0);
        half(1'b0, 3.0, 0, 1'b1);
        lock_schedule("release late high", 1'b0, 24.8);
        half(1'b0, 3.0, 0, 1'b1);
        lock_schedule("release mid low", 1'b1, 12.0);
        half(1'b0, 3.0, 0, 1'b1);
        lock_schedule("release just after a fall", 1'b1, 0.2);

        // PD pulses in the tracking phase just before lock_run and lock_fine
        // would rise, each followed by a schedule from the new release
        half(1'b0, 3.0, 0, 1'b1);
        half(1'b1, 12.0, 0, 1'b0);
        half(1'b0);
        cycles(RUN_FALL - 2);
        half(1'b1, 8.0, 0, 1'b1);
        half(1'b0);
        lock_schedule("restart before lock_run", 1'b0, 12.0);
        half(1'b0, 3.0, 0, 1'b1);
        half(1'b1, 12.0, 0, 1'b0);
        half(1'b0);
        cycles(FINE_FALL - 2);
        half(1'b1, 8.0, 0, 1'b1);
        half(1'b0);
        lock_schedule("restart before lock_fine", 1'b0, 12.0);
        cycles(5);

        // long random stream with random PD activity
        repeat (400) begin
            if ($urandom_range(99) < 3)
                half(1'b1, real'($urandom_range(240)) / 10.0, 0, ~pd);
            else
                half(1'b1);
            if ($urandom_range(99) < 3)
                half(1'b0, real'($urandom_range(240)) / 10.0, 0, ~pd);
            else
                half(1'b0);
        end

        // extremes of the code range
        pd = 1'b0;
        cycles(20);
        fixed_level = 1;
        cycles(5);
        fixed_level = 0;
        cycles(5);
        fixed_level = -1;
        cycles(4);

        if (checks < 1000) begin
            $display("only %0d checks ran", checks);
            failures++;
        end
        $display("%0d checks ran", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
