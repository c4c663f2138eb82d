* ------------------------------------------------------------
* standby_control.spice  DIM-low standby timer and wake gate
* ------------------------------------------------------------

.subckt standby_control VIN GND VBN VBNC DRV_EN FORCE_EN RUN DRV_EN_RUN VBNC_RUN

* ------------------------------------------------------------
* Idle: both enables low
* ------------------------------------------------------------
xmp_idle_a idle_mid DRV_EN   VIN      VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_idle_b idle     FORCE_EN idle_mid VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_idle_a idle     DRV_EN   GND      GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_idle_b idle     FORCE_EN GND      GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------
* Standby timer
* ------------------------------------------------------------
* The timer node is held at VIN while either enable is high and is run
* down by a copy of the sink bias once both are low.
xmp_timer_reset timer    idle      VIN       VIN sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 ad=0.58  as=0.58  pd=4.58 ps=4.58
xmn_timer_gate  timer    idle      timer_s1  GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn_timer_1     timer_s1 VBN       timer_s2  GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20  ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 1/320 of VBN density, about 60 nA
xmn_timer_2     timer_s2 VBN       timer_s3  GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20  ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn_timer_3     timer_s3 VBN       timer_s4  GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20  ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn_timer_4     timer_s4 VBN       timer_s5  GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20  ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn_timer_5     timer_s5 VBN       timer_s6  GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20  ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn_timer_6     timer_s6 VBN       timer_s7  GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20  ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn_timer_7     timer_s7 VBN       timer_s8  GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20  ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn_timer_8     timer_s8 VBN       GND       GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20  ad=0.145 as=0.145 pd=1.58 ps=1.58
xc_timer        timer    GND       sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5  $ 0.61 pF, 20 us at ss_hot

* The detector is a plain inverter near 0.4 VIN. A threshold one PMOS
* threshold below VIN rose at the cold corners, where the bias copy is
* lowest, and spread the delay from 20 to 69 us.
xmp_expired expired_a timer     VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ long, little crowbar on the slow ramp
xmn_expired expired_a timer     GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_exp_b   expired_b expired_a VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_exp_b   expired_b expired_a GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5  l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp_exp     expired   expired_b VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_exp     expired   expired_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5  l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------
* RUN = not (idle and expired)
* ------------------------------------------------------------
xmp_run_a RUN     idle    VIN     VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_run_b RUN     expired VIN     VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_run_a RUN     idle    run_mid GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_run_b run_mid expired GND     GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

xmp_run_bar run_b RUN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58
xmn_run_bar run_b RUN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------
* Wake delay
* ------------------------------------------------------------
* The wake node is held at VIN in standby and run down by a bias copy
* once RUN rises. The enable to the drive buffer waits for it, so DRV
* stays low while the sensor and the comparator settle.
xmp_wake_reset wake   RUN  VIN    VIN sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58
xmn_wake_gate  wake   RUN  wake_s GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn_wake_sink  wake_s VBN  GND    GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20  ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 1/5 of VBN density, about 0.5 uA
xc_wake        wake   GND  sky130_fd_pr__cap_mim_m3_1 w=9 l=9  $ 0.16 pF, the sensor settles in 0.2 us

xmp_ready   ready_a wake    VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2    l=1   ad=0.58  as=0.58  pd=4.58 ps=4.58
xmn_ready   ready_a wake    GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_ready_b ready_b ready_a VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58
xmn_ready_b ready_b ready_a GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5  l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp_ready_c ready   ready_b VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58
xmn_ready_c ready   ready_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5  l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------
* Gated enable to the drive buffer
* ------------------------------------------------------------
xmp_gate_a gate_b   DRV_EN VIN      VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_gate_b gate_b   ready  VIN      VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_gate_a gate_b   DRV_EN gate_mid GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_gate_b gate_mid ready  GND      GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* A weak output slows the enable edge into the drive buffer. A fast edge
* coupled its gate node 104 mV past VIN at ss_cold.
xmp_gate_c DRV_EN_RUN gate_b VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1    l=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
xmn_gate_c DRV_EN_RUN gate_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* The fast fall of gate_b at a wake kicked DRV_EN_RUN 0.11 V below ground
* through the output devices (delay bench, ss_cold). A PMOS gate
* capacitor to VIN, inverted while the node is low, holds it.
xmp_gate_hold VIN DRV_EN_RUN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 25 fF

* ------------------------------------------------------------
* Sensor sink cascode line
* ------------------------------------------------------------
* Only the cascode gates are switched. They are small, so the shared
* line sees little charge at the wake, and the sink gates keep VBN.
xmn_vbnc_pass VBNC_RUN RUN   VBNC GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_vbnc_off  VBNC_RUN run_b GND  GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends standby_control
