// Wake-up, power-down and clock-loss sequencer of the Kabvolt supply modulator.
module kv_seq (
    input  logic clk,      // CLK pin, 10 MHz
    input  logic en,       // asynchronous, low = power-down
    input  logic zc,       // asynchronous, from kv_drv: inductor current at or below zero
    input  logic lost,     // asynchronous, from kv_clkdet: no CLK edge for about 300 ns
    output logic bias_en,
    output logic la_en,
    output logic int_pre,
    output logic sw_en,
    output logic ls_on,
    output logic ready
);
    // EN SYNCHRONIZER
    // Both flops run on the gated clock: a flop on the free-running clock feeding flops on the
    // gated one is a hold race, which lost in transistors under mismatch. en_s2 clears at once
    // with en, en_s1 does not, so at the first power-down edge en_s1 still shows en was high.
    logic gclk;
    logic en_s1, en_s2;
    always_ff @(posedge gclk) en_s1 <= en;
    always_ff @(posedge gclk or negedge en)
        if (!en) en_s2 <= 1'b0;
        else     en_s2 <= en_s1;

    // CLOCK LOSS
    // Set at once by the timer and cleared by the first gated edge that finds it gone. While
    // the clock is stopped, it acts on the outputs only; the state moves at that first edge.
    logic lost_q;
    always_ff @(posedge gclk or posedge lost)
        if (lost) lost_q <= 1'b1;
        else      lost_q <= 1'b0;

    logic bias_q, la_q, px_q, sw_q, ls_q, zc_s, zc_s2;
    logic [2:0] cnt;

    logic on, run, rdy, back;
    assign on   = en_s2;
    assign run  = on & ~ls_q;            // a drain in progress is finished first
    assign rdy  = px_q & sw_q;
    assign back = lost_q & on & la_q;    // clock back after a loss: restart from the precharge

    // CLOCK GATE
    // Open while waking, after a clock loss, and in power-down until every output flop is low and
    // en_s1, lost_q and the counter are clear. Closing on the outputs alone left those three at
    // their power-up values, and the first wake then stepped la_en one period early. The gate's
    // latch is transparent only while clk is low, so an asynchronous en or lost makes no short
    // pulse.
    logic gate_en;
    assign gate_en = en ? (~rdy | lost_q)
                        : (bias_q | la_q | px_q | sw_q | ls_q | en_s1 | lost_q | (|cnt));
`ifdef SYNTHESIS
    // drive 4: the gated clock feeds every flop with no clock tree, and a slow edge let a
    // late flop take its neighbour's new value
    sky130_fd_sc_hd__dlclkp_4 u_icg (.CLK(clk), .GATE(gate_en), .GCLK(gclk));
`else
    logic gate_l;
    always_latch if (!clk) gate_l = gate_en;
    assign gclk = clk & gate_l;
`endif

    // PHASE COUNTER AND DRAIN
    logic c7, c56, cen, tmo, ls_d;
    assign c7   = (cnt == 3'd7);
    assign c56  = cnt[2] & (cnt[1] ^ cnt[0]);
    assign cen  = ls_q | (on & bias_q);
    assign tmo  = ls_q & ~sw_q & c7;
    assign ls_d = (ls_q | (sw_q & ~on)) & ~zc_s2 & ~tmo;

    // STATE
    always_ff @(posedge gclk) begin
        zc_s   <= zc & (ls_q | ~en_s1);  // ignored while running and at the first drain edge
        zc_s2  <= zc_s;
        ls_q   <= ls_d;
        bias_q <= on | (bias_q & la_q);
        la_q   <= (la_q & (on | ls_q | sw_q)) | (on & bias_q & c7);
        if (back) begin
            px_q <= 1'b1;
            sw_q <= 1'b0;
            cnt  <= 3'd6;
        end else begin
            px_q <= run & (sw_q ? (px_q | c7) : (la_q & c56));
            sw_q <= (sw_q & ~zc_s2 & ~(ls_q & c7)) | (on & px_q & cnt[0]);
            cnt  <= cen ? cnt + 3'd1 : {on, 1'b0, on};
        end
    end

    // OUTPUTS
    assign bias_en = bias_q;
    assign la_en   = la_q;
    assign int_pre = en & ((px_q & ~sw_q) | (lost_q & la_q));
    assign sw_en   = sw_q & ~ls_q & en & ~lost_q;
    assign ready   = rdy & en & ~lost_q;
    assign ls_on   = ls_q | (sw_q & (~en | lost_q));
endmodule
