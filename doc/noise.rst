Noise estimate
==============

The ``noise`` bench (``python3 -m watcap.noise``, decks in ``benches/noise/``) prints ``vn_uv_rthz``, the density of Vm at 10 Hz. The figure is an estimate and not a simulation of the running loop. ngspice has no periodic noise analysis, and its devices make no noise in a transient, so the switched loop cannot be simulated with its noise. Each term is taken instead from a ``.noise`` run of the analog path held in the phase in which that noise is sampled, or from the kT/C of a switch, and is carried to Vm by the loop's sampled transfer. The bench runs at the corner that signoff sets, through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, with the extracted sampler and the schematics of bias, integrator (with OTA2) and excitation. It fails when any simulation fails or any figure cannot be read.

From a sampled variance to a density at 10 Hz
---------------------------------------------

Every term except OTA2's low-frequency noise enters the loop as an error e(k) added once a cycle, independent from cycle to cycle. The loop then follows

    Vm(k) = (1 - a) Vm(k-1) + a x Vo + e(k),   a = (C1 + C2)/Cf · C4/C3 = 0.250

A white sequence of variance σ² at one sample a period T = 31.25 us has all its power between 0 and fs/2 = 16 kHz, a one-sided density of

    S_e = σ² / (fs/2) = 2 σ² T

and the loop shapes it by

    |H(f)| = 1 / |1 - (1 - a) exp(-j 2π f T)|,   |H(10 Hz)| = 3.997, about 1/a

so that a term's density at Vm is sqrt(2T) σ |H(10 Hz)| = 7.906e-3 s^0.5 × 3.997 × σ. For C4's kT/C, for example, two switch openings a cycle each leave kT C4 of charge on Cf, so σ = sqrt(2 kT C4)/Cf = 7.33 uV at 27 C and the density is 0.231 uV/rtHz. An error voltage v on V1 reaches Vm as (C4/Cf) v, and a charge q on PM as (C4/Cf)(q/C3), which the loop turns into q/(C1 + C2) at Vm below a few hundred hertz.

Sampled noise is integrated from the ``.noise`` output density over 0.1 Hz to 1 GHz, well past every switch and amplifier pole. The correlated double sampling of OTA1 takes V1 at S4a's opening and at S4b's, half a period apart. Each of the two samples is therefore weighted by 2 sin²(π f T/2), which averages to 1 for white noise (two independent samples) and vanishes near DC, where the two samples cancel.

Terms
-----

