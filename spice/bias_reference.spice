* ------------------------------------------------------------
* bias_reference.spice  weak-inversion beta-multiplier bias reference
* ------------------------------------------------------------

.subckt bias_reference VIN GND VBP VBPC VBN VBNC

* ------------------------------------------------------------
* Core, 2.5 uA a branch
* ------------------------------------------------------------

* The NMOS pair runs in weak inversion with its bulk on GND, so the
* degeneration carries UT*ln(8) and the current is UT*ln(8)/R.

* pmos mirror, wide-swing diode on the right
xmp_left     left_p    pgate  VIN       VIN  sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=10 ad=0.73 as=0.73 pd=5.58  ps=5.58   $ density of the w=10 l=10 line devices
xmpc_left    ngate     VBPC   left_p    VIN  sky130_fd_pr__pfet_g5v0d10v5 w=5   l=5  ad=1.45 as=1.45 pd=10.58 ps=10.58  $ l=5, the l=2 bins have heavy impact ionization
xmp_right    right_p   pgate  VIN       VIN  sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=10 ad=0.73 as=0.73 pd=5.58  ps=5.58
xmpc_right   pgate     VBPC   right_p   VIN  sky130_fd_pr__pfet_g5v0d10v5 w=5   l=5  ad=1.45 as=1.45 pd=10.58 ps=10.58

* nmos unit, wide-swing diode
xmnc_left    ngate     ncas   left_n    GND  sky130_fd_pr__nfet_g5v0d10v5 w=40  l=2  ad=11.6 as=11.6 pd=80.58 ps=80.58
xmn_left     left_n    ngate  GND       GND  sky130_fd_pr__nfet_g5v0d10v5 w=40  l=2  ad=11.6 as=11.6 pd=80.58 ps=80.58  $ W/L 20, weak inversion at 2.5 uA

* nmos side of eight units, degenerated
xmnc_right   pgate     ncas   right_n   GND  sky130_fd_pr__nfet_g5v0d10v5 w=40  l=2  ad=11.6 as=11.6 pd=80.58 ps=80.58
xmn_right_a  right_n   ngate  degen     GND  sky130_fd_pr__nfet_g5v0d10v5 w=40  l=2  ad=11.6 as=11.6 pd=80.58 ps=80.58  $ K = 8
xmn_right_b  right_n   ngate  degen     GND  sky130_fd_pr__nfet_g5v0d10v5 w=40  l=2  ad=11.6 as=11.6 pd=80.58 ps=80.58
xmn_right_c  right_n   ngate  degen     GND  sky130_fd_pr__nfet_g5v0d10v5 w=40  l=2  ad=11.6 as=11.6 pd=80.58 ps=80.58
xmn_right_d  right_n   ngate  degen     GND  sky130_fd_pr__nfet_g5v0d10v5 w=40  l=2  ad=11.6 as=11.6 pd=80.58 ps=80.58
xmn_right_e  right_n   ngate  degen     GND  sky130_fd_pr__nfet_g5v0d10v5 w=40  l=2  ad=11.6 as=11.6 pd=80.58 ps=80.58
xmn_right_f  right_n   ngate  degen     GND  sky130_fd_pr__nfet_g5v0d10v5 w=40  l=2  ad=11.6 as=11.6 pd=80.58 ps=80.58
xmn_right_g  right_n   ngate  degen     GND  sky130_fd_pr__nfet_g5v0d10v5 w=40  l=2  ad=11.6 as=11.6 pd=80.58 ps=80.58
xmn_right_h  right_n   ngate  degen     GND  sky130_fd_pr__nfet_g5v0d10v5 w=40  l=2  ad=11.6 as=11.6 pd=80.58 ps=80.58

* degeneration
xr_degen_a   degen     degen_m  GND  sky130_fd_pr__res_high_po w=1 l=48  $ tuned for 10 uA in the unit load at tt
xr_degen_b   degen_m   GND      GND  sky130_fd_pr__res_high_po w=1 l=48

* ------------------------------------------------------------
* Core nmos cascode gate
* ------------------------------------------------------------

* A replica of the core cascode over three degeneration segments puts
* 3*UT*ln(8) across the core pair, about 0.23 V at tt.
xmp_ncas     ncas      pgate  VIN       VIN  sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=10 ad=0.73 as=0.73 pd=5.58  ps=5.58
xmn_ncas     ncas      ncas   ncas_r    GND  sky130_fd_pr__nfet_g5v0d10v5 w=40  l=2  ad=11.6 as=11.6 pd=80.58 ps=80.58
xr_ncas_a    ncas_r    ncas_m1  GND  sky130_fd_pr__res_high_po w=1 l=48
xr_ncas_b    ncas_m1   ncas_m2  GND  sky130_fd_pr__res_high_po w=1 l=48
xr_ncas_c    ncas_m2   ncas_m3  GND  sky130_fd_pr__res_high_po w=1 l=48
xr_ncas_d    ncas_m3   ncas_m4  GND  sky130_fd_pr__res_high_po w=1 l=48
xr_ncas_e    ncas_m4   ncas_m5  GND  sky130_fd_pr__res_high_po w=1 l=48
xr_ncas_f    ncas_m5   GND      GND  sky130_fd_pr__res_high_po w=1 l=48

* ------------------------------------------------------------
* VBP line
* ------------------------------------------------------------

