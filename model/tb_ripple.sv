// Model testbench: a level into a load from power-down, with an optional sine on ENV.
`timescale 1ns/1ps

module tb_ripple;
    logic clk = 1'b0, en = 1'b0;
    real env, rload;
    real vpa, vsw, il, ia, p_in;
    logic ready;
    real level, ten, tstop, tdense, vdd, sparse, dense;
    real sine_vpp = 0.0, sine_hz = 0.0, sine_t0 = 0.0;
    real preroll = 4000.0;           // ns of CLK with EN low, so that the sequencer's flops leave X
    string out;
    integer fd;

    kv_model dut (.clk(clk), .en(en), .env(env), .rload(rload), .vpa(vpa), .vsw(vsw), .il(il),
                  .ia(ia), .p_in(p_in), .ready(ready));

    // CLK as the transistor bench's, first rise through half supply at 25.5 ns of the record, 10 MHz.
    // The record's time is the model's less the preroll.
    initial begin
        #25.5;
        forever begin
            clk = 1'b1;
            #50;
            clk = 1'b0;
            #50;
        end
    end

    initial begin
        if (!$value$plusargs("out=%s", out)) $fatal(1, "tb_ripple: no +out=FILE");
        if (!$value$plusargs("level=%f", level)) $fatal(1, "tb_ripple: no +level=V");
        if (!$value$plusargs("rload=%f", rload)) $fatal(1, "tb_ripple: no +rload=OHM");
        if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "tb_ripple: no +vdd=V");
        if (!$value$plusargs("ten_ns=%f", ten)) $fatal(1, "tb_ripple: no +ten_ns=T");
        if (!$value$plusargs("tstop_ns=%f", tstop)) $fatal(1, "tb_ripple: no +tstop_ns=T");
        if (!$value$plusargs("tdense_ns=%f", tdense)) $fatal(1, "tb_ripple: no +tdense_ns=T");
        if (!$value$plusargs("sparse_ns=%f", sparse)) sparse = 5.0;
        if (!$value$plusargs("dense_ns=%f", dense)) dense = 0.04;
        if ($value$plusargs("sine_vpp=%f", sine_vpp)) begin
            if (!$value$plusargs("sine_hz=%f", sine_hz) || !$value$plusargs("sine_t0_ns=%f", sine_t0))
                $fatal(1, "tb_ripple: +sine_vpp needs +sine_hz and +sine_t0_ns");
        end
        env = level;
        fd = $fopen(out, "w");
        if (fd == 0) $fatal(1, "tb_ripple: cannot write %s", out);
        $fwrite(fd, "time v(env) v(vpa) v(vsw) i(vil) ia p_in v(xdut.bias_en) v(xdut.la_en) v(xdut.int_pre) v(xdut.sw_en) v(ready)\n");
        #(preroll + ten) en = 1'b1;
    end

    // ENV's sine
    always begin
        #1.0;
        if (sine_vpp > 0.0 && $realtime >= preroll + sine_t0)
            env = level + 0.5 * sine_vpp * $sin(2.0 * 3.141592653589793 * sine_hz * ($realtime - preroll - sine_t0) * 1e-9);
    end

    // Sparse record before tdense, dense after it
    always begin
        #(($realtime < preroll + tdense) ? sparse : dense);
        if ($realtime >= preroll)
            $fwrite(fd, "%.6e %.6e %.9e %.6e %.6e %.6e %.6e %.2f %.2f %.2f %.2f %.2f\n",
                    ($realtime - preroll) * 1e-9, env, vpa, vsw, il, ia, p_in, vdd * dut.u_seq.bias_en,
                    vdd * dut.u_seq.la_en, vdd * dut.u_seq.int_pre, vdd * dut.u_seq.sw_en, vdd * ready);
        if ($realtime >= preroll + tstop) begin
            $fclose(fd);
            $finish;
        end
    end
endmodule
