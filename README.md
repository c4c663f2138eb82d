# dip_led_current_sense

dip_led_current_sense is the hysteretic current-sense and control IP of a 5 V buck LED driver, built on the 5 V devices of SKY130 (g5v0d10v5). It holds the average LED current at 1.000 A within 4 % over VIN 4.5 to 5.5 V, process and -40 to 105 C. A cascode high-side sensor turns the drop on the 0.2 ohm sense resistor into a current ISNS. The comparator converts ISNS back to a voltage on R4 + R5 and compares it with a single 210 mV reference, and its own output shorts R5 through M10 while the switch is on. The two trip points at the sense resistor are therefore 210 mV and 190 mV (1.05 A and 0.95 A), set by ratios of like resistors. A SystemVerilog controller on the 1.8 V supply enters a production test mode on a serial code, forces each hysteresis state and routes it to TESTOUT.

## 1. Block diagram

```
 VIN ──┬── Rsense 0.2 ohm ──┬── CS ── LED ── 56 uH ── SW ── switch ── GND
       │                    │                          └── Schottky to VIN
 ┌─────┴────────────────────┴──────────── led_current_sense ─────────────┐
 │ bias_reference ── VBP VBPC VBN VBNC ──┐                               │
 │                                       v                               │
 │ high_side_sensor (VIN, CS) ── ISNS ─> hysteretic_comparator <── REF   │
 │      ^ VBNC_RUN                       │  R4, R5, M10 (HYS)   ^ RUN    │
 │      └──────────── standby_control ───┼──────────────────────┘        │
 │                       │ DRV_EN_RUN    ├─ COMP ─> drive_buffer ────────┼─> DRV ─> switch driver
 │                       └───────────────┼──────────> ^    ^ VIN_OK      │
 │ vin_monitor (VIN/20 against REF) ─────┼──────────────────┘            │
 │                                       └─ COMP, HYS ─> test_mux ───────┼─> TESTOUT
 │ logic_supply_monitor ── VDD18_OK ─> level_shifter x4                  │
 └──────────────────────────────────────────^────────────────────────────┘
                 DRV_EN FORCE_EN FORCE_VAL SEL (1.8 V)
 TCK TM RSTN DIM ──> test_controller (SystemVerilog, VDD18)
```

DRV is COMP and DRV_EN and VIN_OK. The lockout `vin_monitor` compares VIN/20 with REF, so VIN_OK rises near 4.2 V at nominal, with a wide spread under mismatch, and falls about 0.3 V lower. It stays low wherever its own bias has not started and below a floor of 2.0 V to 2.9 V taken from the bias, so a REF that is still rising cannot open it at low VIN; with REF absent the comparator holds COMP low. On a 10 mV/us ramp of VIN from 0 V through the board's 20 mohm and 10 uF this holds at the corners of the lock. At the crossings sf, -40 C with high passives (REF at 210 mV and at 0 V) and fs, 105 C with low passives (REF at 0 V), DRV rose once below the falling threshold. Once DRV_EN and FORCE_EN have both been low for 20 us to 75 us (longer than the inductor takes to drain), `standby_control` turns off the sensor's sinks and the comparator's tails, threshold replica and gain node, and holds DRV low through the wake-up when DIM rises again. The reference, the lockout, the VDD18 monitor and the level shifters stay on. The reference's start-up senses the core's own current and pulls the core up whenever it is low, without resting on leakage.

The pins of the analog top and of the controller are listed below.

| Pin | Domain | Direction | Function |
|---|---|---|---|
| VIN | 4.5 to 5.5 V | supply | supply of every analog block, high end of the sense resistor; DRV is locked out below about 4.2 V rising and 3.9 V falling at nominal, with a wide spread under mismatch |
| CS | VIN | input | low end of the sense resistor |
| GND | | supply | ground of both domains |
| REF | analog | input | 210 mV reference (10 kohm source on the bench), also the lockout's threshold |
| DRV | VIN | output | high turns the switch on; drives the switch driver, 1 pF at most |
| VDD18 | 1.62 to 1.98 V | supply | controller, level shifter inputs, TESTOUT buffer |
| DIM | 1.8 V | input | high enables regulation; low holds DRV low, allows test entry and, after 20 us to 75 us, enters standby |
| TCK | 1.8 V | input | test clock, 10 MHz at most, runs only during test |
| TM | 1.8 V | input | serial test code, sampled on the rising edge of TCK |
| RSTN | 1.8 V | input | controller reset, active low, asynchronous |
| TESTOUT | 1.8 V | output | selected test state, 5 pF load |

