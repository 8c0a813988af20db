set ::out [file normalize [file join [file dirname [info script]] .. build layout]]
source [file join [file dirname [info script]] kv_procs.tcl]

# ---- DEVICES ------------------------------------------------------------------------------------
# As in build/xschem/*.spice: name, model, W, L, nf, m, then the terminals (d g s b, or the
# two ends of a resistor or capacitor). Resistors and capacitors take W and L in um.
set devices {
    core.RT1   res_high_po         4   76    -  1  ENV INP VSSA
    core.RB1   res_high_po         4   76    -  1  INP VSSA VSSA
    core.RT2   res_high_po         4   76    -  1  VPA INN VSSA
    core.RB2   res_high_po         4   76    -  1  INN VSSA VSSA
    core.CT1   cap_mim_m3_1       30   30    -  1  ENV INP
    core.CT2   cap_mim_m3_1       30   30    -  1  VPA INN
    ota.MINVP  pfet_01v8           1 0.15    1  1  ENB EN VDDA VDDA
    ota.MINVN  nfet_01v8         0.5 0.15    1  1  ENB EN VSSA VSSA
    ota.MB     pfet_01v8           8  0.5    2  1  IB IB VDDA VDDA
    ota.MSB    pfet_01v8           1 0.15    1  1  IB EN VDDA VDDA
    ota.MT     pfet_01v8          80  0.5   16  1  TAIL IB VDDA VDDA
    ota.M1     pfet_01v8_lvt      80    1   16  1  N1 INP TAIL VDDA
    ota.M2     pfet_01v8_lvt      80    1   16  1  N2 INN TAIL VDDA
    ota.M4     nfet_01v8_lvt      30  1.5    6  1  N2 N2 VSSA VSSA
    ota.M3     nfet_01v8_lvt      30  1.5    6  1  N1 N2 VSSA VSSA
    ota.M6     nfet_01v8_lvt     100    1   20  1  OUT N1 VSSA VSSA
    ota.M7     pfet_01v8         200  0.5   40  1  OUT IB VDDA VDDA
    ota.CC     cap_mim_m3_1       26   26    -  1  OUT NZ
    ota.RZ     res_high_po         1    2    -  1  N1 NZ VSSA
    ota.MSN1   nfet_01v8           1 0.15    1  1  N1 ENB VSSA VSSA
    ota.MSN2   nfet_01v8           1 0.15    1  1  N2 ENB VSSA VSSA
    ota.MSO    nfet_01v8           2 0.15    1  1  OUT ENB VSSA VSSA
    buf.MINVP  pfet_01v8           1 0.15    1  1  ENB EN VDDA VDDA
    buf.MINVN  nfet_01v8         0.5 0.15    1  1  ENB EN VSSA VSSA
    buf.MB0    pfet_01v8           8  0.5    2  1  IB IB VDDA VDDA
    buf.MB1    pfet_01v8          64  0.5   16  1  VBN IB VDDA VDDA
    buf.MB2    nfet_01v8          32  0.5    8  1  VBN VBN VSSA VSSA
    buf.MB3    nfet_01v8           4  0.5    1  1  VBPC VBN VSSA VSSA
    buf.MB4    pfet_01v8_hvt       1  0.5    1  1  VBPC VBPC VDDA VDDA
    buf.MB5    pfet_01v8           8  0.5    2  1  VBNC IB VDDA VDDA
    buf.MB6    nfet_01v8         0.5  0.5    1  1  VBNC VBNC VSSA VSSA
    buf.MSHT   pfet_01v8          32  0.5    6  1  VINN VBP VDDA VDDA
    buf.MND    nfet_01v8_lvt       4 0.15    1  1  VINN VINN IN IN
    buf.MPD    pfet_01v8_lvt      16 0.35    3  1  VINP VINP IN IN
    buf.MSHB   nfet_01v8          16  0.5    3  1  VINP VBN VSSA VSSA
    buf.MNSFA  nfet_01v8_lvt      20 0.15    4  1  YA VINN FNA FNA
    buf.MNSFB  nfet_01v8_lvt      20 0.15    4  1  YB VINN FNB FNB
    buf.MPSFA  pfet_01v8_lvt      80 0.35   16  1  XA VINP FPA FPA
    buf.MPSFB  pfet_01v8_lvt      80 0.35   16  1  XB VINP FPB FPB
    buf.MP1A   pfet_01v8         160  0.5   32  1  YA VBP VDDA VDDA
    buf.MP2A   pfet_01v8         320  0.5   64  1  SPA VBP VDDA VDDA
    buf.MPRA   pfet_01v8          40 0.15    8  1  YA IN SPA VDDA
    buf.MP3A   pfet_01v8_hvt      40 0.15    8  1  PG VBPC YA VDDA
    buf.MN3A   nfet_01v8          20 0.15    4  1  PG VBNC XA VSSA
    buf.MN1A   nfet_01v8          105  0.5   21  1  XA VBN VSSA VSSA
    buf.MN2A   nfet_01v8         160  0.5   32  1  SNA VBN VSSA VSSA
    buf.MNRA   nfet_01v8          20 0.15    4  1  XA IN SNA VSSA
    buf.MP1B   pfet_01v8         178  0.5   40  1  YB VBP VDDA VDDA
    buf.MP2B   pfet_01v8         320  0.5   64  1  SPB VBP VDDA VDDA
    buf.MPRB   pfet_01v8          40 0.15    8  1  YB IN SPB VDDA
    buf.MP3B   pfet_01v8_hvt      40 0.15    8  1  NG VBPC YB VDDA
    buf.MN3B   nfet_01v8          20 0.15    4  1  NG VBNC XB VSSA
    buf.MN1B   nfet_01v8          80  0.5   16  1  XB VBN VSSA VSSA
    buf.MN2B   nfet_01v8         160  0.5   32  1  SNB VBN VSSA VSSA
    buf.MNRB   nfet_01v8          20 0.15    4  1  XB IN SNB VSSA
    buf.MSP    pfet_01v8_hvt       3 0.15    1 20  SQP PG VDDA VDDA
    buf.MLP    pfet_01v8_lvt       4 0.35    1  1  DP VINP SQP SQP
    buf.MDN    nfet_01v8           8  0.5    2  1  DP DP VSSA VSSA
    buf.MSN    nfet_01v8         0.8 0.15    1 20  SQN NG VSSA VSSA
    buf.MLN    nfet_01v8_lvt       4 0.15    1  1  DN VINN SQN SQN
    buf.MDP    pfet_01v8          16  0.5    4  1  DN DN VDDA VDDA
    buf.MDP2   pfet_01v8          16  0.5    4  1  MM DN VDDA VDDA
    buf.MDN2   nfet_01v8           8  0.5    2  1  MM DP VSSA VSSA
    buf.ME     nfet_01v8           8  0.5    2  1  MM MM VSSA VSSA
    buf.MDP3   pfet_01v8          16  0.5    4  1  MI DN VDDA VDDA
    buf.ME2    nfet_01v8           8  0.5    2  1  MI MM VSSA VSSA
    buf.MK     nfet_01v8           4  0.5    1  1  MI MI VSSA VSSA
    buf.MK2    nfet_01v8           3  0.5    1  1  XB MIK VSSA VSSA
    buf.MK3    nfet_01v8           6.5  0.5    1  1  QQ MIK VSSA VSSA
    buf.MQ     pfet_01v8          12  0.5    3  1  QQ QQ VDDA VDDA
    buf.MQ2    pfet_01v8          12  0.5    3  1  YA QQ VDDA VDDA
    buf.MPCS   pfet_01v8_hvt       3 0.15    1 1000  VPA PG VDDA VDDA
    buf.MNCS   nfet_01v8         0.8 0.15    1 1000  VPA NG VSSA VSSA
    buf.CCP    cap_mim_m3_1       22   22    -  1  PG ZP
    buf.RZP    res_high_po         2    1    -  1  VPA ZP VSSA
    buf.CCN    cap_mim_m3_1       22   22    -  1  NG ZN
    buf.RZN    res_high_po         2    1    -  1  VPA ZN VSSA
    buf.MCPG   pfet_01v8          20 0.15    4  1  PG EN VDDA VDDA
    buf.MCNG   nfet_01v8          10 0.15    2  1  NG ENB VSSA VSSA
    buf.MCB    pfet_01v8           1 0.15    1  1  IB EN VDDA VDDA
    buf.MCBN   nfet_01v8           1 0.15    1  1  VBN ENB VSSA VSSA
    buf.MCBPC  pfet_01v8           1 0.15    1  1  VBPC EN VDDA VDDA
    buf.MCBNC  nfet_01v8           1 0.15    1  1  VBNC ENB VSSA VSSA
    buf.MCVN   nfet_01v8           1 0.15    1  1  VINN ENB VSSA VSSA
    buf.MCVP   nfet_01v8           1 0.15    1  1  VINP ENB VSSA VSSA
    buf.MCYA   pfet_01v8           1 0.15    1  1  YA EN VDDA VDDA
    buf.MCYB   pfet_01v8           1 0.15    1  1  YB EN VDDA VDDA
    buf.MCXA   nfet_01v8           1 0.15    1  1  XA ENB VSSA VSSA
    buf.MCXB   nfet_01v8           1 0.15    1  1  XB ENB VSSA VSSA
    buf.MCMM   nfet_01v8           1 0.15    1  1  MM ENB VSSA VSSA
    buf.MCMI   nfet_01v8           1 0.15    1  1  MI ENB VSSA VSSA
    buf.MCDP   nfet_01v8           1 0.15    1  1  DP ENB VSSA VSSA
    buf.MCDN   pfet_01v8           1 0.15    1  1  DN EN VDDA VDDA
    buf.MCQ    pfet_01v8           1 0.15    1  1  QQ EN VDDA VDDA
    buf.MBP    nfet_01v8          32  0.5    8  1  VBP VBN VSSA VSSA
    buf.MBPD   pfet_01v8          64  0.5   16  1  VBP VBP VDDA VDDA
    buf.MCBP   pfet_01v8           1 0.15    1  1  VBP EN VDDA VDDA
    sns.MENP   pfet_01v8           1 0.15    1  1  ENB EN VDDA VDDA
    sns.MENN   nfet_01v8         0.5 0.15    1  1  ENB EN VSSA VSSA
    sns.MB0    pfet_01v8_lvt       8    2    1  1  IB IB VDDA VDDA
    sns.MTGN   nfet_01v8           1 0.15    1  1  IB EN PB VSSA
    sns.MTGP   pfet_01v8           1 0.15    1  1  IB ENB PB VDDA
    sns.MPBU   pfet_01v8           1 0.15    1  1  PB EN VDDA VDDA
    sns.MBN    pfet_01v8_lvt       8    2    1  1  NB PB VDDA VDDA
    sns.MNB0   nfet_01v8           4    2    1  1  NB NB VSSA VSSA
    sns.MNBD   nfet_01v8           1 0.15    1  1  NB ENB VSSA VSSA
    sns.MCPS   nfet_01v8           4    2    1  1  VCP NB VSSA VSSA
    sns.MCP    pfet_01v8           1  1.2    1  1  VCP VCP VDDA VDDA
    sns.MCPU   pfet_01v8         0.5 0.15    1  1  VCP EN VDDA VDDA
    sns.MCNS   pfet_01v8_lvt       8    2    1  1  VCN PB VDDA VDDA
    sns.MCN    nfet_01v8         0.5  1.0    1  1  VCN VCN VSSA VSSA
    sns.MCND   nfet_01v8         0.5 0.15    1  1  VCN ENB VSSA VSSA
    sns.MVCS   pfet_01v8_lvt       8    2    1  1  VCS PB VDDA VDDA
    sns.MVCSD  nfet_01v8          10  0.5    1  1  VCS VCS VCSR VSSA
    sns.RVCS   res_high_po         1   51    -  1  VSSA VCSR VSSA
    sns.MVCP   nfet_01v8           4    2    1  1  VCSP NB VSSA VSSA
    sns.MVCPD  pfet_01v8          20  0.5    1  1  VCSP VCSP VCPR VDDA
    sns.RVCP   res_high_po         1   51    -  1  VCPR VDDA VSSA
    sns.MVCD   nfet_01v8         0.5 0.15    1  1  VCS ENB VSSA VSSA
    sns.MVPU   pfet_01v8         0.5 0.15    1  1  VCSP EN VDDA VDDA
    sns.MRP1   pfet_01v8_hvt       3 0.15    1  1  DP PG VDDA VDDA
    sns.MIBP   pfet_01v8_lvt    30.4    2    6  1  IBP PB VDDA VDDA
    sns.MIBPC  pfet_01v8          20  0.5    1  1  DP VCSP IBP VDDA
    sns.MSP    nfet_01v8         160  0.5   16  1  SP GP VSSA VSSA
    sns.MSPC   nfet_01v8          96  0.3   20  1  DP VCS SP VSSA
    sns.MTP    nfet_01v8        41.6  0.5    4  1  TPS GP VSSA VSSA
    sns.MTPC   nfet_01v8          25  0.3    5  1  XP VCS TPS VSSA
    sns.CCP    cap_mim_m3_1       18   18    -  1  GP ZP
    sns.RZP    res_high_po         1    8    -  1  ZP DP VSSA
    sns.MGPD   nfet_01v8         0.5 0.15    1  1  GP ENB VSSA VSSA
    sns.MDPD   nfet_01v8         0.5 0.15    1  1  DP ENB VSSA VSSA
    sns.MFP1   pfet_01v8          32    1    4  1  FP1 XP VDDA VDDA
    sns.MFP2   pfet_01v8          32    1    4  1  FP2 XP VDDA VDDA
    sns.MXPU   pfet_01v8         0.5 0.15    1  1  XP EN VDDA VDDA
    sns.MN1P   nfet_01v8_lvt       4  0.5    1  1  F1P DPI TNP VSSA
    sns.MN2P   nfet_01v8_lvt       4  0.5    1  1  F2P VPA TNP VSSA
    sns.MNTP   nfet_01v8         1.0    2    1  1  TNP NB VSSA VSSA
    sns.MP1P   pfet_01v8_lvt       8  0.5    1  1  B1P DPI TPP TPP
    sns.MP2P   pfet_01v8_lvt       8  0.5    1  1  B2P VPA TPP TPP
    sns.MPTP   pfet_01v8_lvt     4.0    2    1  1  TPP PB VDDA VDDA
    sns.MT1P   pfet_01v8_lvt       8    2    1  1  F1P PB VDDA VDDA
    sns.MT2P   pfet_01v8_lvt       8    2    1  1  F2P PB VDDA VDDA
    sns.MC1P   pfet_01v8           4  0.5    1  1  M1P VCP F1P VDDA
    sns.MC2P   pfet_01v8           4  0.5    1  1  GP VCP F2P VDDA
    sns.MK1P   nfet_01v8           2  0.5    1  1  M1P VCN B1P VSSA
    sns.MK2P   nfet_01v8           2  0.5    1  1  GP VCN B2P VSSA
    sns.MBB1P  nfet_01v8           4    2    1  1  B1P M1P VSSA VSSA
    sns.MBB2P  nfet_01v8           4    2    1  1  B2P M1P VSSA VSSA
    sns.MMDP   nfet_01v8         0.5 0.15    1  1  M1P ENB VSSA VSSA
    sns.MRN1   nfet_01v8         0.8 0.15    1  1  DN NG VSSA VSSA
    sns.MIBN   nfet_01v8          12    2    3  1  IBN NB VSSA VSSA
    sns.MIBNC  nfet_01v8          10  0.5    1  1  DN VCS IBN VSSA
    sns.MSN    pfet_01v8         384  0.5   32  1  SN GN VDDA VDDA
    sns.MSNC   pfet_01v8         192  0.3   40  1  DN VCSP SN VDDA
    sns.MTN    pfet_01v8          96  0.5    8  1  TNS GN VDDA VDDA
    sns.MTNC   pfet_01v8          48  0.3   10  1  XN VCSP TNS VDDA
    sns.CCN    cap_mim_m3_1       18   18    -  1  GN ZN
    sns.RZN    res_high_po         1    8    -  1  ZN DN VSSA
    sns.MGNU   pfet_01v8         0.5 0.15    1  1  GN EN VDDA VDDA
    sns.MDND   nfet_01v8         0.5 0.15    1  1  DN ENB VSSA VSSA
    sns.MFN1   nfet_01v8          16    1    2  1  FN1 XN VSSA VSSA
    sns.MFN2   nfet_01v8          16    1    2  1  FN2 XN VSSA VSSA
    sns.MXND   nfet_01v8         0.5 0.15    1  1  XN ENB VSSA VSSA
    sns.MN1N   nfet_01v8_lvt       4  0.5    1  1  F1N DNI TNN VSSA
    sns.MN2N   nfet_01v8_lvt       4  0.5    1  1  F2N VPA TNN VSSA
    sns.MNTN   nfet_01v8         1.0    2    1  1  TNN NB VSSA VSSA
    sns.MP1N   pfet_01v8_lvt       8  0.5    1  1  B1N DNI TPN TPN
    sns.MP2N   pfet_01v8_lvt       8  0.5    1  1  B2N VPA TPN TPN
    sns.MPTN   pfet_01v8_lvt     4.0    2    1  1  TPN PB VDDA VDDA
    sns.MT1N   pfet_01v8_lvt       8    2    1  1  F1N PB VDDA VDDA
    sns.MT2N   pfet_01v8_lvt       8    2    1  1  F2N PB VDDA VDDA
    sns.MC1N   pfet_01v8           4  0.5    1  1  M1N VCP F1N VDDA
    sns.MC2N   pfet_01v8           4  0.5    1  1  GN VCP F2N VDDA
    sns.MK1N   nfet_01v8           2  0.5    1  1  M1N VCN B1N VSSA
    sns.MK2N   nfet_01v8           2  0.5    1  1  GN VCN B2N VSSA
    sns.MBB1N  nfet_01v8           4    2    1  1  B1N M1N VSSA VSSA
    sns.MBB2N  nfet_01v8           4    2    1  1  B2N M1N VSSA VSSA
    sns.MMDN   nfet_01v8         0.5 0.15    1  1  M1N ENB VSSA VSSA
    sns.MRP2   pfet_01v8_hvt       3 0.15    1  1  DP PG VDDA VDDA
    sns.MRN2   nfet_01v8         0.8 0.15    1  1  DN NG VSSA VSSA
    sns.MRP3   pfet_01v8_hvt       3 0.15    1  1  DP PG VDDA VDDA
    sns.MRN3   nfet_01v8         0.8 0.15    1  1  DN NG VSSA VSSA
    sns.MRP4   pfet_01v8_hvt       3 0.15    1  1  DP PG VDDA VDDA
    sns.MRN4   nfet_01v8         0.8 0.15    1  1  DN NG VSSA VSSA
    sns.MFP4   pfet_01v8          32  0.5    4  1  XP VCSP FP1 VDDA
    sns.MFP3   pfet_01v8          32  0.5    4  1  ISNS VCSP FP2 VDDA
    sns.MFN4   nfet_01v8          16  0.5    2  1  XN VCS FN1 VSSA
    sns.MFN3   nfet_01v8          16  0.5    2  1  ISNS VCS FN2 VSSA
}

