* sense_loop: loop gain of kv_sense's two drain-regulation loops at 0.3, 0.9 and 1.4 V (Tian probe)
* The linear path as in the stability bench: kv_bias and kv_core with its loop taps as ports, IBIAS 10 uA from a bench-only
* rail with a clamp, BIAS_EN and LA_EN high through 50 ohm, ENV through 50 ohm, VPA into 20 ohm, ISNS
* held at 0.6 V, every loop of the amplifier closed. Two loads at each level: src, the amplifier
* sourcing the whole 20 ohm load; snk, a bench current source pushing the load's current plus 30 mA
* into VPA, as the switcher does, so the amplifier sinks 30 mA.
* Each sense loop is broken at its error amplifier's input, between the replica drain (SDP, SDN: the
* driven side) and the amplifier's input gates (SDPI, SDNI), by a 0 V source (+ at the input side) and
* a current source into the drain; two ac runs give Tv and Ti, and T = (Tv*Ti - 1)/(Tv + Ti + 2).
* The crossover is the last falling unity crossing; the gain margin is the least of -20*log10|T| at
* the phase's crossings of -180 deg (modulo 360) anywhere in the sweep (100 kHz to 10 GHz). A loop with no unity crossing prints no
* margin; a loop whose phase never reaches -180 deg in the sweep prints its gain margin as refused.
* Either case withholds the summary and prints an error line, so that the run fails.
* Prints, per point, LOOP_MMM_LOAD_fc_mhz, _pm_deg and _gm_db (LOOP sp or sn, MMM the ENV level in
* mV, LOAD src or snk), then:
*   sense_fc_min_mhz, sense_fc_max_mhz   the least and greatest crossover
*   sense_pm_deg, sense_gm_db            the worst phase and gain margin of any point
*   sense_pm_worst_loop                  0 for the PMOS side (sp), 1 for the NMOS side (sn)
*   sense_pm_worst_vpa_v, sense_pm_worst_snk   where sense_pm_deg occurs (snk 1 when sinking)
*   sense_points                         the count of points with both margins (12 when complete)
.include $ROOT/spice/kv_core.spice
VDD vdda 0 {vdd}
* bias: IBIAS from a bench-only rail, clamped to it
VBR vbr 0 {vdd}
IBI vbr ibias 10u
DCL ibias vbr dclamp
.model dclamp d is=1e-14 n=1
VEN en_s 0 {vdd}
REN en_s en 50
XB vdda 0 ibias en ib_ota ib_buf ib_sns ib_int ib_ramp ib_cmp ib_zc ib_clk kv_bias
VENV env_s 0 0.9
RENV env_s env 50
RL vpa 0 20
ISW 0 vpa dc 0
VSN isns 0 0.6
XC vdda 0 env vpa isns ib_ota ib_buf ib_sns en otao otao vpa mi mi sdp sdpi sdn sdni kv_core
* probes: V* in series (+ at the loop's input), I* into the driven side
VDP sdpi sdp dc 0 ac 0
IDP 0 sdp dc 0 ac 0
VDN sdni sdn dc 0 ac 0
IDN 0 sdn dc 0 ac 0
.control
set num_threads=1
let pmw = 180
let gmw = 1000
let fcmin = 1e12
let fcmax = 0
let lw = 0
let vw = 0
let sw = 0
let npts = 0
let nbad = 0
foreach lmv 300 900 1400
  let lev = $lmv/1000
  alter VENV dc = $&lev
  let is = 0
  while is < 2
    if is = 0
      set ld = src
      alter ISW dc = 0
    else
      set ld = snk
      let isnk = lev/20 + 30m
      alter ISW dc = $&isnk
    end
    let ilp = 0
    while ilp < 2
      * ---- one sense loop: voltage then current injection
      if ilp = 0
        set lp = sp
        alter vdp acmag=1
        ac dec 40 100k 10g
        set p1 = $curplot
        alter vdp acmag=0
        alter idp acmag=1
        ac dec 40 100k 10g
        let tv = -{$p1}.v(sdp)/{$p1}.v(sdpi)
        let ifw = -i(vdp)
        alter idp acmag=0
      else
        set lp = sn
        alter vdn acmag=1
        ac dec 40 100k 10g
        set p1 = $curplot
        alter vdn acmag=0
        alter idn acmag=1
        ac dec 40 100k 10g
        let tv = -{$p1}.v(sdn)/{$p1}.v(sdni)
        let ifw = -i(vdn)
        alter idn acmag=0
      end
      let ti = (1 - ifw)/ifw
      let t = (tv*ti - 1)/(tv + ti + 2)
      let tm = mag(t)
      let ph = 180/pi*cph(t)
      let ph = ph - 360*floor((ph[0] + 180)/360)
      let fr = real(frequency)
      let np = length(fr)
      if vecmax(tm) > 1
        meas ac fc when tm=1 fall=last
        meas ac phc find ph when tm=1 fall=last
        let pm = 180 + phc
        let pm = pm - 360*floor((pm + 180)/360)
        let fcm = fc/1e6
        echo "{$lp}_{$lmv}_{$ld}_fc_mhz = $&fcm"
        echo "{$lp}_{$lmv}_{$ld}_pm_deg = $&pm"
        * gain margin: the worst of every crossing of -180 deg (modulo 360), interpolated in dB
        let gm = 1000
        let nx = 0
        let k = 1
        while k < np
          let n0 = floor((ph[k-1] + 180)/360)
          let n1 = floor((ph[k] + 180)/360)
          if n0 <> n1
            let px = 360*n0 - 180
            if n1 > n0
              let px = 360*n1 - 180
            end
            let g0 = -20*log10(tm[k-1])
            let g1 = -20*log10(tm[k])
            let g = g0 + (g1 - g0)*(px - ph[k-1])/(ph[k] - ph[k-1])
            let nx = nx + 1
            if g < gm
              let gm = g
            end
          end
          let k = k + 1
        end
        if nx > 0
          echo "{$lp}_{$lmv}_{$ld}_gm_db = $&gm"
          let npts = npts + 1
          if gm < gmw
            let gmw = gm
          end
        else
          echo "{$lp}_{$lmv}_{$ld}_gm: refused, the phase never crosses -180 deg up to 10 GHz"
          let nbad = nbad + 1
        end
        if pm < pmw
          let pmw = pm
          let lw = ilp
          let vw = lev
          let sw = is
        end
        if fc < fcmin
          let fcmin = fc
        end
        if fc > fcmax
          let fcmax = fc
        end
      else
        echo "{$lp}_{$lmv}_{$ld}: no unity crossing, no margin"
        let nbad = nbad + 1
      end
      destroy all
      let ilp = ilp + 1
    end
    let is = is + 1
  end
end
let fcminm = fcmin/1e6
let fcmaxm = fcmax/1e6
echo "sense_points = $&npts"
if nbad > 0
  echo "ERROR: $&nbad sense loop points without a unity crossing or a phase crossing: no summary"
else
  echo "sense_fc_min_mhz = $&fcminm"
  echo "sense_fc_max_mhz = $&fcmaxm"
  echo "sense_pm_worst_loop = $&lw"
  echo "sense_pm_worst_vpa_v = $&vw"
  echo "sense_pm_worst_snk = $&sw"
  echo "sense_gm_db = $&gmw"
  echo "sense_pm_deg = $&pmw"
end
.endc
.end
