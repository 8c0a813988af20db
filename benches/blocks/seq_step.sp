* seq_step: the sequencer alone through wake-up and power-down, to check the step control
* CLK and EN with 1 ns edges through 50 ohm, zc held high (an idle inductor), lost low, 20 fF on each output.
* EN rises at 0.2 us and falls at 2.45 us. Prints the number of clock periods between the steps
* (bias_en to la_en 3, la_en to int_pre 6, int_pre to sw_en 2, sw_en to READY 8; after EN falls,
* la_en then bias_en one period apart) and seq_ok, 1 when all six are as the RTL steps.
* Parameters: dly moves the clock against the step grid, tmx is the largest step, and mark = 0
* leaves out VSTEP, the bench environment's breakpoints through each clock edge.
.param dly=25n tmx=1n mark=1
VDD vdd 0 {vdd}
VCK ck_s 0 PULSE(0 {vdd} {dly} 1n 1n 49n 100n)
RCK ck_s clk 50
VEN en_s 0 PWL(0 0 0.2u 0 0.201u {vdd} 2.45u {vdd} 2.451u 0)
REN en_s en 50
XS vdd 0 clk en vdd 0 bias_en la_en int_pre sw_en ls_on ready kv_seq
Cl1 bias_en 0 20f
Cl2 la_en 0 20f
Cl3 int_pre 0 20f
Cl4 sw_en 0 20f
Cl5 ready 0 20f
Cl6 ls_on 0 20f

* as in benches/env.inc, shifted with the clock; mark = 0 moves it past the run's end (ngspice's
* .if breaks the kit's model parameters, so the source stays)
.param tstp={dly+(1-mark)*1m}
VSTEP stp 0 PWL(0 0 {tstp} 0 {tstp+0.25n} 0 {tstp+0.5n} 0 {tstp+0.75n} 0 {tstp+1n} 0 {tstp+1.25n} 0
+ {tstp+1.5n} 0 {tstp+50n} 0 {tstp+50.25n} 0 {tstp+50.5n} 0 {tstp+50.75n} 0 {tstp+51n} 0
+ {tstp+51.25n} 0 {tstp+51.5n} 0 {tstp+100n} 0) r={tstp}
RSTEP stp 0 1meg
.options chgtol=1e-15 klu
.csparam tmx=tmx
.control
set num_threads=1
tran 0.25n 3.3u 0 $&tmx
meas tran tb when v(bias_en)=0.9 rise=1 td=0.2u
meas tran tl when v(la_en)=0.9 rise=1 td=0.2u
meas tran tp when v(int_pre)=0.9 rise=1 td=0.2u
meas tran ts when v(sw_en)=0.9 rise=1 td=0.2u
meas tran tr when v(ready)=0.9 rise=1 td=0.2u
meas tran tlf when v(la_en)=0.9 fall=1 td=2.45u
meas tran tbf when v(bias_en)=0.9 fall=1 td=2.45u
let p1 = (tl - tb)/100n
let p2 = (tp - tl)/100n
let p3 = (ts - tp)/100n
let p4 = (tr - ts)/100n
let p5 = (tbf - tlf)/100n
echo "periods = $&p1 $&p2 $&p3 $&p4 $&p5"
let ok = (abs(p1-3) lt 0.1) * (abs(p2-6) lt 0.1) * (abs(p3-2) lt 0.1) * (abs(p4-8) lt 0.1) * (abs(p5-1) lt 0.1)
echo "seq_ok = $&ok"
rusage tranpoints
.endc
.end
