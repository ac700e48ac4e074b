PYTHON ?= python3
STDCELL_SPICE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CONFIG = signoff/watcap.toml
CORNER ?= tt

.PHONY: all gmid sensor rtl test signoff signoff-all loop check clean

all: gmid sensor rtl layout

gmid: build/gmid/sg13_hv_nmos.csv

build/gmid/sg13_hv_nmos.csv: tools/gmid.py
	$(PYTHON) tools/gmid.py --out build/gmid

sensor: build/sensor/sensor.osdi

build/sensor/sensor.osdi: sensor/sensor.va
	mkdir -p build/sensor
	openvaf sensor/sensor.va -o $@

rtl: build/rtl/sequencer.vvp build/rtl/sequencer_gates.spice

build/rtl/sequencer.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/sequencer_cosim.sv rtl/sequencer.sv

build/rtl/sequencer_gates.spice: rtl/sequencer.sv rtl/synth.tcl tools/verilog2spice.py
	mkdir -p build/rtl
	TMPDIR=/tmp yosys -c rtl/synth.tcl > build/rtl/synth.log
	$(PYTHON) tools/verilog2spice.py build/rtl/sequencer_gates.v $@ \
	  --cells $(STDCELL_SPICE) --ports "VDDD VSS CLK RST_N TEST POL HOLD SAMPLE FORCEP FORCEN"

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

# whole loop at one corner, prints the held Vm
loop: all
	signoff sim $(CONFIG) loop --corner $(CORNER)

check: all test drc lvs signoff-all

# every configuration, with the CPU time of the whole sign-off
signoff-all: all
	/usr/bin/time -f "sign-off CPU time: %U s user + %S s system, children included; wall time: %e s" \
	  sh -c 'status=0; for config in signoff/*.toml; do case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config || status=1; done; exit $$status'

clean:
	rm -rf build

# sampling stage layout, the kit's KLayout DRC on one thread and its KLayout LVS
KLAYOUT_TECH = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech
PYTHON_EXE ?= python3

.PHONY: layout drc lvs layout-png

layout: build/layout/sampler.gds

build/layout/sampler.gds: layout/sampler.py
	mkdir -p build/layout
	$(PYTHON) layout/sampler.py --out $@

# density is judged on the chip, not on this tile
drc: build/layout/sampler.gds
	rm -rf build/layout/drc && mkdir -p build/layout/drc
	@$(PYTHON_EXE) $(KLAYOUT_TECH)/drc/run_drc.py --path=$< --topcell=sampler --mp=1 --no_density \
	  --run_dir=build/layout/drc > build/layout/drc/run.log 2>&1; \
	  status=$$?; grep -E "error\(s\)" build/layout/drc/run.log | grep -v " 0 error"; \
	  grep -E "Total DRC Run time" build/layout/drc/run.log; \
	  if [ $$status -ne 0 ] || ! grep -q "DRC Check Passed" build/layout/drc/run.log; then \
	    echo "error: DRC failed or found violations, see build/layout/drc/run.log" >&2; exit 1; fi

# the kit deck reads devices as M and C lines, and the OTA1 wire loads are no devices
build/layout/sampler.cdl: circuits/sampler.spice circuits/ota1.spice
	mkdir -p build/layout
	cat $^ | grep -v cparasitic | sed -E \
	  -e 's/^[Xx]([^ ]+ .* sg13_hv_[np]mos )/M\1/' -e 's/^[Xx]([^ ]+ [^ ]+ [^ ]+ cap_cmim )/C\1/' > $@

lvs: build/layout/sampler.gds build/layout/sampler.cdl
	rm -rf build/layout/lvs && mkdir -p build/layout/lvs
	@$(PYTHON_EXE) $(KLAYOUT_TECH)/lvs/run_lvs.py --layout=build/layout/sampler.gds --netlist=build/layout/sampler.cdl \
	  --topcell=sampler --run_dir=build/layout/lvs > build/layout/lvs/run.log 2>&1; \
	  status=$$?; grep -E "Outcome|Run Time" build/layout/lvs/run.log; \
	  if [ $$status -ne 0 ] || ! grep -q "Netlists match" build/layout/lvs/run.log; then \
	    echo "error: LVS failed or found a mismatch, see build/layout/lvs/run.log" >&2; exit 1; fi

# regenerates the committed picture of the layout
layout-png: build/layout/sampler.gds
	$(PYTHON_EXE) layout/png.py build/layout/sampler.gds doc/sampler_layout.png

# Runs outside CI. The loop bench's circuit for six cycles at tt, with ngspice's own CPU
# time, Newton iterations and accepted time points; compare trees by runs back to back.
# BENCHMARK=loop_benchmark_recommended runs it at the settings that the benchmark's page recommends.
BENCHMARK ?= loop_benchmark
BENCHMARK_OUT = build/loop-benchmark

.PHONY: loop-benchmark

loop-benchmark: all
	signoff sim signoff/benchmark/benchmark.toml $(BENCHMARK) --corner tt --out $(BENCHMARK_OUT) \
	  > $(BENCHMARK_OUT).log 2>&1 || { tail -20 $(BENCHMARK_OUT).log; exit 1; }
	@awk -F'= *' '/Total analysis time/ {cpu = $$2} /^Transient iterations =/ {iterations = $$2} \
	  /^Accepted timepoints/ {points = $$2} END {if (cpu == "" || points == "") {print "error: no CPU time or time points in the run log" > "/dev/stderr"; exit 1} \
	  printf "$(BENCHMARK) at tt: %.1f s of CPU for 6 cycles, %.2f s a cycle, %d Newton iterations, %d accepted points\n", cpu, cpu / 6, iterations, points}' \
	  $(BENCHMARK_OUT)/spec/$(BENCHMARK)/tt/run.log