* Four w=10 l=10 in series copy the unit load's own bin, since the
* kit's threshold depends on L.
xmn_vbp      vbp_n     ngate  GND       GND  sky130_fd_pr__nfet_g5v0d10v5 w=40  l=2  ad=11.6 as=11.6 pd=80.58 ps=80.58
xmnc_vbp     VBP       ncas   vbp_n     GND  sky130_fd_pr__nfet_g5v0d10v5 w=40  l=2  ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpc_vbp_a   VBP       VBPC   vbp_c1    VIN  sky130_fd_pr__pfet_g5v0d10v5 w=10  l=2  ad=2.9  as=2.9  pd=20.58 ps=20.58  $ four unit cascodes, l=8 at 2.5 uA
xmpc_vbp_b   vbp_c1    VBPC   vbp_c2    VIN  sky130_fd_pr__pfet_g5v0d10v5 w=10  l=2  ad=2.9  as=2.9  pd=20.58 ps=20.58
xmpc_vbp_c   vbp_c2    VBPC   vbp_c3    VIN  sky130_fd_pr__pfet_g5v0d10v5 w=10  l=2  ad=2.9  as=2.9  pd=20.58 ps=20.58
xmpc_vbp_d   vbp_c3    VBPC   vbp_top   VIN  sky130_fd_pr__pfet_g5v0d10v5 w=10  l=2  ad=2.9  as=2.9  pd=20.58 ps=20.58
xmp_vbp_a    vbp_top   VBP    vbp_s1    VIN  sky130_fd_pr__pfet_g5v0d10v5 w=10  l=10 ad=2.9  as=2.9  pd=20.58 ps=20.58  $ four units, l=40 at 2.5 uA
xmp_vbp_b    vbp_s1    VBP    vbp_s2    VIN  sky130_fd_pr__pfet_g5v0d10v5 w=10  l=10 ad=2.9  as=2.9  pd=20.58 ps=20.58
xmp_vbp_c    vbp_s2    VBP    vbp_s3    VIN  sky130_fd_pr__pfet_g5v0d10v5 w=10  l=10 ad=2.9  as=2.9  pd=20.58 ps=20.58
xmp_vbp_d    vbp_s3    VBP    VIN       VIN  sky130_fd_pr__pfet_g5v0d10v5 w=10  l=10 ad=2.9  as=2.9  pd=20.58 ps=20.58

* ------------------------------------------------------------
* VBN line
* ------------------------------------------------------------

* The diode is the sensor's sink, so the sink copies it exactly.
xmp_vbn      vbn_p     pgate  VIN       VIN  sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=10 ad=0.73 as=0.73 pd=5.58  ps=5.58
xmpc_vbn     VBN       VBPC   vbn_p     VIN  sky130_fd_pr__pfet_g5v0d10v5 w=5   l=5  ad=1.45 as=1.45 pd=10.58 ps=10.58
xmnc_vbn     VBN       VBNC   vbn_top   GND  sky130_fd_pr__nfet_g5v0d10v5 w=1.25 l=2 ad=0.36 as=0.36 pd=3.08  ps=3.08
xmn_vbn_a    vbn_top   VBN    vbn_mid   GND  sky130_fd_pr__nfet_g5v0d10v5 w=5   l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn_vbn_b    vbn_mid   VBN    GND       GND  sky130_fd_pr__nfet_g5v0d10v5 w=5   l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ------------------------------------------------------------
* Cascode gate lines
* ------------------------------------------------------------

xmp_vbnc     VBNC      pgate  VIN       VIN  sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=20 ad=0.73 as=0.73 pd=5.58  ps=5.58   $ 1.25 uA feed
xmn_vbnc_a   VBNC      VBNC   vbnc_mid  GND  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak diode, l=40
xmn_vbnc_b   vbnc_mid  VBNC   GND       GND  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

xmn_vbpc     vbpc_n    ngate  GND       GND  sky130_fd_pr__nfet_g5v0d10v5 w=20  l=2  ad=5.8  as=5.8  pd=40.58 ps=40.58  $ 1.25 uA feed
xmnc_vbpc    VBPC      ncas   vbpc_n    GND  sky130_fd_pr__nfet_g5v0d10v5 w=20  l=2  ad=5.8  as=5.8  pd=40.58 ps=40.58
xmp_vbpc     VBPC      VBPC   VIN       VIN  sky130_fd_pr__pfet_g5v0d10v5 w=0.7 l=20 ad=0.20 as=0.20 pd=1.98  ps=1.98   $ weak diode, 138 mV or more over VDSAT in the core pair and its cascode

* ------------------------------------------------------------
* Start-up
* ------------------------------------------------------------

* The sense pair copies a tenth of the left NMOS current out of start,
* cascoded by ncas, which sits at GND with the core stopped. With the core
* at zero, the chain lifts start and the pull devices drag pgate and VBPC
* down, from VIN 2.3 V up on a slow ramp. Once the core runs, the sense pair
* holds start within millivolts of GND, so the pull devices carry no
* current and the chain's subthreshold current is the only cost, 14 nA at ff, 105 C, 5.5 V.
xmp_chain_a  chain_a   chain_a  VIN      VIN  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ three diodes keep the chain subthreshold at 5.5 V
xmp_chain_b  chain_b   chain_b  chain_a  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp_chain_c  chain_c   chain_c  chain_b  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp_chain_d  start     GND      chain_c  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_sense    start     ncas     sense_m  GND  sky130_fd_pr__nfet_g5v0d10v5 w=4    l=2  ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 0.25 uA, three times the chain at its worst
xmn_sense_b  sense_m   ngate    GND      GND  sky130_fd_pr__nfet_g5v0d10v5 w=4    l=2  ad=1.16 as=1.16 pd=8.58 ps=8.58  $ a small copy leaks little into start at zero
xms_pgate    pgate     start    GND      GND  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4  ad=0.12 as=0.12 pd=1.42 ps=1.42
xms_vbpc     VBPC      start    GND      GND  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4  ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------

cvin    VIN      GND   20f
cvbp    VBP      GND   20f
cvbpc   VBPC     GND   20f
cvbn    VBN      GND   20f
cvbnc   VBNC     GND   20f

.ends bias_reference