# Block pins as joined in spice/kv_core.spice; every other net is local to its block.
set pins {
    core {VDDA VDDA VSSA VSSA ENV ENV VPA VPA INP INP INN INN}
    ota {VDDA VDDA VSSA VSSA INP INP INN INN OUT OTAO IB IB_OTA EN LA_EN}
    buf {VDDA VDDA VSSA VSSA IN BUFI VPA VPA PG PG NG NG IB IB_BUF EN LA_EN FNA FL FNB FL FPA FL FPB FL MI MI MIK MIK}
    sns {VDDA VDDA VSSA VSSA PG PG NG NG VPA VPA ISNS ISNS IB IB_SNS EN LA_EN DP SDP DPI SDPI DN SDN DNI SDNI}
}
set ports {VDDA VSSA ENV VPA ISNS IB_OTA IB_BUF IB_SNS LA_EN OTAO BUFI FL MI MIK SDP SDPI SDN SDNI}

foreach line [split [string trim $devices] \n] {
    set entry [regexp -inline -all {\S+} $line]
    lassign [split [lindex $entry 0] .] block
    set nets {}
    foreach net [lrange $entry 6 end] {
        if {[dict exists [dict get $pins $block] $net]} {
            lappend nets [dict get [dict get $pins $block] $net]
        } else {
            lappend nets ${block}_$net
        }
    }
    dict set table [lindex $entry 0] [concat [lrange $entry 1 5] [list $nets]]
}

