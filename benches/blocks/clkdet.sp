* kv_clkdet: clock-loss trip, release, false trips and power-down current

* SUPPLIES AND BIAS
VDDA vdda 0 {vdd}
* kv_clkdet's own meter
Vm_cd vdda vdd_cd 0
* IBIAS: 10 uA from a bench-only rail, clamped to it
VBR vbr 0 {vdd}
IBI vbr ibias 10u
DCL ibias vbr dclamp
.model dclamp d is=1e-14 n=1

* ENABLE
* bias_en: high from 1 us to 6.9 us, 1 ns edges through 50 ohm
VEN en_s 0 PWL(0 0 1000n 0 1001n {vdd} 6900n {vdd} 6901n 0)
REN en_s en 50

* CLOCK
* Sources in series, one a segment; a pulse's width at half swing is PW + 1 ns. 1 ns edges
* through 50 ohm. Held high while EN is low, then 40% duty to 2 us and 60% to 3 us, held high to
* 4.2 us, 50% to 4.7 us, held low to 5.9 us, 50% to 6.25 us and held low while EN falls.
VC1 ck1 0 PULSE(0 {vdd} 20n 1n 1n 599n 10u 1)
VC2 ck2 ck1 PULSE(0 {vdd} 700n 1n 1n 39n 100n 13)
VC3 ck3 ck2 PULSE(0 {vdd} 2000n 1n 1n 59n 100n 10)
VC4 ck4 ck3 PULSE(0 {vdd} 3000n 1n 1n 1199n 10u 1)
VC5 ck5 ck4 PULSE(0 {vdd} 4250n 1n 1n 49n 100n 5)
VC6 ck_s ck5 PULSE(0 {vdd} 5900n 1n 1n 49n 100n 4)
RCK ck_s clk 50

* CELLS
XB vdda 0 ibias en ib_ota ib_buf ib_sns ib_int ib_ramp ib_cmp ib_zc ib_clk kv_bias
X1 vdd_cd 0 clk en ib_clk lost kv_clkdet
* one sky130_fd_sc_hd input and its wire
CL lost 0 4f

* Both timing nodes start tripped, so that LOST must be held low by EN alone.
.ic v(x1.ta)={vdd} v(x1.tb)={vdd}
.save v(vdda) v(clk) v(en) v(lost) v(x1.ta) v(x1.tb) i(Vm_cd)
.tran 0.1n 7200n 0 0.5n

.control
set num_threads=1
run
let vh = v(vdda)[0]/2
* trips and releases, each from the last or first CLK edge at half swing
meas tran t_hi_stop when v(clk)=vh rise=1 from=2990n
meas tran t_hi_trip when v(lost)=vh rise=1 from=2990n
meas tran t_hi_back when v(clk)=vh fall=1 from=4100n
meas tran t_hi_free when v(lost)=vh fall=1 from=4100n
meas tran t_lo_stop when v(clk)=vh fall=1 from=4690n
meas tran t_lo_trip when v(lost)=vh rise=1 from=4690n
meas tran t_lo_back when v(clk)=vh rise=1 from=5890n
meas tran t_lo_free when v(lost)=vh fall=1 from=5890n
meas tran t_en_off when v(en)=vh fall=1 from=6800n
meas tran t_en_lost when v(lost)=vh fall=1 from=6800n
meas tran lost_pd max v(lost) from=0 to=1000n
meas tran lost_pd2 max v(lost) from=6950n to=7200n
meas tran lost_hi min v(lost) from=3650n to=4150n
* supply current over two whole CLK periods with EN low, and over seven with EN high
meas tran i_pd avg i(Vm_cd) from=750n to=950n
meas tran i_run avg i(Vm_cd) from=1250n to=1950n
let clkdet_trip_hi_ns = (t_hi_trip - t_hi_stop)*1e9
let clkdet_trip_lo_ns = (t_lo_trip - t_lo_stop)*1e9
let rel_hi = (t_hi_free - t_hi_back)*1e9
let rel_lo = (t_lo_free - t_lo_back)*1e9
let clkdet_release_ns = rel_hi
if rel_lo gt rel_hi
  let clkdet_release_ns = rel_lo
end

* rising edges of LOST while CLK runs with EN high, and while it is held (one a hold expected).
* The control language reads < and > as redirections: comparisons are written lt, gt, ge.
let tv = time
let vl = v(lost)
let n = length(tv)
let clkdet_false = 0
let clkdet_trip_edges = 0
let k = 1
while k lt n
  if vl[k] ge vh and vl[k-1] lt vh
    let inrun = (tv[k] gt 1010n and tv[k] lt 3050n) or (tv[k] gt 4200n and tv[k] lt 4750n) or (tv[k] gt 5900n and tv[k] lt 6300n)
    let inhold = (tv[k] gt 3050n and tv[k] lt 4200n) or (tv[k] gt 4750n and tv[k] lt 5900n)
    if inrun
      let clkdet_false = clkdet_false + 1
    end
    if inhold
      let clkdet_trip_edges = clkdet_trip_edges + 1
    end
  end
  let k = k + 1
end

let clkdet_ipd_ua = i_pd*1e6
let clkdet_irun_ua = i_run*1e6
let clkdet_pd_lost_v = lost_pd
if lost_pd2 gt lost_pd
  let clkdet_pd_lost_v = lost_pd2
end
let clkdet_en_off_ns = (t_en_lost - t_en_off)*1e9
echo "clkdet_trip_hi_ns = $&clkdet_trip_hi_ns"
echo "clkdet_trip_lo_ns = $&clkdet_trip_lo_ns"
echo "clkdet_release_ns = $&clkdet_release_ns"
echo "clkdet_release_hi_ns = $&rel_hi"
echo "clkdet_release_lo_ns = $&rel_lo"
echo "clkdet_false = $&clkdet_false"
echo "clkdet_trip_edges = $&clkdet_trip_edges"
echo "clkdet_pd_lost_v = $&clkdet_pd_lost_v"
echo "clkdet_en_off_ns = $&clkdet_en_off_ns"
echo "clkdet_voh_v = $&lost_hi"
echo "clkdet_ipd_ua = $&clkdet_ipd_ua"
echo "clkdet_irun_ua = $&clkdet_irun_ua"
.endc
.end
