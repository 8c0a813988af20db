* kv_top: the Kabvolt macro (architecture, "Ports of the macro" and "Blocks and budgets").
* Hand-written SPICE above the xschem leaf cells; kv_core is itself SPICE above kv_ota, kv_buf and
* kv_sense. The sequencer kv_seq is the gate netlist that Yosys makes from rtl/kv_seq.sv.
* Capacitors named Cw* are estimated wire loads of the long nets (the blocks are not drawn yet),
* not designed parts; every designed resistor and capacitor is the kit's.
*
* Ports: VDDA VSSA  analog supply (1.71-1.89 V)     VDDP VSSP  power stage supply (own pins)
*        ENV  envelope in (0.3-1.4 V, 50 ohm source) CLK  10 MHz clock    IBIAS  10 uA sunk
*        EN   enable (low = power-down)              VPA  PA supply out   VSW  switching node
*        READY  high once the wake-up sequence has finished
.subckt kv_top VDDA VSSA VDDP VSSP ENV CLK IBIAS EN VPA VSW READY

* Bias: IBIAS behind a switch, one 10 uA sink a block.
XBIAS VDDA VSSA IBIAS bias_en ib_ota ib_buf ib_sns ib_int ib_ramp ib_cmp ib_zc ib_clk kv_bias

* Linear amplifier with its sense replica; ISNS lands on the integrator's node VC. Its loop taps
* are joined here, at the core's edge: OTAO to BUFI, FL to VPA, MI to MIK, SDPI to SDP, SDNI to SDN.
XCORE VDDA VSSA ENV VPA vc ib_ota ib_buf ib_sns la_en otao otao VPA mi mi sdp sdp sdn sdn kv_core

* Current loop: integrator, ramp, PWM comparator, drivers and power switches.
XINT  VDDA VSSA vc ENV int_pre ib_int la_en kv_integ
XRAMP VDDA VSSA CLK sw_en ramp ib_ramp kv_ramp
XCMP  VDDA VSSA vc ramp pwm sw_en ib_cmp kv_cmp
XDRV  VDDP VSSP VDDA VSSA pwm sw_en ls_on VSW zc ib_zc kv_drv

* Wake-up and power-down sequencer (kit standard cells on VDDA).
XSEQ  VDDA VSSA CLK EN zc lost bias_en la_en int_pre sw_en ls_on READY kv_seq

* Clock-loss timer: lost after about 300 ns with no CLK edge (the sequencer then holds VPA
* with the linear amplifier and stops the switcher).
XCLK  VDDA VSSA CLK bias_en ib_clk lost kv_clkdet

* On-core decoupling. VDDA: 100 pF of MIM (56 units of 30 um x 30 um, about 1.8 pF each) behind
* a 4 ohm poly resistor: with the supply's and the ground's leads (2 nH in all) an undamped 100 pF
* rings at 350 MHz with a Q of about 20 after every logic edge; sqrt(2 nH / 100 pF) = 4.5 ohm
* damps it.
XCDA vdda_d VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=56
XRDA VDDA vdda_d sky130_fd_pr__res_generic_po w=12 l=1
* VDDP: 200 pF of MIM behind a 3 ohm poly resistor (sqrt(2 nH / 200 pF) = 3.2 ohm of damping),
* and 1 nF of thin-oxide NMOS gate straight across the rails (3000 units of 5 x 8 um, about
* 0.12 mm2). The high side's hard turn-on after the dead time draws 10-20 pC in under a
* nanosecond: with the damped MIM alone VDDP and VSSP bounced by 270 mV pp, and the substrate
* carried a fifth of it into VSSA and VPA (21.5 mV pp ripple at tt against 11.0 mV with the NMOS
* decap). The 1 nF rings with the leads at about 100 MHz with a Q near 3, which the MIM branch
* damps further.
XCDP vddp_d VSSP sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=112
XRDP VDDP vddp_d sky130_fd_pr__res_generic_po w=16 l=1
XCDM VSSP VDDP VSSP VSSP sky130_fd_pr__nfet_01v8 L=8 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=3000

* Estimated wire loads (about 0.15 fF/um of metal 2-3 to substrate, lengths from the floorplan
* guess of a 600 um x 400 um macro).
Cw_vpa  VPA  VSSA 1p
Cw_vsw  VSW  VSSP 1p
Cw_vc   vc   VSSA 50f
Cw_ramp ramp VSSA 50f
Cw_pwm  pwm  VSSA 50f
Cw_env  ENV  VSSA 100f
.ends kv_top
