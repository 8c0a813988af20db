set root [file normalize [file join [file dirname [info script]] ..]]
set ::out [file join $root build layout]
source [file join [file dirname [info script]] kv_procs.tcl]

# ---- NETLISTS -----------------------------------------------------------------------------------
# Devices, sizes and terminals come from the core's SPICE level and the schematics' netlists.
set netlists [core_cells $root]
set ::table [flat_table $netlists kv_core]

# A stale cell would be loaded and drawn over: start from an empty folder.
file delete -force $::out
file mkdir $::out
cd $::out
load kv_core
set ::x0 0.0
set ::y 0.0

# ---- ROWS ---------------------------------------------------------------------------------------
# Each row ends with its channel's tracks, bottom up.

# dividers interdigitated between dummies, then the other resistors
begin_row dividers
begin_segment n VSSA
dummy_res core.RT1
foreach name [interdigit {core.RT1 core.RB1} {core.RT2 core.RB2}] {resistor $name}
dummy_res core.RT1
gap 2.0
foreach name {ota.RZ buf.RZP buf.RZN sns.RVCS sns.RVCP sns.RZP sns.RZN} {resistor $name}
end_segment
end_row {ENV INN INP SDN SDP VDDA VPA VSSA buf_ZN buf_ZP ota_N1 ota_NZ sns_VCPR sns_VCSR sns_ZN sns_ZP}

begin_row caps
begin_segment n VSSA
foreach name {core.CT1 core.CT2 ota.CC buf.CCP buf.CCN sns.CCP sns.CCN} {capacitor $name}
end_segment
end_row {ENV INN INP NG OTAO PG VPA VSSA buf_ZN buf_ZP ota_NZ sns_GN sns_GP sns_ZN sns_ZP}

# OTA: input pair and mirror in common centroid
begin_row ota_n
begin_segment n VSSA
pair ota.M3 ota.M4 2 VSSA
foreach name {ota.M6 ota.MINVN ota.MSN1 ota.MSN2 ota.MSO} {dev $name}
end_segment
end_row {LA_EN OTAO VSSA ota_ENB ota_N1 ota_N2}

begin_row ota_p
begin_segment p VDDA
pair ota.M1 ota.M2 4 VDDA
foreach name {ota.MT ota.MB ota.MSB ota.MINVP ota.M7} {dev $name}
end_segment
end_row {IB_OTA INN INP LA_EN OTAO VDDA ota_ENB ota_N1 ota_N2 ota_TAIL}

# buffer
row buf_n1 n VSSA {buf.MINVN buf.MB2 buf.MB3 buf.MB6 buf.MBP buf.MSHB buf.MN3A buf.MN1A buf.MN2A buf.MNRA
    buf.MN3B buf.MN1B buf.MN2B buf.MNRB} \
    {BUFI LA_EN NG PG VSSA buf_ENB buf_SNA buf_SNB buf_VBN buf_VBNC buf_VBP buf_VBPC buf_VINP buf_XA buf_XB}

# followers and level shifters with their bodies at their sources, in isolated p-wells
begin_row buf_iso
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
end_row {BUFI FL VDDA buf_DN buf_SQN buf_VINN buf_YA buf_YB}

row buf_n2 n VSSA {buf.MDN buf.MDN2 buf.ME buf.ME2 buf.MK buf.MK2 buf.MK3 buf.MCNG buf.MCBN
    buf.MCBNC buf.MCVN buf.MCVP buf.MCXA buf.MCXB buf.MCMM buf.MCMI buf.MCDP} \
    {MI MIK NG VSSA buf_DP buf_ENB buf_MM buf_QQ buf_VBN buf_VBNC buf_VINN buf_VINP buf_XA buf_XB}

row buf_p1 p VDDA {buf.MINVP buf.MB0 buf.MB1 buf.MB4 buf.MB5 buf.MBPD buf.MCBP buf.MSHT buf.MP1A buf.MP2A
    buf.MPRA buf.MP3A} \
    {BUFI IB_BUF LA_EN PG VDDA buf_ENB buf_SPA buf_VBN buf_VBNC buf_VBP buf_VBPC buf_VINN buf_YA}

row buf_p2 p VDDA {buf.MP1B buf.MP2B buf.MPRB buf.MP3B buf.MDP buf.MDP2 buf.MDP3 buf.MQ buf.MQ2
    buf.MCPG buf.MCB buf.MCBPC buf.MCYA buf.MCYB buf.MCDN buf.MCQ} \
    {BUFI IB_BUF LA_EN MI NG PG VDDA buf_DN buf_MM buf_QQ buf_SPB buf_VBP buf_VBPC buf_YA buf_YB}

