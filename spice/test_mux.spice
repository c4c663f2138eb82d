* ------------------------------------------------------------
* test_mux.spice  COMP or HYS to the 1.8 V TESTOUT pin
* ------------------------------------------------------------

.subckt test_mux VIN VDD18 GND COMP HYS SEL TESTOUT

* ------------------------------------------------------------
* Input inverters
* ------------------------------------------------------------
* Both data inputs are inverted here, so the inverter on VDD18 restores
* their true polarity at TESTOUT.
xmp_comp_bar comp_bar COMP VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_comp_bar comp_bar COMP GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_hys_bar  hys_bar  HYS  VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_hys_bar  hys_bar  HYS  GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_sel_bar  sel_bar  SEL  VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_sel_bar  sel_bar  SEL  GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------
* Transmission gates
* ------------------------------------------------------------
xmn_pass_comp selected sel_bar comp_bar GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives 70 fF gate
xmp_pass_comp selected SEL     comp_bar VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_pass_hys  selected SEL     hys_bar  GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_pass_hys  selected sel_bar hys_bar  VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------
* TESTOUT driver on VDD18
* ------------------------------------------------------------
* The gate swings to VIN, above this PMOS source and well, which only turns
* it further off. Both devices are 5 V parts for that reason.
xmp_testout TESTOUT selected VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ 5 pF at 1.62 V
xmn_testout TESTOUT selected GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ full VIN gate drive

* ------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------
cwire_comp    COMP    GND 10f
cwire_hys     HYS     GND 10f
cwire_sel     SEL     GND 10f
cwire_testout TESTOUT GND 20f

.ends test_mux
