* core_em: kv_core's terminal currents at its worst output currents, for the layout's rail joints
.include $ROOT/spice/kv_core.spice
.options savecurrents=1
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
ISW 0 vpa dc 0
XC vdda 0 env vpa isns ib_ota ib_buf ib_sns la_en otao otao vpa mi mi sdp sdp sdn sdn kv_core
.control
set num_threads=1
set filetype=ascii
* src14: 1.4 V into 20 ohm, the amplifier sources the whole load
alter VENV dc = 1.4
alter ISW dc = 0
op
echo "vpa_src14_v = $&v(vpa)"
echo "idd_src14_ma = $&i(VDD)"
write src14.raw
destroy all
* snk03: 0.3 V, the switcher sources 75 mA, the amplifier sinks 60 mA
alter VENV dc = 0.3
alter ISW dc = 0.075
op
echo "vpa_snk03_v = $&v(vpa)"
echo "idd_snk03_ma = $&i(VDD)"
write snk03.raw
destroy all
* sw09: 0.9 V, the switcher sources the 45 mA load
alter VENV dc = 0.9
alter ISW dc = 0.045
op
echo "vpa_sw09_v = $&v(vpa)"
echo "idd_sw09_ma = $&i(VDD)"
write sw09.raw
destroy all
.endc
.end
