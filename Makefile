# barmeta: build, tests and benches

PYTHON ?= /usr/bin/python3
VENV := build/venv
KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
CELL_MODELS := $(KIT_VERILOG)/sg13g2_udp.v $(KIT_VERILOG)/sg13g2_stdcell.v
IVERILOG := iverilog -g2012 -Wall -Wno-timescale -Wno-portbind
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk

.PHONY: all venv rtl layout layout-rules layout-png test sim signoff crossings placement-stats clean

all: venv rtl layout

# python environment with the measurement package
$(VENV)/done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test,plot]'
	touch $@

venv: $(VENV)/done

# conversion control, for the co-simulated benches and the frame test
# The benches that time DONE are built with -gspecify and annotate the DONE path's SDF. Icarus
# runs no timing checks and says so for every cell, so those notes are dropped with ifnone's.
IVERILOG_SDF := $(IVERILOG) -gspecify
CELL_NOTES := sorry: ifnone|Timing checks are not supported

build/rtl/sar_ctrl.vvp: rtl/sar_ctrl.sv
	@mkdir -p $(@D)
	rm -f $@
	$(IVERILOG) -s sar_ctrl -o $@ $< $(CELL_MODELS) 2>&1 | { grep -Ev '$(CELL_NOTES)' || true; }
	test -s $@

# DONE path delays at the slow, typical and fast Liberty corners
build/rtl/sar_ctrl_%.sdf: scripts/done_sdf.py measure/liberty.py $(VENV)/done
	@mkdir -p $(@D)
	$(VENV)/bin/python scripts/done_sdf.py $* $@

SDF_FILES := $(foreach corner,slow typ fast,build/rtl/sar_ctrl_$(corner).sdf)

build/rtl/frame_log.vvp: bench/frame_log.sv rtl/sar_ctrl.sv
	@mkdir -p $(@D)
	rm -f $@
	$(IVERILOG_SDF) -s frame_log -o $@ $^ $(CELL_MODELS) 2>&1 | { grep -Ev '$(CELL_NOTES)' || true; }
	test -s $@

build/rtl/sar_ctrl_tb.vvp: tests/rtl/sar_ctrl_tb.sv rtl/sar_ctrl.sv
	@mkdir -p $(@D)
	rm -f $@
	$(IVERILOG_SDF) -s sar_ctrl_tb -o $@ $^ $(CELL_MODELS) 2>&1 | { grep -Ev '$(CELL_NOTES)' || true; }
	test -s $@

# the conversion control around the real-number model, DONE on clkc's fall
build/model/model_tb.vvp: model/model_tb.sv model/barmeta_model.sv rtl/sar_ctrl.sv
	@mkdir -p $(@D)
	rm -f $@
	$(IVERILOG) -s model_tb -o $@ $^ $(CELL_MODELS) 2>&1 | { grep -Ev '$(CELL_NOTES)' || true; }
	test -s $@

# self-checking bench of the conversion control around the model
build/rtl/logic_tb.vvp: bench/logic_tb.sv model/barmeta_model.sv rtl/sar_ctrl.sv
	@mkdir -p $(@D)
	rm -f $@
	$(IVERILOG_SDF) -s logic_tb -o $@ $^ $(CELL_MODELS) 2>&1 | { grep -Ev '$(CELL_NOTES)' || true; }
	test -s $@

rtl: build/rtl/sar_ctrl.vvp build/rtl/frame_log.vvp build/rtl/sar_ctrl_tb.vvp build/model/model_tb.vvp build/rtl/logic_tb.vvp \
	$(SDF_FILES)

# drawn cells, from their KLayout scripts
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
DRAWN := comparator deadline detector

build/gds/%.gds: layout/%.py
	@mkdir -p $(@D)
	rm -f $@
	$(KLAYOUT) -r $< -rd out=$@
	test -s $@

layout: $(DRAWN:%=build/gds/%.gds)

# own measurement of LU.b and the wide-metal spacing rules on the drawn cells
layout-rules: venv layout
	$(VENV)/bin/python layout/rules.py $(DRAWN:%=build/gds/%.gds)

# pictures of the drawn cells for doc/, committed
layout-png: layout
	for cell in $(DRAWN); do $(KLAYOUT) -r layout/snapshot.py -rd gds=build/gds/$$cell.gds -rd png=doc/$${cell}_layout.png; done

# unit tests of the measurements, and the frame test of the conversion control
test: venv rtl
	$(VENV)/bin/python -m pytest -q
	vvp -n build/rtl/sar_ctrl_tb.vvp | tee build/rtl/sar_ctrl_tb.log
	grep -q '^failures = 0$$' build/rtl/sar_ctrl_tb.log

# main job: the whole converter at the typical corner
sim: venv rtl layout
	signoff sim signoff/barmeta.toml convert --corner tt
	cat build/signoff/barmeta.sim.convert/spec/convert/tt/command.log

# each block's shortest bench at the crossings of the ranges, outside CI; every run's output is
# kept in build/crossings, failures too, and make fails if any run did
CROSSING_BENCHES := sampler comp_noise tau placement midrail
CROSSING_CORNERS := ss_cold_low ss_cold_high ff_hot_low ss_bcs ff_wcs

crossings: venv rtl layout
	@mkdir -p build/crossings
	rm -f build/crossings/failed
	for bench in $(CROSSING_BENCHES); do ( for corner in $(CROSSING_CORNERS); do \
	  signoff sim crossings/crossings.toml $$bench --corner $$corner --samples 0 \
	    > build/crossings/$$bench.$$corner.txt 2>&1 || echo "$$bench $$corner" >> build/crossings/failed; \
	done ) & done; wait
	grep -h "^[a-z_]* [a-z_]*:" build/crossings/*.txt
	test ! -e build/crossings/failed

# residue resolving by DL over 30 mismatch samples at each corner, outside CI; the table goes to
# build/placement_stats.rst whatever it shows, and make fails when a mean +- 3 sigma leaves
# 0.1 to 1.5 mV
STATS_CORNERS := tt ss_cold ff_hot

placement-stats: venv rtl layout
	@mkdir -p build/placement_stats
	for corner in $(STATS_CORNERS); do \
	  signoff sim signoff/barmeta.toml placement --corner $$corner --samples 30 --out build/placement_stats/$$corner.sim \
	    > build/placement_stats/$$corner.txt 2>&1 || true; \
	done
	$(VENV)/bin/python scripts/placement_stats.py build/placement_stats $(STATS_CORNERS) > build/placement_stats.rst; \
	  status=$$?; cat build/placement_stats.rst; exit $$status

signoff: venv rtl layout
	for config in signoff/barmeta.toml signoff/comparator.toml signoff/deadline.toml signoff/detector.toml; do signoff run $$config; done

clean:
	rm -rf build
