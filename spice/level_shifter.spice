* ------------------------------------------------------------
* level_shifter.spice  1.8 V to VIN latch with supply clamp
* ------------------------------------------------------------

.subckt level_shifter VIN VDD18 GND VDD18_OK IN OUT

* ------------------------------------------------------------
* Input inverter on VDD18
* ------------------------------------------------------------
xmp_input  in_bar IN VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ weak at 1.62 V, ss_cold
xmn_input  in_bar IN GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------
* Latch
* ------------------------------------------------------------
* The set pull-down runs through an enable device gated by VDD18_OK. With
* VDD18 between 1.0 and 1.5 V the clamp alone would fight a half-on set
* device, so the enable opens that path instead.
xmn_set    set_mid  IN       GND     GND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ beats PMOS at 1.62 V
xmn_enable latch_n  VDD18_OK set_mid GND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ full VIN gate drive
xmn_reset  latch_p  in_bar   GND     GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ beats PMOS at 1.62 V

* The PMOS on latch_n is twice as wide as its partner and latch_p carries
* extra capacitance, so an unclamped power-up still settles with OUT low.
xmp_hold_n latch_n  latch_p  VIN     VIN sky130_fd_pr__pfet_g5v0d10v5 w=1   l=2 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ powers up high
xmp_hold_p latch_p  latch_n  VIN     VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ weak, easy to flip
xc_skew    latch_p  GND      sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ power-up skew

* ------------------------------------------------------------
* Supply clamp
* ------------------------------------------------------------
xmp_ok_bar ok_bar   VDD18_OK VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58
xmn_ok_bar ok_bar   VDD18_OK GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn_clamp  latch_p  ok_bar   GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2   l=0.5 ad=0.58  as=0.58  pd=4.58 ps=4.58

* ------------------------------------------------------------
* Output inverter
* ------------------------------------------------------------
xmp_out    OUT      latch_n  VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 ad=0.58  as=0.58  pd=4.58 ps=4.58
xmn_out    OUT      latch_n  GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58

* ------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------
cwire_in   IN       GND 10f
cwire_ok   VDD18_OK GND 10f
cwire_out  OUT      GND 10f

.ends level_shifter
