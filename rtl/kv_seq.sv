// kv_seq: wake-up and power-down sequencer of the Kabvolt supply modulator.
//
// Wake-up (en rises): two-flop synchronizer, then
//   bias_en                      3 cycles alone
//   la_en                        6 more cycles
//   int_pre                      2 cycles (precharge of VC), falls as sw_en rises
//   sw_en                        8 cycles later ready
//   ready                        the sequencer's clock is then gated (ICG, sky130_fd_sc_hd__dlclkp).
// Power-down (en falls): ready, sw_en and int_pre fall at once (asynchronously) and ls_on rises at
//   once (the low side drains the inductor, with la_en and bias_en still high; kv_drv's own latch
//   opens the low side at zero current) until zc (two-flop synchronized, taken from the low side's
//   second cycle) is seen or 16 cycles pass; then la_en falls, and bias_en one cycle later. The clock
//   gate is released when en falls, and closes again once every output flop is low ("idle"), so a
//   stopped sequencer draws leakage only. If en rises again during a drain, the drain ends first and
//   the wake-up then resumes from the state reached (la_en and bias_en already high; the counter is
//   then not reloaded, so that precharge may last one cycle instead of two).
// Reset: none but en. With en low, clk running and zc = 1, every flop is known within a few cycles
//   from any power-up state (the reset test in tests/seq checks that no output is ever X after that).
//
// Implementation: 12 flops, the outputs' states plus one 3-bit phase counter (design review R12:
// the old 23 flops and 80 cells were two thirds of every whole-loop run's time).
//   en_s1, en_s2  en synchronizer, on the gated clock like every flop (the gate opens on en itself).
//                 en_s2 ("on") is cleared at once by en low; en_s1 is not, so at the first power-down
//                 edge it still says that en was high one cycle before.
//   zc_s, zc_s2   zc synchronizer. Its first flop is held at 0 while running and at the first
//                 power-down edge (ls_q | ~en_s1), so a zc sampled before the low side had been on
//                 for a whole cycle never reaches ls_q (this replaces the old 3-flop "trusted" count).
//   bias_q, la_q, sw_q, ls_q   the outputs' states (sw_en, ls_on gated by en for the at-once edges).
//   px_q          phase bit: with sw_q low it is the precharge (int_pre), with sw_q high it is ready.
//   cnt           phase counter, free-running mod 8 while waking: loaded with 5 as bias_en rises,
//                 la_en rises at its wrap (3 cycles), the precharge starts at 5 -> 6 (after 6 cycles
//                 of la_en alone), sw_en rises at the next wrap (2 cycles of precharge), ready at the
//                 wrap after that (8 cycles). In power-down it is loaded with 0 and {sw_q, cnt} counts
//                 the 16-cycle drain timeout (sw_q is then a counter bit; sw_en is masked by ls_q and en).
module kv_seq (
    input  logic clk,      // 10 MHz
    input  logic en,       // asynchronous enable, low = power-down
    input  logic zc,       // asynchronous, from kv_drv: inductor current at or below zero (1 at rest)
    output logic bias_en,
    output logic la_en,
    output logic int_pre,
    output logic sw_en,
    output logic ls_on,
    output logic ready
);
    // en synchronizer on the gated clock, like every other flop: a flop on the free-running clock
    // feeding flops on the gated one (which lags it by the clock gate's delay) is a hold race, and
    // in transistors under mismatch it lost (int_pre pulsing, sw_en never rising: eff sample 5).
    // The gate opens on en itself, so the synchronizer still sees en rise while the clock is gated.
    // en_s2 is cleared at once by en low; en_s1 is not, so at the first power-down edge it still tells
    // that en was high one cycle before.
    logic gclk;
    logic en_s1, en_s2;
    always_ff @(posedge gclk) en_s1 <= en;
    always_ff @(posedge gclk or negedge en)
        if (!en) en_s2 <= 1'b0;
        else     en_s2 <= en_s1;

    logic bias_q, la_q, px_q, sw_q, ls_q, zc_s;
    logic [2:0] cnt;

    logic on, run, rdy;
    assign on  = en_s2;                  // en seen high (falls at once with en)
    assign run = on & ~ls_q;             // waking or running; a drain in progress is finished first
    assign rdy = px_q & sw_q;

    // gated clock: open while en is high until ready; in power-down open while any output flop is
    // high (px_q included: from any power-up state it is cleared before the gate closes). The clock
    // gate's latch is transparent only while clk is low, so an asynchronous en makes no short pulse.
    logic gate_en;
    assign gate_en = en ? ~rdy : (bias_q | la_q | px_q | sw_q | ls_q);
`ifdef SYNTHESIS
    // drive 4: the gated clock feeds all 12 flops with no clock tree; the drive-1 gate gave slow
    // edges, and a flop clocked late by a slow edge can take its neighbour's new value (hold)
    sky130_fd_sc_hd__dlclkp_4 u_icg (.CLK(clk), .GATE(gate_en), .GCLK(gclk));
`else
    logic gate_l;                        // behaviour of the kit's dlclkp: latch open while clk is low
    always_latch if (!clk) gate_l = gate_en;
    assign gclk = clk & gate_l;
`endif

    logic c7, c56, cen;
    assign c7  = (cnt == 3'd7);
    assign c56 = cnt[2] & (cnt[1] ^ cnt[0]);   // 5 or 6
    assign cen = ls_q | (on & bias_q);

    logic tmo, ls_d, zc_s2;
    assign tmo  = ls_q & ~sw_q & c7;
    assign ls_d = (ls_q | (sw_q & ~on)) & ~zc_s2 & ~tmo;

    always_ff @(posedge gclk) begin
        zc_s   <= zc & (ls_q | ~en_s1);          // 0 while running and at the first drain edge
        zc_s2  <= zc_s;
        ls_q   <= ls_d;                          // set as the drain starts, cleared by zc or timeout
        bias_q <= on | (bias_q & la_q);          // falls one cycle after la_en
        la_q   <= (la_q & (on | ls_q | sw_q)) | (on & bias_q & c7); // rises at the wrap after 3 bias cycles
        px_q   <= run & (sw_q ? (px_q | c7) : (la_q & c56)); // ready at a wrap; precharge at cnt 6, 7
        // sw_q: rises at the wrap ending the precharge (px_q only at cnt 6, 7, so cnt[0] means 7); held
        // while running (zc_s2 is then 0) and in the drain's first 8 cycles, cleared with ls_q by zc
        sw_q   <= (sw_q & ~zc_s2 & ~(ls_q & c7)) | (on & px_q & cnt[0]);
        cnt    <= cen ? cnt + 3'd1 : {on, 1'b0, on}; // loaded 5 before bias_en, 0 before a drain
    end

    assign bias_en = bias_q;
    assign la_en   = la_q;
    assign int_pre = px_q & ~sw_q & en;
    assign sw_en   = sw_q & ~ls_q & en;   // falls at once with en; never during a drain
    assign ready   = rdy & en;            // falls at once with en
    assign ls_on   = ls_q | (sw_q & ~en); // rises at once with en's fall while the switcher ran
endmodule
