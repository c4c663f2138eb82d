* ------------------------------------------------------------
* logic_supply_monitor.spice  VDD18-present detector, VIN domain
* ------------------------------------------------------------

.subckt logic_supply_monitor VIN VDD18 GND VBP VDD18_OK

* ------------------------------------------------------------
* Detector
* ------------------------------------------------------------
* The bias PMOS is two L=10 devices in series, so it sources about half of a
* single W=0.5 mirror and the block stays under 1 uA at 1.7 times bias.
xmp_source_top    stack  VBP   VIN    VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ narrowest bias mirror
xmp_source_bottom sense  VBP   stack  VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ series, halves current
xmn_detect        sense  VDD18 source GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ long L centres the trip

* The bias current is highest where the NMOS threshold is lowest. The long
* NMOS overdrive and the drop on this resistor both grow with that current,
* which keeps the trip near 1.25 V from ss_cold to ff_hot.
xr_degen          source GND   GND    sky130_fd_pr__res_high_po w=0.35 l=150  $ 150 kohm, 50 mV at tt

* Power-up hold
* While the reference is still starting, VBP sits at VIN and nothing drives
* the sense node. The capacitor carries it up with VIN so VDD18_OK stays low.
xc_hold           sense  VIN    sky130_fd_pr__cap_mim_m3_1 w=4 l=4  $ small, keeps fall under 1 us

* ------------------------------------------------------------
* Output inverters
* ------------------------------------------------------------
xmp_first   first    sense  VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ long L limits crowbar
xmn_first   first    sense  GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ long L limits crowbar
xmp_second  second   first  VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ squares the slow edge
xmn_second  second   first  GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_out     VDD18_OK second VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives four clamps
xmn_out     VDD18_OK second GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------
cwire_vdd18 VDD18    GND 10f
cwire_vbp   VBP      GND 10f
cwire_ok    VDD18_OK GND 20f

.ends logic_supply_monitor
