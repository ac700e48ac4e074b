PYTHON ?= python3
STDCELL_SPICE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CONFIG = signoff/watcap.toml
CORNER ?= tt

.PHONY: all gmid sensor rtl test signoff loop check clean

all: gmid sensor rtl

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

check: all test
	for config in signoff/*.toml; do case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; done

clean:
	rm -rf build
