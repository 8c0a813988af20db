* core_margin: kv_core's resting supply current at 0.9 V with no load, and its saturation margins
* kv_core closed loop, ENV through 50 ohm, ISNS held at 0.6 V, each IB pin sinking 10 uA from a bench
* source behind 10 kohm. LA_EN rises through 50 ohm at 0.2 us, so the state is set by the enable as
* in the loop, and every figure is read 2.0-2.5 us into a transient, never from an operating point.
* Three runs: ENV at 0.9 V with no load, then 0.3 and 1.4 V into 20 ohm.
* Prints rest_ma, kv_core's VDDA current at 0.9 V, and rest_drift_ua, its change from the 0.5 us
* before (the settling check), and vpa_MMM_v at each level.
* With the schematic core (scripts/simblock.tcl or signoff's --schematic), it prints sat_DEV_MMM_mv,
* the margin |vds| - |vdsat| of a device: at 0.9 V for each device of the class-AB loop and its
* branches, the followers and the OTA's input pair, at 0.3 and 1.4 V for the followers and the input
* pair. A device under 2 uA is cut off and reads 1000. Then sat_min_mv, the least at 0.9 V, and
* sat_rail_min_mv, the least at 0.3 and 1.4 V, each with its device on a line of its own.
* The devices are looked up by their schematic names. An extracted core's devices are renumbered and
* each probe is then an ngspice error, so the margins need the schematic core; a schematic in which
* some devices are missing also prints an error line.
.include $ROOT/spice/kv_core.spice
VDD vdda 0 {vdd}
VEN en_s 0 PWL(0 0 0.2u 0 0.201u {vdd})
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
RL vpa 0 1e9
XC vdda 0 env vpa isns ib_ota ib_buf ib_sns la_en otao otao vpa mi mi sdp sdp sdn sdn kv_core
.save v(vpa) i(vdd)
.control
set num_threads=1

* DEVICES
set names = ( msp mlp mdn mdn2 msn mln mdp mdp2 mdp3 me me2 mk mk2 mk3 mq mq2 mp1a mp1b mp3a mp3b mn1a mn1b mn3a mn3b mnsfa mnsfb mpsfa mpsfb ota_m1 ota_m2 )
set insts = ( xbuf.xmsp.msky130_fd_pr__pfet_01v8_hvt xbuf.xmlp.msky130_fd_pr__pfet_01v8_lvt xbuf.xmdn.msky130_fd_pr__nfet_01v8 xbuf.xmdn2.msky130_fd_pr__nfet_01v8 xbuf.xmsn.msky130_fd_pr__nfet_01v8 xbuf.xmln.msky130_fd_pr__nfet_01v8_lvt xbuf.xmdp.msky130_fd_pr__pfet_01v8 xbuf.xmdp2.msky130_fd_pr__pfet_01v8 xbuf.xmdp3.msky130_fd_pr__pfet_01v8 xbuf.xme.msky130_fd_pr__nfet_01v8 xbuf.xme2.msky130_fd_pr__nfet_01v8 xbuf.xmk.msky130_fd_pr__nfet_01v8 xbuf.xmk2.msky130_fd_pr__nfet_01v8 xbuf.xmk3.msky130_fd_pr__nfet_01v8 xbuf.xmq.msky130_fd_pr__pfet_01v8 xbuf.xmq2.msky130_fd_pr__pfet_01v8 xbuf.xmp1a.msky130_fd_pr__pfet_01v8 xbuf.xmp1b.msky130_fd_pr__pfet_01v8 xbuf.xmp3a.msky130_fd_pr__pfet_01v8_hvt xbuf.xmp3b.msky130_fd_pr__pfet_01v8_hvt xbuf.xmn1a.msky130_fd_pr__nfet_01v8 xbuf.xmn1b.msky130_fd_pr__nfet_01v8 xbuf.xmn3a.msky130_fd_pr__nfet_01v8 xbuf.xmn3b.msky130_fd_pr__nfet_01v8 xbuf.xmnsfa.msky130_fd_pr__nfet_01v8_lvt xbuf.xmnsfb.msky130_fd_pr__nfet_01v8_lvt xbuf.xmpsfa.msky130_fd_pr__pfet_01v8_lvt xbuf.xmpsfb.msky130_fd_pr__pfet_01v8_lvt xota.xm1.msky130_fd_pr__pfet_01v8_lvt xota.xm2.msky130_fd_pr__pfet_01v8_lvt )
let ndev = 30
let nloop = 24
let icut = 2u
let satmin = 1000
let railmin = 1000
set satdev = none
set raildev = none
let nfound = 0

foreach lmv 900 300 1400
  let lev = $lmv/1000
  alter VENV dc = $&lev
  if lev = 0.9
    alter RL 1e9
  else
    alter RL 20
  end
  tran 1n 2.5u 0 2n
  meas tran iend avg i(vdd) from=2.0u to=2.5u
  meas tran ipre avg i(vdd) from=1.5u to=2.0u
  meas tran vend avg v(vpa) from=2.0u to=2.5u
  echo "vpa_{$lmv}_v = $&vend"
  if lev = 0.9
    let rest = -1000*iend
    let drift = -1e6*(iend - ipre)
    echo "rest_ma = $&rest"
    echo "rest_drift_ua = $&drift"
  end

  * margins at the transient's last point (the kit's models give vds and vdsat of a PMOS positive)
  let i = 0
  foreach nm $names
    let i = i + 1
    let probe = 1
    if lev <> 0.9
      if i <= nloop
        let probe = 0
      end
    end
    set in = $insts[$&i]
    let idev = 1e9
    if probe = 1
      let idev = @m.xc.{$in}[id]
      let idev = idev[length(idev) - 1]
    end
    if idev < 1e8
      let nfound = nfound + 1
      let mg = 1000*(@m.xc.{$in}[vds] - abs(@m.xc.{$in}[vdsat]))
      if abs(idev) < icut
        let mg = 1000
      end
      echo "sat_{$nm}_{$lmv}_mv = $&mg"
      if lev = 0.9
        if mg < satmin
          let satmin = mg
          set satdev = $nm
        end
      else
        if mg < railmin
          let railmin = mg
          set raildev = "$nm at $lmv mV"
        end
      end
    end
  end
  destroy all
end

if nfound > 0
  if nfound < 3*ndev - 2*nloop
    echo "error: only $&nfound of the schematic's device margins were found"
  else
    echo "sat_min_mv = $&satmin"
    echo "least margin at 0.9 V: $satdev"
    echo "sat_rail_min_mv = $&railmin"
    echo "least margin at 0.3 and 1.4 V: $raildev"
  end
end
.endc
.end
