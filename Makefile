# ----------------------------------------------------------------------------------------------------------
# Makefile: build, simulate, draw and sign off NUMIR
# ----------------------------------------------------------------------------------------------------------
SHELL := /bin/bash
.DEFAULT_GOAL := netlist
PDK ?= ihp-sg13g2
export PDK
export OMP_NUM_THREADS := 1
BUILD := build
NET := $(BUILD)/netlist
LEAVES := numir_impgen numir_bias numir_shaper numir_driver
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KIT_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
CORNERS := tt slow_hot slow_cold fast_cold fast_hot
CORNER ?= tt
VCON ?= high

.PHONY: netlist ctrl sim corners mc trim-sweep test meas-test signoff layout lvs pex model datasheet clean

netlist: $(LEAVES:%=$(NET)/%.spice) $(NET)/numir_ctrl.spice

# xschem needs a folder of its own in HOME, which an empty HOME lacks.
$(NET)/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(NET) $(HOME)/.xschem
	$(XSCHEM) -o $(NET) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist $@ has no .subckt $*"; rm -f $@; exit 1; }

# The logic: Yosys onto the kit's cells, then SPICE by named pins against the kit's .subckt lines.
ctrl: $(NET)/numir_ctrl.spice
$(BUILD)/ctrl/numir_ctrl.gl.v: rtl/numir_ctrl.sv rtl/synth.ys
	@mkdir -p $(BUILD)/ctrl
	cp $(KIT_LIB) $(BUILD)/ctrl/typ.lib
	TMPDIR=/tmp yosys -q -l $(BUILD)/ctrl/yosys.log -s rtl/synth.ys
$(NET)/numir_ctrl.spice: $(BUILD)/ctrl/numir_ctrl.gl.v rtl/gl2spice.py
	@mkdir -p $(NET)
	python3 rtl/gl2spice.py $< $(KIT_SPICE) $@ clk=CLK data=DATA test=TEST rst_n=RST_N dq=DQ

# One corner of bench tx, nominal (no mismatch sample), printing the figures of the chosen V_CON level.
sim: netlist layout
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "CORNER must be one of: $(CORNERS)"; exit 2;; esac
	@case "$(VCON)" in high|low) ;; *) echo "VCON must be high or low"; exit 2;; esac
	@mkdir -p $(BUILD)/sim
	signoff sim signoff/numir.toml tx --corner $(CORNER) --samples 0 | tee $(BUILD)/sim/tx_$(CORNER).log
	@tclsh bench/show.tcl $(VCON) $(CORNER) $(BUILD)/signoff/numir.sim.tx/spec/tx/$(CORNER)/command.log

corners: netlist layout
	@mkdir -p $(BUILD)/sim
	signoff sim signoff/numir.toml tx --corner $(shell echo $(CORNERS) | tr ' ' ,) --samples 0 | tee $(BUILD)/sim/tx_corners.log
	@rc=0; for c in $(CORNERS); do \
	  tclsh bench/show.tcl high $$c $(BUILD)/signoff/numir.sim.tx/spec/tx/$$c/command.log || rc=1; \
	done; exit $$rc

mc: netlist layout
	@mkdir -p $(BUILD)/sim
	signoff sim signoff/numir.toml tx --corner tt --samples 10 | tee $(BUILD)/sim/tx_mc.log

# Peak against trim code over the whole range at one corner (design review R5).
trim-sweep: netlist layout
	@mkdir -p $(BUILD)/sim
	signoff sim signoff/numir.toml trim_sweep --corner $(CORNER) --samples 0 | tee $(BUILD)/sim/trim_sweep_$(CORNER).log

meas-test:
	tclsh tests/all.tcl

signoff: netlist layout
	@rc=0; for cfg in signoff/*.toml; do \
	  case $$cfg in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$cfg"; signoff run $$cfg || rc=1; \
	done; exit $$rc

test: meas-test signoff

# The drawn shaper: Magic script, EXTBlock over rppd, picture; LVS against the netlist without wire loads.
PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),/opt/eda/bin/python3)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT := $(BUILD)/layout

layout: $(LAYOUT)/numir_shaper.gds $(LAYOUT)/numir_shaper.lvs.spice

$(LAYOUT)/numir_shaper.gds: layout/numir_shaper.tcl layout/extblock.py layout/png.py
	@mkdir -p $(LAYOUT)
	rm -f $(LAYOUT)/*.mag $(LAYOUT)/numir_shaper.magic.gds
	cd $(LAYOUT) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/numir_shaper.tcl > magic.log 2>&1
	@grep -q '^DRC count 0$$' $(LAYOUT)/magic.log || { grep -E '^DRC|rror' $(LAYOUT)/magic.log; echo "make layout: Magic DRC not clean or script failed"; exit 1; }
	$(PYTHON) layout/extblock.py $(LAYOUT)/numir_shaper.magic.gds $@
	$(PYTHON) layout/png.py $@ doc/numir_shaper_layout.png 1400 520

$(LAYOUT)/numir_shaper.lvs.spice: $(NET)/numir_shaper.spice
	@mkdir -p $(LAYOUT)
	grep -v ' cparasitic ' $< > $@

lvs: layout
	signoff run signoff/shaper.toml --only drc,lvs

pex: layout
	signoff extract signoff/shaper.toml numir_shaper

# The real-number model fitted at one corner (bench model); at tt it also refreshes model/numir_tx_tt.params, the
# parameters that the logic's testbench reads.
MODEL_RUN := $(BUILD)/signoff/numir.sim.model/spec/model/$(CORNER)
model: netlist layout
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "CORNER must be one of: $(CORNERS)"; exit 2;; esac
	@mkdir -p $(BUILD)/model
	rm -f $(MODEL_RUN)/numir_tx.params
	signoff sim signoff/numir.toml model --corner $(CORNER) | tee $(BUILD)/model/model_$(CORNER).log
	@test -s $(MODEL_RUN)/numir_tx.params || { echo "make model: bench model wrote no parameters"; exit 1; }
	cp $(MODEL_RUN)/numir_tx.params $(BUILD)/model/numir_tx_$(CORNER).params
	@if [ "$(CORNER)" = tt ]; then cp $(MODEL_RUN)/numir_tx.params model/numir_tx_tt.params; fi

# The datasheet from the last whole sign-off run (make test) and the model; plots need matplotlib, which is
# installed into build/pylib when the system's Python lacks it.
PYLIB := $(BUILD)/pylib
datasheet:
	@python3 -c 'import matplotlib' 2>/dev/null || PYTHONPATH=$(PYLIB) python3 -c 'import matplotlib' 2>/dev/null \
	  || python3 -m pip install -q --target $(PYLIB) matplotlib
	@mkdir -p $(BUILD)/datasheet
	tclsh doc/spectra.tcl $(BUILD)/signoff/numir/spec/tx $(BUILD)/datasheet
	PYTHONPATH=$(PYLIB) python3 doc/plots.py $(BUILD)/datasheet doc
	python3 doc/datasheet.py

clean:
	rm -rf $(BUILD)