``watcap/noise.py`` groups the ``.noise`` contributions of single devices by block: OTA1 (the sampler's devices other than its switches), OTA2, the bias, the switches of sampler and integrator, the electrode switches and the bench's 1 kOhm reference resistors. The noise of the sampler's and integrator's switches is left out of the ``.noise`` terms, because their sampled noise is the kT/C that is counted on its own. ``unassigned`` prints whatever is left, and it reads 0.

.. list-table::
   :header-rows: 1

   * - Term
     - Noise
     - Where it is taken
     - Vm per cycle
   * - ``ota1_cds``
     - OTA1 with its folding devices, and the bias, white and flicker
     - V1 - VCM with OTA1 as follower (HOLD deck, at S4a), and the voltage across Cf in SAMPLE (at S4b), each with the CDS weight
     - (C4/Cf) v, and v
   * - ``ota2_offset``
     - OTA2 and its bias at 10 Hz, flicker and white
     - VOUT - VCM in HOLD, a density, not sampled
     - C3/(C1 + C2) = 0.518 of it, as OTA2's offset enters
   * - ``ota2_s4b``
     - OTA2's white noise
     - voltage across Cf in SAMPLE, sampled when S4b opens
     - v
   * - ``ota2_electrodes``
     - OTA2's white noise with its bias, on the electrodes in HOLD
     - VOUT - VCM in HOLD, sampled when the electrodes leave VOUT, and V1 - VCM in HOLD (the same noise reaching PM through the bridge) with the CDS weight
     - a v, and (C4/Cf) v
   * - ``ota2_read``
     - the same noise on VOUT at the read instant
     - VOUT - VCM in HOLD
     - v, outside the loop (no 1/a)
   * - ``sr_residue``
     - kT/C of the reset
     - charge sqrt(kT (C3 + C1 + C2 + 2 pF)) on PM when S_R opens, times the share r of it that V1 has not yet taken when S4a opens
     - (C4/Cf) r q/C3
   * - ``ktc_c4``
     - kT/C of C4 at the openings of S4a and S4b
     - analytic
     - sqrt(2 kT C4)/Cf
   * - ``ktc_electrodes``
     - kT/C of each electrode (C0 with its 2 pF pad) when it leaves VOUT
     - analytic, charge C0 v on PM
     - (C4/Cf) q/C3
   * - ``references``
     - VCM, VREFP and VREFN through their 1 kOhm, with the electrode switches
     - V1 - VCM in HOLD and the voltage across Cf in SAMPLE, with the CDS weight
     - (C4/Cf) v, and v
   * - ``mechanical``
     - sensor damping, sqrt(4kTb)/(k d) Vo
     - printed beside the total, not in it
     -

C3's own kT/C has no term of its own. S_R is the only switch that samples C3, and what the CDS leaves of it is ``sr_residue``.

The share r comes from two short transients of the same path, with the phases driven through 2 kOhm and S4a opening 52 ns after S_R, the shortest delay that the phase generator gives. One of them puts 10 fC onto PM 1 ns after S_R opens, and their difference gives V1's response to a charge on PM free of S_R's own edge. At every corner V1 had moved the wrong way when S4a opened (it follows PM's jump through C3 before OTA1 turns it), so r is above 1 (1.20 at tt) and the CDS removes none of the reset's kT/C.

Operating points of the integrating phases
------------------------------------------

OTA2 in HOLD, and OTA1 and OTA2 in SAMPLE, have only a capacitor in their feedback and no DC operating point of their own. In this bench only, each gets a noiseless resistor (``noisy=0``) across its feedback capacitor: 1 GOhm across Cf (open above 8 Hz) and across C3 (32 Hz). The CDS weight at 32 Hz is 5e-6, and OTA2's noise gain at 10 Hz is set by Cf and the summing node's few tens of femtofarads, so the path moves no term. With 1 TOhm the operating point failed gmin and source stepping at tt, and with 10 GOhm at slow_cold, so 1 GOhm is used.

An operating point that falls back to ngspice's transient one fails the bench. The bench prints each amplifier's output and input nodes (V1 and PM, VOUT and the summing node) at the operating point beside their values in the driven transient at the same instant of the phase: 0.5 us before the end of HOLD, and 0.1 us before S4b opens in SAMPLE. The transient starts from the sensor at rest with Vm at 0. The bench fails when any pair differs by more than 50 mV, which is under a tenth of the 0.69 V output swing that the amplifiers are designed for.

Without the DC path (the same decks with the resistors left out, run once at tt outside the bench) both operating points fell back to the transient one, and the amplifiers sat far from their working points:

.. list-table::
   :header-rows: 1

   * - Node
     - HOLD, no path
     - SAMPLE, no path
     - HOLD, 1 GOhm
     - SAMPLE, 1 GOhm
     - transient, HOLD / SAMPLE
   * - V1
     - 1.4575
     - 2.2769
     - 1.6500
     - 1.6500
     - 1.6500 / 1.6506
   * - PM
     - 1.4536
     - 1.6399
     - 1.6500
     - 1.6500
     - 1.6500 / 1.6500
   * - VOUT
     - 1.0290
     - 1.2053
     - 1.6499
     - 1.6499
     - 1.6503 / 1.6502
   * - summing node
     - 1.0303
     - 1.3287
     - 1.6499
     - 1.6499
     - 1.6499 / 1.6499

Volts, VCM = 1.65 V. The ``.noise`` runs on the unbiased points did not read low: OTA2's density at 10 Hz came out at 21,000 uV/rtHz at Vm and its white noise on VOUT 95 uV/rtHz, since nothing held the amplifiers in feedback, and the total was about 21,000 uV/rtHz. With the DC path the largest difference from the transient was 0.55 mV at tt, 0.42 mV at slow_cold and 0.80 mV at fast_hot.

Resistor and switch noise in ``.noise``
---------------------------------------

Before the path is run, ``benches/noise/devices.sp`` puts each device between a quiet node and an open test node that a noiseless 1 TOhm holds at DC, and compares the test node's noise at 100 kHz with 4kTR, where R is the node's impedance from the same run (output noise over input-referred noise). The rppd resistor is OTA2's zero resistor (0.5 um by 42 um, 9 bends), and the switches are the closed transmission gates of S_R at VCM, of the electrodes at VOUT (EO, checked at VCM) and at VREFP and VREFN (ER). A ratio outside 1/1.5 to 1.5 for rppd fails the bench. For EO or ER it replaces that switch's ``.noise`` in the HOLD or SAMPLE deck by 4kT Ron from its operating point, which the report states (``switch_noise_replaced``). S_R's noise is never taken from ``.noise``, only its kT/C. None of these read wrong at any corner run:

.. list-table::
   :header-rows: 1

   * - Device
     - tt ratio (R)
     - slow_cold ratio (R)
     - fast_hot ratio (R)
   * - rppd
     - 1.000 (217 kOhm)
     - 1.000 (237 kOhm)
     - 1.000 (197 kOhm)
   * - S_R at VCM
     - 1.010 (6.71 kOhm)
     - 1.010 (9.10 kOhm)
     - 1.011 (5.75 kOhm)
   * - EO at VCM
     - 1.010 (3.28 kOhm)
     - 1.010 (4.37 kOhm)
     - 1.011 (2.85 kOhm)
   * - ER at VREFP
     - 1.004 (3.86 kOhm)
     - 1.004 (4.45 kOhm)
     - 1.005 (3.54 kOhm)
   * - ER at VREFN
     - 1.008 (2.03 kOhm)
     - 1.008 (2.02 kOhm)
     - 1.009 (2.14 kOhm)

The kit's closed sg13_hv switches thus make positive thermal noise of the expected size. The weak half of a reference switch alone is another matter: the NMOS at VREFP (2.5 GOhm at tt) read 0.035 of 4kTR at tt and 4e-5 at slow_cold, and the PMOS at VREFN (about 2 GOhm) read 5e-5, 2e-6 and 0.010. At fast_hot, where the NMOS conducts (23.8 MOhm), it read 1.000. These halves carry a millionth of their switch's conductance, so their reading moves no term, but a ``.noise`` run in which a device at the edge of conduction carries the signal must not be trusted without the same check. No ``.noise`` run uses KLU, which breaks the analysis.

Results
-------

``signoff sim signoff/watcap.toml noise --corner CORNER``, run on 2026-12-21 at commit 80612ab with the extracted sampler and the other blocks as schematics. The tt run repeated at commit 0cab9a6 gave the same figures. uV/rtHz at Vm, 10 Hz.

.. list-table::
   :header-rows: 1

   * - Term
     - tt
     - slow_cold
     - fast_hot
   * - ``ota1_cds``
     - 0.434
     - 0.398
     - 0.490
   * - ``ota2_offset``
     - 0.510
     - 0.499
     - 0.535
   * - ``ota2_s4b``
     - 0.198
     - 0.182
     - 0.221
   * - ``ota2_electrodes``
     - 0.737
     - 0.714
     - 0.777
   * - ``ota2_read``
     - 0.699
     - 0.678
     - 0.737
   * - ``sr_residue``
     - 0.259
     - 0.253
     - 0.270
   * - ``ktc_c4``
     - 0.231
     - 0.221
     - 0.247
   * - ``ktc_electrodes``
     - 0.138
     - 0.131
     - 0.147
   * - ``references``
     - 0.432
     - 0.427
     - 0.450
   * - ``unassigned``
     - 0
     - 0
     - 0
   * - ``vn_uv_rthz`` (root sum of squares)
     - 1.358
     - 1.312
     - 1.443
   * - ``mechanical``
     - 0.028
     - 0.027
     - 0.030
   * - ``sr_residue_fraction`` r
     - 1.203
     - 1.231
     - 1.173
   * - CPU of the simulations (s)
     - 23.5
     - 26.1
     - 24.5

The same bench with every block as schematic (``--schematic``, tt, same day) gave 1.362 uV/rtHz and r = 1.196.

The total is under the specification's 10 uV/rtHz and its 4 uV/rtHz stretch goal at all three corners. It is about a third above the 1.0 uV/rtHz of the noise budget in Watcap architecture (Budgets). The difference is mainly OTA2's white noise on VOUT in HOLD (88 uV rms at tt, bias included), which enters twice, through the electrodes and at the read (0.74 and 0.70 uV/rtHz against 0.18 in the budget), and the references (0.43 against 0.2). The ``references`` term is almost all VCM's 1 kOhm. VCM carries no decoupling on the bench, so its noise reaches V1 - VCM over a wide band (104 uV rms with the CDS weight at tt, the kT/C of about 0.4 pF) and is stored on C4 when S4a opens. A decoupled VCM on the host chip would remove most of it.

What the estimate leaves out
----------------------------

- The first CDS sample is taken in the HOLD configuration (OTA1 as follower), while in the circuit S_R has opened 52 ns before S4a. OTA1's time constant in SAMPLE is about 1.6 us (Design review of the architecture, review of the first whole circuit, R11), so the state at S4a is still close to HOLD's.
- Noise is taken with the sensor at rest (x = 0, C1 = C2 = 4.83 pF). Away from rest a and the bridge capacitance change, which moves every term by the same few per cent.
- The reader of VOUT is taken to sample once a period without an anti-alias filter (``ota2_read``); a reader that filters VOUT sees less.
- Mismatch, the phase generator and the sequencer are not in the runs.
