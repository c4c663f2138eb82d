bias_reference: unit-load currents against temperature and VIN at tt
* ------------------------------------------------------------
* bias_reference.spice  reference alone, temperature and VIN sweeps
* ------------------------------------------------------------
* Run from the project root: ngspice -b benches/bias_reference.spice
* The kit needs ngbehavior=hsa (spinit of the kit, copied to .spiceinit).

* ------------------------------------------------------------
* Kit models, typical corner
* ------------------------------------------------------------
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.include spice/bias_reference.spice
.option method=gear
.temp 27

* ------------------------------------------------------------
* Reference and unit loads
* ------------------------------------------------------------
vin     VIN  0  5.0
xref    VIN  0  VBP VBPC VBN VBNC  bias_reference

* PMOS unit load as in the start-up bench, drain near the comparator tails
xload_p       load_p   VBP   VIN     VIN  sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10 ad=2.9  as=2.9  pd=20.58 ps=20.58
xload_p_cas   load_pc  VBPC  load_p  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2  ad=2.9  as=2.9  pd=20.58 ps=20.58
vload_p       load_pc  0     1.3

* NMOS unit load, cascode density of the sensor sinks
xload_n       load_n   VBN   0       0    sky130_fd_pr__nfet_g5v0d10v5 w=5  l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xload_n_cas   load_nc  VBNC  load_n  0    sky130_fd_pr__nfet_g5v0d10v5 w=5  l=2  ad=1.45 as=1.45 pd=10.58 ps=10.58
vload_n       VIN      load_nc  0

.control
set num_threads=1
save i(vload_p) i(vload_n) i(vin)

op
let unit_p_ua = i(vload_p)*1e6
let unit_n_ua = i(vload_n)*1e6
let supply_ua = (-i(vin) - i(vload_n))*1e6 - unit_p_ua
print unit_p_ua unit_n_ua supply_ua

* temperature sweep at 5.0 V
dc temp -40 105 5
let unit_p_ua = i(vload_p)*1e6
print unit_p_ua

* VIN sweep at 27 C
dc vin 4.5 5.5 0.1
let unit_p_ua = i(vload_p)*1e6
let unit_n_ua = i(vload_n)*1e6
print unit_p_ua unit_n_ua
.endc
.end
