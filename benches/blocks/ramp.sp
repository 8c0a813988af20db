* kv_ramp bench: ramp bottom, top, pp, reset width; power-down current with CLK running
* kv_bias stand-in: 10 uA sunk from each IB pin (bench sources), off for the first 300 ns (power-down).
* Load: kv_cmp (its RAMP input), VC held at 0.6 V. CLK 10 MHz through 50 ohm with 1 ns edges.
* EN (sw_en) rises at 350 ns; figures from the period starting at 1.05 us; power-down current over
* two whole CLK periods (100-300 ns).
Vdda vdda 0 {vdd}
Iib_r ib_r 0 PWL(0 0 300n 0 301n 10u)
Iib_c ib_c 0 PWL(0 0 300n 0 301n 10u)
Vclk clks 0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
Rclk clks clk 50
Ven ens 0 PWL(0 0 350n 0 351n {vdd})
Ren ens en 50
Vvc vcs 0 0.6
Rvc vcs vc 50
X1 vdda 0 clk en ramp ib_r kv_ramp
X2 vdda 0 vc ramp pwm en ib_c kv_cmp
.save v(vdda) v(ramp) v(x1.rst) v(clk) i(vdda)
.tran 20p 1.2u
.control
set num_threads=1
run
let vh = v(vdda)[10]/2
meas tran ramp_bottom_v min v(ramp) from=1.05u to=1.06u
meas tran ramp_top_v max v(ramp) from=1.06u to=1.1505u
meas tran t_rst_r when v(x1.rst)=$&vh rise=1 from=1.0u
meas tran t_rst_f when v(x1.rst)=$&vh fall=1 from=1.0u
meas tran i_pd_a avg i(vdda) from=100n to=300n
let ramp_pp_v = ramp_top_v - ramp_bottom_v
let reset_width_ns = (t_rst_f - t_rst_r)*1e9
* kv_ramp + kv_cmp from VDDA with EN low, bias off and CLK running
let i_pd_na = -i_pd_a*1e9
echo "ramp_pp_v = $&ramp_pp_v"
echo "reset_width_ns = $&reset_width_ns"
echo "i_pd_na = $&i_pd_na"
.endc
.end