# A device of the table, fingers at most 5 um wide; LVS compares total W and L only.
proc dev {name} {
    lassign [dict get $::table $name] model W L nfs m nets
    set nf [expr {max($nfs, int(ceil($W / 5.0 - 1e-9)))}]
    lassign $nets d g s b
    body_check $name $b
    for {set i 0} {$i < $m} {incr i} {
        mos sky130_fd_pr__$model [g [expr {double($W) / $nf}]] $L $nf $d $g $s
    }
}

# The body comes from the segment's well and tap, so it must be the table's.
proc body_check {name body} {
    if {$body ne [dict get $::seg body]} {
        error "$name has its body at $body, in a segment tied to [dict get $::seg body]"
    }
}

# Two matched devices in common centroid, split into units per device, dummies at both ends.
proc pair {a b units rail} {
    lassign [dict get $::table $a] model W L nf
    set unit [expr {$nf / $units}]
    set w [g [expr {double($W) / $nf}]]
    foreach x [cc_order $a $b [expr {$units / 2}]] {
        if {$x eq "D"} {
            mos sky130_fd_pr__$model $w $L $unit $rail $rail $rail
        } else {
            lassign [lindex [dict get $::table $x] 5] d g s body
            body_check $x $body
            mos sky130_fd_pr__$model $w $L $unit $d $g $s
        }
    }
}

