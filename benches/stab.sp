* stab: loop gain of the linear amplifier's global loop and of its local loops over VPA 0.3-1.4 V (Tian probe)
* The linear path: kv_bias and kv_core, whose loop taps are its ports (OTAO and BUFI, FL and VPA, MI
* and MIK, SDP and SDPI, SDN and SDNI), so that the probes break the loops between pins of the drawn
* core's extracted netlist.
* IBIAS 10 uA from a bench-only rail with a clamp, BIAS_EN and LA_EN high through 50 ohm, ENV swept
* from 0.3 to 1.4 V in 50 mV steps through 50 ohm (23 levels: both follower hand-over regions, about
* 0.75 V and 1.05 V, are crossed point by point), VPA open or into 20 ohm, ISNS held at 0.6 V (the
* integrator's node).
* Each loop is broken by a 0 V source (voltage injection, + on the loop's input side) and a current
* source into its driven side (current injection); two ac runs give Middlebrook's Tv and Ti, and
* T = (Tv*Ti - 1)/(Tv + Ti + 2) (Tian's result). Breaks: global (glob) between kv_ota's output and
* kv_buf's input; local (loc) at the followers' source tap FL: the four local loops (each follower
* half through PG or NG) as one return ratio, which is what sets the buffer's stability (a
* follower's loops measured alone are shadowed by the other's where both conduct). The local loop is
* measured with the global loop opened for ac only (bench-only 1 H in series, 1 uF to ground at
* kv_buf's input; both shrunk to nothing for the global measurement). The class-AB loop (ab) is
* broken between kv_buf's minimum node MI and the injection devices' gates MIK, with every other
* loop closed.
* Gain margin: -20 log10 |T| where T's phase passes an odd multiple of 180 deg with |T| below 1
* (|T| in dB interpolated linearly in phase between the two points around the passage; the sweep
* has 20 points a decade). Where the phase never gets there below
* 2 GHz, the figure is -20 log10 |T(2 GHz)|, a lower bound, and LOOP_MMM_LOAD_gm_bound = 1 says so.
* Prints, per point, LOOP_MMM_LOAD_fc_mhz, LOOP_MMM_LOAD_pm_deg and LOOP_MMM_LOAD_gm_db (LOOP glob,
* loc or ab, MMM the ENV level in mV, LOAD open or r20); a loop with no unity crossing is inactive
* there (its follower cut off) and prints fc 0 and no margin; the crossover is the last falling unity
* crossing. Then:
*   glob_fc_min_mhz, local_fc_min_mhz, ab_fc_min_mhz   the least crossovers of each kind
*   pm_global_deg, pm_local_deg, pm_ab_deg             the worst phase margin of each kind
*   gm_global_db, gm_local_db, gm_ab_db                the worst gain margin of each kind
*   pm_worst_vpa_v, pm_worst_r20                       where the worst phase margin occurs
*   pm_points                            the count of active loops measured (138 when all are active)
*   glob_points, loc_points, ab_points   the count of points where each kind crossed (46 each)
*   gm_bounds                            the count of gain margins that are lower bounds
* kv_sense's two drain-regulation loops (sp, sn) are broken at their error amplifiers' inputs, at
* 0.3, 0.9 and 1.4 V, sourcing (src) and sinking 30 mA (snk), swept to 10 GHz, and print
* sp_MMM_LOAD_fc_mhz, _pm_deg and _gm_db (the least of every -180 deg crossing), then
* sense_fc_min_mhz, sense_fc_max_mhz, sense_pm_deg, sense_gm_db, where the worst occurs, and
* sense_points (12); a point with no unity or no phase crossing withholds the sense summary.
*   pm_deg, gm_db                        the worst margins of any active loop, printed only when
*                                        the global loop crossed at all 46 points: a dead or
*                                        half-dead amplifier prints neither, and its rows fail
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
XC vdda 0 env vpa isns ib_ota ib_buf ib_sns en otao bufi fl mi mik sdp sdpi sdn sdni kv_core
* probes: V* in series (+ at the loop's input), I* into the driven side
VPG g1 otao dc 0 ac 0
IPG 0 otao dc 0 ac 0
LOP g1 bufi 1p
COP bufi 0 1f
VLS fl vpa dc 0 ac 0
ILS 0 vpa dc 0 ac 0
VAB mik mi dc 0 ac 0
IAB 0 mi dc 0 ac 0
VDP sdpi sdp dc 0 ac 0
IDP 0 sdp dc 0 ac 0
VDN sdni sdn dc 0 ac 0
IDN 0 sdn dc 0 ac 0
.control
set num_threads=1
let pmw = 180
let pmg = 180
let pml = 180
let pma = 180
let gmw = 1000
let gmg = 1000
let gml = 1000
let gma = 1000
let vw = 0
let rw = 0
let npts = 0
let nglob = 0
let nloc = 0
let nab = 0
let nbound = 0
let fcg = 1e12
let fcl = 1e12
let fca = 1e12
let il = 0
while il < 23
  let lev = 0.3 + 0.05*il
  let lmv = floor(lev*1000 + 0.5)
  alter VENV dc = $&lev
  let ir = 0
  while ir < 2
    if ir = 0
      alter RL = 1e9
      set ld = open
    else
      alter RL = 20
      set ld = r20
    end
    * ---- global loop: OTA output to buffer input
    alter LOP = 1p
    alter COP = 1f
    alter vpg acmag=1
    alter ipg acmag=0
    ac dec 20 100k 2g
    set p1 = $curplot
    alter vpg acmag=0
    alter ipg acmag=1
    ac dec 20 100k 2g
    let tv = -{$p1}.v(otao)/{$p1}.v(g1)
    let ifw = -i(vpg)
    let ti = (1 - ifw)/ifw
    let t = (tv*ti - 1)/(tv + ti + 2)
    let tm = mag(t)
    let ph = 180/pi*cph(t)
    alter ipg acmag=0
    if vecmax(tm) > 1
      meas ac fc when tm=1 fall=last
      meas ac phc find ph when tm=1 fall=last
      let pm = 180 + phc
      let pm = pm - 360*floor((pm + 180)/360)
      let fcm = fc/1e6
      let nf = length(tm)
      let wrap = floor((ph + 180)/360)
      let wlo = wrap[0,nf-2]
      let whi = wrap[1,nf-1]
      let pass = wlo ne whi
      let target = 180*(wlo + whi + abs(wlo - whi)) - 180
      let plo = ph[0,nf-2]
      let span = (ph[1,nf-1] - plo)*pass + (1 - pass)
      let tdb = db(tm)
      let dlo = tdb[0,nf-2]
      let dcross = dlo + (target - plo)/span*(tdb[1,nf-1] - dlo)
      let cand = pass*(dcross lt 0)
      let gmv = -dcross*cand + 1000*(1 - cand)
      let gm = vecmin(gmv)
      let gbound = 0
      if gm > 999
        let gm = -db(tm[nf-1])
        let gbound = 1
        let nbound = nbound + 1
      end
      echo "glob_{$&lmv}_{$ld}_fc_mhz = $&fcm"
      echo "glob_{$&lmv}_{$ld}_pm_deg = $&pm"
      echo "glob_{$&lmv}_{$ld}_gm_db = $&gm"
      echo "glob_{$&lmv}_{$ld}_gm_bound = $&gbound"
      let npts = npts + 1
      let nglob = nglob + 1
      if pm < pmw
        let pmw = pm
        let vw = lev
        let rw = ir
      end
      if pm < pmg
        let pmg = pm
      end
      if gm < gmw
        let gmw = gm
      end
      if gm < gmg
        let gmg = gm
      end
      if fc < fcg
        let fcg = fc
      end
    else
      echo "glob_{$&lmv}_{$ld}_fc_mhz = 0"
    end
    destroy all
    * ---- local loops: followers' source tap to VPA, global loop opened for ac
    alter LOP = 1
    alter COP = 1u
    alter vls acmag=1
    alter ils acmag=0
    ac dec 20 100k 2g
    set p1 = $curplot
    alter vls acmag=0
    alter ils acmag=1
    ac dec 20 100k 2g
    let tv = -{$p1}.v(vpa)/{$p1}.v(fl)
    let ifw = -i(vls)
    let ti = (1 - ifw)/ifw
    let t = (tv*ti - 1)/(tv + ti + 2)
    let tm = mag(t)
    let ph = 180/pi*cph(t)
    alter ils acmag=0
    if vecmax(tm) > 1
      meas ac fc when tm=1 fall=last
      meas ac phc find ph when tm=1 fall=last
      let pm = 180 + phc
      let pm = pm - 360*floor((pm + 180)/360)
      let fcm = fc/1e6
      let nf = length(tm)
      let wrap = floor((ph + 180)/360)
      let wlo = wrap[0,nf-2]
      let whi = wrap[1,nf-1]
      let pass = wlo ne whi
      let target = 180*(wlo + whi + abs(wlo - whi)) - 180
      let plo = ph[0,nf-2]
      let span = (ph[1,nf-1] - plo)*pass + (1 - pass)
      let tdb = db(tm)
      let dlo = tdb[0,nf-2]
      let dcross = dlo + (target - plo)/span*(tdb[1,nf-1] - dlo)
      let cand = pass*(dcross lt 0)
      let gmv = -dcross*cand + 1000*(1 - cand)
      let gm = vecmin(gmv)
      let gbound = 0
      if gm > 999
        let gm = -db(tm[nf-1])
        let gbound = 1
        let nbound = nbound + 1
      end
      echo "loc_{$&lmv}_{$ld}_fc_mhz = $&fcm"
      echo "loc_{$&lmv}_{$ld}_pm_deg = $&pm"
      echo "loc_{$&lmv}_{$ld}_gm_db = $&gm"
      echo "loc_{$&lmv}_{$ld}_gm_bound = $&gbound"
      let npts = npts + 1
      let nloc = nloc + 1
      if pm < pmw
        let pmw = pm
        let vw = lev
        let rw = ir
      end
      if pm < pml
        let pml = pm
      end
      if gm < gmw
        let gmw = gm
      end
      if gm < gml
        let gml = gm
      end
      if fc < fcl
        let fcl = fc
      end
    else
      echo "loc_{$&lmv}_{$ld}_fc_mhz = 0"
    end
    destroy all
    * ---- class-AB loop: minimum node to the injection gates, every other loop closed
    alter LOP = 1p
    alter COP = 1f
    alter vab acmag=1
    alter iab acmag=0
    ac dec 20 100k 2g
    set p1 = $curplot
    alter vab acmag=0
    alter iab acmag=1
    ac dec 20 100k 2g
    let tv = -{$p1}.v(mi)/{$p1}.v(mik)
    let ifw = -i(vab)
    let ti = (1 - ifw)/ifw
    let t = (tv*ti - 1)/(tv + ti + 2)
    let tm = mag(t)
    let ph = 180/pi*cph(t)
    alter iab acmag=0
    if vecmax(tm) > 1
      meas ac fc when tm=1 fall=last
      meas ac phc find ph when tm=1 fall=last
      let pm = 180 + phc
      let pm = pm - 360*floor((pm + 180)/360)
      let fcm = fc/1e6
      let nf = length(tm)
      let wrap = floor((ph + 180)/360)
      let wlo = wrap[0,nf-2]
      let whi = wrap[1,nf-1]
      let pass = wlo ne whi
      let target = 180*(wlo + whi + abs(wlo - whi)) - 180
      let plo = ph[0,nf-2]
      let span = (ph[1,nf-1] - plo)*pass + (1 - pass)
      let tdb = db(tm)
      let dlo = tdb[0,nf-2]
      let dcross = dlo + (target - plo)/span*(tdb[1,nf-1] - dlo)
      let cand = pass*(dcross lt 0)
      let gmv = -dcross*cand + 1000*(1 - cand)
      let gm = vecmin(gmv)
      let gbound = 0
      if gm > 999
        let gm = -db(tm[nf-1])
        let gbound = 1
        let nbound = nbound + 1
      end
      echo "ab_{$&lmv}_{$ld}_fc_mhz = $&fcm"
      echo "ab_{$&lmv}_{$ld}_pm_deg = $&pm"
      echo "ab_{$&lmv}_{$ld}_gm_db = $&gm"
      echo "ab_{$&lmv}_{$ld}_gm_bound = $&gbound"
      let npts = npts + 1
      let nab = nab + 1
      if pm < pmw
        let pmw = pm
        let vw = lev
        let rw = ir
      end
      if pm < pma
        let pma = pm
      end
      if gm < gmw
        let gmw = gm
      end
      if gm < gma
        let gma = gm
      end
      if fc < fca
        let fca = fc
      end
    else
      echo "ab_{$&lmv}_{$ld}_fc_mhz = 0"
    end
    destroy all
    let ir = ir + 1
  end
  let il = il + 1
end
* ---- kv_sense's drain-regulation loops at 0.3, 0.9 and 1.4 V, every loop of the amplifier closed:
* src, the amplifier sourcing the 20 ohm load; snk, ISW pushing the load's current plus 30 mA into
* VPA, as the switcher does, so the amplifier sinks 30 mA
alter RL = 20
alter LOP = 1p
alter COP = 1f
let spmw = 180
let sgmw = 1000
let sfcmin = 1e12
let sfcmax = 0
let slw = 0
let svw = 0
let ssw = 0
let snpts = 0
let snbad = 0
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
        ac dec 20 100k 10g
        set p1 = $curplot
        alter vdp acmag=0
        alter idp acmag=1
        ac dec 20 100k 10g
        let tv = -{$p1}.v(sdp)/{$p1}.v(sdpi)
        let ifw = -i(vdp)
        alter idp acmag=0
      else
        set lp = sn
        alter vdn acmag=1
        ac dec 20 100k 10g
        set p1 = $curplot
        alter vdn acmag=0
        alter idn acmag=1
        ac dec 20 100k 10g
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
          let snpts = snpts + 1
          if gm < sgmw
            let sgmw = gm
          end
        else
          echo "{$lp}_{$lmv}_{$ld}_gm: refused, the phase never crosses -180 deg up to 10 GHz"
          let snbad = snbad + 1
        end
        if pm < spmw
          let spmw = pm
          let slw = ilp
          let svw = lev
          let ssw = is
        end
        if fc < sfcmin
          let sfcmin = fc
        end
        if fc > sfcmax
          let sfcmax = fc
        end
      else
        echo "{$lp}_{$lmv}_{$ld}: no unity crossing, no margin"
        let snbad = snbad + 1
      end
      destroy all
      let ilp = ilp + 1
    end
    let is = is + 1
  end
end
let sfcminm = sfcmin/1e6
let sfcmaxm = sfcmax/1e6
echo "sense_points = $&snpts"
if snbad > 0
  echo "stab: $&snbad sense loop points without a unity crossing or a phase crossing; no sense summary"
else
  echo "sense_fc_min_mhz = $&sfcminm"
  echo "sense_fc_max_mhz = $&sfcmaxm"
  echo "sense_pm_worst_loop = $&slw"
  echo "sense_pm_worst_vpa_v = $&svw"
  echo "sense_pm_worst_snk = $&ssw"
  echo "sense_gm_db = $&sgmw"
  echo "sense_pm_deg = $&spmw"
end
echo "pm_points = $&npts"
echo "glob_points = $&nglob"
echo "loc_points = $&nloc"
echo "ab_points = $&nab"
echo "gm_bounds = $&nbound"
* each kind's worst only where that loop crossed somewhere, and the row's figures only where the
* global loop crossed at every point
if nglob > 0
  let fcgm = fcg/1e6
  echo "glob_fc_min_mhz = $&fcgm"
  echo "pm_global_deg = $&pmg"
  echo "gm_global_db = $&gmg"
end
if nloc > 0
  let fclm = fcl/1e6
  echo "local_fc_min_mhz = $&fclm"
  echo "pm_local_deg = $&pml"
  echo "gm_local_db = $&gml"
end
if nab > 0
  let fcam = fca/1e6
  echo "ab_fc_min_mhz = $&fcam"
  echo "pm_ab_deg = $&pma"
  echo "gm_ab_db = $&gma"
end
if nglob = 46
  echo "pm_worst_vpa_v = $&vw"
  echo "pm_worst_r20 = $&rw"
  echo "pm_deg = $&pmw"
  echo "gm_db = $&gmw"
else
  echo "stab: the global loop crossed unity at $&nglob of 46 points; no pm_deg or gm_db"
end
.endc
.end
