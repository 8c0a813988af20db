// kv_seq: wake-up and power-down sequencer of the Kabvolt supply modulator.
//
// Wake-up (en rises): two-flop synchronizer, then
//   bias_en                      3 cycles alone
//   la_en                        6 more cycles
//   int_pre                      2 cycles (precharge of VC), falls as sw_en rises
//   sw_en                        8 cycles later ready
//   ready                        the sequencer's clock is then gated (ICG, sky130_fd_sc_hd__dlclkp).
// Power-down (en falls): ready, sw_en and int_pre fall at once (asynchronously) and ls_on rises at
//   once (the low side drains the inductor, with la_en and bias_en still high) until zc (two-flop
//   synchronized, trusted from the third power-down cycle) is seen or 16 cycles pass; then la_en falls,
//   and bias_en one cycle later. The clock gate is released when en falls, and closes again once
//   every output flop is low ("idle"), so a stopped sequencer draws leakage only.
// Resets: en low clears the en synchronizer, the wake counter, int_pre and ready asynchronously. The
//   power-down flops must hold their state while en is low, so they are cleared by their own next-state
//   logic: with en low, clk running and zc = 1, every flop is known within a few cycles from any
//   power-up state (the reset test in tests/seq checks that no output is ever X after that).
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
    localparam int T_LA  = 3;        // la_en rises 3 cycles after bias_en
    localparam int T_PRE = T_LA + 6; // int_pre 6 cycles after la_en
    localparam int T_SW  = T_PRE + 2;// sw_en after 2 cycles of precharge
    localparam int T_RDY = T_SW + 8; // ready 8 cycles after sw_en
    localparam int N_TMO = 16;       // power-down drain timeout, cycles

    // en synchronizer on the free-running clock (it must see en rise while the clock is gated)
    logic en_s1, en_s2;
    always_ff @(posedge clk or negedge en)
        if (!en) {en_s2, en_s1} <= 2'b00;
        else     {en_s2, en_s1} <= {en_s1, 1'b1};

    // gated clock
    logic gclk, gate_en;
    logic bias_q, la_q, pre_q, sw_q, ls_q, rdy_q;
    logic [2:0] zok;                 // thermometer: power-down cycles seen (zc trusted at zok[2])
    logic busy;
    assign busy    = bias_q | la_q | sw_q | ls_q | ~zok[2];
    assign gate_en = en_s2 ? ~rdy_q : busy;
`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 u_icg (.CLK(clk), .GATE(gate_en), .GCLK(gclk));
`else
    logic gate_l;                    // behaviour of the kit's dlclkp: latch open while clk is low
    always_latch if (!clk) gate_l = gate_en;
    assign gclk = clk & gate_l;
`endif

    // zc synchronizer
    logic zc_s1, zc_s2;
    always_ff @(posedge gclk) {zc_s2, zc_s1} <= {zc_s1, zc};

    // run: waking or running (en seen high, no drain in progress)
    logic run;
    assign run = en_s2 & ~ls_q;

    // wake counter, saturating at T_RDY; cleared while en is low. An output X is set at the gclk edge
    // where the old t equals its time T_X counted from bias_en (bias_en is set at the edge where t = 0).
    logic [4:0] t;
    always_ff @(posedge gclk or negedge en)
        if (!en)                   t <= '0;
        else if (!run)             t <= '0;
        else if (t != 5'(T_RDY))   t <= t + 5'd1;

    // drain timeout counter: counts while ls_q is high
    logic [4:0] c;
    logic tmo;
    assign tmo = (c >= 5'(N_TMO - 1));
    always_ff @(posedge gclk)
        if (!ls_q)     c <= '0;
        else if (!tmo) c <= c + 5'd1;

    logic zc_seen;
    assign zc_seen = zc_s2 & zok[2];

    always_ff @(posedge gclk) begin
        zok    <= run ? 3'b000 : {zok[1:0], 1'b1};
        // ls_q: set as the drain starts (sw_q still high), cleared by zc or the timeout
        ls_q   <= (ls_q | (sw_q & ~en_s2)) & ~zc_seen & ~tmo;
        // sw_q: set in the wake sequence; in power-down it stays until ls_q has taken over
        sw_q   <= run ? (t >= 5'(T_SW)) : (sw_q & ~ls_q & ~zok[1] & ~en_s2);
        la_q   <= run ? (la_q | (t >= 5'(T_LA))) : (la_q & (ls_q | sw_q));
        bias_q <= run | (bias_q & la_q);
    end

    // int_pre and ready: only while en is high
    always_ff @(posedge gclk or negedge en)
        if (!en) begin
            pre_q <= 1'b0;
            rdy_q <= 1'b0;
        end else begin
            pre_q <= run & (t >= 5'(T_PRE)) & (t < 5'(T_SW));
            rdy_q <= run & (t >= 5'(T_RDY));
        end

    assign bias_en = bias_q;
    assign la_en   = la_q;
    assign int_pre = pre_q & en;
    assign sw_en   = sw_q & en;          // falls at once with en
    assign ready   = rdy_q & en;         // falls at once with en
    assign ls_on   = ls_q | (sw_q & ~en);// rises at once with en's fall while the switcher ran
endmodule