proc resistor {name} {
    lassign [dict get $::table $name] model W L nf m nets
    res $W $L {*}[lrange $nets 0 1]
}

proc capacitor {name} {
    lassign [dict get $::table $name] model W L nf m nets
    cap $W $L {*}$nets
}

proc row {well body names} {
    begin_row
    begin_segment $well $body
    foreach name $names {dev $name}
    end_segment
    end_row
}

# ---- FLOORPLAN ----------------------------------------------------------------------------------
# A stale cell would be loaded and drawn over: start from an empty folder.
file delete -force $::out
file mkdir $::out
cd $::out
load kv_core
set ::x0 0.0
set ::y 0.0

# dividers interdigitated between dummies, then the other resistors
name_row dividers
begin_row
begin_segment n VSSA
res 4 76 VSSA VSSA
foreach name [interdigit {core.RT1 core.RB1} {core.RT2 core.RB2}] {resistor $name}
res 4 76 VSSA VSSA
gap 2.0
foreach name {ota.RZ buf.RZP buf.RZN sns.RVCS sns.RVCP sns.RZP sns.RZN} {resistor $name}
end_segment
end_row

name_row caps
begin_row
begin_segment n VSSA
foreach name {core.CT1 core.CT2 ota.CC buf.CCP buf.CCN sns.CCP sns.CCN} {capacitor $name}
end_segment
end_row

