* Kabvolt's whole-loop bench environment (architecture, "Benches, rows and CI time"), included by
* every whole-loop deck. The deck adds the envelope source VENV (from node env_s, open circuit),
* the load on VPA, and .param ten and toff (the times EN rises and falls; toff = 1 s, past the
* run's end, where the deck doesn't power down). Everything here is the bench's, not the IP's.

* KLU: the sparse solver, about 20% faster on these decks (no .noise runs here: KLU breaks it).
.options klu

* The kit's logic cells carry no junction areas or wiring, so a flop's inner nodes hold less
* charge than the default chgtol, and a step longer than the flop's own delays across an edge of
* the sequencer's clock can leave the flop in its other state with no error reported (at ff_cold
* with 0.5-1 ns steps, 8 of 16 runs of benches/blocks/seq_step.sp mis-stepped). The sequencer's nets
* carry estimated wire loads of at least 2.25 fF, and VSTEP holds the step short through every
* clock edge (see below). At 3e-15 a flop's slave latch still flipped with its clock low inside
* one 0.23 ns step (eff at tt), so chgtol sits well under that wire load's 3.8 fC.
.options chgtol=1e-15

* Supplies, each through 1 nH and 0.1 ohm, ground returns too.
VSA vdda_s 0 {vdd}
LSA vdda_s vdda_l 1n
RSA vdda_l VDDA 0.1
VSP vddp_s 0 {vdd}
LSP vddp_s vddp_l 1n
RSP vddp_l VDDP 0.1
LGA VSSA vssa_l 1n
RGA vssa_l 0 0.1
LGP VSSP vssp_l 1n
RGP vssp_l 0 0.1
* Substrate between the analog and the power ground's taps: about 30 ohm for ring taps some
* 1 mm long, 200 um apart, in 10 ohm cm p-substrate.
RSUB VSSA VSSP 30

* 10 MHz clock and the enable, each with 1 ns edges through 50 ohm; EN starts low (power-down).
.param tck=100n
.csparam tck=tck
.csparam vdd=vdd
VCK ck_p 0 PULSE(0 {vdd} 25n 1n 1n {tck/2-1n} {tck})
* CLK held at ckhold from ckstop to ckback for the clock-loss bench (by default never).
.param ckhold=0 ckstop=1 ckback=1
BCK ck_s 0 V = (time >= {ckstop} && time < {ckback}) ? {ckhold} : v(ck_p)
RCK ck_s CLK 50

* Step control. VSTEP drives nothing: its corners are breakpoints every 0.25 ns over the first
* 1.5 ns of each edge of VCK, and ngspice restarts the step at a tenth of that after each one, so
* the step stays under about 0.1 ns wherever the sequencer's gated clock can move. Elsewhere the
* decks let the step grow to 1 ns. The times assume the 100 ns clock above; r= must repeat the
* first time exactly as written.
VSTEP stp 0 PWL(0 0 25.00n 0 25.25n 0 25.50n 0 25.75n 0 26.00n 0 26.25n 0 26.50n 0
+ 75.00n 0 75.25n 0 75.50n 0 75.75n 0 76.00n 0 76.25n 0 76.50n 0 125.00n 0) r=25.00n
RSTEP stp 0 1meg
VEN en_s 0 PWL(0 0 {ten} 0 {ten+1n} {vdd} {toff} {vdd} {toff+1n} 0)
REN en_s EN 50

* IBIAS: 10 uA pushed into the pin from a bench-only rail, clamped to that rail, so that in
* power-down the current returns to the bench and not to VDDA (design-review R9).
VBR vbr 0 {vdd}
IBI vbr IBIAS 10u
DCL IBIAS vbr dclamp
.model dclamp d is=1e-14 n=1

* The envelope through its 50 ohm source.
RENV env_s ENV 50

* The off-core inductor: 4.7 uH with 11.8 kohm across it (Q = 40 at 10 MHz), then 0.2 ohm.
* VIL reads the inductor's current, positive toward VPA.
LX  VSW lx_m 4.7u
RXP VSW lx_m 11.8k
VIL lx_m lx_s 0
RXS lx_s VPA 0.2

XDUT VDDA VSSA VDDP VSSP ENV CLK IBIAS EN VPA VSW READY kv_top
