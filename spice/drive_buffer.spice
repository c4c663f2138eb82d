* ------------------------------------------------------------
* drive_buffer.spice  gated DRV buffer into the switch driver
* ------------------------------------------------------------

.subckt drive_buffer VIN GND COMP DRV_EN VIN_OK DRV

* ------------------------------------------------------------
* Gate
* ------------------------------------------------------------
* COMP takes the NMOS next to the output, because it is the late input.
* VIN_OK and DRV_EN are static while COMP switches.
xmp_gate_comp   gated    COMP   VIN      VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_gate_enable gated    DRV_EN VIN      VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_gate_vin_ok gated    VIN_OK VIN      VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_gate_comp   gated    COMP   gate_mid GND sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ stack of three, 1.5 times wider
xmn_gate_enable gate_mid DRV_EN gate_low GND sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn_gate_vin_ok gate_low VIN_OK GND      GND sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ------------------------------------------------------------
* Inverter chain
* ------------------------------------------------------------
xmp_first  first  gated  VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=3    l=0.5 ad=0.87 as=0.87 pd=6.58  ps=6.58  $ taper 3.5
xmn_first  first  gated  GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1.2  l=0.5 ad=0.35 as=0.35 pd=2.98  ps=2.98
xmp_second second first  VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10   l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58  $ taper 3.5
xmn_second second first  GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5 ad=1.16 as=1.16 pd=8.58  ps=8.58
xmp_out    DRV    second VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=35   l=0.5 ad=10.15 as=10.15 pd=70.58 ps=70.58  $ 1 pF in a few ns
xmn_out    DRV    second GND GND sky130_fd_pr__nfet_g5v0d10v5 w=14   l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ 2.5 to 1 for NMOS mobility

* ------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------
cwire_comp   COMP   GND 10f
cwire_enable DRV_EN GND 10f
cwire_vin_ok VIN_OK GND 10f
cwire_drv    DRV    GND 20f

.ends drive_buffer
