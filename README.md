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

RESULTS_TABLE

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

## Tools

ngspice 45 with d_cosim and Icarus Verilog 13, OpenVAF, Yosys with read_slang, Python 3.11 with numpy and pytest, GNU make, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`. `.ci/run` installs the Python and Debian packages and stops with an error if one of the EDA tools is missing.
