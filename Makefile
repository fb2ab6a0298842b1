# ==============================================================================
# Makefile    Build, typical-corner benches, tests and sign-off of perlim
# ==============================================================================

PYTHON  ?= python3
CONFIG  := signoff/perlim.toml
CONFIGS := signoff/perlim_core.toml signoff/perlim_blocks.toml signoff/perlim.toml
BLOCKS  := la_term la_bias la_core la_buf la_dcoc
BENCHES := ac prbs_small prbs_large wake burst power gain_loop dcoc_loop model seq_bench seq_flow

.PHONY: all setup build check-stimulus tt records records-loop records-2g5 density schematic corners crossed model-wake plots test pytest signoff tables clean

all: tt

# ------------------------------------------------------------------------------
# Python packages
# ------------------------------------------------------------------------------

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# ------------------------------------------------------------------------------
# Generated sources
# ------------------------------------------------------------------------------

build: build/stimulus/prbs7.inc $(BLOCKS:%=build/layout/%.gds) $(BLOCKS:%=build/extracted/%_merged.spice) \
       build/wake/la_wake_cosim.vvp build/wake/la_wake.spice

build/stimulus/prbs7.inc: perlim/stimulus.py perlim/measure.py
	mkdir -p $(dir $@)
	$(PYTHON) -m perlim.stimulus --out $@

build/layout/%.gds: layout/%.py layout/rules.py
	$(PYTHON) layout/$*.py

# Magic's extraction, with the parallel fingers of each device merged
build/extracted/la_core_merged.spice: build/layout/la_core.gds layout/merge.py cells/la_core.spice cells/la_gain.spice
	signoff extract signoff/perlim_core.toml la_core -D merged= --out build/extracted/log/la_core
	$(PYTHON) layout/merge.py build/extracted/la_core.spice $@

build/extracted/%_merged.spice: build/layout/%.gds layout/merge.py cells/%.spice
	signoff extract signoff/perlim_blocks.toml $* -D merged= --out build/extracted/log/$*
	$(PYTHON) layout/merge.py build/extracted/$*.spice $@

# la_term holds no transistor, so its extraction has nothing to merge
build/extracted/la_term_merged.spice: build/layout/la_term.gds cells/la_term.spice
	signoff extract signoff/perlim_blocks.toml la_term -D merged= --out build/extracted/log/la_term
	cp build/extracted/la_term.spice $@

# la_wake for d_cosim in the wake and burst benches
build/wake/la_wake_cosim.vvp: rtl/la_wake.sv tb/la_wake_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s la_wake_cosim -o $@ rtl/la_wake.sv tb/la_wake_cosim.sv

