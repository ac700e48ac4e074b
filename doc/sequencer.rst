Sequencer
=========

The sequencer (``rtl/sequencer.sv``) turns the 32 kHz clock into one of four requests for the phase generator. It is clocked on both edges of CLK, so each request lasts one half period (15.625 us). In normal operation HOLD fills the clock's high half and SAMPLE its low half. When TEST is high at a frame boundary, a test frame of sixteen half periods runs instead: FORCE for fourteen, in the polarity that POL gives (POL = 1 gives FORCE_P), then HOLD and SAMPLE. TEST and POL are read only at the rising edge that ends a normal cycle or a frame, and a frame that has started is always finished.

RST_N, which also carries the VDDD detector, gives HOLD at once without a clock edge. The reset is released on a falling edge, and the first cycle after it is a normal one even with TEST high.

====================  =========  ==============================================
Port                  Direction  Function
====================  =========  ==============================================
``clk``               input      32 kHz clock, both edges used
``rst_n``             input      asynchronous reset, low active
``test``              input      self-test enable, read at frame boundaries
``pol``               input      self-test polarity, read at frame boundaries
``hold``              output     request for HOLD
``sample``            output     request for SAMPLE
``force_p``           output     request for FORCE with E1 on VDD
``force_n``           output     request for FORCE with E2 on VDD
====================  =========  ==============================================

Testbench
---------

``rtl/sequencer_tb.sv`` runs the sequencer with the loop model (``rtl/loop_model.sv``) in Icarus (``iverilog -g2012``) at 32 kHz. It keeps a reference sequence written from the frame rules above and compares the requests with it in the middle of every half period and 1 ns before its end. A second monitor reads only the outputs and measures every run of FORCE. Directed steps change the inputs away from the clock edges and check the half periods that follow. The checks fall into the groups below, and every failed check adds one to ``failures``.

==========================  ===========================================================================  ======
Group                       A check fails when                                                           Checks
==========================  ===========================================================================  ======
one-hot request             not exactly one of the four requests is 1, or one is unknown                  3,534
request sequence            a request differs from the reference sequence or changes within a half        5,288
                            period
HOLD high, SAMPLE low       in normal operation, the request of a high half is not HOLD or that of a      1,426
                            low half is not SAMPLE
test frame                  a run of FORCE starts in a low half, changes polarity, does not last 14       1,162
                            half periods, or is not followed by HOLD in the high half and SAMPLE in
                            the low half; fewer than 60 whole frames are seen
TEST and POL at boundaries  a frame's polarity is not the POL of its boundary, or a change of TEST or     104
                            POL between boundaries alters a half period before the next boundary
reset                       a request other than HOLD during reset or 1 ns after it is asserted, no       10
                            SAMPLE within two cycles of the release, or a first cycle after a reset
                            during FORCE other than HOLD, SAMPLE and then the new frame
loop model                  Vm moves before the end of SAMPLE, one update misses                          10
                            Vm + A·(x·Vo - Vm) by more than 1 nV, Vm is more than 0.1 mV from x·Vo
                            after 50 or 60 cycles, or the shift after 30 frames misses +18 mV
                            (POL = 1) or -18 mV (POL = 0) by more than 0.1 mV
==========================  ===========================================================================  ======

The check counts are those of the run of 2026-12-21 listed under Runs. The directed steps are, in order:

#. reset for three cycles with the clock running, released in a low half;
#. one update checked, then Vm settled at x = +0.25, -0.25, 0 and +0.1;
#. TEST raised in a HOLD half, which must wait for the next rising edge;
#. TEST and POL low across two rising edges within a frame, then high again before its boundary;
#. 30 frames with POL = 1, then POL lowered in the fourth cycle of a frame, then 30 frames with POL = 0;
#. TEST lowered in the fourth cycle of a frame, which must finish;
#. reset asserted in a FORCE_P high half and released with TEST still high;
#. reset asserted in a FORCE_N low half, and Vm settled again at x = -0.2;
#. reset asserted in a SAMPLE half.

The loop model runs with A = 0.25, LEAK = 0, E = 0, VO = 1.0 V, SHIFT = 18 mV and VM_START = -0.1 V, so the first settling check needs the loop to move. After 30 frames the shift is within 0.75^30 of 18 mV (3 uV) of its final value. The shift is read against the Vm settled at x = +0.1 in normal operation just before.

Besides ``failures = N``, the bench prints each group's failed and total checks and the clock cycles run. It stops with vvp status 1 when it runs past 3,000 clock cycles or when an awaited test frame does not start within two frames. ``tools/icarus_bench.sh`` compiles and runs an Icarus bench from the project's root and fails when iverilog or vvp fails or when the figure line is missing.

Reset test
----------

``rtl/sequencer_reset_tb.sv`` holds CLK, RST_N, TEST and POL unknown for one period. It then toggles CLK for 40 half periods with RST_N at 1 or unknown and with TEST and POL random or unknown (seed 20261221). RST_N is asserted between clock edges while TEST and POL are unknown. Each output is checked 1 ns after the assertion, in 6 half periods in reset and in 80 half periods after the release, with random known TEST and POL, 348 checks in all. ``unknown_outputs`` counts the checks that found an unknown output. The comparison is ``(^signal) === 1'bx``, because ``$isunknown`` gave 1 for known values inside a task in Icarus 13. The run stops with an error when the requests change fewer than 10 times after the release, since a sequencer that never moved has not shown its outputs.

