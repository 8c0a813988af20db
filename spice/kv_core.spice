* kv_core: the linear amplifier with its sense replica (the drawn core).
*
* The loop taps are ports, so that the stability bench breaks each loop on the extracted netlist
* with a Tian probe between pins. The level above joins each pair at the core's edge:
*   OTAO to BUFI   kv_ota's output and kv_buf's input (global loop)
*   MI to MIK      kv_buf's minimum node and its class-AB injection gates (class-AB loop)
*   FL to VPA      the four followers' sources, a Kelvin tap to the VPA pin (local loops), taken
*                  at the pin as the feedback divider is
*   SDP to SDPI, SDN to SDNI   kv_sense's replica drains and its error amplifiers' inputs (the
*                  drain-regulation loops)
*
* Dividers: ENV and VPA each through a matched 2:1 divider (res_high_po, W = 4 um, L = 76 um: about
* 6.3 kohm each at tt). At L = 66 um ENV's input resistance fell to 9.07 kohm at ff_cold, with the
* low resistor corner; at 76 um it stays above 10 kohm there. The area sets the ratio's matching: at
* W = 1 um, L = 30 um the two dividers alone gave about 0.26% (3.7 mV at 1.4 V) of gain error per
* sigma. A MIM capacitor across each top resistor (30 x 30 um, about 1.8 pF, scaled with the
* longer resistor so that the zero stays put) makes the feedback divider a lead with its zero near
* 15 MHz: at 1.4 V into 20 ohm, where the output PMOS in triode
* leaves the least margin, it buys back the global loop's phase at ff, 85 C, 1.71 V. Both
* capacitors are equal, so ENV to VPA stays flat. Feedback is taken at the VPA pin (gain 1).
.subckt kv_core VDDA VSSA ENV VPA ISNS IB_OTA IB_BUF IB_SNS LA_EN OTAO BUFI FL MI MIK SDP SDPI SDN
+ SDNI
* reference divider (ENV)
XRT1 ENV INP VSSA sky130_fd_pr__res_high_po W=4 L=76 mult=1 m=1
XRB1 INP VSSA VSSA sky130_fd_pr__res_high_po W=4 L=76 mult=1 m=1
XCT1 ENV INP sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
* feedback divider (VPA), matched to the reference divider
XRT2 VPA INN VSSA sky130_fd_pr__res_high_po W=4 L=76 mult=1 m=1
XRB2 INN VSSA VSSA sky130_fd_pr__res_high_po W=4 L=76 mult=1 m=1
XCT2 VPA INN sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
* two-stage Miller OTA -> class-AB composite buffer (kv_ota drives the buffer's middle input)
XOTA VDDA VSSA INP INN OTAO IB_OTA LA_EN kv_ota
XBUF VDDA VSSA BUFI VPA PG NG IB_BUF LA_EN FL FL FL FL MI MIK kv_buf
* 1:1000 replica sense: ISNS = i_a/N into the integrator node
XSNS VDDA VSSA PG NG VPA ISNS IB_SNS LA_EN SDP SDPI SDN SDNI kv_sense
.ends kv_core
