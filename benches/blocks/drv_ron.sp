* kv_drv bench (R6): switch R_on, dead times, zero-current comparator trip
* Phase 1 (0-1.2 us): PWM at 10 MHz, duty 50 %, SW_EN high, VSW into 4.7 uH (0.2 ohm) to a 0.9 V
*   source standing for VPA; dead times from the gates' half-supply crossings.
* Phase 2 (1.2-1.5 us): PWM held high: the inductor is replaced by a 100 mA sink -> ron_hs.
* Phase 3 (1.5-1.8 us): PWM held low: the 100 mA sink now flows through the low side -> ron_ls.
* Phase 4 (1.8-3.0 us): SW_EN low, LS_ON high; the sink ramps from +60 mA to -60 mA out of VSW:
*   ZC trips where VSW crosses VSSP; the trip is printed as the inductor current (A, out of VSW).
Vdda vdda 0 {vdd}
Vddp vddp 0 {vdd}
Vssp vssp 0 0
* bias: kv_bias sinks 10 uA from IB (bench stand-in)
Iib ib 0 10u
* logic inputs from 50 ohm, 1 ns edges
Vpwm pwms 0 PWL(0 0 100n 0 101n {vdd} 150n {vdd} 151n 0 200n 0 201n {vdd} 250n {vdd} 251n 0 300n 0 301n {vdd}
+ 350n {vdd} 351n 0 400n 0 401n {vdd} 450n {vdd} 451n 0 500n 0 501n {vdd} 550n {vdd} 551n 0 600n 0 601n {vdd}
+ 650n {vdd} 651n 0 700n 0 701n {vdd} 750n {vdd} 751n 0 800n 0 801n {vdd} 850n {vdd} 851n 0 900n 0 901n {vdd}
+ 950n {vdd} 951n 0 1000n 0 1001n {vdd} 1050n {vdd} 1051n 0 1100n 0 1101n {vdd} 1500n {vdd} 1501n 0)
Rpwm pwms pwm 50
Vswen swens 0 PWL(0 {vdd} 1800n {vdd} 1801n 0)
Rswen swens sw_en 50
Vlson lsons 0 PWL(0 0 1800n 0 1801n {vdd})
Rlson lsons ls_on 50
X1 vddp vssp vdda 0 pwm sw_en ls_on vsw zc ib kv_drv
* phase 1 load: inductor to a 0.9 V source, switched out at 1.2 us (bench switch, outside the IP)
Lind vsw nl 4.7u ic=0.0
Rind nl nl2 0.2
Vpa nl2i 0 0.9
Sdis nl2 nl2i sctl 0 swm
Vsctl sctl 0 PWL(0 1 1195n 1 1196n 0)
.model swm sw vt=0.5 ron=1m roff=1e9
* phases 2-4: current sink out of VSW (A): 0 until 1.2 us, 100 mA, then the ZC ramp
Bsink vsw 0 I = time < 1.2u ? 0 : time < 1.8u ? 0.1 : time < 1.9u ? 0.06 : max(-0.06, 0.06 - 0.12*(time-1.9u)/1u)
.save v(vdda) v(vsw) v(x1.hsg) v(x1.lsg) v(zc) v(pwm) i(vddp) i(vdda)
.tran 20p 3.0u uic
.control
set num_threads=1
run
let vh = v(vdda)[10]/2
* dead times in the 10th period (1.0-1.1 us): VSW rising (LS off -> HS on), VSW falling
meas tran t_lsg_fall when v(x1.lsg)=$&vh fall=10
meas tran t_hsg_fall when v(x1.hsg)=$&vh fall=10
meas tran t_hsg_rise when v(x1.hsg)=$&vh rise=10
meas tran t_lsg_rise when v(x1.lsg)=$&vh rise=11
let dead_rise_ns = (t_hsg_fall - t_lsg_fall)*1e9
let dead_fall_ns = (t_lsg_rise - t_hsg_rise)*1e9
meas tran vhs avg v(vsw) from=1.40u to=1.49u
meas tran vls avg v(vsw) from=1.70u to=1.79u
let ron_hs_ohm = (v(vdda)[10] - vhs)/0.1
let ron_ls_ohm = (0 - vls)/0.1
* ZC trip: time where ZC rises during the ramp, converted to the sink current
meas tran t_zc when v(zc)=$&vh rise=last from=1.9u to=3.0u
let zc_trip_ma = (0.06 - 0.12*(t_zc - 1.9u)/1u)*1e3
meas tran vsw_at_trip find v(vsw) when v(zc)=$&vh rise=last from=1.9u to=3.0u
meas tran zc_rest find v(zc) at=2.99u
echo "dead_rise_ns = $&dead_rise_ns"
echo "dead_fall_ns = $&dead_fall_ns"
echo "ron_hs_ohm = $&ron_hs_ohm"
echo "ron_ls_ohm = $&ron_ls_ohm"
echo "zc_trip_ma = $&zc_trip_ma"
.endc
.end