# p-channel followers and level shifters, and the sense amplifiers' input pairs, each group in
# its own n-well tied to its sources
begin_row followers_p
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
end_row {BUFI FL SDNI SDPI VPA buf_DP buf_SQP buf_VINP buf_XA buf_XB sns_B1N sns_B1P sns_B2N sns_B2P
    sns_TPN sns_TPP}

# sense
row sns_n1 n VSSA {sns.MENN sns.MTGN sns.MNB0 sns.MNBD sns.MCPS sns.MCN sns.MCND sns.MVCSD sns.MVCP
    sns.MVCD sns.MSP sns.MSPC sns.MTP sns.MTPC sns.MGPD sns.MDPD sns.MN1P sns.MN2P} \
    {IB_SNS LA_EN SDP SDPI VPA VSSA sns_ENB sns_F1P sns_F2P sns_GP sns_NB sns_PB sns_SP sns_TNP sns_TPS
    sns_VCN sns_VCP sns_VCS sns_VCSP sns_VCSR sns_XP}

row sns_n2 n VSSA {sns.MNTP sns.MK1P sns.MK2P sns.MBB1P sns.MBB2P sns.MMDP sns.MIBN sns.MIBNC sns.MDND
    sns.MFN1 sns.MFN2 sns.MFN3 sns.MFN4 sns.MXND sns.MN1N sns.MN2N sns.MNTN sns.MK1N sns.MK2N sns.MBB1N
    sns.MBB2N sns.MMDN} \
    {ISNS SDN SDNI VPA VSSA sns_B1N sns_B1P sns_B2N sns_B2P sns_ENB sns_F1N sns_F2N sns_FN1 sns_FN2 sns_GN
    sns_GP sns_IBN sns_M1N sns_M1P sns_NB sns_TNN sns_TNP sns_VCN sns_VCS sns_XN}

row sns_p1 p VDDA {sns.MENP sns.MB0 sns.MTGP sns.MPBU sns.MBN sns.MCP sns.MCPU sns.MCNS sns.MVCS
    sns.MVCPD sns.MVPU sns.MIBP sns.MIBPC sns.MFP1 sns.MFP2 sns.MFP3 sns.MFP4 sns.MXPU sns.MPTP} \
    {IB_SNS ISNS LA_EN SDP VDDA sns_ENB sns_FP1 sns_FP2 sns_IBP sns_NB sns_PB sns_TPP sns_VCN sns_VCP
    sns_VCPR sns_VCS sns_VCSP sns_XP}

row sns_p2 p VDDA {sns.MT1P sns.MT2P sns.MC1P sns.MC2P sns.MSN sns.MSNC sns.MTN sns.MTNC sns.MGNU
    sns.MPTN sns.MT1N sns.MT2N sns.MC1N sns.MC2N} \
    {LA_EN SDN VDDA sns_F1N sns_F1P sns_F2N sns_F2P sns_GN sns_GP sns_M1N sns_M1P sns_PB sns_SN sns_TNS
    sns_TPN sns_VCP sns_VCSP sns_XN}

# output devices, each with its four sense replicas and its class-AB sensor at the centre of its
# middle row, in the same diffusion
set ::plates {}
output out_n buf.MNCS n {sns.MRN1 sns.MRN2 sns.MRN3 sns.MRN4 buf.MSN} {NG SDN buf_SQN}
output out_p buf.MPCS p {sns.MRP1 sns.MRP2 sns.MRP3 sns.MRP4 buf.MSP} {PG SDP buf_SQP}

# ---- SPINES -------------------------------------------------------------------------------------
# Net, x of the met3 spine's centre, and the rows whose tracks it joins.
spine BUFI       -0.8 {buf_n1 buf_iso buf_p1 buf_p2 followers_p} port
spine ENV        -1.6 {dividers caps} port
spine FL         -2.4 {buf_iso followers_p} port
spine IB_BUF     -3.2 {buf_p1 buf_p2} port
spine IB_OTA     -4.0 {ota_p} port
spine IB_SNS     -4.8 {sns_n1 sns_p1} port
spine INN        -5.6 {dividers caps ota_p}
spine INP        -6.4 {dividers caps ota_p}
spine ISNS       -7.2 {sns_n2 sns_p1} port
spine LA_EN      -8.0 {ota_n ota_p buf_n1 buf_p1 buf_p2 sns_n1 sns_p1 sns_p2} port
spine MI         -8.8 {buf_n2 buf_p2} port
spine MIK        -9.6 {buf_n2} port
spine NG        -10.4 {caps buf_n1 buf_n2 buf_p2 out_n}
spine OTAO      -11.2 {caps ota_n ota_p} port
spine PG        -12.0 {caps buf_n1 buf_p1 buf_p2 out_p}
spine SDN       -12.8 {dividers sns_n2 sns_p2 out_n} port
spine SDNI      -13.6 {followers_p sns_n2} port
spine SDP       -14.4 {dividers sns_n1 sns_p1 out_p} port
spine SDPI      -15.2 {followers_p sns_n1} port