## 2. Results

Every figure below comes from the whole `signoff run signoff/dip_led_current_sense.toml` made by `.ci/run` on a clean clone on 2026-12-23 (commit bcd1037), with a read-only copy of the shared folder beside it and an empty HOME. In that configuration the sensor and the comparator are simulated from their extracted layouts (capacitance only), and every other block from its schematic; the column Source says so for each row. signoff's own table labels the analog rows "on the schematic" in that run. The model's rows take their parameters only from block runs at the same corner, and model_vs_loop runs the loop deck beside them. The worst value over the corners is given, with the corner where it fell. The table is written by `python3 -m dip_led_current_sense.results` from that run's `spec/values.csv`, which also writes the datasheet's tables.

<!-- results: begin -->
| Row | Figure | Limit | Worst value | At | Range | Status | Source |
|---|---|---|---|---|---|---|---|
| iavg | loop.iavg_a | 0.96 to 1.04 A | 0.9951 A | ff_cold, VIN 5.5 V | 0.9951 to 0.9959 A | met | extracted core |
| iavg_typical | loop.iavg_a | 0.96 to 1.04 A | 0.9957 A | tt, VIN 5.0 V |  | met | extracted core |
| offset_sigma | trip.vhi_mv | at most 2 mV | 1.744 mV | tt, sigma of 30 samples |  | met | extracted core |
| hysteresis | testmode.hys_mv | 17 to 23 mV | 19.62 mV | ff_hot | 19.62 to 19.81 mV | met | extracted core |
| trip_match | testmode.match_mv | at most 1 mV | 0.0023 mV | tt |  | met | extracted core |
| delay | delay.td_ns | at most 200 ns | 121.5 ns | ss_hot, VIN 5.5 V | 103.8 to 121.5 ns | met | extracted core |
| startup_bias | startup.bias_err_pct | at most 5 % | 0.2167 % | ss_hot, VIN 4.5 V | 0.006663 to 0.2167 % | met | extracted core |
| startup_drv | startup.drv_high_us | at most 50 us | 11.13 us | ff_cold, VIN 4.5 V | 10.55 to 11.13 us | met | extracted core |
| sensor_stability | stability.pm_deg | at least 45 deg | 51.88 deg | ff_hot | 51.88 to 55.82 deg | met | extracted core |
| quiescent | iq.iq_ua | at most 80 uA | 16.48 uA | tt |  | met | extracted core |
| quiescent_stretch | iq.iq_ua | at most 40 uA (stretch) | 16.48 uA | tt |  | met (stretch) | extracted core |
| model_agreement | model_vs_loop.agreement_pct | at most 1 % | 0.004318 % | tt, VIN 5.0 V |  | met | model against the loop, extracted core |
| model_error_stretch | model.error_pct | at most 2 % (stretch) | 0.5578 % | ff_cold | 0.4626 to 0.5578 % | met (stretch) | model, from block runs on the extracted core |
| logic_bench | logic.failures | at most 0 | 0 | tt |  | met | RTL in Icarus |
| logic_reset | logic.unknown_outputs | at most 0 | 0 | tt |  | met | RTL in Icarus |
| flow_setup_slack | flow.setup_slack_ns | at least 0 ns | 8.659 ns | tt |  | met | routed controller, OpenROAD |
| flow_hold_slack | flow.hold_slack_ns | at least 0 ns | 0.249 ns | tt |  | met | routed controller, OpenROAD |
| flow_route_violations | flow.route_violations | at most 0 | 0 | tt |  | met | routed controller, OpenROAD |
| supply_loss_stop (project) | supply.drv_stop_us | at most 1 us | 0.4763 us | ff_cold | 0.2204 to 0.4763 us | met | extracted core |
| supply_absent_pulses (project) | supply.drv_pulses | 0 | 0 | tt | 0 to 0 | met | extracted core |
| delay_lower (project) | delay.td_low_ns | at most 150 ns | 136.3 ns | ss_hot, VIN 4.5 V | 121.8 to 136.3 ns | met | extracted core |
| gate_overshoot (project) | delay.overshoot_mv | at most 100 mV | 47.32 mV | ss_cold, VIN 4.5 V | 23.74 to 47.32 mV | met | extracted core |
| model_error (project) | model.error_pct | at most 4 % | 0.5578 % | ff_cold | 0.4626 to 0.5578 % | met | model, from block runs on the extracted core |
| tester_verdict (project) | tester.verdict | at least 1 | 1 | tt | 1 to 1 | met | tester program on the extracted core |
| startup_bias_current (project) | startup.bias_ua | 5 to 20 uA | 7.325 uA | ff_cold | 7.325 to 15.82 uA | met | extracted core |
| restart_from_zero (project) | restart.restart_us | at most 20 us | 3.483 us | ff_cold | 0.8603 to 3.483 us | met | reference from its schematic |
| uvlo_rise (project) | uvlo.rise_v | 4.05 to 4.35 V | 4.216 V | ss_cold | 4.195 to 4.216 V | met | extracted core, lockout from its schematic |
| uvlo_hysteresis (project) | uvlo.hysteresis_v | 0.2 to 0.45 V | 0.2911 V | ff_hot | 0.2911 to 0.3151 V | met | extracted core, lockout from its schematic |
| uvlo_pulses (project) | uvlo.pulses | 0 | 0 | tt | 0 to 0 | met | extracted core, lockout from its schematic |
| uvlo_floor (project) | uvlo.floor_pulses | 0 | 0 | tt | 0 to 0 | met | extracted core, lockout from its schematic |
| uvlo_stop (project) | brownout.stop_us | at most 2 us | 0.8998 us | ss_cold | 0.6616 to 0.8998 us | met | extracted core, lockout from its schematic |
| brownout_resume (project) | brownout.resume_us | at most 50 us | 1.53 us | ss_cold | 1.172 to 1.53 us | met | extracted core, lockout from its schematic |
| quiescent_corners (project) | iq.iq_ua | at most 35 uA | 22.85 uA | ss_hot | 11.94 to 22.85 uA | met | extracted core |
| standby_wake (project) | wake.wake_us | at most 2 us | 1.008 us | ss_cold | 0.2474 to 1.008 us | met | extracted core |
| standby_runts (project) | wake.runts | 0 | 0 | tt | 0 to 0 | met | extracted core |
<!-- results: end -->

