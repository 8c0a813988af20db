* kv_sense bench (design-review R3): ISNS against i_a/N over VPA 0.3-1.4 V, DC and 10 MHz
* Fixture: the output devices of kv_buf exactly as kv_buf writes them (PMOS hvt 3000/0.15 as 1000
* fingers of 3 um, NMOS 800/0.15 as 1000 of 0.8 um, one finger with mult) share PG and NG with the
* replicas. An ideal bench servo sets PG and NG so that the output devices carry
* I_P = (i_a + sqrt(i_a^2 + 4 Iq^2))/2 and I_N = I_P - i_a (class AB, Iq = 0.5 mA), i_a = v(ia) in A.
* VPA is held by a bench source through 0.1 ohm; ISNS is held at the integrator's voltage vc.
* Prints: worst gain error (offset removed), worst raw error for |i_a| >= 20 mA, the offset
* referred to i_a, and at 10 MHz the small-signal N*ISNS/i_a (magnitude error, phase).

.param iq=0.5m vpa0=0.9 vc0=0.6
VDDA vdda 0 {vdd}
VSSA vssa 0 0
Vvpa vpas 0 {vpa0}
Rvpa vpas vpa 0.1
* output devices (fixture), drain current read by 0 V sources
* stand-ins at the drawn arrays' equivalent stress (sa, sb as the layout draws them; see xschem/kv_buf.sch)
XMOP dpo pg vdda vdda sky130_fd_pr__pfet_01v8_hvt L=0.15 W=3 nf=1 mult=1000 m=1000 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=8.57 sb=8.57 sd=0.33
XMON dno ng vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.8 nf=1 mult=1000 m=1000 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=8.57 sb=8.57 sd=0.33
VIP dpo vpa 0
VIN vpa dno 0
* bench servo (ideal): target currents from v(ia)
VIA ia 0 0 ac 1m
BPG pg 0 V = max(0, min({vdd}, v(pgr)))
BPGR pgr 0 V = 0.9 + 2e4*(i(VIP) - (v(ia) + sqrt(v(ia)*v(ia) + 4*iq*iq))/2)
BNG ng 0 V = max(0, min({vdd}, v(ngr)))
BNGR ngr 0 V = 0.6 - 2e4*(i(VIN) - ((v(ia) + sqrt(v(ia)*v(ia) + 4*iq*iq))/2 - v(ia)))
* sense under test; IB sunk by the bench (kv_bias stand-in), EN through 50 ohm
XS vdda vssa pg ng vpa isns ib en dp dp dn dn kv_sense
IIB ib 0 10u
VEN ens 0 {vdd}
REN ens en 50
VISNS isns 0 {vc0}

.control
set num_threads=1
option gmin=1e-15
let worst_g = 0
let worst_r = 0
let worst_off = 0
let worst_ac = 0
let worst_ph = 0
foreach vc 0.6 0.25 0.95
  alter VISNS dc = $vc
  foreach vp 0.3 0.5 0.7 0.9 1.1 1.3 1.4
    alter Vvpa dc = $vp
    dc VIA -60m 60m 2m
    let iam = i(VIP) - i(VIN)
    let ns = 1000*i(VISNS)
    let err = ns - iam
    let off = err[30]
    let m6 = abs(iam) ge 6m
    let m20 = abs(iam) ge 20m
    let gpct = 100*abs(err - off)/(abs(iam) + 1e-6)*m6
    let rpct = 100*abs(err)/(abs(iam) + 1e-6)*m20
    let g = vecmax(gpct)
    let r = vecmax(rpct)
    let ao = 1000*abs(off)
    let offm = 1000*off
    echo "vc $vc vpa $vp: gain_err_pct = $&g raw_err_pct = $&r offset_mA = $&offm"
    if g > worst_g
      let worst_g = g
    end
    if r > worst_r
      let worst_r = r
    end
    if ao > worst_off
      let worst_off = ao
    end
    destroy all
  end
end
* 10 MHz small signal at i_a = 0 and +-20 mA, ISNS at 0.6 V
alter VISNS dc = 0.6
foreach vp 0.3 0.9 1.4
  alter Vvpa dc = $vp
  foreach ia0 0 20m -20m
    alter VIA dc = $ia0
    ac lin 3 1k 10Meg 20Meg
    let t = 1000*i(VISNS)/(i(VIP) - i(VIN))
    let mg = abs(t)
    let ph = 180/pi*cph(t)
    let m0 = mg[0]
    let e1 = 100*(mg[1] - 1)
    let e2 = 100*(mg[2] - 1)
    let p1 = ph[1]
    let ae = abs(e1)
    let ap = abs(p1)
    echo "ac vpa $vp ia $ia0: dc_gain = $&m0 err10M_pct = $&e1 ph10M_deg = $&p1 err20M_pct = $&e2"
    if ae > worst_ac
      let worst_ac = ae
    end
    if ap > worst_ph
      let worst_ph = ap
    end
    destroy all
  end
end
alter VIA dc = 0
echo "sense_gain_err_pct = $&worst_g"
echo "sense_raw_err_pct = $&worst_r"
echo "sense_offset_mA = $&worst_off"
echo "sense_err10M_pct = $&worst_ac"
echo "sense_ph10M_deg = $&worst_ph"
* supply current at rest (VPA 0.9, i_a 0), sense only
alter Vvpa dc = 0.9
op
let isup = 1e6*(-i(VDDA) - i(VIP) - i(VISNS))
echo "sense_idd_uA = $&isup"
print v(dp) v(dn) v(xs.gp) v(xs.gn) v(xs.vcp) v(xs.vcn) v(xs.xp) v(xs.xn) v(pg) v(ng) i(VIP) i(VIN) i(VISNS)
.endc
.end
