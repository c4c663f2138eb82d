restart: reference restart from zero current with VIN static
* ------------------------------------------------------------
* restart.spice  reference restart from zero, VIN static
* ------------------------------------------------------------
.param vdd=5.0

* A stopped core must restart with VIN present and no solver leakage.
.option gmin=1e-15

* ------------------------------------------------------------
* Reference and unit load
* ------------------------------------------------------------
vin      VIN 0 {vdd}
xref     VIN 0 VBP VBPC VBN VBNC bias_reference

xmonitor      MONITOR  VBP   VIN     VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10
+              ad=2.9 as=2.9 pd=20.58 ps=20.58
xmonitor_cas  MONITOR2 VBPC  MONITOR VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
+              ad=2.9 as=2.9 pd=20.58 ps=20.58
vmonitor      MONITOR2 0 0

* sensor sink gates
cload_vbn   VBN   0 100f
cload_vbnc  VBNC  0 100f

* ------------------------------------------------------------
* Core held off through the operating point
* ------------------------------------------------------------
* Without uic the transient's operating point is solved with the NMOS
* gates held at GND and VIN at its dc value, and they are let go at t = 0.
.ic v(xref.ngate)=0 v(xref.ncas)=0

.control
set num_threads=1
save i(vmonitor)

* running point, solved without the hold
op
let run = i(vmonitor)
set run = "$&run"
let run_ua = $run*1e6
if run_ua lt 1
  echo "restart: the operating point without the hold is not running"
  quit 1
end
print run_ua

tran 10n 40u 0 20n
let held_ua = i(vmonitor)[0]*1e6
print held_ua
let error = abs(i(vmonitor)/$run - 1)

* The last step outside 5 % of the running point. A core that never
* restarts stays outside to the end of the run, so the figure is 40 us.
let outside = error gt 0.05
let restart_us = vecmax(time*outside)*1e6
print restart_us
.endc
