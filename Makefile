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

.PHONY: all venv rtl test sim signoff clean

all: venv rtl

# python environment with the measurement package
$(VENV)/done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test,plot]'
	touch $@

venv: $(VENV)/done

# conversion control, for the co-simulated benches and the frame test
build/rtl/sar_ctrl.vvp: rtl/sar_ctrl.sv
	@mkdir -p $(@D)
	rm -f $@
	$(IVERILOG) -s sar_ctrl -o $@ $< $(CELL_MODELS) 2>&1 | { grep -v 'sorry: ifnone' || true; }
	test -s $@

build/rtl/frame_log.vvp: bench/frame_log.sv rtl/sar_ctrl.sv
	@mkdir -p $(@D)
	rm -f $@
	$(IVERILOG) -s frame_log -o $@ $^ $(CELL_MODELS) 2>&1 | { grep -v 'sorry: ifnone' || true; }
	test -s $@

build/rtl/sar_ctrl_tb.vvp: tests/rtl/sar_ctrl_tb.sv rtl/sar_ctrl.sv
	@mkdir -p $(@D)
	rm -f $@
	$(IVERILOG) -s sar_ctrl_tb -o $@ $^ $(CELL_MODELS) 2>&1 | { grep -v 'sorry: ifnone' || true; }
	test -s $@

rtl: build/rtl/sar_ctrl.vvp build/rtl/frame_log.vvp build/rtl/sar_ctrl_tb.vvp

# unit tests of the measurements, and the frame test of the conversion control
test: venv rtl
	$(VENV)/bin/python -m pytest -q
	vvp -n build/rtl/sar_ctrl_tb.vvp | tee build/rtl/sar_ctrl_tb.log
	grep -q '^failures = 0$$' build/rtl/sar_ctrl_tb.log

# main job: the whole converter at the typical corner
sim: venv rtl
	signoff sim signoff/barmeta.toml convert --corner tt
	cat build/signoff/barmeta.sim.convert/spec/convert/tt/post.log

signoff: venv rtl
	signoff run signoff/barmeta.toml

clean:
	rm -rf build
