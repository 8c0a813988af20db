* kv_core: the linear amplifier with its sense replica (the drawn core).
*
* kv_core_open is the core with its loop taps as pins, so that the stability bench can break each
* loop between instances with a Tian probe (no probe inside a cell):
*   OTAO  kv_ota's output       BUFI  kv_buf's input          (global loop, joined in kv_core)
*   MI    kv_buf's minimum node  MIK  its class-AB injection gates (class-AB loop, joined in kv_core)
*   FNA FNB FPA FPB             the followers' sources in kv_buf (local loops): Kelvin taps, each
*                               joined to VPA at the pin in kv_core, as the feedback divider is
*   SDP SDPI  SDN SDNI          kv_sense's replica drains and its error amplifiers' inputs (drain
*                               regulation loops, joined in kv_core)
* kv_core itself only joins those taps. Nothing else differs, so the bench measures this netlist.
*
* Dividers: ENV and VPA each through a matched 2:1 divider (res_high_po, W = 4 um, L = 66 um: about
* 5.4 kohm each, so that ENV's input resistance stays above 10 kohm). The area sets the ratio's matching: at
* W = 1 um, L = 30 um the two dividers alone gave about 0.26% (3.7 mV at 1.4 V) of gain error per
* sigma. A MIM capacitor across each top resistor (32 x 32 um, about 2 pF) makes the feedback
* divider a lead with its zero near 15 MHz: at 1.4 V into 20 ohm, where the output PMOS in triode
* leaves the least margin, it buys back the global loop's phase at ff, 85 C, 1.71 V. Both
* capacitors are equal, so ENV to VPA stays flat. Feedback is taken at the VPA pin (gain 1).
.subckt kv_core_open VDDA VSSA ENV VPA ISNS IB_OTA IB_BUF IB_SNS LA_EN OTAO BUFI FNA FNB FPA FPB MI MIK SDP SDPI SDN
+ SDNI
* reference divider (ENV)
XRT1 ENV INP VSSA sky130_fd_pr__res_high_po W=4 L=66 mult=1 m=1
XRB1 INP VSSA VSSA sky130_fd_pr__res_high_po W=4 L=66 mult=1 m=1
XCT1 ENV INP sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1 m=1
* feedback divider (VPA), matched to the reference divider
XRT2 VPA INN VSSA sky130_fd_pr__res_high_po W=4 L=66 mult=1 m=1
XRB2 INN VSSA VSSA sky130_fd_pr__res_high_po W=4 L=66 mult=1 m=1
XCT2 VPA INN sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1 m=1
* two-stage Miller OTA -> class-AB composite buffer (kv_ota drives the buffer's middle input)
XOTA VDDA VSSA INP INN OTAO IB_OTA LA_EN kv_ota
XBUF VDDA VSSA BUFI VPA PG NG IB_BUF LA_EN FNA FNB FPA FPB MI MIK kv_buf
* 1:1000 replica sense: ISNS = i_a/N into the integrator node
XSNS VDDA VSSA PG NG VPA ISNS IB_SNS LA_EN SDP SDPI SDN SDNI kv_sense
.ends kv_core_open

.subckt kv_core VDDA VSSA ENV VPA ISNS IB_OTA IB_BUF IB_SNS LA_EN
XL VDDA VSSA ENV VPA ISNS IB_OTA IB_BUF IB_SNS LA_EN OTAO OTAO VPA VPA VPA VPA MI MI SDP SDP SDN SDN
+ kv_core_open
.ends kv_core
