// Self-checking bench of the sequencer around the real-number model of the modulator.
`timescale 1ns/1ps
module tb_seq;
    logic clk = 1'b0, en = 1'b0, ready;
    real  env = 0.9, rload = 20.0;
    real  vpa, vsw, il, ia, p_in;
    bit   clk_run = 1'b1;
    always #50 if (clk_run) clk = ~clk;

    // a coarser step than the ripple bench's: the sequence, not the ripple's shape, is judged here
    kv_model #(.STEP_NS(0.1)) m (.*);

    real vdd;

    // CHECKS
    int checks = 0, failures = 0;
    task automatic check(input bit cond, input string what);
        checks++;
        if (!cond) begin
            failures++;
            $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    // EDGE TIMES OF THE SEQUENCER'S OUTPUTS
    realtime up_bias, up_la, up_pre, dn_pre, up_sw, up_rdy, dn_rdy, dn_sw, up_ls, dn_ls, dn_la, dn_bias;
    always @(posedge m.u_seq.bias_en) up_bias = $realtime;
    always @(posedge m.u_seq.la_en)   up_la   = $realtime;
    always @(posedge m.u_seq.int_pre) up_pre  = $realtime;
    always @(negedge m.u_seq.int_pre) dn_pre  = $realtime;
    always @(posedge m.u_seq.sw_en)   up_sw   = $realtime;
    always @(negedge m.u_seq.sw_en)   dn_sw   = $realtime;
    always @(posedge ready)           up_rdy  = $realtime;
    always @(negedge ready)           dn_rdy  = $realtime;
    always @(posedge m.u_seq.ls_on)   up_ls   = $realtime;
    always @(negedge m.u_seq.ls_on)   dn_ls   = $realtime;
    always @(negedge m.u_seq.la_en)   dn_la   = $realtime;
    always @(negedge m.u_seq.bias_en) dn_bias = $realtime;

    int gclk_edges = 0;
    always @(posedge m.u_seq.gclk) gclk_edges++;

    // switcher never on without the amplifier, never both ls_on and sw_en
    always @(posedge m.u_seq.sw_en) check(m.u_seq.la_en === 1'b1, "sw_en rose with la_en low");
    always @(posedge m.u_seq.ls_on or posedge m.u_seq.sw_en)
        #0.01 check(!(m.u_seq.ls_on === 1'b1 && m.u_seq.sw_en === 1'b1), "ls_on and sw_en both high");

    // VPA OVER A SPAN, SAMPLED EVERY NANOSECOND
    // VSW is not judged here: the model has no switching-node capacitance, so its dead times
    // swing VSW a whole diode beyond the rails (the transistors' rows pd_vsw_low and pd_vsw_high
    // judge it).
    real lo, hi, sum;
    int n;
    task automatic watch(input realtime span);
        lo = 1e9; hi = -1e9; sum = 0; n = 0;
        repeat (int'(span)) begin
            #1;
            lo = (vpa < lo) ? vpa : lo;
            hi = (vpa > hi) ? vpa : hi;
            sum += vpa;
            n++;
        end
    endtask

    function automatic real periods(input realtime a, input realtime b);
        return (b - a) / 100.0;
    endfunction

    function automatic bit near(input real x, input real target, input real tol);
        return (x >= target - tol) && (x <= target + tol);
    endfunction

    // WAKE-UP FROM POWER-DOWN
    realtime t_en;
    task automatic wake(input real level);
        env = level;
        #13 en = 1'b1;
        t_en = $realtime;
        watch(3000);
        check(ready === 1'b1, $sformatf("READY high 3 us after EN at %.2f V", level));
        check(up_bias - t_en >= 200 && up_bias - t_en <= 400, "bias_en 2 to 4 periods after EN (synchronizer)");
        check(near(periods(up_bias, up_la), 3, 0.01), "la_en 3 periods after bias_en");
        check(near(periods(up_la, up_pre), 6, 0.01), "int_pre 6 periods after la_en");
        check(near(periods(up_pre, up_sw), 2, 0.01), "sw_en 2 periods after int_pre");
        check(dn_pre == up_sw, "int_pre falls as sw_en rises");
        check(near(periods(up_sw, up_rdy), 8, 0.01), "READY 8 periods after sw_en");
        check(up_rdy - t_en <= 2400, "READY within 2.4 us of EN");
        check(hi <= level + 0.05, $sformatf("VPA %.3f V while waking, over %.2f V + 50 mV", hi, level));
        watch(200);
        check(lo >= level - 0.02 && hi <= level + 0.02,
              $sformatf("VPA %.4f-%.4f V at 3 us after EN, not %.2f V +- 20 mV", lo, hi, level));
    endtask

    // POWER-DOWN FROM A RUNNING LOOP
    realtime t_off;
    task automatic power_down(input real level);
        #7 en = 1'b0;
        t_off = $realtime;
        #0.1;
        check(ready === 1'b0 && m.u_seq.sw_en === 1'b0, "READY and sw_en fall at once with EN");
        check(m.u_seq.ls_on === 1'b1, "ls_on rises at once with EN low");
        check(m.u_seq.la_en === 1'b1 && m.u_seq.bias_en === 1'b1, "amplifier and bias held while draining");
        watch(2000);
        check(dn_ls > t_off && dn_ls - t_off <= 1900, "the drain ends within 19 periods");
        check(near(periods(dn_ls, dn_la), 1, 0.01), "la_en falls 1 period after the drain");
        check(near(periods(dn_la, dn_bias), 1, 0.01), "bias_en falls 1 period after la_en");
        check(dn_bias - t_off <= 2000, "power-down within 2 us of EN");
        check(hi <= level + 0.05, $sformatf("VPA %.3f V while powering down, over %.2f V + 50 mV", hi, level));
        check({m.u_seq.bias_en, m.u_seq.la_en, m.u_seq.int_pre, m.u_seq.sw_en, m.u_seq.ls_on, ready} === 6'b0,
              "every output low after power-down");
        watch(500);
    endtask

    // CLOCK STOPPED FOR 2 US WHILE RUNNING
    realtime t_stop, t_back;
    task automatic clock_loss(input bit stuck_high);
        int e0;
        @(posedge clk);
        if (!stuck_high) @(negedge clk);
        #10 clk_run = 1'b0;
        t_stop = $realtime;
        watch(800);
        check(ready === 1'b0 && m.u_seq.sw_en === 1'b0, "READY and sw_en low 800 ns into the loss");
        check(dn_rdy - t_stop >= 140 && dn_rdy - t_stop <= 600, $sformatf("READY fell %.0f ns into the loss", dn_rdy - t_stop));
        check(m.u_seq.la_en === 1'b1 && m.u_seq.bias_en === 1'b1, "amplifier and bias kept through the loss");
        check(lo >= env - 0.02 && hi <= env + 0.02,
              $sformatf("VPA %.4f-%.4f V in the loss's first 800 ns", lo, hi));
        watch(1200);
        check(lo >= env - 0.02 && hi <= env + 0.02,
              $sformatf("VPA %.4f-%.4f V through the rest of the loss", lo, hi));
        check(il > -0.005 && il < 0.005, $sformatf("inductor current %.1f mA at the end of the loss", il * 1e3));
        clk_run = 1'b1;
        t_back = $realtime;
        watch(500);
        check(up_sw > t_back && up_sw - t_back <= 450, "sw_en again within 4.5 periods of CLK's return");
        watch(1000);
        check(ready === 1'b1 && up_rdy > t_back && near(periods(up_sw, up_rdy), 8, 0.01),
              "READY again 8 periods after sw_en");
        e0 = gclk_edges;
        watch(1000);
        check(gclk_edges == e0, "sequencer's clock gated again once READY");
        check(lo >= env - 0.02 && hi <= env + 0.02,
              $sformatf("VPA %.4f-%.4f V 1.5 us after CLK's return", lo, hi));
    endtask

    initial begin
        int e0;
        #0.001 vdd = m.vdd;

        // POWER-DOWN STATE
        watch(1000);
        check({m.u_seq.bias_en, m.u_seq.la_en, m.u_seq.int_pre, m.u_seq.sw_en, m.u_seq.ls_on, ready} === 6'b0,
              "every output low in power-down");

        // WAKE-UP, RUN, POWER-DOWN AT 0.9 V
        wake(0.9);
        e0 = gclk_edges;
        watch(1000);
        check(gclk_edges == e0, "sequencer's clock gated while READY");
        check(near(sum / n, 0.9, 0.02), $sformatf("VPA averages %.4f V running at 0.9 V", sum / n));
        check(hi - lo <= 0.02, $sformatf("VPA ripple %.1f mV pp running at 0.9 V", (hi - lo) * 1e3));
        power_down(0.9);

        // CLOCK LOSS, STOPPED HIGH THEN LOW
        wake(0.9);
        clock_loss(1'b1);
        clock_loss(1'b0);
        power_down(0.9);

        // EN LOW IN THE LA_EN STEP, THEN A WHOLE WAKE-UP
        #13 en = 1'b1;
        #700 en = 1'b0;
        #0.1 check(m.u_seq.ls_on === 1'b0 && m.u_seq.sw_en === 1'b0, "no drain when EN falls before sw_en");
        watch(300);
        check({m.u_seq.bias_en, m.u_seq.la_en, m.u_seq.int_pre} === 3'b0, "la_en and bias_en low 3 periods after an early EN fall");
        watch(500);
        wake(0.9);
        power_down(0.9);

        // EN LOW IN THE PRECHARGE
        #13 en = 1'b1;
        wait (m.u_seq.int_pre === 1'b1);
        #30 en = 1'b0;
        #0.1 check(m.u_seq.int_pre === 1'b0 && m.u_seq.sw_en === 1'b0, "int_pre falls at once with EN");
        watch(300);
        check({m.u_seq.bias_en, m.u_seq.la_en, m.u_seq.int_pre, m.u_seq.ls_on} === 4'b0,
              "all low 3 periods after EN fell in the precharge");
        watch(500);

        // EN HIGH AGAIN DURING A DRAIN
        wake(0.9);
        #7 en = 1'b0;
        #120 en = 1'b1;
        t_en = $realtime;
        check(m.u_seq.ls_on === 1'b1, "still draining when EN returns");
        watch(3500);
        check(dn_ls > t_en && up_rdy > dn_ls && ready === 1'b1, "the drain ends, then the wake-up resumes to READY");
        check(lo >= 0.88 && hi <= 0.95, $sformatf("VPA %.3f-%.3f V through the drain and the new wake-up", lo, hi));
        power_down(0.9);

        // WAKE-UP AND POWER-DOWN AT BOTH ENDS OF THE RANGE
        wake(1.4);
        power_down(1.4);
        wake(0.3);
        power_down(0.3);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
