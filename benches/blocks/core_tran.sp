* core_tran: kv_core closed loop at 0.3, 0.9 and 1.4 V into 20 ohm with the switcher's inductor current
* ENV through 50 ohm, 20 ohm load, ISNS held at 0.6 V, each IB pin sinking 10 uA from a bench
* source behind 10 kohm, LA_EN high through 50 ohm. A bench current source into VPA stands for the
* 4.7 uH inductor of a switcher at its settled duty D = VPA/vdd: the load's DC current plus the
* ripple, rising for D*100 ns and falling for the rest of each 100 ns period, with
* VPA*(1 - D)*100 ns/4.7 uH peak to peak (about 6 mA at 1.4 V, 5 mA at 0.3 V). The buffer then carries
* only the ripple, as in the loop. Each level runs 3 us; the last microsecond is measured.
* Prints per level err_MMM_mv (mean VPA against ENV at the source) and ripple_MMM_mvpp, then
* ripple_max_mvpp, the worst of the three.
.include $ROOT/spice/kv_core.spice
.csparam vsup=vdd
VDD vdda 0 {vdd}
VEN en_s 0 {vdd}
REN en_s la_en 50
IB1 ib1_s 0 10u
RB1 ib_ota ib1_s 10k
IB2 ib2_s 0 10u
RB2 ib_buf ib2_s 10k
IB3 ib3_s 0 10u
RB3 ib_sns ib3_s 10k
VSN isns 0 0.6
VENV env_s 0 0.9
RENV env_s env 50
RL vpa 0 20
ISW 0 vpa PULSE(0 1m 0 50n 50n 1p 100n)
XC vdda 0 env vpa isns ib_ota ib_buf ib_sns la_en otao otao vpa mi mi sdp sdp sdn sdn kv_core
.save v(vpa) v(env_s)
.control
set num_threads=1
let rmax = 0
let lind = 4.7u
let tper = 100n
foreach lmv 300 900 1400
  let lev = $lmv/1000
  let duty = lev/vsup
  let ton = duty*tper
  let toff = tper - ton
  let ipp = lev*(1 - duty)*tper/lind
  let ilo = lev/20 - ipp/2
  let ihi = lev/20 + ipp/2
  alter VENV dc = $&lev
  alter @ISW[pulse] = [ $&ilo $&ihi 0 $&ton $&toff 1p $&tper ]
  tran 0.2n 3u 0 0.2n
  meas tran vavg avg v(vpa) from=2u to=3u
  meas tran vhi max v(vpa) from=2u to=3u
  meas tran vlo min v(vpa) from=2u to=3u
  let err = 1000*(vavg - lev)
  let rpp = 1000*(vhi - vlo)
  echo "err_{$lmv}_mv = $&err"
  echo "ripple_{$lmv}_mvpp = $&rpp"
  if rpp > rmax
    let rmax = rpp
  end
  destroy all
end
echo "ripple_max_mvpp = $&rmax"
.endc
.end
