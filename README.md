# Watcap

Watcap is a capacitive accelerometer readout IP for a wrist-worn activity and fall-detection chip, in the IHP SG13G2 process (sg13_hv MOS, cap_cmim and rppd, with the kit's sg13g2 standard cells on VDDD). A self-balancing capacitor bridge drives the two fixed electrodes of a differential sensor between its output and two references, integrates the charge that reaches the proof mass, and feeds the error back onto its output. The loop settles where the bridge is balanced, at

    Vm = x * Vo,   x = (C1 - C2) / (C1 + C2),

so the transfer rests on the sensor's ratio and on Vo alone and needs no trim. OTA1's offset is removed by its reset in HOLD, and the reset switch's charge by correlated double sampling on C4. The whole readout draws about 6 uA from VDD. A test mode puts a net electrostatic force on the proof mass, so that a production tester can check the sensor without shaking it.

This page is the reference manual. `doc/datasheet.rst` is the datasheet, with the electrical characteristics, the typical curves, the reference load and the tester's procedure. `doc/model.rst` gives the loop model's parameters and long records, `doc/noise.rst` the noise estimate term by term, and `doc/sequencer.rst` the sequencer's testbench, reset test and flow. `doc/design_review.rst` lists the faults found in the plan and how each is covered, `doc/failures/` holds one note for each design failure with its cause and fix, `doc/crossings.rst` the runs at the crossings of the corners and `doc/mismatch.rst` the 100-sample offset run.

## Block diagram

```
 CLK RST_N TEST POL                       VDDD domain | VDD domain
   |                                                  |
   +--[and2]--> sequencer (SystemVerilog, d_cosim) --> 4 x levelshift --> phasegen --> switch phases
        ^        HOLD SAMPLE FORCE_P FORCE_N (one-hot)      ^  CLR                         |
        |                                                   |                              |
        +------------------- SUPPLY_OK ---------------- vdddet (watches VDDD, 50 nA)        |
                                                                                           v
        VREFP VREFN VOUT --> excitation: E1, E2 to VOUT (HOLD), VREFP / VREFN (SAMPLE), VDD / VSS (FORCE)
                               |E1             |E2
                              [C1]   sensor   [C2]
                                 \            /
                                  PM (proof mass) <-- S_M to VSS (FORCE), S_MC to VCM (precharge)
                                   |
                  sampler: OTA1 (folded cascode), C3 = 5 pF, reset switch S_R ---> V1
                                                                                  |
                  integrator: C4 = 2.59 pF, S4a to VCM, S4b to OTA2, Cf = 20 pF ---> VOUT = VCM + Vm
                  bias: beta multiplier with rppd and a start-up kick ---> IB1 (OTA1), IB2 (OTA2), detector
```

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V | analog supply and ground |
| VDDD | supply | 1.08 to 1.32 V | sequencer supply, from the host chip |
| CLK | input | VDDD | 32 kHz clock, 50% duty; HOLD while high, SAMPLE while low |
| RST_N | input | VDDD | asynchronous reset, low active; forces HOLD |
| TEST, POL | input | VDDD | self-test enable and polarity (POL high: E1 to VDD, positive shift), taken at frame boundaries |
| VCM | input | analog | mid-supply reference |
| VREFP, VREFN | input | analog | VCM + 1.0 V and VCM - 1.0 V (Vo = 1.0 V) |
| E1, E2 | output | analog | fixed electrodes of C1 and C2 |
| PM | inout | analog | proof mass, driven only in FORCE and in the precharge |
| VOUT | output | analog | VCM + Vm, up to 10 pF of load; read 0.5 us before the end of HOLD |

## Operation

### Phases and switch states

The sequencer turns CLK into one of four one-hot requests, and the phase generator turns each request into switch phases with break-before-make delays. Anything but one valid request gives HOLD. After every FORCE the first microsecond of HOLD is a precharge, in which PM returns to VCM while the electrodes still sit on the rails.

| Switch | Joins | HOLD | SAMPLE | FORCE_P | FORCE_N | Precharge |
|---|---|---|---|---|---|---|
| S_R | PM to V1 (OTA1 as follower) | closed | open | closed | closed | closed |
| S4a | C4 to VCM | closed | open | closed | closed | closed |
| S4b | C4 to OTA2's summing node | open | closed | open | open | open |
| EO | E1 and E2 to VOUT | closed | open | open | open | open |
| ER | E1 to VREFP, E2 to VREFN | open | closed | open | open | open |
| FP | E1 to VDD, E2 to VSS | open | open | closed | open | closed after FORCE_P |
| FN | E2 to VDD, E1 to VSS | open | open | open | closed | closed after FORCE_N |
| S_M | PM to VSS | open | open | closed | closed | open |
| S_MC | PM to VCM | open | open | open | open | closed |

In HOLD OTA1 follows with its own offset stored on C4 through S4a, and the electrodes sit on VOUT, so no charge reaches PM when the bridge is balanced. In SAMPLE S_R opens first, S4a about 270 ns later, then the electrodes leave VOUT for the references and S4b and ER close. The charge (C1 - C2) Vo - (C1 + C2) Vm moves onto C3, and C4 carries the change of V1 into Cf: each SAMPLE takes the fraction a = 0.25 of the remaining error out of Vm. S_R stays closed through FORCE and the precharge, so that V1 follows PM and OTA1 never leaves its range.

### Timing

| Quantity | Value | Where it is checked |
|---|---|---|
| HOLD | CLK high, 15.625 us | |
| SAMPLE | CLK low, 15.625 us | |
| read instant | 0.5 us before CLK falls | every whole-loop measurement (`watcap/measure.py`) |
| dead time between switch groups | 20 to 500 ns, S4a's delay included | `dead_time_min`, `dead_time_max` rows (`levelshift` bench) |
| test frame | 16 half periods: FORCE for 14, then HOLD and SAMPLE | `selftest` bench |
| precharge | the first 1 us of the HOLD after FORCE | `selftest_v1_max` and `selftest_electrodes` rows |
| loop coefficient a | 0.25 at rest, 0.182 to 0.36 over capacitor corners, sensor ±20% and x = 0.25 | `settling` row; `loop_coefficient` row (`coefficient` bench) |

### Self-test procedure

The tester reads Vm at rest as the mean of four reads, raises TEST with POL low, waits 24 test frames (6 ms), and takes the mean of the reads in the last HOLD of frames 24 to 27; the shift is the difference. The same follows with POL high. Each shift must lie within 15% of the sensor model's prediction for the measured VDD, about 17 mV at 3.3 V, scaling with VDD squared. Waiting for (1 - a)^24 to be small and averaging keeps the read noise of VOUT (about 88 uV rms a read) from being multiplied, as a fit of the frames' geometric convergence with a free ratio would multiply it. The whole procedure takes 520 clock periods (16.25 ms) for both polarities. The datasheet gives the steps and the pass windows, and the `tester` bench runs the procedure on the loop model with the noise estimate's read and loop noise (`tester_spread` row, at most 2% of the shift). Only the benches, whose transients carry no device noise, read the shift by extrapolating the frames' convergence.

### Supply sequence

| Event | Behaviour | Covered by |
|---|---|---|
| VDD and VDDD ramp in 10 us or 1 ms | reference started and Vm settled within 2 ms | `startup` and `reference_start` rows |
| VDDD 1 ms after VDD | HOLD until VDDD is present, then normal start | `vddd_late_*` rows |
| VDDD lost for 100 us during FORCE_P, VDD stays | HOLD within 15 us, normal HOLD and SAMPLE within two cycles of VDDD's return | `vddd_loss_*` rows |
| VDD dips to 0.4 V for 10 us | reference restarts within 100 us | `bias_restart` row |

The VDDD detector pulls every level shifter to OUT 0 and OUTB 1 while VDDD is below the level at which a shifter still clears itself within 10 us, and holds the sequencer in reset until VDDD is back; the reset is released on a falling CLK edge, and the first cycle after it is a normal one.

## Circuits

Each block is one SPICE subcircuit in `circuits/`, with the reason for each size beside the device, and `circuits/watcap.spice` joins them. Every MOS lies inside the sg13_hv models' fitted range (W 0.3 to 10 um a finger, L 0.45 um NMOS or 0.40 um PMOS to 10 um), which `tests/test_circuits.py` checks over every file. Analog devices are sized from gm/ID tables that `make gmid` builds from kit sweeps (`tools/gmid.py`). Every internal net of a schematic carries an estimated wire load as a kit `cparasitic`.

| Block | File | Circuit |
|---|---|---|
| bias | `bias.spice` | beta multiplier (K = 4, 230 kOhm rppd), 0.24 uA core, 0.12 uA units to each amplifier; a stack of three PMOS diodes holds the kick on while the core is off, so that the off state is no DC solution |
| sampler | `sampler.spice`, `ota1.spice` | OTA1, folded cascode with a common-centroid PMOS pair of four 6 um units a side; C3 = 5 pF MIM with its bottom plate on V1; S_R, S_M and S_MC |
| integrator | `integrator.spice`, `ota2.spice` | C4 = 2.59 pF, S4a and S4b transmission gates, OTA2 two-stage Miller amplifier with Cf = 20 pF as four 5 pF units |
| excitation | `excitation.spice` | electrode switches to VOUT, to the references and to the rails; force switches of 290 and 200 ohm so that PM's edges do not push an electrode past a rail |
| levelshift | `levelshift.spice` | latch with wide pull-downs against long PMOS, outputs from the latch nodes, clear input from the detector |
| vdddet | `vdddet.spice` | weakened replica of the shifter's pull-down with hysteresis, biased from IB, at most 50 nA |
| phasegen | `phasegen.spice` | inverters and nand gates only; delays are stacks of 10 um NMOS discharging small MIM capacitors |
| sequencer | `rtl/sequencer.sv` | synthesisable SystemVerilog, both CLK edges, one-hot requests, TEST and POL at frame boundaries |

The sequencer runs in ngspice as an Icarus model through d_cosim (`benches/sequencer_cosim.spice`); the supply-current bench runs its synthesised gate netlist as kit cells instead (`make rtl` writes it).

### Loop model, noise estimate and sequencer checks

| Part | Files | What it does |
|---|---|---|
| loop model | `rtl/loop_model.sv`, `rtl/loop_model_top.sv` | real-number SystemVerilog, one update Vm(k) = (1 - l) Vm(k-1) + a (x Vo - Vm(k-1)) + e per SAMPLE request of the sequencer, with the self-test pull after FORCE |
| model bench | `watcap/model.py`, `benches/model/` | takes a from the capacitors of the netlist and OTA1's settling, l from OTA2's DC gain and e from OTA2's offset and the switches' injection, in block runs at the corner; runs the whole loop at x = 0.25 on transistors and the model in Icarus, and prints their difference |
| coefficient bench | `watcap/model.py` | the model bench's block runs alone, which print a, l and e for the `loop_coefficient` row and the planted C4 fault |
| tester bench | `watcap/tester.py`, `rtl/tester_tb.sv` | the datasheet's self-test procedure on 2,000 seeded nominal parts of the loop model in Icarus, with the noise estimate's read and loop noise; prints the shift's spread against the shift and the share of parts outside the window |
| noise bench | `watcap/noise.py`, `benches/noise/` | an estimate: `.noise` of the analog path held in HOLD and in SAMPLE, with 1 GOhm noiseless DC paths across Cf and C3 (R17), sampled kT/C terms, aliased into 16 kHz and carried to Vm at 10 Hz by the loop's transfer; each operating point is printed beside a driven transient |
| ngspice runner | `watcap/spice.py` | fills and runs the decks of the model and noise benches, links the sequencer's program into each run folder under a lower-case name, and refuses a failed, stopped or incomplete run |
| sequencer testbench | `rtl/sequencer_tb.sv` | self-checking, with the loop model: one-hot requests, frame timing, TEST and POL at frame boundaries, reset during FORCE, Vm following x and the self-test shift in the sign of POL |
| reset test | `rtl/sequencer_reset_tb.sv` | counts outputs unknown after reset from unknown inputs |
| sequencer flow | `tools/sequencer_flow.py`, `flow/` | the kit's stock OpenROAD flow on sg13g2_stdcell, slow and fast Liberty, 5% derate; prints setup and hold slack and routing violations |

The noise figure is an estimate because ngspice has no periodic noise analysis and its devices make no noise in a transient.

## Layout

`layout/sampler.py` draws the sampling stage (OTA1, C3, S_R, S_M, S_MC) in gdstk: the ABBA / BAAB common-centroid input pair with dummies, interdigitated mirror rows, C3 with its bottom plate on V1, guard rings, supply rails, and every port labelled on metal in the top cell. `make layout` writes `build/layout/sampler.gds` (never committed), `make drc` runs the kit's KLayout DRC on one thread and `make lvs` the kit's KLayout LVS. `signoff/sampler.toml` runs signoff's own drc, lvs and pex groups and the `hold_phase_margin` row on the drawn cell, and every whole-loop bench of `signoff/watcap.toml` simulates the sampler as extracted by signoff.

![Drawn sampling stage](doc/sampler_layout.png)

## Results

<!-- results: generated by tools/readme_results.py, do not edit -->

From `signoff run signoff/watcap.toml`, the CI run (`.ci/run` in a fresh clone with an empty HOME) of 2026-12-21 at commit 87b955b (report written 2026-12-21); verdict PASS. Each figure is the run's own: the worst value and its corner, and the value at each corner (a range where a row is swept over a parameter or over mismatch samples). The netlist column says whether the row's bench simulated the sampler as extracted from its layout (the other blocks are schematics).

| Row | Limit | Worst (sign-off) | tt | slow_cold | fast_hot | Netlist | Status |
|---|---|---|---|---|---|---|---|
| `function_tt`: Settled Vm at x = +0.25, error against x*Vo; transistors, typical | at most 5 mV | 0.040705 mV | 0.040705 |  |  | extracted sampler, other blocks schematic | pass |
| `function`: Settled Vm at x = +0.25, error against x*Vo; transistors, every corner | at most 5 mV | 0.0644651 mV | 0.040705 | 0.0644651 | 0.00715739 | extracted sampler, other blocks schematic | pass |
| `gain`: (Vm(+0.25) - Vm(-0.25)) / (0.5 Vo); transistors, every corner | at least 0.99, at most 1.01 V/V | 0.999874 V/V | 1.00002 | 0.999874 | 1.00004 | extracted sampler, other blocks schematic | pass |
| `offset`: \|Vm\| at C1 = C2, untrimmed, fixed-seed mismatch run; transistors, typical | at most 10 mV | 0.641216 mV | 0.0242642 to 0.641216 |  |  | extracted sampler, other blocks schematic | pass |
| `settling`: Cycles to within 1% of final Vm after a step in x from 0 to 0.25, sensor capacitance at 0.8, 1.0 and 1.2 of nominal; transistors | at most 24 cycles | 23 cycles | 14 to 21 | 15 to 23 | 12 to 19 | extracted sampler, other blocks schematic | pass |
| `selftest`: Vm shift in test mode against the sensor model's prediction, each polarity (POL low and high); transistors | at most 15 % | 0.961848 % | 0.33859 to 0.504083 | 0.292509 to 0.961848 | 0.0496036 to 0.702732 | extracted sampler, other blocks schematic | pass |
| `startup`: Reference started and Vm settled within 1% after the end of the supply ramp (10 us and 1 ms ramps); transistors | at most 2 ms | 1.25513 ms | 1.14013 to 1.16138 | 1.23388 to 1.25513 | 1.07763 to 1.09888 | extracted sampler, other blocks schematic | pass |
| `reference_start`: Beta-multiplier current within 10% of final after the end of the supply ramp; transistors | at most 2 ms | 0.000571506 ms | 0 to 0 | 0 to 0.000571506 | 0 to 0 | extracted sampler, other blocks schematic | pass |
| `current`: Supply current I(VDD) + I(VDDD) at 3.3 V and 27 C, sequencer included; transistors, typical | at most 16 uA | 5.91958 uA | 5.91958 |  |  | extracted sampler, other blocks schematic | pass |
| `noise`: Output noise density at 10 Hz; model, estimated from .noise and sampled kT/C | at most 10 uV/rtHz | 1.44273 uV/rtHz | 1.35802 | 1.31226 | 1.44273 | extracted sampler, other blocks schematic | pass |
| `model_agreement`: \|Vm(model) - Vm(transistors)\| settled at x = 0.25 | at most 3 mV | 0.0118075 mV | 0.00609201 | 0.0118075 | 0.00921182 | extracted sampler, other blocks schematic | pass |
| `ota1_stability`: OTA1 loop phase margin in its highest-feedback phase, with its real load; transistors | at least 60 deg | 88.7126 deg | 88.7447 | 88.9025 | 88.7126 | schematic | pass |
| `ota2_stability`: OTA2 loop phase margin with Cf feedback and the electrode and output load; transistors | at least 60 deg | 84.4233 deg | 87.0179 | 89.0535 | 84.4233 | extracted sampler, other blocks schematic | pass |
| `sequencer_bench`: Failed checks of the self-checking sequencer testbench around the loop model | at most 0 count | 0 count | 0.0 |  |  | no transistors | pass |
| `sequencer_reset`: Outputs unknown after reset in Icarus | at most 0 count | 0 count | 0.0 |  |  | no transistors | pass |
| `sequencer_setup`: Worst setup slack of the routed sequencer at the slow and fast Liberty corners, 5% derate | at least 0 ns | 999.675 ns | 999.675 |  |  | no transistors | pass |
| `sequencer_hold`: Worst hold slack of the routed sequencer at the slow and fast Liberty corners, 5% derate | at least 0 ns | 0.138 ns | 0.138 |  |  | no transistors | pass |
| `sequencer_route`: Routing violations of the sequencer after detailed routing | at most 0 count | 0 count | 0.0 |  |  | no transistors | pass |
| `phase_states`: Level shifters and phase generator: switch states wrong at the ten checkpoints of the request sequence | at most 0 count | 0 count | 0.0 | 0.0 | 0.0 | schematic | pass |
| `phase_overlap`: Exclusive switch groups closed together during the request sequence | at most 0 count | 0 count | 0.0 | 0.0 | 0.0 | schematic | pass |
| `dead_time_min`: Shortest dead time between switch groups | at least 20 ns | 41.07 ns | 45.75 | 53.32 | 41.07 | schematic | pass |
| `dead_time_max`: Longest dead time between switch groups, S4a delay included | at most 500 ns | 328.87 ns | 267.17 | 328.87 | 230.34 | schematic | pass |
| `levelshift_off`: Level shifter outputs high after a supply ramp without VDDD | at most 0 count | 0 count | 0.0 | 0.0 | 0.0 | schematic | pass |
| `levelshift_crossing`: Switch states wrong at slow, 0 C, VDD 3.6 V and VDDD 1.08 V | at most 0 count | 0 count |  | 0.0 |  | schematic | pass |
| `selftest_v1_max`: Highest OTA1 output in test frames, which the precharge must not lift above the supply | at most 3 V | 1.85041 V | 1.68785 to 1.68798 | 1.55085 to 1.5542 | 1.84188 to 1.85041 | extracted sampler, other blocks schematic | pass |
| `bias_start`: Reference within 10% of a running copy after the core is released from its off state | at most 100 us | 1.57666 us | 0.789193 | 1.57666 | 0.365342 | schematic | pass |
| `bias_restart`: Reference within 10% of a running copy after VDD dips to 0.4 V for 10 us | at most 100 us | 0.159452 us | 0.159452 | 0.151433 | 0.14571 | schematic | pass |
| `selftest_electrodes`: Largest excursion of E1 or E2 above VDD or below VSS in the self-test run | at most 0.2 V | 0.0356205 V | 0.0302182 to 0.0302217 | 0.0252681 to 0.0252742 | 0.0354906 to 0.0356205 | extracted sampler, other blocks schematic | pass |
| `vddd_detector_unsafe`: VDDD levels from 0.55 to 0.80 V at which a shifter with the detector still holds its request 10 us after being asked to clear, VDD 3.6 V | at most 0 count | 0 count | 0.0 | 0.0 | 0.0 | schematic | pass |
| `vddd_detector_margin`: Highest VDDD at which the detector clears, above the lowest at which a shifter clears on its own within 10 us, VDD 3.6 V | at least 10 mV | 50 mV | 90.0 | 50.0 | 90.0 | schematic | pass |
| `vddd_detector_record`: Steps of the detector bench in which the shifters were not set before VDDD dropped | at most 0 count | 0 count | 0.0 | 0.0 | 0.0 | schematic | pass |
| `vddd_detector_lost`: Detector not clearing with VDDD at 0 | at most 0 count | 0 count | 0.0 | 0.0 | 0.0 | schematic | pass |
| `vddd_detector_current`: Detector supply current with VDDD present or lost | at most 50 nA | 32.762 nA | 28.789 | 25.637 | 32.762 | schematic | pass |
| `vddd_loss_hold`: VDDD lost for 100 us during FORCE_P: time from the loss to HOLD, precharge included | at most 15 us | 2.5053 us | 2.2723 | 2.5053 | 2.1498 | schematic | pass |
| `vddd_loss_states`: VDDD lost: shifter outputs other than OUT 0 and OUTB 1, or switches other than HOLD's, from 15 us after the loss until the return | at most 0 count | 0 count | 0.0 | 0.0 | 0.0 | schematic | pass |
| `vddd_loss_return`: VDDD lost: cycles from VDDD back at 1.08 V to the first SAMPLE | at most 2 cycles | 1.45634 cycles | 1.45581 | 1.45634 | 1.45633 | schematic | pass |
| `vddd_loss_before`: VDDD lost: no SAMPLE before the test frame, or FORCE_P not closed when VDDD falls | at most 0 count | 0 count | 0.0 | 0.0 | 0.0 | schematic | pass |
| `vddd_loss_after`: VDDD lost: first SAMPLE after the return not a whole half period, or FORCE_P closed with it | at most 0 count | 0 count | 0.0 | 0.0 | 0.0 | schematic | pass |
| `vddd_late_hold`: VDDD 1 ms after VDD: shifter outputs or switches other than HOLD's before VDDD arrives | at most 0 count | 0 count | 0.0 | 0.0 | 0.0 | schematic | pass |
| `vddd_late_start`: VDDD 1 ms after VDD: cycles from VDDD at 1.08 V to the first SAMPLE | at most 2 cycles | 1.25267 cycles | 1.22861 | 1.20035 | 1.25267 | schematic | pass |
| `vddd_late_after`: VDDD 1 ms after VDD: SAMPLE not every cycle after the start, or not a whole half period | at most 0 count | 0 count | 0.0 | 0.0 | 0.0 | schematic | pass |
| `loop_coefficient`: Loop coefficient a of the model at x = 0.25, from the capacitors and OTA1's settling in SAMPLE | at least 0.18, at most 0.36 | 0.242746 | 0.266889 | 0.242746 | 0.296444 | extracted sampler, other blocks schematic | pass |
| `current_stretch`: Supply current, stretch goal | at most 8 uA | 5.91958 uA | 5.91958 |  |  | extracted sampler, other blocks schematic | pass (stretch, gates nothing) |
| `noise_stretch`: Output noise density at 10 Hz, stretch goal; model | at most 4 uV/rtHz | 1.44273 uV/rtHz | 1.35802 | 1.31226 | 1.44273 | extracted sampler, other blocks schematic | pass (stretch, gates nothing) |

The same CI run judged, besides the rows above:

- `signoff/watcap.toml`: SIGNOFF PASS. faults pol_mid_frame: pass, caught by spec:sequencer_bench: 76 count (at most 0) at tt; faults miller_cap_side: pass, caught by spec:ota2_stability: 22.1617 deg (at least 60) at fast_hot; 3 values from 22.162 to 26.861, 3 outside; faults c4_side: pass, caught by spec:loop_coefficient: 0.1261 (at least 0.18, at most 0.36) at slow_cold; 3 values from 0.1261 to 0.15396, 3 outside.
- `signoff/sampler.toml`: SIGNOFF PASS. drc sampler: pass, no violation; lvs sampler: pass, 33 devices and 12 ports match; pex sampler: pass, 477.6 fF and 0 resistors of wiring in build/signoff/sampler/netlists/sampler.spice; spec hold_phase_margin: pass, 88.1031 deg (at least 60) at slow_cold; 3 values from 88.103 to 88.269; spec corners: pass, tt, slow_cold, fast_hot; faults swapped_pair_drains: pass, caught by lvs:sampler: sg13_hv_pmos: 16 in the layout, 14 in the schematic (parallel ones as one); in the layout, port VCM also has 1 sg13_hv_pmos gate; in the layout, port PM also has 1 sg13_hv_pmos gate; unmatched nets of the layout: well@(82.6,13.8) (4 sg13_hv_pmos body, 5 sg13_hv_pmos source/drain), net@(16.5,11.5) (2 sg13_hv_nmos source/drain, 2 sg13_hv_pmos source/drain), net@(16.5,7) (2 sg13_hv_nmos source/drain, 2 sg13_hv_pmos source/drain); unmatched nets of the schematic: ns (2 sg13_hv_pmos body, 3 sg13_hv_pmos source/drain), fl (2 sg13_hv_nmos source/drain, 1 sg13_hv_pmos source/drain), fr (2 sg13_hv_nmos source/drain, 1 sg13_hv_pmos source/drain).

<!-- end of results -->

### Simulation time

The whole-loop decks run gear integration with `reltol=1e-4`, ngspice's default `chgtol`, `trtol` 5, a 1e13 ohm shunt on every node and KLU; `doc/failures/timestep_collapse.rst` says why looser settings are not used. Measured on the loop bench at tt with the drawn sampler (50 cycles, one thread, 2026-12-21), against the same deck at ngspice's defaults with d_cosim (`trtol` 1), the settings of the first whole circuit:

| Settings | CPU time | Per cycle | Newton iterations | Accepted points | Held Vm error at +0.25 |
|---|---|---|---|---|---|
| chosen (`trtol` 5) | 674 s | 13.5 s | 222,684 | 50,965 | 0.0407 mV |
| `trtol` 15, stops at some corners | 508 s | 10.2 s | 178,723 | 37,952 | 0.0400 mV |
| ngspice's defaults | 1,031 s (shared machine) | 20.6 s | 321,137 | 78,892 | 0.0348 mV |

The chosen settings take 0.69 of the defaults' Newton iterations (0.65 of their CPU time, whose run shared the machine) and hold Vm within 6 uV of them. On the 8-core machine the first run shared it with one other simulation for part of its time, the second with two others, and the third with up to ten. The plan's aims, 2.5 s of CPU a cycle and 150 CPU-minutes for the whole sign-off, are not met; `signoff/pending` keeps them open with these figures. `.ci/run` prints the CPU time (user and system, children included) and the wall time of the sign-off runs: in the CI run of the results above, on 8 cores with no other simulation running, both sign-off configurations took 21,286 s of CPU (about 355 CPU-minutes) and 3,023 s of wall time, and the whole of `.ci/run` 3,091 s. Against the 317 CPU-minutes of the CI run of commit 156708e, the benches added since then take about 1,600 s: the model bench 701 s over its three corners and about as much again under the planted C4 fault, the noise bench 80 s and the flow 116 s. The same decks also took more CPU time than in that run (the loop bench 2,129 s over its three corners against 1,820 s, by ngspice's own count), while the settling bench took about the same (6,296 s against 6,285 s). On a two-core machine that CPU time alone would exceed CI's 120 minutes.

## Sign-off

The project needs `signoff`, the sign-off command of this workplace (`signoff help`). `signoff run signoff/watcap.toml` runs every bench at the typical, slow and fast corners of `signoff/watcap.limits.toml` (the specification's locked limits, copied unchanged), on the extracted sampler where a bench uses it, and judges each figure. `signoff run signoff/sampler.toml` judges the drawn sampling stage. Each run ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which also lists every part of the specification not built yet, each with its reason.

## Quick start

From the repository root, with the tools below:

    make loop        # builds the sensor, the sequencer and the layout, runs the whole loop at tt, prints Vm
    make check       # everything: builds, pytest, DRC, LVS and signoff on every configuration
    make crossings   # outside CI: the crossing runs, written to doc/crossings.rst
    make mc          # outside CI: the offset bench with 100 mismatch samples, written to doc/mismatch.rst
    make model-records  # outside CI: the model bench at three corners, transfer and steps in build/model, doc/model.rst
    make noise       # the noise estimate at one corner, term by term
    make sequencer-tb sequencer-reset sequencer-flow   # the sequencer's testbench, reset test and flow
    make datasheet   # the datasheet's tables and plots from build/signoff/watcap and build/model (RUN=, RUN_LABEL=)

`make loop CORNER=slow_cold` runs another corner. `.ci/run` is the test command of CI: it installs what it needs and runs `make check`.

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and `watcap.spice` joining them |
| `rtl/` | the sequencer in SystemVerilog, its d_cosim wrapper, synthesis script, testbench and reset test, and the loop model |
| `flow/` | the sequencer's settings and SDC for the stock OpenROAD flow, run by `tools/sequencer_flow.py` |
| `sensor/` | the Verilog-A sensor model of the benches |
| `layout/` | the gdstk script of the sampling stage and its PNG renderer |
| `benches/` | ngspice decks, one a sign-off bench, and the decks of the model and noise benches |
| `watcap/` | the measurements that the benches run as their post step, and the model and noise benches |
| `tests/` | pytest suite, its cases (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `tools/` | gm/ID tables, gate-netlist converter, Icarus bench runner, sequencer flow script, generators of the README's results, the run tables and the datasheet |
| `signoff/` | sign-off configurations, the locked limits, the crossing corners and the pending list |
| `doc/` | datasheet and its plots, model, noise and sequencer pages, design review, crossing and mismatch runs, failure notes, layout picture |

## Tools

ngspice 45 with d_cosim and Icarus Verilog 13, OpenVAF, Yosys with read_slang, OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, KLayout with the kit's DRC and LVS decks, Magic and Netgen (used by signoff's extraction and LVS), Python 3.11 with numpy, pytest and gdstk (and matplotlib for `make datasheet`, which CI does not run), GNU make, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`. `.ci/run` installs the Python and Debian packages and stops with an error if one of the EDA tools is missing.
