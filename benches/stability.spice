high-side sensor loop gain at the upper trip
* ------------------------------------------------------------
* stability.spice  sensor loop gain by Tian's probe
* ------------------------------------------------------------

.include $ROOT/spice/high_side_sensor.spice

* ------------------------------------------------------------
* Supply, sense drop and reference
* ------------------------------------------------------------

vsupply  supply  0    {vdd}
rsupply  supply  VIN  20m
csupply  VIN     0    10u
vsense   VIN     CS   0.21
vref     refsrc  0    0.21
rref     refsrc  REF  10k

* ------------------------------------------------------------
* Bias, sensor with its loop broken, comparator load
* ------------------------------------------------------------

xbias    VIN  0     VBP  VBPC  VBN   VBNC                   bias_reference
xfront   VIN  CS    0    VBN   VBNC  A     D                sensor_front
xoutput  VIN  A     GATE ISNS  0                            sensor_output
cisns    ISNS 0     20f
xcmp     VIN  0     VBP  VBPC  VBN   REF   ISNS  VIN  VIN  VIN  COMP  HYS  hysteretic_comparator

* Tian probe between D and the gate of M3
vprobe   GATE  D     dc 0 ac 1
iprobe   0     GATE  dc 0 ac 0

* ------------------------------------------------------------
* Two ac runs and the loop gain
* ------------------------------------------------------------

.control
ac dec 40 10 10g
let tv = -v(D)/v(GATE)
set voltage_run = "$curplot"

alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 10g
let ix = i(vprobe)

* voltage and current return ratios combined
let ti   = ix/(1 - ix)
let tv   = {$voltage_run}.tv
let loop = (tv*ti - 1)/(tv + ti + 2)

* A loop that never falls through 0 dB fails the measure. Every line
* after it then errors, so no value is printed.
let loop_db    = db(loop)
let loop_phase = 180*cph(loop)/pi
meas ac ugf   when loop_db=0 fall=1
meas ac phase find loop_phase at=ugf
let pm_deg  = 180 + phase
let ugf_mhz = ugf/1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
.endc

.end
