# Watcap

Watcap is a capacitive accelerometer readout IP for a wrist-worn activity and fall-detection chip, in the IHP SG13G2 process (sg13_hv MOS, cap_cmim and rppd). A self-balancing capacitor bridge drives the two fixed electrodes of a differential sensor between its output and the references, integrates the charge that reaches the proof mass, and feeds the error back onto its output. The loop settles where the bridge is balanced, at

    Vm = x * Vo,   x = (C1 - C2) / (C1 + C2),

so the transfer rests on the sensor ratio and Vo alone and needs no trim. OTA1's offset is removed by its reset in HOLD and the reset switch's charge by correlated double sampling on C4. A test mode puts a net electrostatic force on the proof mass, so that a production tester can check the sensor.

## Block diagram

```
 CLK RST_N TEST POL (VDDD)
        |
  sequencer (SystemVerilog) -> 4 x sg13g2_buf_1 -> 4 x levelshift -> phasegen
                                                                      | phases
        VREFP VREFN VOUT                                              v
   excitation: E1, E2 to VOUT (HOLD), VREFP/VREFN (SAMPLE), VDD/VSS (FORCE)
        |E1        |E2
       [C1] sensor [C2]
          \        /
           PM (proof mass)
            |
   sampler: OTA1 folded cascode, C3 = 5 pF, S_R, S_M, S_MC  --> V1
                                                                |
   integrator: C4 = 2.59 pF, S4a to VCM, S4b to OTA2, Cf = 20 pF --> VOUT = VCM + Vm
   bias: beta multiplier, rppd, start-up -> OTA1, OTA2
```

## Results

All figures come from transistor-level simulation of the schematics (no layout is drawn yet), in one run of `signoff run signoff/watcap.toml` on 2026-12-20 at commit c010162, unless the row says otherwise. Corners: typical (tt, 3.3 V, 27 C), slow_cold (ss, 3.0 V, 0 C) and fast_hot (ff, 3.6 V, 70 C).

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| function: held Vm error at x = +0.25 | at most 5 mV | 0.099 mV | 0.198 mV | 0.066 mV | met |
| gain: (Vm(+0.25) - Vm(-0.25)) / 0.5 Vo | 0.99 to 1.01 | 0.99979 | 0.99939 | 0.99994 | met |
| offset, 20 mismatch samples | at most 10 mV | worst 1.28 mV | | | met |
| settling, sensor at 0.8 / 1.0 / 1.2 | at most 24 cycles | 21 / 16 / 13 | 23 / 18 / 15 | 18 / 15 / 12 | met |
| self-test error, POL low / high | at most 15% | 0.86% / 0.36% | 1.69% / 1.11% | 0.40% / 0.20% | met |
| start-up, Vm settled after a 10 us / 1 ms ramp | at most 2 ms | 0.35 / 0.42 ms | 0.60 / 0.39 ms | 0.41 / 0.45 ms | met |
| reference started | at most 2 ms | 0 ms (within the ramp) | 0 ms | 0 ms | met |
| supply current, sequencer as kit cells | at most 16 uA (stretch 8) | 5.68 uA | | | met |
| OTA1 loop phase margin (HOLD, follower) | at least 60 deg | 88.6 deg | 88.4 deg | 88.6 deg | met |
| OTA2 loop phase margin (HOLD, 27 pF) | at least 60 deg | 86.9 deg | 89.0 deg | 84.3 deg | met |
| output noise at 10 Hz | at most 10 uV/rtHz (stretch 4) | | | | not built |
| model against transistors | at most 3 mV | | | | not built |
| sequencer testbench, reset test, flow | | | | | not built |

The self-test shift measured at tt was 17.20 mV (POL high) and -17.12 mV (POL low) against a predicted 17.26 mV, 14.02 and -13.94 mV against 14.18 mV at slow_cold, and 20.73 and -20.60 mV against 20.69 mV at fast_hot. The project's own rows of the same run held too: no wrong switch state or overlap in the level shifter and phase generator bench at any corner or at slow, 0 C with VDD = 3.6 V and VDDD = 1.08 V, dead times of 52 to 270 ns, and OTA1's output at most 1.85 V in the test frames. That run took 66 minutes of wall time and 370 minutes of CPU on 8 cores while other simulations shared the machine. `.ci/run` on a clean clone of the same commit, with an empty HOME, gave the same figures, SIGNOFF OPEN with every open item in `signoff/pending`, and printed a wall time of 3,392 s.