A copy of the sequencer whose ``rise_q`` register had no reset gave ``unknown_outputs = 4`` (all four outputs 1 ns after the assertion). The register is loaded with known values at the next rising edge, so later checks pass. ``tests/test_sequencer.py`` repeats this case.

OpenROAD flow
-------------

``tools/sequencer_flow.py`` runs the kit's stock OpenROAD flow (ORFS in ``$FLOW_HOME``, platform ihp-sg13g2) on ``rtl/sequencer.sv`` in ``build/sequencer_flow``, up to the flow's ``finish`` target. It reads the worst setup and hold slack over both corners from the final timing metrics (``6_report.json``), checks the setup slack against ``6_finish.rpt``, and reads the violations after detailed routing from ``5_2_route.json``. A flow that stops, a missing ``6_final.odb`` or a report line that can't be read fails the script. The flow's own LVS target is not called, and no KLayout DRC or LVS of the sequencer's GDS is run.

======================  ============================================================================
Setting (flow/)         Value
======================  ============================================================================
HDL front end           read_slang
Liberty corners         slow (``sg13g2_stdcell_slow_1p08V_125C``) and fast (``sg13g2_stdcell_fast_1p32V_m40C``), both timed in every step
Die and core            150 by 150 um, core from 20 to 130 um
Tracks                  0.48 um in x and 0.42 um in y on Metal1 to Metal5, global routing adjustment 0.3
Clock tree              CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100 um
Hold repair margin      0.1 ns
Fill                    ``sg13g2_fill_1`` and ``sg13g2_fill_2`` only
Run length              at most 20 detailed-routing iterations and 20 timing-repair iterations
======================  ============================================================================

======================  ============================================================================
Constraint (SDC)        Value
======================  ============================================================================
CLK                     31.25 us period, 50% duty, registers on both edges
Derate                  0.95 early and 1.05 late, cells and nets
Uncertainty             0.2 ns setup, 0.05 ns hold
TEST, POL               launched by the host on the rising edge, input delay 0 to 6.25 us
Requests                output delay 0, 10 fF load
RST_N                   at most 1 us to the reset register and no hold check, because its release is
                        taken by a falling-edge register and 15 us are allowed from a loss of VDDD to HOLD
Input drive             ``sg13g2_buf_4``
======================  ============================================================================

The worst setup slack belongs to the RST_N bound. The worst path between registers runs from a rising-edge register to a falling-edge one and has 15,623.37 ns of slack at the slow corner. The worst hold slack is on ``period[0]`` at the fast corner.

==============================  =====================================================
Result (run of 2026-12-21)      Value
==============================  =====================================================
``setup_slack_ns``              999.675 (RST_N bound, slow corner)
``hold_slack_ns``               0.138 (fast corner)
``route_violations``            0 (9 after the first detailed-routing iteration)
Cells                           81 (15 registers, 7 clock buffers, 6 clock inverters, 10 timing-repair buffers), 1,383 um²
Max slew, capacitance, fanout   no violation
CPU time                        103.2 s (user and system, children included), 87.1 s wall, NUM_CORES = 2
==============================  =====================================================

Planted fault
-------------

``tests/faults/pol_mid_frame.patch`` takes POL at every rising edge instead of at frame boundaries. The testbench on a patched copy gave ``failures = 76`` (44 in the request sequence, 22 in the test frame and 10 at the boundaries), against 0 on the product. The sign-off's own fault check was not run, because it first runs every row of the configuration on a clean copy, whole-loop benches included.

Hand-made slips in copies outside the project were each caught as well:

=================================================================  ========
Slip                                                               failures
=================================================================  ========
falling-edge FORCE takes POL directly                              38
TEST read at every rising edge within a frame                      526
frame of 14 half periods (12 of FORCE)                             503
13 half periods of FORCE                                           325
HOLD output inverted                                               8,541
TEST taken in the first cycle after reset                          17
rising-edge registers reset only at a rising edge                   11
FORCE_P and FORCE_N codes swapped                                  1,902
reset register cleared only at a falling edge                      18
SAMPLE also asserted with FORCE_P                                  1,887
=================================================================  ========

Runs
----

Every run below was made on 2026-12-21 with the sources of commit 6e825c8.

====================================================================================  ===========================================
Command                                                                               Result
====================================================================================  ===========================================
``signoff sim signoff/watcap.toml sequencer_tb --corner tt``                          ``failures = 0``, 884 cycles, 2.1 s CPU
``signoff sim signoff/watcap.toml sequencer_reset --corner tt``                       ``unknown_outputs = 0``, 1.9 s CPU
``signoff sim signoff/watcap.toml sequencer_flow --corner tt``                        setup 999.675 ns, hold 0.138 ns, 0 violations
testbench on a copy with ``pol_mid_frame.patch``                                      ``failures = 76``
reset test on a copy whose ``rise_q`` has no reset                                    ``unknown_outputs = 4``
``python3 -m pytest -q tests/test_sequencer.py``                                      22 passed
====================================================================================  ===========================================