# OTA: input pair and mirror in common centroid
name_row ota_n
begin_row
begin_segment n VSSA
pair ota.M3 ota.M4 2 VSSA
foreach name {ota.M6 ota.MINVN ota.MSN1 ota.MSN2 ota.MSO} {dev $name}
end_segment
end_row

name_row ota_p
begin_row
begin_segment p VDDA
pair ota.M1 ota.M2 4 VDDA
foreach name {ota.MT ota.MB ota.MSB ota.MINVP ota.M7} {dev $name}
end_segment
end_row

# buffer
name_row buf_n1
row n VSSA {buf.MINVN buf.MB2 buf.MB3 buf.MB6 buf.MBP buf.MSHB buf.MN3A buf.MN1A buf.MN2A buf.MNRA
    buf.MN3B buf.MN1B buf.MN2B buf.MNRB}

# followers and level shifters with their bodies at their sources, in isolated p-wells
name_row buf_iso
begin_row
begin_segment iso BUFI
dev buf.MND
end_segment
gap 7.0
begin_segment iso FL
dev buf.MNSFA
dev buf.MNSFB
end_segment
gap 7.0
begin_segment iso buf_SQN
dev buf.MLN
end_segment
end_row

name_row buf_n2
row n VSSA {buf.MDN buf.MDN2 buf.ME buf.ME2 buf.MK buf.MK2 buf.MK3 buf.MCNG buf.MCBN
    buf.MCBNC buf.MCVN buf.MCVP buf.MCXA buf.MCXB buf.MCMM buf.MCMI buf.MCDP}