The loop bench deck of that run, rerun alone at tt on the schematics (60 cycles, 2026-12-20), reported 1,163 s of analysis time, 19.4 s per simulated clock cycle, while about 15 simulations shared the 8 cores. The self-test bench at tt, run by `signoff sim` on the schematics the same day with fewer neighbours, took under 10 minutes of wall time for 117 cycles, about 5 s per cycle. Both are above the plan's 1.5 s per cycle (DR14), and `doc/failures/loop_cpu_time.rst` says where the time goes. The whole sign-off run is therefore longer than the 30 minutes that CI aims at.

## Quick start

On a fresh machine with the tools listed below, from the repository root:

    make loop        # builds the sensor and sequencer, runs the whole loop at typical and prints Vm
    make check       # builds everything, runs the pytest suite and signoff on every configuration

`make loop CORNER=slow_cold` runs another corner. The loop bench prints `vm_pos_mv` and `vm_neg_mv`, the held Vm at x = +0.25 and -0.25.

## Sign-off

The project needs `signoff`, the sign-off command of this workplace (`signoff help`). It runs every bench of `signoff/watcap.toml` at the typical, slow and fast corners, holds each figure to the specification's limits in `signoff/watcap.limits.toml` (a locked copy, never edited here), and ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which also lists every part of the specification not built yet.

## Operation

HOLD is the clock's high half and SAMPLE its low half. Vm is VOUT - VCM read 0.5 us before the end of HOLD, which is where every figure in this repository is taken and where a user must sample VOUT. Earlier in HOLD the output still carries the tail of the dip that the electrode parasitics cause when the electrodes return to VOUT.

| Port | Direction | Domain | Function |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V | analog supply and ground |
| VDDD | supply | 1.08 to 1.32 V | sequencer supply |
| CLK | input | VDDD | 32 kHz clock, 50% duty |
| RST_N | input | VDDD | asynchronous reset, low active, forces HOLD |
| TEST, POL | input | VDDD | self-test enable and polarity (POL high: E1 to VDD, positive shift), taken at frame boundaries |
| VCM | input | analog | mid-supply reference |
| VREFP, VREFN | input | analog | VCM + 1.0 V and VCM - 1.0 V |
| E1, E2 | output | analog | fixed electrodes of C1 and C2 |
| PM | inout | analog | proof mass |
| VOUT | output | analog | VCM + Vm, up to 10 pF of load |

In test mode the sequencer runs frames of 16 half periods, FORCE for 14, then HOLD and SAMPLE, and the loop updates once a frame. The tester enters test mode, reads the held Vm in each polarity after the shift has settled (14 frames are used here), and compares the shift with the window around the sensor model's prediction (about 17 mV at 3.3 V).

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and `watcap.spice` joining them |
| `rtl/` | the sequencer in SystemVerilog and its synthesis script |
| `sensor/` | the Verilog-A sensor model of the benches |
| `benches/` | ngspice decks, one a sign-off bench |
| `watcap/` | measurement code used by the benches |
| `tests/` | pytest suite and its cases |
| `tools/` | gm/ID table generator and the gate-netlist converter |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | design review table and notes on design failures |

## Circuits

Each block is one subcircuit in `circuits/`, built from sg13_hv MOS, cap_cmim and rppd only, and `circuits/watcap.spice` joins them with the sequencer's four sg13g2_buf_1 output buffers. Every MOS takes its junction areas and perimeters from the kit subcircuit's own formula (left at 0, which selects it), and every internal net carries an estimated wire load as a kit `cparasitic`. Analog devices are sized from gm/ID tables that `make gmid` builds from kit sweeps (`tools/gmid.py`, written to `build/gmid/`), and the reason for each size stands beside the device. The phase generator and level shifters are static CMOS whose delays come from long-channel devices discharging small MIM capacitors.

## Tools

ngspice 45 with d_cosim and Icarus Verilog 13, OpenVAF, Yosys with read_slang, Python 3.11 with numpy and pytest, GNU make, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`. `.ci/run` installs the Python and Debian packages and stops with an error if one of the EDA tools is missing.