# la_wake on kit cells, as transistors for the power bench
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
WAKE_LIB  := $(KIT_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

build/wake/la_wake.v: rtl/la_wake.sv
	mkdir -p $(dir $@)
	TMPDIR=/tmp yosys -q -l build/wake/la_wake_yosys.log -p "read_slang rtl/la_wake.sv; \
	    synth -top la_wake -flatten; \
	    dfflibmap -liberty $(WAKE_LIB) -dont_use *lpflow*; \
	    abc -liberty $(WAKE_LIB) -dont_use *lpflow* -dont_use *probe*; \
	    hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	    opt_clean -purge; \
	    write_verilog -noattr -noexpr $@"

build/wake/la_wake.spice: build/wake/la_wake.v flow/netlist_spice.py
	$(PYTHON) flow/netlist_spice.py $< --cells $(KIT_CELLS)/spice/sky130_fd_sc_hd.spice \
	    --liberty $(WAKE_LIB) --out $@

build/stimulus/burst_prbs7.inc: perlim/stimulus.py perlim/measure.py
	mkdir -p $(dir $@)
	$(PYTHON) -m perlim.stimulus --out $@ --lead-bits 7 --hold-level 4

# The committed includes must equal the ones just built.
check-stimulus: build/stimulus/prbs7.inc build/stimulus/burst_prbs7.inc
	cmp build/stimulus/prbs7.inc benches/prbs7.inc
	cmp build/stimulus/burst_prbs7.inc benches/burst_prbs7.inc

tables:
	$(PYTHON) -m perlim.gmid --out perlim/tables

# ------------------------------------------------------------------------------
# Typical-corner benches
# ------------------------------------------------------------------------------

tt: build
	@set -e; for bench in $(BENCHES); do \
	    echo "== $$bench at tt"; \
	    signoff sim $(CONFIG) $$bench --corner tt --samples 0; \
	done
	@echo "== core_ac at tt"
	signoff sim signoff/perlim_core.toml core_ac --corner tt --samples 0

# ------------------------------------------------------------------------------
# Record runs at the typical corner
# ------------------------------------------------------------------------------

RECORDS := build/records
comma   := ,

$(RECORDS)/prbs7_lead.inc: perlim/stimulus.py perlim/measure.py
	mkdir -p $(dir $@)
	$(PYTHON) -m perlim.stimulus --out $@ --lead-bits 651

$(RECORDS)/prbs7_preamble.inc: perlim/stimulus.py perlim/measure.py
	mkdir -p $(dir $@)
	$(PYTHON) -m perlim.stimulus --out $@ --preamble-bits 190

records: $(RECORDS)/prbs7_lead.inc $(RECORDS)/prbs7_preamble.inc
	signoff sim benches/records/records.toml prbs_lead --corner tt --samples 0 --out $(RECORDS)/prbs_lead
	signoff sim benches/records/records.toml prbs_preamble --corner tt --samples 0 --out $(RECORDS)/prbs_preamble
	signoff sim $(CONFIG) prbs_small --corner tt --samples 0 --out $(RECORDS)/prbs_small
	signoff sim $(CONFIG) wake --corner tt --samples 0 --at offset_open=20m --out $(RECORDS)/wake_tt_20mv
	signoff sim $(CONFIG) wake --corner tt --samples 0 --at offset_open=40m --out $(RECORDS)/wake_tt_40mv
	signoff sim $(CONFIG) wake --corner ss_hot --samples 0 --at offset_open=40m --out $(RECORDS)/wake_ss_hot_40mv
	signoff sim $(CONFIG) wake --corner ss_cold --samples 0 --at offset_open=40m --out $(RECORDS)/wake_ss_cold_40mv
	signoff sim benches/records/records.toml dc_dcoc --corner tt --samples 30 --schematic --out $(RECORDS)/dc_dcoc_mismatch
	@set -e; for corner in ss_cold ff_hot; do \
	    signoff sim benches/records/records.toml dc_dcoc --corner $$corner --samples 0 --schematic --out $(RECORDS)/dc_dcoc_$$corner; \
	    sed -n '/^device/,/^Note/p' $(RECORDS)/dc_dcoc_$$corner/spec/dc_dcoc/$$corner/run.log; \
	done
	@set -e; for corner in tt ss_cold ss_hot ff_cold ff_hot; do \
	    signoff sim benches/records/records.toml range --corner $$corner --samples 0 --out $(RECORDS)/range_$$corner; \
	    echo "== range at $$corner"; \
	    grep -E '^-?[0-9]+\.[0-9]+ -?[0-9.eE+-]+ -?[0-9.eE+-]+ *$$' $(RECORDS)/range_$$corner/spec/range/$$corner/run.log; \
	done

# ------------------------------------------------------------------------------
# Record runs of the offset loop
# ------------------------------------------------------------------------------

# Transients with 75 ps edges, the simulator's breakpoint failure, the duty
# over 2 us after fast falls, the wake's settling over mismatch at ss_cold,
# the OTA offset against x3's limited swing, the null of each mode, and the
# fast-mode loop gain where its margin was lowest
records-loop:
	-signoff sim benches/records/records.toml breakpoint --corner tt --samples 0 --out $(RECORDS)/breakpoint
	@set -e; for corner in tt ss_hot ss_cold; do \
	    signoff sim benches/records/records.toml sharp_edges --corner $$corner --samples 0 --out $(RECORDS)/sharp_edges_$$corner; \
	done
	@set -e; for corner in tt ss_cold; do \
	    signoff sim benches/records/records.toml handover --corner $$corner --samples 0 --out $(RECORDS)/handover_$$corner; \
	done
	signoff sim benches/records/records.toml wake_settle --corner ss_cold --samples 10 --at offset_open=40m --out $(RECORDS)/wake_settle_mismatch
	signoff sim benches/records/records.toml dc_dcoc --corner ss_cold --samples 30 --schematic --out $(RECORDS)/dc_dcoc_mismatch_ss_cold
	@set -e; for corner in tt ss_cold ss_hot ff_cold ff_hot; do \
	    signoff sim benches/records/records.toml x3_swing --corner $$corner --samples 0 --out $(RECORDS)/x3_swing_$$corner; \
	done
	signoff sim benches/records/records.toml dcoc_null --corner ss_cold --samples 10 --schematic --out $(RECORDS)/dcoc_null_mismatch
	@set -e; for corner in tt ss_cold ff_hot; do \
	    signoff sim benches/records/records.toml dcoc_null --corner $$corner --samples 0 --schematic --out $(RECORDS)/dcoc_null_$$corner; \
	done
	@set -e; for corner in sf_lowv_cold ss_cold; do \
	    signoff sim benches/records/crossed.toml dcoc_fast --corner $$corner --samples 0 --schematic --out $(RECORDS)/dcoc_fast_$$corner; \
	done

# ------------------------------------------------------------------------------
# Record runs of the 2.5 Gb/s setting
# ------------------------------------------------------------------------------

# The overload jitter at every stage in both settings at ss_hot, the burst
# over mismatch at ss_cold and the rate change at tt
AT_2G5 := --at rate=1 --at ui=400p --at edge=75p

records-2g5: build
	signoff sim benches/records/records.toml overload --corner ss_hot --samples 0 --at ui=400p --at edge=75p \
	    --at rate=0,1 --out $(RECORDS)/overload_ss_hot
	-signoff sim benches/records/records.toml burst --corner ss_cold --samples 10 $(AT_2G5) --at data_start=460.8n \
	    --out $(RECORDS)/burst_2g5_mismatch
	signoff sim benches/records/records.toml rate_change --corner tt --samples 0 --at change=1 --at offset_open=40m \
	    --out $(RECORDS)/rate_change_tt

# ------------------------------------------------------------------------------
# Resistor current density
# ------------------------------------------------------------------------------

# Each resistor's worst current through a wake into overload at the five
# corners, in both settings, tabled for the design notes
DENSITY_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot

density: build
	signoff sim benches/records/records.toml density --corner $(DENSITY_CORNERS) --samples 0 \
	    --out $(RECORDS)/density
	signoff sim benches/records/records.toml density --corner $(DENSITY_CORNERS) --samples 0 --at rate=1 \
	    --out $(RECORDS)/density_2g5
	$(PYTHON) -m perlim.density table --corners $(DENSITY_CORNERS) \
	    $(foreach corner,$(subst $(comma), ,$(DENSITY_CORNERS)),$(RECORDS)/density/spec/density/$(corner)) \
	    > $(RECORDS)/density.rst
	$(PYTHON) -m perlim.density table --corners $(DENSITY_CORNERS) \
	    $(foreach corner,$(subst $(comma), ,$(DENSITY_CORNERS)),$(RECORDS)/density_2g5/spec/density/$(corner)_rate_1.0) \
	    > $(RECORDS)/density_2g5.rst
	cat $(RECORDS)/density.rst $(RECORDS)/density_2g5.rst

# ------------------------------------------------------------------------------
# Record runs at crossed corners
# ------------------------------------------------------------------------------

CROSSED         := build/crossed
CROSSED_CORNERS ?= ss_lowrc_cold ss_lowrc_hot ff_lowv_hot ff_highrc_cold ff_highrc_hot \
                   sf_lowv_cold sf_highv_hot fs_lowv_cold fs_highv_hot
CROSSED_BENCHES ?= ac gain_loop dcoc_loop prbs_small range
CROSSED_RUNS    := $(foreach corner,$(CROSSED_CORNERS),$(foreach bench,$(CROSSED_BENCHES),$(CROSSED)/$(corner)/$(bench)/spec/values.csv))

# Each run is made once; delete build/crossed to run them again. A run that
# misses a row or fails goes on to the others, and the table marks it.
crossed: $(CROSSED_RUNS)
	$(PYTHON) -m perlim.crossed $(CROSSED) --corners $(CROSSED_CORNERS) --benches $(CROSSED_BENCHES) > $(CROSSED)/crossed.rst

$(CROSSED)/%/spec/values.csv:
	-signoff sim benches/records/crossed.toml $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) --samples 0 --out $(CROSSED)/$*