name_row buf_p1
row p VDDA {buf.MINVP buf.MB0 buf.MB1 buf.MB4 buf.MB5 buf.MBPD buf.MCBP buf.MSHT buf.MP1A buf.MP2A
    buf.MPRA buf.MP3A}
name_row buf_p2
row p VDDA {buf.MP1B buf.MP2B buf.MPRB buf.MP3B buf.MDP buf.MDP2 buf.MDP3 buf.MQ buf.MQ2
    buf.MCPG buf.MCB buf.MCBPC buf.MCYA buf.MCYB buf.MCDN buf.MCQ}

# p-channel followers and level shifters, and the sense amplifiers' input pairs, each group in
# its own n-well tied to its sources
name_row followers_p
begin_row
begin_segment p BUFI
dev buf.MPD
end_segment
gap 1.6
begin_segment p FL
dev buf.MPSFA
dev buf.MPSFB
end_segment
gap 1.6
begin_segment p buf_SQP
dev buf.MLP
end_segment
gap 1.6
begin_segment p sns_TPP
dev sns.MP1P
dev sns.MP2P
end_segment
gap 1.6
begin_segment p sns_TPN
dev sns.MP1N
dev sns.MP2N
end_segment
end_row

# sense
name_row sns_n1
row n VSSA {sns.MENN sns.MTGN sns.MNB0 sns.MNBD sns.MCPS sns.MCN sns.MCND sns.MVCSD sns.MVCP
    sns.MVCD sns.MSP sns.MSPC sns.MTP sns.MTPC sns.MGPD sns.MDPD sns.MN1P sns.MN2P}