Every row of the specification and of the project is met at every corner of the lock, the stretch goals included (the quiescent current is 16.5 uA at tt in DIM-low standby). Both configurations ended in `SIGNOFF PASS`: the models configuration and the analog configuration `signoff/dip_led_current_sense_core.toml` (DRC, LVS, extraction, one row on each drawn cell and the planted layout fault). All six planted faults were caught: the start-up's pull devices held off (startup_bias), the earlier start-up whose kick rests on leakage (restart_from_zero), the lockout's hysteresis segment dropped (uvlo_hysteresis), the controller's key matched one bit short (logic_bench), a first-stage comparator load drawn narrow on one side (model_error, at every corner) and the n-well of M3 tied to its drain in the layout (lvs, core configuration). The pytest suite ran 141 tests with one listed miss (the borderline part of the production test). The crossings outside CI are in `doc/crossings.rst` (`make crossings` at commit 18b994f, extracted core). Three cases miss there and stand in `signoff/pending`: delay_lower at ss, 105 C with high passives (166.7 ns), one DRV pulse under 3.6 V with REF at 0 V at sf, -40 C, and a loop run that timed out at ff, 105 C with low passives and VIN 5.0 V, before the loop deck's step was held to 4 ns. Single runs of a 10 mV/us ramp of VIN from 0 V to 5 V through the board, outside the project's benches and on the circuit signed off at commit bcd1037, miss three more cases, which stand in `signoff/pending` with no attempt made: DRV rose once below the lockout's falling threshold at sf, -40 C with high passives, with REF at 210 mV (at VIN 2.02 V) and with REF at 0 V, and at fs, 105 C with low passives with REF at 0 V (at VIN 2.75 V). The DIM glitch and the VIN dips are in `doc/board_cases.rst`, and the PWM dimming runs in `doc/dimming.rst` (t_min 32.5 us at tt, 0.5 us more than before standby). The datasheet is `doc/datasheet.rst`.

