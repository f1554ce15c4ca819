# godpierce_xo
CONFIG := signoff/godpierce_xo.toml
SIM := signoff sim $(CONFIG)
BENCHES := rneg steady duty wake dcloop pdown boot enpulse noise push trap trapring
PYTHON ?= python3

.PHONY: all build layout model test pytest signoff $(BENCHES) enfall boot_overtone flow qualifier qualifier-sim clean

all: build

build: qualifier layout model

# drawn blocks: each Magic script writes its GDS into build/layout
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := xo_core xo_peak

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	$(MAGIC) $<

# start-up model: Verilog-A compiled by OpenVAF
MODELS := xo_core_model xo_loop_model

model: $(MODELS:%=build/model/%.osdi)

build/model/%.osdi: model/%.va
	mkdir -p build/model
	openvaf $< -o $@

KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

# qualifier: kit-cell netlist from Yosys, and the Icarus image for d_cosim
qualifier: build/xo_qualifier.vvp
	bash scripts/synth_qualifier.sh

build/xo_qualifier.vvp: rtl/xo_qualifier.sv
	mkdir -p build
	iverilog -g2012 -Wall -o $@ $<

# Icarus bench on the RTL and on the gate netlist; each exits non-zero on a failure
qualifier-sim: qualifier
	iverilog -g2012 -Wall -o build/tb_xo_qualifier.vvp rtl/tb_xo_qualifier.sv rtl/xo_qualifier.sv
	vvp -n build/tb_xo_qualifier.vvp
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o build/tb_xo_qualifier_gates.vvp \
		rtl/tb_xo_qualifier.sv build/xo_qualifier_gates.v \
		$(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v
	vvp -n build/tb_xo_qualifier_gates.vvp

# one bench at the typical corner
$(BENCHES): build
	$(SIM) $@ --corner tt

# stock OpenROAD flow of the qualifier, outputs in build/flow
flow:
	bash benches/flow.sh

# EN falling while oscillating, at the two far corners, recorded in doc/
enfall: build
	signoff sim records/records.toml enfall --corner ss_cold
	signoff sim records/records.toml enfall --corner ff_hot

# overtone mode, transistor start from a seed under a tenth of the swing, at tt, recorded in doc/
boot_overtone: build
	signoff sim records/records.toml boot_overtone --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: pytest qualifier-sim signoff

clean:
	rm -rf build