# ------------------------------------------------------------------------------
# Chain model against the wake bench
# ------------------------------------------------------------------------------

# The model's wake at one corner beside the wake bench's records of that
# corner, for the design notes. WAKE_DIR may name the run folder of an earlier
# wake run at that corner and offset (build/signoff/perlim/spec/wake/tt for
# the sign-off's), and otherwise the wake bench runs here for about 5
# minutes. The offset is given at the pins, and the bench's source offset is
# open circuit, twice as large. pd falls 24.2 ns after en and fast lasts 52
# cycles of 8 ns.
MODEL_CORNER    ?= tt
MODEL_WAKE      := build/model_wake/$(MODEL_CORNER)
MODEL_OFFSET_MV ?= 5
OPEN_OFFSET     := $(shell echo $$((2 * $(MODEL_OFFSET_MV))))m
WAKE_DIR        ?= $(MODEL_WAKE)/wake/spec/wake/$(MODEL_CORNER)_offset_open_$(OPEN_OFFSET)
WAKE_EN_NS      ?= 20
WAKE_PD_NS      ?= 44.2
WAKE_FAST_NS    ?= 416

model-wake: build
	signoff sim $(CONFIG) model --corner $(MODEL_CORNER) --samples 0 --out $(MODEL_WAKE)/model
	test -f $(WAKE_DIR)/wake_pos.dat || \
	    signoff sim $(CONFIG) wake --corner $(MODEL_CORNER) --samples 0 \
	        --at offset_open=$(OPEN_OFFSET) --out $(MODEL_WAKE)/wake
	$(PYTHON) -m perlim.model wake --params $(MODEL_WAKE)/model/spec/model/$(MODEL_CORNER)/model.json \
	    --transistor $(WAKE_DIR) --offset-mv $(MODEL_OFFSET_MV) \
	    --en-ns $(WAKE_EN_NS) --pd-ns $(WAKE_PD_NS) --fast-ns $(WAKE_FAST_NS) > $(MODEL_WAKE)/wake.txt
	cat $(MODEL_WAKE)/wake.txt

