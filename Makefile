# warpnotch build and checks

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := bias gm_in gm_res capbank negres cmfb dac preamp latch clkbuf
NETLISTS := $(CELLS:%=build/cells/%.spice)
PYTHON ?= python3
JOBS ?= $(shell nproc)

.PHONY: all cells rtl model sim test crossed clean

all: cells build/core.spice rtl model layout extract

cells: $(NETLISTS)

# The core with its leaf cells in one file, the schematic that its layout is compared with
CORE_CELLS := gm_in gm_res capbank negres cmfb
build/core.spice: $(CORE_CELLS:%=build/cells/%.spice) spice/core.spice
	cat $^ > $@

# Netlist each leaf schematic as a subcircuit
build/cells/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $< > $(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "error: $@ has no .subckt $*"; exit 1; }

rtl: build/testctl.vvp

build/testctl.vvp: rtl/testctl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# Real-number model, 32 steps a clock, and 64 for the step check
MODEL_SOURCES := model/model_tb.sv model/warpnotch_model.sv rtl/testctl.sv
VERILATOR_FLAGS := --binary --timing -Wno-fatal -Wno-lint -Wno-style --top-module model_tb
model: build/model/model

build/model/model: $(MODEL_SOURCES)
	@mkdir -p $(@D)
	verilator $(VERILATOR_FLAGS) -DMODEL_STEPS=32 --Mdir build/model/obj32 -o ../model $(MODEL_SOURCES) \
	  > build/model/verilator.log 2>&1 || { cat build/model/verilator.log; exit 1; }

build/model/model64: $(MODEL_SOURCES)
	@mkdir -p $(@D)
	verilator $(VERILATOR_FLAGS) -DMODEL_STEPS=64 --Mdir build/model/obj64 -o ../model64 $(MODEL_SOURCES) \
	  > build/model/verilator64.log 2>&1 || { cat build/model/verilator64.log; exit 1; }

# Typical modulator with its spectrum plot, under build/
sim: all
	$(PYTHON) -c "import matplotlib" 2> /dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	signoff sim signoff/warpnotch.toml modulator --corner tt
	$(PYTHON) benches/modulator_post.py --data build/signoff/warpnotch.sim.modulator/spec/modulator/tt/modulator.dat \
	  --vdd 1.2 --plot build/spectrum_tt.png --title "modulator bench, extracted core, tt, 256 bits"

# Every configuration in signoff/ is run, and the target fails if any of them fails
CONFIGS := signoff/core.toml signoff/warpnotch.toml
test: all
	$(PYTHON) -m pytest -v tests
	@status=0; for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || status=1; done; exit $$status

# Every bench once at the crossed corners, outside CI
CROSSED := ss_cold_typ ff_hot_low ss_bcs_hot ff_wcs_cold
crossed: all
	@for corner in $(CROSSED); do \
	  signoff sim benches/crossed.toml trim psr stability startup offset testmode --corner $$corner \
	    --samples 0 -j 1 --out build/crossed/$$corner > build/crossed_$$corner.log 2>&1 & \
	done; wait
	@grep -h "^row\|error" build/crossed_*.log

# Running-loop supply rejection at every corner, three at a time, outside CI
PSR_TRAN := $(addprefix psr-tran-,tt ss_hot ss_cold ff_cold)
.PHONY: psr-tran $(PSR_TRAN)

psr-tran: all
	$(MAKE) -k -j 3 $(PSR_TRAN)

$(PSR_TRAN): psr-tran-%:
	signoff sim signoff/warpnotch.toml psr_tran --corner $* --samples 0 -j 1 --out build/psr_tran/$*

# Running-loop notch and in-band SNDR at a cap code and both neighbours, three at a time, outside CI
NOTCH_CORNERS ?= ss_hot tt
NOTCH_CAP_ss_hot ?= 3
NOTCH_Q_ss_hot ?= 24
NOTCH_CAP_tt ?= 12
NOTCH_Q_tt ?= 8
NOTCH_KEEP ?= 4096
NOTCH_BAND ?= 1e6
NOTCH_SPAN ?= 8e6
NOTCH_CODES = $(shell for code in $$(($(1) - 1)) $(1) $$(($(1) + 1)); do [ $$code -ge 0 ] && [ $$code -le 31 ] && echo $$code; done)
NOTCH_RUNS := $(foreach corner,$(NOTCH_CORNERS),$(foreach code,$(call NOTCH_CODES,$(NOTCH_CAP_$(corner))),notch-$(corner)-$(code)))
notch_corner = $(word 1,$(subst -, ,$*))
notch_code = $(word 2,$(subst -, ,$*))
.PHONY: notch $(NOTCH_RUNS)

notch: all
	@status=0; $(MAKE) -k -j 3 $(NOTCH_RUNS) || status=1; \
	  grep -H "sndr_db\|notch_mhz\|error" $(NOTCH_RUNS:notch-%=build/notch/%.log) \
	    $(NOTCH_RUNS:notch-%=build/notch/model-%.log); exit $$status

$(NOTCH_RUNS): notch-%:
	@mkdir -p build/notch
	signoff sim benches/notch.toml notch --corner $(notch_corner) --samples 0 -j 1 --at capcode=$(notch_code) \
	  --at qcode=$(NOTCH_Q_$(notch_corner)) --at keep=$(NOTCH_KEEP) --out build/notch/$* > build/notch/$*.log 2>&1
	$(PYTHON) benches/notch_post.py --data "$$(ls build/notch/$*/spec/notch/*/notch.dat)" --band $(NOTCH_BAND) \
	  --span $(NOTCH_SPAN) >> build/notch/$*.log 2>&1
	signoff sim benches/notch.toml notch_model --corner $(notch_corner) --samples 0 -j 1 --at capcode=$(notch_code) \
	  --at qcode=$(NOTCH_Q_$(notch_corner)) --at keep=$(NOTCH_KEEP) --out build/notch/model-$* \
	  > build/notch/model-$*.log 2>&1

clean:
	rm -rf build

# Core layout: Magic draws it, then the resistors get their EXTBlock
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
.PHONY: layout
layout: build/core.spice
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > build/layout/magic.log 2>&1
	@if grep -q '^error:' build/layout/magic.log || ! grep -q '^core: wrote' build/layout/magic.log; then \
	  cat build/layout/magic.log; echo "error: layout/core.tcl did not finish"; exit 1; fi
	$${PYTHON_EXE:-python3} layout/extblock.py build/layout/core_drawn.gds build/layout/core.gds

# Extracted core with its parallel fingers merged, the netlist that the benches simulate
.PHONY: extract
extract: layout
	signoff extract layout/extract.toml core > build/layout/extract.log 2>&1 || { cat build/layout/extract.log; exit 1; }
	$(PYTHON) layout/merge.py build/extracted/core.spice build/layout/core_merged.spice