The figure below shows the inductor current and DRV at tt and VIN 5.0 V, from `make loop`.

![Inductor current and DRV at tt, VIN 5.0 V](doc/plots/loop_tt_5v0.png)

The drawn core (sensor_front, sensor_output and hysteretic_comparator) is shown below.

![Layout of the core](doc/plots/core_layout.png)

The whole `.ci/run` of that clean clone took 1798 s of wall time on 8 cores, against the aim of 30 minutes, while one `make loop` and one wake run went on beside it. The sign-off of the models configuration took most of it (spec 946 s, the five circuit faults rerun at every corner 782 s).

## 3. Commands

The main job simulates the whole converter at the typical corner, prints the average LED current and writes `build/loop.png` with the inductor current and DRV:

    make loop

The tests are the project's pytest suite, the whole `signoff run` on every configuration in `signoff/`, and the list of open items. This is what `.ci/run` calls after installing what it needs:

    make check

While designing, one bench at one corner is run by `make sim BENCH=delay CORNER=ss_cold`. The layout is drawn by `make layout`, and `make crossings` runs the short benches at the crossings outside CI and writes `doc/crossings.rst`. `make dimming` measures the minimum DIM-high time at every corner and the PWM dimming curve outside CI, and writes `doc/dimming.rst` with `doc/plots/dimming.png`. `make records` runs the model bench at the five corners of the lock and at the typical process over temperature, three runs at a time outside CI, and writes the model's datasheet curves and tables to `doc/records.rst` and `doc/plots/`. `make mismatch` gives the trips' midpoint and hysteresis over the 30 mismatch samples, and `make delay_terms` regenerates the production tester's delay terms (`model/delay_terms.toml`) from the model at tt after a change to the circuit or the board. `make logic` runs the controller's self-checking testbench and reset test in Icarus. `make board_cases` runs the 100 ns DIM glitch and the VIN dips to 2.5 V and 1.0 V on the whole converter at tt outside CI and writes `doc/board_cases.rst`, and `make uvlo_plot` draws VIN, VIN_OK and DRV on the lockout's slow ramp into `doc/plots/uvlo_tt.png`. `make headroom CORNER=ss_hot` prints VDS, VDSAT and their difference for every tail and cascode of the reference, the sensor and the comparator in both comparator states, on the schematics, outside CI. The results table below is written by `python3 -m dip_led_current_sense.results` from a run's `spec/values.csv`, which also writes `doc/characteristics.rst` for the datasheet. The test controller is taken through the stock OpenROAD flow on sky130_fd_sc_hd by `make flow`, which is also the sign-off bench `flow`. It prints the worst setup and hold slack over the slow and fast Liberty corners with a 5 % derate, and the detailed router's violations.

## 4. Tools

The sign-off command `signoff` is required. It judges every bench against the specification's limits, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`, which CI prints. The simulations need ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13 (the controller runs as its RTL through d_cosim), the SKY130 PDK under `PDK_ROOT`, Magic, Netgen and KLayout for the layout, OpenROAD-flow-scripts with OpenROAD and Yosys for the controller's flow (`FLOW_HOME`, by default `/opt/orfs/flow`), GNU make, and Python 3.11 with numpy and pytest (matplotlib for the plots, which the plotting targets install).

## 5. Repository

| Folder | Content |
|---|---|
| `spice/` | one subcircuit a file, and the analog top `led_current_sense` |
| `rtl/` | the test controller |
| `flow/` | the controller's flow configuration, constraints and report script |
| `layout/` | the Magic script of the drawn core, its picture, and the RC extraction of M10's loop (`make m10_loop`, outside CI) |
| `benches/` | the sign-off decks, the board parts and the controller's cosimulation |
| `dip_led_current_sense/` | the loop model and its block runs, the production tester, waveform measurements, the test-code generator, the records, dimming and mismatch reports, and the results tables |
| `signoff/` | the sign-off configuration, the locked limits and the open list |
| `doc/` | datasheet, design review table, design notes, records, dimming and crossing reports, plots |
| `tests/` | pytest tests, the controller's SystemVerilog testbenches and the planted faults |
| `model/` | the tester's delay terms, generated by `make delay_terms` |
