# Worst DC current of each rail joint of kv_core in mA, with the run that gave it: schematic
# operating points of kv_core (spice/kv_core.spice over the xschem leaf cells) run through
# scripts/simblock.tcl at ff_cold, ss_hot and tt, with the loop closed as in benches/blocks/core_zout.sp
# and a 20 ohm load on VPA:
#   src14  ENV 1.4 V, the amplifier sources the whole load (about 70 mA)
#   snk03  ENV 0.3 V, a bench source puts 75 mA into VPA and the amplifier sinks 60 mA
#   sw09   ENV 0.9 V, a bench source carries the 45 mA load, as the switcher does
# A device's terminal current is its drain current (savecurrents gives no source current for
# BSIM4), per instance where the device has m copies. Joints:
#   ROW.NET      a row's rail track and its link to the spine (the sum over the row)
#   ROW.riser    the largest rail riser of a device in the row not listed by name
#   DEVICE.NET   a device whose rail riser needs more than one cut at 1.5 times its current
#   plate.NET    the link between a spine and its output plate (every row's current)
#   out_n, out_p the output arrays' source (VSSA, VDDA, with the replicas) and drain (VPA)
#   port.VPA     the output current at the VPA port
set currents {
    buf.MDP.VDDA            0.326  {ff_cold snk03}
    buf.MN2A.VSSA           0.344  {ff_cold src14}
    buf.MN2B.VSSA           0.352  {ff_cold src14}
    buf.MP2A.VDDA           0.346  {ss_hot snk03}
    buf.MP2B.VDDA           0.346  {ss_hot snk03}
    buf_iso.VDDA            0.000  {every run}
    buf_n1.VSSA             1.332  {ff_cold src14}
    buf_n1.riser            0.241  {ss_hot sw09}
    buf_n2.VSSA             1.091  {ff_cold snk03}
    buf_n2.riser            0.277  {ff_cold snk03}
    buf_p1.VDDA             0.751  {ss_hot snk03}
    buf_p1.riser            0.179  {ss_hot src14}
    buf_p2.VDDA             1.629  {ff_cold snk03}
    buf_p2.riser            0.317  {ff_cold snk03}
    caps.VPA                0.000  {every run}
    caps.VSSA               0.000  {every run}
    dividers.VDDA           0.010  {ff_cold snk03}
    dividers.VPA            0.153  {ff_cold src14}
    dividers.VSSA           0.317  {ff_cold src14}
    dividers.riser          0.153  {ff_cold src14}
    followers_p.VPA         0.000  {every run}
    ota_n.VSSA              0.377  {ss_hot snk03}
    ota_n.riser             0.282  {ss_hot snk03}
    ota_p.VDDA              0.354  {ss_hot snk03}
    ota_p.riser             0.249  {ss_hot snk03}
    out_n.VPA              63.409  {ff_cold snk03}
    out_n.VSSA             63.662  {ff_cold snk03}
    out_p.VDDA             73.658  {ff_cold src14}
    out_p.VPA              73.365  {ff_cold src14}
    plate.VDDA              3.130  {ff_cold snk03}
    plate.VPA               0.153  {ff_cold src14}
    plate.VSSA              2.718  {ff_cold src14}
    port.VPA               70.485  {ss_hot src14}
    sns_n1.VPA              0.000  {every run}
    sns_n1.VSSA             0.417  {ff_cold src14}
    sns_n1.riser            0.302  {ff_cold src14}
    sns_n2.VPA              0.000  {every run}
    sns_n2.VSSA             0.187  {ff_cold snk03}
    sns_n2.riser            0.065  {ff_cold snk03}
    sns_p1.VDDA             0.210  {ff_cold src14}
    sns_p1.riser            0.075  {ff_cold src14}
    sns_p2.VDDA             0.371  {ff_cold snk03}
    sns_p2.riser            0.263  {ff_cold snk03}
}