name_row sns_n2
row n VSSA {sns.MNTP sns.MK1P sns.MK2P sns.MBB1P sns.MBB2P sns.MMDP sns.MIBN sns.MIBNC sns.MDND
    sns.MFN1 sns.MFN2 sns.MFN3 sns.MFN4 sns.MXND sns.MN1N sns.MN2N sns.MNTN sns.MK1N sns.MK2N sns.MBB1N sns.MBB2N sns.MMDN}
name_row sns_p1
row p VDDA {sns.MENP sns.MB0 sns.MTGP sns.MPBU sns.MBN sns.MCP sns.MCPU sns.MCNS sns.MVCS
    sns.MVCPD sns.MVPU sns.MIBP sns.MIBPC sns.MFP1 sns.MFP2 sns.MFP3 sns.MFP4 sns.MXPU sns.MPTP}
name_row sns_p2
row p VDDA {sns.MT1P sns.MT2P sns.MC1P sns.MC2P sns.MSN sns.MSNC sns.MTN sns.MTNC sns.MGNU
    sns.MPTN sns.MT1N sns.MT2N sns.MC1N sns.MC2N}

# output devices, each with its sense replicas at the centre of its finger array: every kv_sense
# device of the output's model, finger and L with its gate and source, and the class-AB sensor
proc output {name well sensor} {
    lassign [dict get $::table $name] model W L nf m nets
    lassign $nets d g s
    set drains {}
    dict for {other entry} $::table {
        lassign $entry model2 W2 L2 nf2 m2 nets2
        if {([string match sns.* $other] || $other eq $sensor) && $model2 eq $model && $L2 == $L
            && $W2 / $nf2 == $W / $nf && [lrange $nets2 1 2] eq [list $g $s]} {
            for {set i 0} {$i < $m2 * $nf2} {incr i} {lappend drains [lindex $nets2 0]}
        }
    }
    if {[lsearch $drains [lindex [dict get $::table $sensor] 5 0]] < 0} {
        error "$sensor does not match $name's fingers"
    }
    begin_row
    out_array sky130_fd_pr__$model [g [expr {double($W) / $nf}]] $L 10 \
        [expr {$nf * $m / 10}] $well $g $d $s $drains
    end_row
}
set ::plates {}
name_row out_n
output buf.MNCS n buf.MSN
name_row out_p
output buf.MPCS p buf.MSP

# ---- TOP LEVEL ----------------------------------------------------------------------------------
spines $ports
plate_links
ports $ports
em_write kv_core_em.tcl

save kv_core
gds write kv_core.gds
select top cell
puts "kv_core: [lmap v [box values] {expr {$v * 0.005}}] um, in $::out"
quit -noprompt
