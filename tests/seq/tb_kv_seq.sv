`timescale 1ns/1ps
module tb_kv_seq;
    logic clk = 1'b0, en = 1'b0, zc = 1'b1, lost = 1'b0;
    bit clk_run = 1'b1;
    logic bias_en, la_en, int_pre, sw_en, ls_on, ready;
    int errors = 0;
    int e0;
    kv_seq dut (.*);
    always #50 if (clk_run) clk = ~clk;        // 10 MHz, stopped by clk_run

    task automatic check(input bit cond, input string what);
        if (!cond) begin
            errors++;
            $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    // no X at any output once the reset has had its few cycles
    logic xcheck = 1'b0;
    always @(negedge clk)
        if (xcheck && ((^{bias_en, la_en, int_pre, sw_en, ls_on, ready}) === 1'bx))
            check(0, "X at an output");

    int gclk_edges = 0;
    always @(posedge dut.gclk) gclk_edges++;

    // time of an output's rise, counted in clk cycles from a start time
    function automatic real cyc(input realtime t0); return ($realtime - t0) / 100.0; endfunction

    realtime t_en, t_bias, t_la, t_pre, t_pre_f, t_sw, t_rdy;
    always @(posedge bias_en) t_bias = $realtime;
    always @(posedge la_en)   t_la   = $realtime;
    always @(posedge int_pre) t_pre  = $realtime;
    always @(negedge int_pre) t_pre_f = $realtime;
    always @(posedge sw_en)   t_sw   = $realtime;
    always @(posedge ready)   t_rdy  = $realtime;

    task automatic wake();
        #13 en = 1'b1; t_en = $realtime;        // asynchronous to clk
        repeat (30) @(posedge clk);
        #1;
        check(ready === 1'b1, "ready after wake-up");
        check(cyc(t_en) > 0, "");
        $display("wake: bias %.1f, la %.1f, pre %.1f-%.1f, sw %.1f, ready %.1f cycles after en",
                 cyc(t_en) - cyc(t_bias), cyc(t_en) - cyc(t_la), cyc(t_en) - cyc(t_pre),
                 cyc(t_en) - cyc(t_pre_f), cyc(t_en) - cyc(t_sw), cyc(t_en) - cyc(t_rdy));
        check((t_la - t_bias) == 300.0, "bias_en alone 3 cycles");
        check((t_pre - t_la) == 600.0, "la_en 6 cycles before int_pre");
        check((t_pre_f - t_pre) == 200.0, "int_pre 2 cycles");
        check(t_sw == t_pre_f, "int_pre falls as sw_en rises");
        check((t_rdy - t_sw) == 800.0, "ready 8 cycles after sw_en");
        check((t_bias - t_en) >= 200.0 && (t_bias - t_en) <= 400.0, "two-flop synchronizer");
        check(int_pre === 1'b0 && ls_on === 1'b0, "int_pre and ls_on low when ready");
    endtask

    initial begin
        // 1. reset: every flop unknown, en low, clk running, zc = 1
        repeat (8) @(posedge clk);
        xcheck = 1'b1;
        repeat (30) @(posedge clk);
        check({bias_en, la_en, int_pre, sw_en, ls_on, ready} === 6'b0, "all outputs low after reset");
        e0 = gclk_edges;
        repeat (10) @(posedge clk);
        check(gclk_edges == e0, "clock gated while idle in power-down");

        // 2. wake-up, then the clock gated while ready
        wake();
        e0 = gclk_edges;
        repeat (10) @(posedge clk);
        check(gclk_edges == e0, "clock gated while ready");

        // 3. power-down with inductor current: zc low for a while, then high
        zc = 1'b0;
        #27 en = 1'b0;
        #0.1;
        check(ready === 1'b0 && sw_en === 1'b0, "ready and sw_en fall at once");
        check(ls_on === 1'b1, "ls_on rises at once");
        check(la_en === 1'b1 && bias_en === 1'b1, "la_en, bias_en held while draining");
        repeat (6) @(posedge clk);
        #1 check(ls_on === 1'b1 && la_en === 1'b1, "still draining while zc low");
        zc = 1'b1;                              // seen at the third clk edge (two-flop synchronizer)
        repeat (3) @(posedge clk);
        #1 check(ls_on === 1'b0, "ls_on falls after zc is seen");
        check(la_en === 1'b1, "la_en still high right after ls_on falls");
        @(posedge clk);
        #1 check(la_en === 1'b0 && bias_en === 1'b1, "la_en low one cycle after the drain");
        @(posedge clk);
        #1 check(bias_en === 1'b0, "bias_en low one cycle after la_en");
        check({bias_en, la_en, int_pre, sw_en, ls_on, ready} === 6'b0, "all low after power-down");

        // 4. power-down with zc stuck low: the 16-cycle timeout ends the drain
        wake();
        zc = 1'b0;
        #31 en = 1'b0;
        repeat (14) @(posedge clk);
        #1 check(ls_on === 1'b1, "draining before the timeout");
        repeat (4) @(posedge clk);
        #1 check(ls_on === 1'b0, "timeout ends the drain");
        repeat (3) @(posedge clk);
        #1 check({bias_en, la_en, ls_on} === 3'b0, "all low after the timeout");
        zc = 1'b1;

        // 5. en dropped during wake-up (la_en phase): no drain, la_en then bias_en fall
        #17 en = 1'b1;
        repeat (7) @(posedge clk);
        #1 check(la_en === 1'b1 && sw_en === 1'b0, "in the la_en phase");
        #3 en = 1'b0;
        #0.1 check(ls_on === 1'b0, "no drain before sw_en");
        repeat (3) @(posedge clk);
        #1 check({bias_en, la_en, ls_on, int_pre} === 4'b0, "all low after an early en fall");

        // 6. en dropped during the precharge
        #17 en = 1'b1;
        repeat (13) @(posedge clk);
        #1 check(int_pre === 1'b1, "in the precharge");
        #3 en = 1'b0;
        #0.1 check(int_pre === 1'b0, "int_pre falls at once");
        repeat (3) @(posedge clk);
        #1 check({bias_en, la_en, ls_on, int_pre, sw_en} === 5'b0, "all low after a precharge abort");

        // 7. clock lost while ready, held high for 2 us; the timer's flag drives lost
        wake();
        @(posedge clk);
        #10 clk_run = 1'b0;
        #290 lost = 1'b1;
        #0.1;
        check(ready === 1'b0 && sw_en === 1'b0, "ready and sw_en fall at once on lost");
        check(ls_on === 1'b1 && int_pre === 1'b1, "drain and precharge while the clock is lost");
        check(la_en === 1'b1 && bias_en === 1'b1, "amplifier and bias kept through the loss");
        #1700 clk_run = 1'b1;
        @(negedge clk);
        #2 lost = 1'b0;                         // the timer releases after CLK's first edge
        @(posedge clk);
        #1 check(int_pre === 1'b1 && sw_en === 1'b0 && ls_on === 1'b0, "precharge after the clock returns");
        repeat (3) @(posedge clk);
        #1 check(sw_en === 1'b1 && int_pre === 1'b0, "switcher restarts after the precharge");
        repeat (8) @(posedge clk);
        #1 check(ready === 1'b1, "ready again 8 cycles after sw_en");

        // 8. clock lost low during the la_en phase of a wake-up
        en = 1'b0;
        repeat (25) @(posedge clk);
        zc = 1'b1;
        #13 en = 1'b1;
        repeat (6) @(posedge clk);
        #1 check(la_en === 1'b1 && int_pre === 1'b0, "in the la_en phase");
        #40 clk_run = 1'b0;
        #300 lost = 1'b1;
        #0.1 check(sw_en === 1'b0 && ls_on === 1'b0 && ready === 1'b0, "nothing to drain before sw_en");
        #1000 clk_run = 1'b1;
        @(posedge clk);
        #2 lost = 1'b0;
        repeat (16) @(posedge clk);
        #1 check(ready === 1'b1, "wake-up completes after the clock returns");

        if (errors == 0) $display("PASS kv_seq");
        else             $display("FAILED kv_seq: %0d errors", errors);
        $finish;
    end
endmodule
