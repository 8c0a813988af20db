// Reset test of the sequencer: from unknown flops, and from every power-up state of its flops.
`timescale 1ns/1ps
module tb_reset;
    logic clk = 1'b0, en = 1'b0, zc = 1'b1, lost = 1'b0;
    logic bias_en, la_en, int_pre, sw_en, ls_on, ready;
    kv_seq dut (.*);
    always #50 clk = ~clk;

    int unknown = 0, unsettled = 0, states = 0;
    logic [5:0] outs;
    assign outs = {bias_en, la_en, int_pre, sw_en, ls_on, ready};

    task automatic count_unknown();
        for (int b = 0; b < 6; b++)
            if (outs[b] !== 1'b0 && outs[b] !== 1'b1) unknown++;
    endtask

    initial begin
        // UNKNOWN START
        // EN low with CLK running: no output may be unknown after eight periods.
        repeat (8) @(posedge clk);
        repeat (30) begin
            @(negedge clk);
            count_unknown();
        end

        // EVERY POWER-UP STATE
        // 13 flops and the clock gate's latch, set while CLK is low; all outputs low within 24 periods.
        for (int s = 0; s < (1 << 14); s++) begin
            @(negedge clk);
            #1;
            {dut.en_s1, dut.en_s2, dut.lost_q, dut.bias_q, dut.la_q, dut.px_q, dut.sw_q, dut.ls_q,
             dut.zc_s, dut.zc_s2, dut.cnt, dut.gate_l} = s[13:0];
            repeat (24) @(posedge clk);
            @(negedge clk);
            count_unknown();
            if (outs !== 6'b0) unsettled++;
            states++;
        end

        $display("reset_states = %0d", states);
        $display("unknown_outputs = %0d", unknown);
        $display("reset_unsettled = %0d", unsettled);
        $finish;
    end
endmodule
