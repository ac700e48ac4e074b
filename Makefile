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
