# Watcap

Watcap is a capacitive accelerometer readout IP for a wrist-worn activity and fall-detection chip, in the IHP SG13G2 process (sg13_hv MOS, cap_cmim and rppd, with the kit's sg13g2 standard cells on VDDD). A self-balancing capacitor bridge drives the two fixed electrodes of a differential sensor between its output and two references, integrates the charge that reaches the proof mass, and feeds the error back onto its output. The loop settles where the bridge is balanced, at

    Vm = x * Vo,   x = (C1 - C2) / (C1 + C2),

so the transfer rests on the sensor's ratio and on Vo alone and needs no trim. OTA1's offset is removed by its reset in HOLD, and the reset switch's charge by correlated double sampling on C4. The whole readout draws about 6 uA from VDD. A test mode puts a net electrostatic force on the proof mass, so that a production tester can check the sensor without shaking it.

This page is the reference manual. `doc/design_review.rst` lists the faults found in the plan and how each is covered, `doc/failures/` holds one note for each design failure with its cause and fix, `doc/crossings.rst` the runs at the crossings of the corners and `doc/mismatch.rst` the 100-sample offset run.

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
| loop coefficient a | 0.25 at rest, 0.18 to 0.36 over capacitor corners, sensor ±20% and x = 0.25 | `settling` row |

### Self-test procedure

1. After reset, run at least three normal cycles and read the held Vm at rest. Then raise TEST with POL low. The sequencer starts a frame at the next frame boundary; a frame that has started is always finished.
2. Wait seven frames (56 cycles). Each frame moves Vm by about a quarter of the remaining shift, so after seven frames (1 - a)^7, about 13% of the shift, is still to come; the bench reads frames 3 to 6 and takes the limit of their geometric convergence, which is what a tester does with four reads.
3. Read the held Vm in each frame's HOLD, 0.5 us before CLK falls, and take the limit as above. Repeat with POL high.
4. Compare each shift with the pass window (15%) around the sensor model's prediction for the measured VDD. The shift is about 17 mV at 3.3 V and scales with VDD squared.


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

## Layout

`layout/sampler.py` draws the sampling stage (OTA1, C3, S_R, S_M, S_MC) in gdstk: the ABBA / BAAB common-centroid input pair with dummies, interdigitated mirror rows, C3 with its bottom plate on V1, guard rings, supply rails, and every port labelled on metal in the top cell. `make layout` writes `build/layout/sampler.gds` (never committed), `make drc` runs the kit's KLayout DRC on one thread and `make lvs` the kit's KLayout LVS. `signoff/sampler.toml` runs signoff's own drc, lvs and pex groups and the `hold_phase_margin` row on the drawn cell, and every whole-loop bench of `signoff/watcap.toml` simulates the sampler as extracted by signoff.

![Drawn sampling stage](doc/sampler_layout.png)

## Results

<!-- results: generated by tools/readme_results.py, do not edit -->
<!-- end of results -->

### Simulation time

The whole-loop decks run gear integration with `reltol=1e-4`, ngspice's default `chgtol`, `trtol` 5, a 1e13 ohm shunt on every node and KLU; `doc/failures/timestep_collapse.rst` says why looser settings are not used. Measured on the loop bench at tt with the drawn sampler (50 cycles, one thread, 2026-12-21), against the same deck at ngspice's defaults with d_cosim (`trtol` 1), the settings of the first whole circuit:

| Settings | CPU time | Per cycle | Newton iterations | Accepted points | Held Vm error at +0.25 |
|---|---|---|---|---|---|
| chosen (`trtol` 5) | 674 s | 13.5 s | 222,684 | 50,965 | 0.0407 mV |
| `trtol` 15, stops at some corners | 508 s | 10.2 s | 178,723 | 37,952 | 0.0400 mV |
| ngspice's defaults | 1,031 s (shared machine) | 20.6 s | 321,137 | 78,892 | 0.0348 mV |

The chosen settings take 0.69 of the defaults' Newton iterations (0.65 of their CPU time, whose run shared the machine) and hold Vm within 6 uV of them. On the 8-core machine the first run shared it with one other simulation for part of its time, the second with two others, and the third with up to ten. The plan's aims, 2.5 s of CPU a cycle and 150 CPU-minutes for the whole sign-off, are not met; `signoff/pending` keeps them open with these figures. `.ci/run` prints the CPU time (user and system, children included) and the wall time of the sign-off runs.

## Sign-off

The project needs `signoff`, the sign-off command of this workplace (`signoff help`). `signoff run signoff/watcap.toml` runs every bench at the typical, slow and fast corners of `signoff/watcap.limits.toml` (the specification's locked limits, copied unchanged), on the extracted sampler where a bench uses it, and judges each figure. `signoff run signoff/sampler.toml` judges the drawn sampling stage. Each run ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which also lists every part of the specification not built yet, each with its reason.

## Quick start

From the repository root, with the tools below:

    make loop        # builds the sensor, the sequencer and the layout, runs the whole loop at tt, prints Vm
    make check       # everything: builds, pytest, DRC, LVS and signoff on every configuration
    make crossings   # outside CI: the crossing runs, written to doc/crossings.rst
    make mc          # outside CI: the offset bench with 100 mismatch samples, written to doc/mismatch.rst

`make loop CORNER=slow_cold` runs another corner. `.ci/run` is the test command of CI: it installs what it needs and runs `make check`.

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and `watcap.spice` joining them |
| `rtl/` | the sequencer in SystemVerilog, its d_cosim wrapper and synthesis script |
| `sensor/` | the Verilog-A sensor model of the benches |
| `layout/` | the gdstk script of the sampling stage and its PNG renderer |
| `benches/` | ngspice decks, one a sign-off bench |
| `watcap/` | the measurements that the benches run as their post step |
| `tests/` | pytest suite, its cases (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `tools/` | gm/ID tables, gate-netlist converter, run tables for the docs |
| `signoff/` | sign-off configurations, the locked limits, the crossing corners and the pending list |
| `doc/` | design review, crossing and mismatch runs, failure notes, layout picture |

## Tools

ngspice 45 with d_cosim and Icarus Verilog 13, OpenVAF, Yosys with read_slang, KLayout with the kit's DRC and LVS decks, Magic and Netgen (used by signoff's extraction and LVS), Python 3.11 with numpy, pytest and gdstk, GNU make, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`. `.ci/run` installs the Python and Debian packages and stops with an error if one of the EDA tools is missing.
