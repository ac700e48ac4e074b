Sequencer program not found from a folder with capitals
=======================================================

The design review (R25) found that from a clone in a folder named ``Projects/Watcap`` the model bench's whole-loop run never updated: d_cosim looked for the sequencer's Icarus program under ``projects/watcap/...``, printed only "mismatched XSPICE/co-simulator input counts: 4/0", and the loop held its starting value, which the bench then refused ("successive updates shrink by 1"). The sequencer's d_cosim subcircuit run alone on 2026-12-21 from ``/tmp/tester/CaseTest/Cap``, with the program's absolute path, printed "Unable to open input file" for the lowercased path and the same warning, exited with status 0 and wrote a record in which SAMPLE never rose. Run from pytest with the same missing program, ngspice also hung in the transient, waiting on a lock, until it was ended.

Cause: ngspice lowers the case of the whole deck, the ``sim_args`` of d_cosim included, and the model bench wrote the program's absolute path into its copy of ``benches/sequencer_cosim.spice``. The project's ``.include`` paths keep their case and were not affected. The plain decks were not affected either, because the sign-off links each d_cosim program into the run folder and names it there by a relative path.

Fix: the model and noise benches run ngspice through ``watcap/spice.py``. It links the program into each run folder as ``sequencer.vvp`` and names it ``./sequencer.vvp``, refuses a deck whose d_cosim program is not found from the run folder once lowercased, before ngspice starts, and refuses a log that holds the count warning or "Unable to open". ``tests/test_spice.py`` runs the sequencer alone for four cycles from a folder named ``Projects/Watcap/Run`` and checks that SAMPLE and HOLD rise three times each.