# rails, sized for their links (layout/currents.tcl)
spine VDDA      -16.8 {dividers ota_p buf_iso buf_p1 buf_p2 sns_p1 sns_p2}
spine VPA       -19.2 {dividers caps followers_p sns_n1 sns_n2}
spine VSSA      -21.6 {dividers caps ota_n buf_n1 buf_n2 sns_n1 sns_n2}

spine buf_DN    -23.2 {buf_iso buf_p2}
spine buf_DP    -24.0 {buf_n2 followers_p}
spine buf_ENB   -24.8 {buf_n1 buf_n2 buf_p1}
spine buf_MM    -25.6 {buf_n2 buf_p2}
spine buf_QQ    -26.4 {buf_n2 buf_p2}
spine buf_SQN   -27.2 {buf_iso out_n}
spine buf_SQP   -28.0 {followers_p out_p}
spine buf_VBN   -28.8 {buf_n1 buf_n2 buf_p1}
spine buf_VBNC  -29.6 {buf_n1 buf_n2 buf_p1}
spine buf_VBP   -30.4 {buf_n1 buf_p1 buf_p2}
spine buf_VBPC  -31.2 {buf_n1 buf_p1 buf_p2}
spine buf_VINN  -32.0 {buf_iso buf_n2 buf_p1}
spine buf_VINP  -32.8 {buf_n1 buf_n2 followers_p}
spine buf_XA    -33.6 {buf_n1 buf_n2 followers_p}
spine buf_XB    -34.4 {buf_n1 buf_n2 followers_p}
spine buf_YA    -35.2 {buf_iso buf_p1 buf_p2}
spine buf_YB    -36.0 {buf_iso buf_p2}
spine buf_ZN    -36.8 {dividers caps}
spine buf_ZP    -37.6 {dividers caps}
spine ota_ENB   -38.4 {ota_n ota_p}
spine ota_N1    -39.2 {dividers ota_n ota_p}
spine ota_N2    -40.0 {ota_n ota_p}
spine ota_NZ    -40.8 {dividers caps}
spine sns_B1N   -41.6 {followers_p sns_n2}
spine sns_B1P   -42.4 {followers_p sns_n2}
spine sns_B2N   -43.2 {followers_p sns_n2}
spine sns_B2P   -44.0 {followers_p sns_n2}
spine sns_ENB   -44.8 {sns_n1 sns_n2 sns_p1}
spine sns_F1N   -45.6 {sns_n2 sns_p2}
spine sns_F1P   -46.4 {sns_n1 sns_p2}
spine sns_F2N   -47.2 {sns_n2 sns_p2}
spine sns_F2P   -48.0 {sns_n1 sns_p2}
spine sns_GN    -48.8 {caps sns_n2 sns_p2}
spine sns_GP    -49.6 {caps sns_n1 sns_n2 sns_p2}
spine sns_M1N   -50.4 {sns_n2 sns_p2}
spine sns_M1P   -51.2 {sns_n2 sns_p2}
spine sns_NB    -52.0 {sns_n1 sns_n2 sns_p1}
spine sns_PB    -52.8 {sns_n1 sns_p1 sns_p2}
spine sns_TNP   -53.6 {sns_n1 sns_n2}
spine sns_TPN   -54.4 {followers_p sns_p2}
spine sns_TPP   -55.2 {followers_p sns_p1}
spine sns_VCN   -56.0 {sns_n1 sns_n2 sns_p1}
spine sns_VCP   -56.8 {sns_n1 sns_p1 sns_p2}
spine sns_VCPR  -57.6 {dividers sns_p1}
spine sns_VCS   -58.4 {sns_n1 sns_n2 sns_p1}
spine sns_VCSP  -59.2 {sns_n1 sns_p1 sns_p2}
spine sns_VCSR  -60.0 {dividers sns_n1}
spine sns_XN    -60.8 {sns_n2 sns_p2}
spine sns_XP    -61.6 {sns_n1 sns_p1}
spine sns_ZN    -62.4 {dividers caps}
spine sns_ZP    -63.2 {dividers caps}
local_tracks

# ---- PLATES -------------------------------------------------------------------------------------
# The output arrays' source and drain plates to the rail spines; a met5 strap joins both VPA plates.
plate_link out_n VSSA port
plate_link out_n VPA
plate_link out_p VDDA port
plate_link out_p VPA
strap VPA {out_n out_p} port

# ---- TOP LEVEL ----------------------------------------------------------------------------------
check_drawn
ports [dict get $netlists kv_core ports]
em_write kv_core_em.tcl

save kv_core
gds write kv_core.gds
select top cell
puts "kv_core: [lmap v [box values] {expr {$v * 0.005}}] um, in $::out"
quit -noprompt
