===========================================
dip_led_current_sense design review
===========================================

The plan was reviewed before any design work by reviewers who had no part in
it and read only the specification and the plan. Each finding below was shown
with a failing case, and the plan was fixed before the first circuit. A second
reading of the plan later added finding S1. The first circuit was then reviewed
as built, with its benches run at the crossings of the specification's ranges
(findings F1 to F8), and the plan as changed by that review was read once more
(findings C1 to C3). The signed-off core was reviewed again with its
netlists, layout script and benches, and with the whole converter run through
board events (findings G1 to G8, B1 and B2), and the plan for the supply and
mode changes was read once more (findings D1 to D5, of which D4 belongs to the
analog dimming step). The table lists each finding with its severity, its fix,
the test or run that covers it and the state of that test.

1. Findings
===========

The findings and their coverage are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 16 14

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - A high-gain first stage rests at a rail between trips, so it recovers
       in 280 ns to 840 ns at 7 mV/us instead of 110 ns, and the slow lower
       trip skews the average current by about 4 mV.
     - Serious
     - Diode-loaded PMOS preamplifier of gain 4, a lossy decision stage and a
       gain stage referred to an inverter-threshold replica. Both delays are
       budgeted from the real pre-trip state.
     - delay row (td_ns, td_low_ns printed), iavg rows
     - runs; see the results table of the README
   * - R2
     - VDD18 lost while regulating leaves the level-shifter latches holding
       DRV_EN high, and at power-up without VDD18 the latches resolve at random.
     - Serious
     - VDD18-present monitor in the VIN domain clamps every shifter low, and the
       latches power up low.
     - supply bench, project rows supply_loss_stop and supply_absent_pulses
     - runs; see the README
   * - R3
     - A reference left in its zero-current state reads 0 % error against its
       own later value, and DRV can read high through leakage.
     - Serious
     - bias_err_pct compares the current at 50 us with the deck's own operating
       point, bias_ua prints that point, and drv_high_us counts only a DRV high
       of 1 us with the reference within 5 %.
     - startup rows, the project row startup_bias_current and the planted
       fault startup_pull_off
     - rows met in the CI run recorded in the README; the fault replaced
       startup_kick_to_ground with the current-sensing start-up and was caught
       at tt on a patched copy, not yet in CI
   * - R4
     - The offset budget left out sink mismatch through R1 + 1/gm1, load
       mismatch and resistor heads, for 1.70 mV in all.
     - Moderate
     - M1/M2 at W/L 25 in weak inversion, long sinks, 3 um wide segments.
     - offset_sigma row (30 samples at tt)
     - runs; see the README
   * - R5
     - A slow ramp places the static trip 0.2 mV to 0.3 mV high and credits
       30 ns to 45 ns of delay; a ramp started 1 mV below the trip starts in
       the linear range.
     - Moderate
     - Static trip by .dc sweeps in the forced states, and the inductor's own
       ramp from 0.935 A, below the lower trip.
     - delay bench
     - as built
   * - R6
     - An inductor's initial condition needs uic, and with uic the current
       freewheels to 0.65 A while the bias starts.
     - Moderate
     - Operating point with DIM low and 1 A held by a current source that steps
       to 0; a DRV rise counter stops the run at six whole cycles, and the
       figures fail with fewer.
     - loop bench
     - as built
   * - R7
     - At the upper trip M10 is a fully-on nfet_g5v0d10v5, whose thermal noise
       the kit gives negative, so .noise reads low or nan.
     - Moderate
     - Noise taken in the M10-off state, without the power switch, failing on a
       negative or non-finite density, labelled an estimate.
     - model bench
     - built: .noise with M10 forced off and no power switch, failing on a
       negative or non-finite density and on poly resistors with no noise; the
       jitter is printed as an estimate (doc/records.rst)
   * - R8
     - A tester that aborts a code and toggles DIM leaves stale bits that form
       A5A5, and a key match during the reset release is lost.
     - Moderate
     - The shift register resets with the mode register, an invalid command
       clears nothing, a match is ignored in reset, and two idle TCK cycles
       follow DIM falling.
     - controller's self-checking bench (make logic), row logic_bench
     - met: the cases stale bits, aborted code, DIM toggled mid-code and entry
       after DIM falls pass against the reference model, and test mode is not
       entered with fewer than two idle cycles, as the model predicts
   * - R9
     - The models configuration alone ran about 33 minutes with the plan's run
       times.
     - Moderate
     - Circuit faults aim at rows run at tt alone, start-up stops at 60 us, and
       the model has 300 s.
     - wall time of the CI run, in the README
     - recorded: 630 s at commit 391272a with the model, tester, logic and
       flow benches and four planted faults
   * - R10
     - With its well on its source, the comparator pair leaves saturation at a
       0.21 V input at ff_hot, for 2.5 mV to 4 mV of offset.
     - Moderate
     - The pair's n-well is on VIN.
     - hysteresis and iavg rows at ss_hot and ff_hot; corner crossings
     - rows run; crossings not run yet
   * - R11
     - The reference current moves from 0.6 to 1.7 times nominal over the
       corners (1.93 times at ff_hot on the schematic).
     - Moderate
     - Speed budgets hold at 0.6 times bias and current budgets at 1.7 times.
     - delay row at ss_cold
     - runs; see the README
   * - R12
     - A 95 um M10 holds 0.5 pC, and opening it at the upper trip kicks ISNS
       down 40 mV to 65 mV, which can re-trip the comparator.
     - Moderate
     - R4 of about 40 kohm lets M10 be 28 um wide for 82 ohm at ss_hot, with a
       half-size dummy and a slowed gate edge (0.23 mV kick at tt).
     - loop and trip benches fail on a DRV pulse under 300 ns
     - as built
   * - S1
     - A production verdict from the mean of the static trips passes a part at
       203.0 mV and 183.2 mV (0.966 A), which delivers 0.959 A at VIN 4.5 V once
       the trip delays act on the real slopes.
     - Serious
     - The tester predicts the average current as the static mean plus the
       model's delay term at VIN 4.5, 5.0 and 5.5 V, and passes a part only if
       all three lie within 4 %. The borderline part above is a test case.
     - Python tester and its tests
     - tester_verdict met at every corner in the CI run recorded in the
       README. With the delay terms of the circuit as built (-2.88 mA at VIN
       4.5 V) the borderline part is predicted at 0.9626 A and passes, so its
       test stays as a listed miss in signoff/pending
   * - F1
     - The first reference spans 4.7 to 1 over the crossings: 22.08 uA at ss,
       105 C, 4.5 V with low passives (24.06 uA at 5.5 V) and 5.15 uA at ff,
       -40 C with high passives, so the quiescent current reaches 96 uA and the
       lower-trip delay 201 ns.
     - Serious
     - The multiplier's NMOS pair runs in weak inversion (K = 8), so the
       current follows UT/R and spans 0.72 to 1.56 times nominal over the
       corners and crossings. The lock's ss_hot has low passives and ff_cold
       high passives.
     - project row startup_bias_current (5 uA to 20 uA) at every corner, every
       row at the re-paired corners, the crossing runs
     - met: startup_bias_current 7.33 uA to 15.65 uA at every corner on the
       extracted core (.ci/run at commit 5dd10c3) and 8.21 uA to 14.22 uA at
       every crossing on the extracted core (make crossings at commit f01d796)
   * - F2
     - At the lower trip the comparator's gain node rests 1.97 V below its
       threshold replica, so td_low_ns reaches 157.5 ns at ff with high
       passives and 5.5 V, and 201 ns at 4.5 V.
     - Serious
     - The gain stage is a current-limited differential stage tied to the
       threshold replica through a poly shunt, so neither state can pull the
       gain node to a rail. A small Schmitt stage follows it. On the drawn
       core the replica is one inverter unit a side, the first inverter two
       units, stage 2 runs at 12 uA with one triode shunt device, and the
       output chain joins on local spines (design note 37).
     - project row delay_lower (td_low_ns at most 150 ns, VIN 4.5 V and
       5.5 V, every corner), iavg rows
     - met at every corner of the lock on the extracted core, 119.1 ns to
       139.1 ns (.ci/run at commit 5dd10c3); missed at the crossing ss, 105 C
       with high passives (163.5 ns, make crossings at commit f01d796), listed
       open
   * - F3
     - Every .dc point of the IP, and the operating point of the reference
       alone, needs gmin stepping.
     - Moderate
     - Not removed. The stepping comes from the kit's 5 V NMOS model in a
       self-biased loop, not from the start-up branch or the cascode lines
       (design note 20). The sweeps stay coarse and fine.
     - run time and log of the delay bench's .dc sweeps
     - open, stepping stays (design notes 20 and 34)
   * - F4
     - The delay bench's 8 us window ends before the lower trip at -40 C and
       4.5 V, and the loop bench's fixed 120 us stop ends before six cycles on
       a slow board.
     - Moderate
     - The delay transient runs 12 us, and the loop bench stops on its cycle
       counter within a 400 us ceiling.
     - delay and loop benches at ss_cold, VIN 4.5 V, and the crossing runs
     - met: the delay bench holds the lower trip at ss_cold and 4.5 V, and the loop bench ends on its counter
   * - F5
     - In a fresh clone ``make loop`` prints the average current and stops
       without matplotlib.
     - Moderate
     - The loop target installs numpy and matplotlib when they are missing.
     - ``make loop`` in a fresh clone with an empty HOME
     - met: make loop in a fresh clone with an empty HOME wrote build/loop.png
   * - F6
     - At zero sense current the sensor loop is nearly open (15.7 dB), and a
       10 ns step of 0 V to 0.21 V at ss_cold overshoots ISNS to 301.5 mV.
     - Moderate
     - None in the circuit, because the inductor current in the sense
       resistor cannot step. The datasheet gives the note on CS spikes.
     - datasheet
     - datasheet, section on CS spikes
   * - F7
     - PWM dimming needs a minimum DIM-high time, because the inductor drains
       while DIM is low (32 us at tt to the first trip).
     - Moderate
     - None in the IP. The datasheet gives the minimum DIM-high time and the
       dimming curve.
     - datasheet dimming curve
     - make dimming (commit 9ac602a): t_min 32.0 us at tt and VIN 5.0 V,
       49.97 us at worst (ss_cold, VIN 4.5 V); the curve at 1 kHz and 10 kHz
       is in the datasheet
   * - F8
     - With mismatch the two trips move together (correlation 0.998), so the
       midpoint sigma is 1.27 mV and the hysteresis sigma 0.13 mV.
     - Note
     - None needed. With the systematic error, 3 sigma stays inside 4 %.
     - offset_sigma row, datasheet mismatch section
     - offset_sigma 1.744 mV at tt (.ci/run at commit bcd1037), with its
       3 sigma estimate in the datasheet; make mismatch (30 samples, commit
       7ff3157, an older circuit) gave a midpoint sigma of 1.16 mV and a
       correlation of 0.998 and has not been rerun
   * - C1
     - A weak-inversion multiplier pair cannot feed the bias lines, because
       the sensor's sinks would carry a few nA a square.
     - Serious
     - The multiplier's gates feed no other block. VBP, VBPC, VBN and VBNC
       come from strong-inversion diodes on branches mirrored from it, and
       VBN's diode is the sensor's own sink.
     - startup_bias_current, offset_sigma and quiescent rows
     - met on the extracted core: startup_bias_current 7.3 uA to 15.8 uA,
       quiescent 16.5 uA, offset_sigma 1.744 mV (.ci/run at commit bcd1037)
   * - C2
     - A 20 um M10 is about 140 ohm at ss, 105 C, against 88 ohm with low
       passives.
     - Moderate
     - Already handled. M10 is 28 um wide, 82 ohm at ss, 105 C.
     - iavg and hysteresis rows at the re-paired ss_hot
     - met: iavg and hysteresis met at ss_hot on the extracted core
   * - C3
     - Slow and hot with high passives gives the largest R4 (47.1 kohm), and
       ss_cold at 4.5 V has the lowest bias while the delay bench ran at 5.5 V
       only.
     - Moderate
     - The crossings add ss at 105 C with high passives and ff at -40 C with
       low passives at 4.5 V and 5.5 V, and the lower-trip delay row also runs
       at 4.5 V.
     - crossing runs (make crossings), delay_lower row
     - crossings run on the schematic and on the extracted core; on the
       extracted core the lower-trip delay misses only at ss, 105 C with high
       passives (163.5 ns at 4.5 V, 155.5 ns at 5.5 V), listed open
   * - G1
     - The reference's start-up kick node is recharged only by leakage, so
       with the core stopped at VIN 5.0 V it settles at 2.44 V with the
       default gmin and at 0.19 V with gmin at 1e-16, and a stalled core may
       never restart.
     - Serious
     - A tenth-size copy of the core's NMOS current, cascoded by ncas, holds
       the start node at ground while the core runs; with the core at zero a
       chain of PMOS diodes lifts it and two small NMOS pull pgate and VBPC
       down. The pull devices carry no current once the core runs, and the
       chain draws 13.7 nA at worst (design note 42).
     - project row restart_from_zero (restart bench, gmin 1e-15), and the
       planted fault startup_leakage_kick that restores the earlier start-up
     - met: restart_from_zero 0.86 us to 3.48 us at every corner (.ci/run at commit bcd1037); the
       planted fault startup_leakage_kick is caught by it
   * - G2
     - Nothing powers down with DIM low, and the iq bench gives 51.8 uA at tt
       and 65.4 uA and 69.4 uA at ss_hot and ff_hot.
     - Serious
     - standby_control switches off the sensor's sink cascodes and the
       comparator's tails, replica and gain node once both enables have been
       low for 20 us to 60 us, and holds DRV_EN from the drive buffer until
       the wake delay ends.
     - project rows quiescent_corners, standby_wake and standby_runts
     - met at every corner on the extracted core (.ci/run at commit bcd1037):
       quiescent 11.9 uA to 22.9 uA (16.5 uA at tt), wake 0.25 us to 1.01 us,
       no runt
   * - G3
     - HYS goes 0.33 V above VIN and 0.29 V below ground at ff_hot because
       the sel_comp edge couples through the long-L HYS NAND.
     - Serious
     - Short-L NAND and dummy driver, each followed by a poly resistor into
       the M10 or dummy gate. The lighter select nodes then took kicks from
       their wiring, which gate capacitors and shielded select tracks remove
       (design notes 52, 63 and 65).
     - project row gate_overshoot (delay bench, VIN 4.5 V and 5.5 V)
     - met: gate_overshoot 23.7 mV to 47.3 mV at every corner (.ci/run at commit bcd1037); select
       nodes within 23 mV of the rails at ff_hot and ss_cold (design note 63)
   * - G4
     - The lower-trip delay at ss, 105 C with high passives is spread over the
       chain, and the ISNS pole and the output chain's wiring cost about 34 ns
       and 45 ns of the 163.5 ns.
     - Moderate
     - Not in this step. The ISNS pole is cancelled and the output chain
       redrawn with the faster trips of the analog dimming step.
     - delay and delay_lower rows, crossing runs
     - open; delay_lower met at every corner of the lock (136.3 ns worst, .ci/run at
       commit bcd1037), missed at ss, 105 C with high passives (166.7 ns, make
       crossings at commit 18b994f), listed open
   * - G5
     - The gain-stage tail is in triode with COMP high, the stage-2 tail
       cascode has 0.25 V against a VDSAT of 0.52 V at ss_hot, and the
       reference's core cascode keeps 16 mV.
     - Moderate
     - The gain-stage tail copies a diode of its own, the stage-2 tail has a
       switch in place of its cascode, and the reference's VBPC diode is
       wider.
     - make headroom at ss_hot and ff_cold, table in design note 55
     - met: every tail and cascode at least 64 mV over VDSAT at ss_hot and
       ff_cold (xn3t at ff_cold) on the schematics of commit b316eec. The
       cascode of the VBN diode branch (xmnc_vbn) runs in triode by design
       and is not a tail
   * - G6
     - Every tap ring and bar of the drawn core reaches metal through one
       contact over thin li1, and sensor_output extracts with an untied
       substrate.
     - Serious for integration
     - Every ring and bar is strapped in metal1 with an mcon every 0.5 um, and
       sensor_output has a substrate ring on a new GND port. The layout script
       prints the contacts of each ring.
     - DRC and LVS of the core configuration, the contact counts in
       build/layout/core.log
     - met: DRC and LVS of the core configuration pass (.ci/run at commit bcd1037), and every ring
       prints its contacts (104 to 576 mcons a ring)
   * - G7
     - M10's loop wiring adds 82 ohm on the MID side and 62 ohm on the ground
       side, which the C-only extraction leaves out.
     - Moderate
     - M10 and its dummy stand over R5's heads with direct metal1 straps.
     - one RC extraction outside CI (make m10_loop), design note 57
     - met: 14.0 ohm and 11.9 ohm, 25.9 ohm in all (make m10_loop at commit
       7ac978d)
   * - G8
     - The hys_b spine beside pre_ref couples 8.27 fF onto it against 0.27 fF
       onto pre_sense.
     - Moderate
     - pre_sense and pre_ref stand side by side between the GND and VBP
       spines, and HYS and hys_b end at the switch.
     - trip_match and offset_sigma rows, couplings in design notes 58 and 63
     - met: hys_b 0.26 fF onto pre_ref and 0.13 fF onto pre_sense at commit
       7ac978d; every select net under 0.3 fF onto either at commit bba05a6;
       trip_match 0.0023 mV and offset_sigma 1.74 mV (.ci/run at commit bcd1037)
   * - B1
     - On a slow VIN ramp DRV follows VIN from about 1 V while the bias is
       off, and a reference that failed to start would leave the switch on.
     - Serious
     - The lockout vin_monitor holds DRV low below its threshold, defaults
       low wherever its own bias has not started and has a floor from the
       bias.
     - project rows uvlo_pulses and uvlo_floor
     - met: uvlo_pulses and uvlo_floor 0 at every corner (.ci/run at commit bcd1037); one pulse
       at the crossing sf, -40 C with REF at 0 V (make crossings at commit
       18b994f) and three on a 10 mV/us board ramp (row Datasheet), listed
       open
   * - B2
     - An open LED holds the switch on, because the sense current is zero.
     - Note
     - None in the IP. The datasheet states that there is no open-LED flag
       and that the board clamps the LED terminals.
     - datasheet, board notes
     - datasheet section 9.3
   * - D1
     - The delay bench would start in standby, and at ss_cold and 4.5 V a
       0.79 us wake pushes DRV's rise past its 12 us window.
     - Serious
     - FORCE_EN holds the IP out of standby through the delay bench's
       operating point and falls as DRV_EN rises.
     - delay and delay_lower rows
     - met: DRV rises inside the window at every corner, td_ns 103.8 ns to
       121.5 ns and td_low_ns 121.8 ns to 136.3 ns (.ci/run at commit bcd1037)
   * - D2
     - restart_from_zero as first written could not fail: with uic VIN steps
       and kicks the core, and a core that never starts is within 5 % of its
       own leakage current.
     - Serious
     - The restart bench holds ngate and ncas at GND by .ic through the
       operating point with VIN static, compares the current with a separate
       running operating point, and reads the run's length when the core never
       comes within 5 %.
     - restart_from_zero, planted fault startup_leakage_kick
     - met: restart_from_zero at every corner and the fault
       startup_leakage_kick caught (.ci/run at commit bcd1037)
   * - D3
     - A threshold from the bias is PTAT and one from a VGS moves about 0.5 V,
       and a threshold from REF alone opens at low VIN while REF rises.
     - Serious
     - The threshold is VIN/20 against REF with a switched hysteresis
       segment, and a coarse floor from the bias (2.0 V to 2.9 V) holds VIN_OK
       low below it.
     - project rows uvlo_rise, uvlo_hysteresis, uvlo_pulses and uvlo_floor,
       planted fault vin_monitor_hysteresis_dropped
     - met: rising threshold 4.195 V to 4.216 V, hysteresis 0.291 V to
       0.315 V, no pulse (.ci/run at commit bcd1037); the fault vin_monitor_hysteresis_dropped is
       caught by uvlo_hysteresis
   * - D5
     - Standby on every DIM fall would wake the sensor against a full-scale
       sense drop, and the wake rows used an empty inductor.
     - Serious
     - Standby begins only after the timer, which outlasts the drain, and the
       wake bench runs DIM-low gaps of 0.2, 1 and 5 us with current flowing.
     - standby_runts row, the DIM glitch and VIN dip board cases
     - met: standby_runts 0 at every corner (.ci/run at commit bcd1037); board cases in doc/board_cases.rst (make board_cases at
       commit e293a86): the 100 ns DIM glitch gives a 98.2 ns DRV gap with no
       runt and 0.9963 A after it, and the four VIN dips give no DRV rise
       while VIN_OK is low, no runt and a peak of 1.051 A after the return
   * - Board
     - The review's other board cases held: LED shorted through 10 mohm, LED
       reconnected after an open, VIN from 0 to 5.0 V in 1 ms, random TCK and
       TM edges with DIM high.
     - Note
     - None needed.
     - found sound in the review's runs on the extracted core; not rerun here
     - sound in the review's runs
   * - Datasheet
     - The datasheet overstated the lockout's accuracy under mismatch and its
       floor at skewed crossings, and gave mismatch figures of an older
       circuit.
     - Note
     - Datasheet sections 4.4, 7 and 12 corrected.
     - datasheet
     - three board-ramp pulses listed open