# Runs outside CI. The crossings of the plan, each block's shortest bench and the
# whole loop at each, and the mismatch run with 100 samples; each writes its page in doc/.
JOBS ?= $(shell nproc)
CROSSINGS = signoff/crossings/crossings.toml
CROSS_CORNERS = slow_hot,fast_hot_low,slow_bcs,fast_wcs,slow_cold_high
CROSS_OUT = build/crossings
NO_KICK = build/no_kick

.PHONY: crossings mc

crossings: all
	rm -rf $(CROSS_OUT) $(NO_KICK)
	signoff sim $(CROSSINGS) levelshift vdddet vddd_loss vddd_late bias_start current ota1_loop ota2_loop \
	  sr_injection loop --corner $(CROSS_CORNERS) -j $(JOBS) --out $(CROSS_OUT)/blocks > $(CROSS_OUT).blocks.log 2>&1 || true
	signoff sim $(CROSSINGS) settling --corner slow_hot --at cscale=0.8 -j $(JOBS) \
	  --out $(CROSS_OUT)/settling_slow > $(CROSS_OUT).settling_slow.log 2>&1 || true
	signoff sim $(CROSSINGS) settling --corner tt,slow_hot,fast_hot_low --at cscale=1 --at xfrom=-0.25 -j $(JOBS) \
	  --out $(CROSS_OUT)/step > $(CROSS_OUT).step.log 2>&1 || true
	mkdir -p $(NO_KICK) && git archive HEAD | tar -x -C $(NO_KICK)
	patch -d $(NO_KICK) -p1 < tests/faults/no_kick.patch
	cd $(NO_KICK) && $(MAKE) sensor && signoff sim $(CONFIG) bias_start --corner tt,slow_cold,fast_hot -j $(JOBS) \
	  --out ../crossings/no_kick > ../crossings.no_kick.log 2>&1 || true
	$(PYTHON) tools/runs_table.py --command "make crossings" --title "Crossing runs" \
	  --intro "Runs outside CI at the crossings of the plan. Corners: slow_hot (ss, 3.0 V, 70 C, wcs passives), fast_hot_low (ff, 3.0 V, 70 C, bcs), slow_bcs (ss, 3.0 V, 0 C, bcs), fast_wcs (ff, 3.6 V, 70 C, wcs, VDDD 1.32 V) and slow_cold_high (ss, 3.6 V, 0 C, wcs); VDDD is 1.08 V unless stated. The sampler is the extracted layout wherever a bench uses it." \
	  "Block benches and the whole loop at each crossing=$(CROSS_OUT)/blocks" \
	  "Settling at slow and hot with a -20% sensor=$(CROSS_OUT)/settling_slow" \
	  "Step of x from -0.25 to +0.25=$(CROSS_OUT)/step=The settling bench with xfrom = -0.25: the loop starts 20 mV above -0.25 Vo and x steps to +0.25 two cycles later, before Vm has settled, so the held value before the step is about -230 mV and the step about 0.48 Vo (DR7)." \
	  "Bias without its kick, a planted copy=$(CROSS_OUT)/no_kick=tests/faults/no_kick.patch ties the kick's gate to VSS in a copy; every row of this table must read not measured, because the reference never starts." \
	  > doc/crossings.rst

mc: all
	rm -rf build/mc
	signoff sim $(CONFIG) offset --corner tt --samples 100 -j $(JOBS) --out build/mc > build/mc.log 2>&1 || true
	$(PYTHON) tools/mc_summary.py build/mc --rst doc/mismatch.rst

# sequencer testbench, reset test and stock OpenROAD flow, as the sign-off runs them
.PHONY: sequencer-tb sequencer-reset sequencer-flow

sequencer-tb:
	sh tools/icarus_bench.sh failures sequencer_tb rtl/sequencer_tb.sv rtl/sequencer.sv rtl/loop_model.sv

sequencer-reset:
	sh tools/icarus_bench.sh unknown_outputs sequencer_reset_tb rtl/sequencer_reset_tb.sv rtl/sequencer.sv

sequencer-flow:
	$(PYTHON) tools/sequencer_flow.py

# Regenerates the datasheet's tables and plots from a sign-off run and the model's
# records; needs matplotlib besides the packages of CI.
RUN ?= build/signoff/watcap
RUN_LABEL ?= the sign-off run in $(RUN)

.PHONY: datasheet

datasheet:
	$(PYTHON) tools/datasheet.py --run $(RUN) --model build/model --label "$(RUN_LABEL)"

# noise estimate at one corner, term by term
.PHONY: noise
noise: all
	signoff sim $(CONFIG) noise --corner $(CORNER) --out build/noise-$(CORNER)

# Runs outside CI. The model bench at each corner with its long records (transfer over
# x and the step from 0 to 0.25), collected as CSV in build/model and written to doc/model.rst.
MODEL_OUT = build/model

.PHONY: model-records

model-records: all
	rm -rf $(MODEL_OUT) && mkdir -p $(MODEL_OUT)
	signoff sim $(CONFIG) model --corner tt,slow_cold,fast_hot -j $(JOBS) \
	  --out $(MODEL_OUT)/runs > $(MODEL_OUT)/runs.log 2>&1 || true
	$(PYTHON) -m watcap.model report $(MODEL_OUT)/runs --csv $(MODEL_OUT) --rst doc/model.rst

# the tester's self-test procedure on the loop model, as the sign-off runs it
.PHONY: tester
tester:
	$(PYTHON) -m watcap.tester --dir build/tester
