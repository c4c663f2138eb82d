* ------------------------------------------------------------
* bias_reference.spice  self-biased cascode current reference
* ------------------------------------------------------------

.subckt bias_reference VIN GND VBP VBPC VBN VBNC

* ------------------------------------------------------------
* Core mirrors
* ------------------------------------------------------------

* pmos mirror, wide-swing diode on the right
xmp1    left_p   VBP   VIN      VIN  sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10 ad=2.9  as=2.9  pd=20.58 ps=20.58  $ unit pmos source
xmpc1   VBN      VBPC  left_p   VIN  sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2  ad=2.9  as=2.9  pd=20.58 ps=20.58  $ unit pmos cascode
xmp2    right_p  VBP   VIN      VIN  sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10 ad=2.9  as=2.9  pd=20.58 ps=20.58  $ unit pmos source
xmpc2   VBP      VBPC  right_p  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2  ad=2.9  as=2.9  pd=20.58 ps=20.58  $ unit pmos cascode

* nmos unit side, wide-swing diode
xmnc1   VBN      VBNC  left_n   GND  sky130_fd_pr__nfet_g5v0d10v5 w=5  l=2  ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit nmos cascode
xmn1    left_n   VBN   GND      GND  sky130_fd_pr__nfet_g5v0d10v5 w=5  l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit nmos source

* nmos side of four units, degenerated
xmnc2a  VBP      VBNC  right_n  GND  sky130_fd_pr__nfet_g5v0d10v5 w=5  l=2  ad=1.45 as=1.45 pd=10.58 ps=10.58  $ K = 4
xmnc2b  VBP      VBNC  right_n  GND  sky130_fd_pr__nfet_g5v0d10v5 w=5  l=2  ad=1.45 as=1.45 pd=10.58 ps=10.58
xmnc2c  VBP      VBNC  right_n  GND  sky130_fd_pr__nfet_g5v0d10v5 w=5  l=2  ad=1.45 as=1.45 pd=10.58 ps=10.58
xmnc2d  VBP      VBNC  right_n  GND  sky130_fd_pr__nfet_g5v0d10v5 w=5  l=2  ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn2a   right_n  VBN   degen    GND  sky130_fd_pr__nfet_g5v0d10v5 w=5  l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ K = 4
xmn2b   right_n  VBN   degen    GND  sky130_fd_pr__nfet_g5v0d10v5 w=5  l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn2c   right_n  VBN   degen    GND  sky130_fd_pr__nfet_g5v0d10v5 w=5  l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn2d   right_n  VBN   degen    GND  sky130_fd_pr__nfet_g5v0d10v5 w=5  l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58

* degeneration, sets 10 uA
xr1     degen    rmid1    GND  sky130_fd_pr__res_high_po w=1 l=23.9  $ tuned for 10 uA at tt
xr2     rmid1    rmid2    GND  sky130_fd_pr__res_high_po w=1 l=23.9
xr3     rmid2    GND      GND  sky130_fd_pr__res_high_po w=1 l=23.9

* ------------------------------------------------------------
* Cascode gate lines
* ------------------------------------------------------------

xmpb    VBNC     VBP   VIN      VIN  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=10 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ 2 uA feed
xmnb    VBNC     VBNC  GND      GND  sky130_fd_pr__nfet_g5v0d10v5 w=0.48 l=20 ad=0.14 as=0.14 pd=1.54  ps=1.54   $ weak diode, 0.9 V across unit
xmna    VBPC     VBN   GND      GND  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=10 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ 2 uA feed
xmpa    VBPC     VBPC  VIN      VIN  sky130_fd_pr__pfet_g5v0d10v5 w=0.9  l=20 ad=0.26 as=0.26 pd=2.38  ps=2.38   $ weak diode, 1.0 V across unit

* ------------------------------------------------------------
* Start-up
* ------------------------------------------------------------

* The pull-up stack never turns off and draws about 0.7 uA. It is kept
* this weak because it counts against the 21 uA of the core.
xms1    stack1   GND   VIN      VIN  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42  ps=1.42   $ weak pull-up
xms2    stack2   GND   stack1   VIN  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42  ps=1.42
xms3    stack3   GND   stack2   VIN  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42  ps=1.42
xms4    stack4   GND   stack3   VIN  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42  ps=1.42
xms5    stack5   GND   stack4   VIN  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42  ps=1.42
xms6    kick     GND   stack5   VIN  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42  ps=1.42
xmsn    kick     VBN   GND      GND  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=2  ad=0.58 as=0.58 pd=4.58  ps=4.58   $ run sense
xmsk    VBP      kick  VBN      GND  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=1  ad=0.29 as=0.29 pd=2.58  ps=2.58   $ kick VBP into VBN

* ------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------

cvin    VIN      GND   20f
cvbp    VBP      GND   20f
cvbpc   VBPC     GND   20f
cvbn    VBN      GND   20f
cvbnc   VBNC     GND   20f

.ends bias_reference