# ------------------------------------------------------------------------------
# Sign-off benches on the schematic
# ------------------------------------------------------------------------------

# The benches of both macro configurations with every block on its schematic,
# at every corner that their rows judge, without mismatch samples, for the datasheet's
# schematic column beside the extraction. A record only; CI never runs it. A
# bench that fails goes on to the next, and done.txt gives each exit status.
SCHEMATIC         := build/schematic
SCHEMATIC_BENCHES := perlim:ac perlim:prbs_small perlim:prbs_large perlim:wake perlim:burst perlim:rate_change \
                     perlim:power perlim:gain_loop perlim:dcoc_loop perlim:model \
                     perlim_blocks:ac perlim_blocks:prbs_small perlim_blocks:dcoc_loop

schematic: build
	rm -rf $(SCHEMATIC) && mkdir -p $(SCHEMATIC)
	@for run in $(SCHEMATIC_BENCHES); do \
	    config=$${run%%:*}; bench=$${run#*:}; mkdir -p $(SCHEMATIC)/$$config; \
	    signoff sim signoff/$$config.toml $$bench --schematic --samples 0 --out $(SCHEMATIC)/$$config/$$bench \
	        > $(SCHEMATIC)/$$config/$$bench.log 2>&1; \
	    echo "$$config $$bench exit $$?" | tee -a $(SCHEMATIC)/done.txt; \
	done
	@for config in perlim perlim_blocks; do \
	    head -n 1 $$(ls $(SCHEMATIC)/$$config/*/spec/values.csv | head -n 1) > $(SCHEMATIC)/$$config/values.csv; \
	    for values in $(SCHEMATIC)/$$config/*/spec/values.csv; do tail -n +2 $$values >> $(SCHEMATIC)/$$config/values.csv; done; \
	done

# Corner tables of the last sign-off of both macro configurations, with the
# schematic record of make schematic beside them
COMMIT     ?= $(shell git rev-parse --short HEAD)
RECORDED   := ac.idd_ma ac.vcm_v ac.iref_v ac.zin_ohms power.ipd_wake_ua wake.en_to_pd_ns wake.fast_fall_ns \
              wake.bias_settle_ns burst.ready_ns
EXTRACTED    = the extraction of every analog block, with la_wake co-simulated
ON_SCHEMATIC = signoff sim of the same benches with --schematic at commit $(COMMIT), without mismatch samples

corners:
	$(PYTHON) -m perlim.report build/signoff/perlim/spec/values.csv \
	    --run "the signoff run of signoff/perlim.toml at commit $(COMMIT)" --netlist "$(EXTRACTED)" \
	    --schematic $(SCHEMATIC)/perlim/values.csv --schematic-run "$(ON_SCHEMATIC)" \
	    $(RECORDED:%=--figure %) > doc/corners.rst
	$(PYTHON) -m perlim.report build/signoff/perlim_blocks/spec/values.csv --config signoff/perlim_blocks.toml \
	    --run "the signoff run of signoff/perlim_blocks.toml at commit $(COMMIT)" --netlist "$(EXTRACTED)" \
	    --schematic $(SCHEMATIC)/perlim_blocks/values.csv --schematic-run "$(ON_SCHEMATIC)" > doc/corners_blocks.rst
	@for config in perlim perlim_blocks; do \
	    $(PYTHON) -m perlim.report build/signoff/$$config/spec/values.csv --config signoff/$$config.toml --cost-only \
	        --run "the signoff run of signoff/$$config.toml at commit $(COMMIT)" \
	        --schematic $(SCHEMATIC)/$$config/values.csv --schematic-run "$(ON_SCHEMATIC)"; \
	    echo; \
	done > doc/layout_cost.rst

# ------------------------------------------------------------------------------
# Datasheet curves
# ------------------------------------------------------------------------------

# From the run folders of the last sign-off of signoff/perlim.toml
PLOT_RUN ?= build/signoff/perlim

plots:
	$(PYTHON) -m perlim.plots $(PLOT_RUN) --out doc

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: pytest signoff

pytest: check-stimulus
	$(PYTHON) -m pytest -q tests

# signoff exits 1 on FAIL and 2 on ERROR; OPEN and PASS exit 0. Every
# configuration runs whole, and the target fails if any of them fails. Each
# ngspice run is timed through benches/timed, and a table of CPU time by bench
# follows each configuration's verdict, with its wall time.
CPU := $(CURDIR)/build/cpu

signoff: build
	@rm -rf $(CPU) && mkdir -p $(CPU); status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; \
	    PATH=$(CURDIR)/benches/timed:$$PATH PERLIM_CPU_LOG=$(CPU)/$$name.log \
	        /usr/bin/time -o $(CPU)/$$name.total -f "%U %S %e" signoff run $$config || status=1; \
	    echo "== CPU time of $$config"; \
	    $(PYTHON) -m perlim.cputime $(CPU)/$$name.log \
	        --total-s $$(awk 'END { print $$1 + $$2 }' $(CPU)/$$name.total) > $(CPU)/$$name.rst || status=1; \
	    cat $(CPU)/$$name.rst; \
	    awk 'END { printf "wall time %.1f min\n", $$3 / 60 }' $(CPU)/$$name.total; \
	done; exit $$status

clean:
	rm -rf build
