* fit_ramp: kv_ramp into kv_cmp with VC held, kv_cmp into kv_drv's PWM input
* Bias off and EN low for the first 300 ns (power-down with CLK running), bias on at 301 ns, EN
* (sw_en) rises at 350 ns; the periods from 0.7 us on are measured.
.param vcl=0.45
.csparam vcl=vcl
.csparam vdd=vdd
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Iib_r ib_r 0 PWL(0 0 300n 0 301n 10u)
Iib_c ib_c 0 PWL(0 0 300n 0 301n 10u)
Iib_z ib_z 0 10u
Vclk clks 0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
Rclk clks clk 50
Ven ens 0 PWL(0 0 350n 0 351n {vdd})
Ren ens en 50
Vvc vcs 0 {vcl}
Rvc vcs vc 50
X1 vdda 0 clk en ramp ib_r kv_ramp
X2 vdda 0 vc ramp pwm en ib_c kv_cmp
X3 vddd 0 vddd 0 pwm 0 0 vsw zc ib_z kv_drv
Rsw vsw 0 1k
Cwr ramp 0 50f
Cwp pwm 0 50f
.tran 0.2n 1.0u
.control
set num_threads=1
save v(ramp) v(pwm) v(clk) v(vc) i(Vdda)
run
set wr_singlescale
set wr_vecnames
wrdata fit_ramp.txt v(ramp) v(pwm) v(clk) v(vc) i(Vdda)
echo "kvsched vdd=$&vdd tck=100e-9 tclk=50e-9 tpd0=100e-9 tpd1=300e-9 tw0=0.7e-6 tw1=1.0e-6"
rusage time
.endc
.end
