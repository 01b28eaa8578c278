# RISBI build and simulation targets

CELLS := ota mrc_r1 mrc_r5 mrc_r10 mrc_r20 resonator bias dac_mux dac_nor dac_unit dac vbuf pdctl
NETLISTS := $(CELLS:%=build/netlist/%.spice)
VENV := build/venv
PYTHON := $(VENV)/bin/python
CORNER ?= tt_3v3_27
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

# make J=4 caps every signoff run at four cores
J ?=
CORES := $(if $(J), -j $(J))

ifeq ($(filter clean,$(MAKECMDGOALS)),)
ifeq ($(wildcard $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc),)
$(error The IHP SG13G2 kit is not under PDK_ROOT ($(PDK_ROOT)): set PDK_ROOT to the folder that holds $(PDK))
endif
endif

.PHONY: all netlist venv tt trim crossings stress test signoff core drc lvs pex symmetry picture clean \
  datasheet records record-runs record-response record-f0 record-wake record-noise record-stress \
  record-rows model record-model thd-sweep

all: netlist

netlist: $(NETLISTS)

# xschem exits 10 on an unconnected pin or net, but writes "IS MISSING" for a symbol that it can't find (a
# wrong PDK_ROOT) and exits 0. Either way the netlist is removed, so that the next make doesn't take it as built.
build/netlist/%.spice: cells/%.sch xschemrc | build/netlist
	xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o build/netlist $< || { rm -f $@; exit 1; }
	@test -s $@ || { echo "$@: xschem wrote no netlist" >&2; exit 1; }
	@if grep -n 'IS MISSING' $@ >&2; then \
	  rm -f $@; echo "$@: symbols are missing, so the netlist was removed (PDK_ROOT is $(PDK_ROOT))" >&2; exit 1; fi

build/netlist/resonator.spice: cells/ota.sch cells/ota.sym cells/mrc_r1.sch cells/mrc_r1.sym
build/netlist/dac_unit.spice: cells/dac_mux.sch cells/dac_mux.sym
build/netlist/dac.spice: cells/dac_unit.sch cells/dac_unit.sym cells/dac_mux.sch cells/dac_mux.sym \
  cells/dac_nor.sch cells/dac_nor.sym

build/netlist:
	mkdir -p $@ $(HOME)/.xschem

venv: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet numpy scipy matplotlib pytest
	touch $@

# The typical corner's trim and wake-up on the drawn resonator's extracted netlist
TT_RUN := build/signoff/tt

tt: netlist venv core
	signoff sim signoff/risbi.toml$(CORES) wake --corner tt_3v3_27 --samples 0 --out $(TT_RUN)
	@grep -h "^tt_3v3_27, code" $(TT_RUN)/spec/wake/tt_3v3_27/command.log

# The corner alone at its own temperature (the last part of its name), without the range rows' other
# temperatures or the mismatch samples
trim: netlist venv
	signoff sim signoff/risbi.toml$(CORES) trim --corner $(CORNER) --samples 0 --at temp=$(lastword $(subst _, ,$(CORNER))) \
	  --out build/signoff/trim-$(CORNER)

# Each block's shortest bench at the crossings, by hand: every crossing corner at its own temperature, then
# the pins at 3.3 V with vdd at 3.6 V. Results stay in build/signoff/crossing-*.
CROSSINGS := ss_3v0_70 ff_3v0_70 ff_3v0_0 ff_3v6_0 ss_bcs_3v0_0 ff_wcs_3v6_70
CROSSING_BENCHES := ota bias vbuf dac mrc passives standby trim

crossings: netlist venv
	status=0; for corner in $(CROSSINGS); do \
	  signoff sim benches/crossings.toml$(CORES) $(CROSSING_BENCHES) --corner $$corner --samples 0 \
	    --at temp=$${corner##*_} --out build/signoff/crossing-$$corner || status=1; done; \
	signoff sim signoff/risbi.toml$(CORES) standby trim stress --corner ff_3v6_70 --samples 0 --at temp=70 --at pin_v=3.3 \
	  --out build/signoff/crossing-pins_3v3 || status=1; exit $$status

stress: netlist venv
	signoff sim signoff/risbi.toml$(CORES) stress --corner ff_3v6_70 --samples 0 --out build/signoff/stress

# Resonator layout: Magic draws it, then EXTBlock goes over each rppd body, which Magic does not write
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

core: build/layout/resonator.gds

build/layout/resonator.gds: layout/resonator.tcl layout/extblock.py
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/resonator.tcl </dev/null >build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log >&2; exit 1; }
	@test -s $@ || { echo "$@: Magic wrote no GDS (build/layout/magic.log)" >&2; exit 1; }
	klayout -zz -r layout/extblock.py -rd gds=$@

drc: core netlist
	signoff run signoff/resonator.toml$(CORES) --only drc

lvs: core netlist
	signoff run signoff/resonator.toml$(CORES) --only lvs

pex: core netlist
	signoff extract signoff/resonator.toml resonator

# P/N balance of the extracted wiring
symmetry: pex
	$(or $(PYTHON_EXE),python3) layout/symmetry.py build/extracted/resonator.spice

# the committed picture of the layout
picture: core
	klayout -zz -r layout/picture.py -rd gds=build/layout/resonator.gds -rd png=doc/resonator_layout.png

# Recorded runs. Each run folder gets a run.txt with its command and commit, and each record names its run.
# A run is made only when its folder has no run.txt, so delete the folder to run it again.
RECORD_CORNERS := tt_3v3_27 ss_3v0_0 ff_3v6_70
RECORD_TEMPS := 0 27 70
RUNS := build/signoff/record
RECORDS := doc/records
RECORD := $(PYTHON) -m risbi.records
TRIM_RUNS := $(foreach corner,$(RECORD_CORNERS),$(foreach temp,$(RECORD_TEMPS),$(RUNS)-trim-$(corner)-$(temp)/run.txt))
own_temp = $(lastword $(subst _, ,$(1)))

# trim-CORNER-TEMP
$(RUNS)-trim-%/run.txt: | netlist venv core
	$(RECORD) run $(@D) -- signoff sim signoff/risbi.toml$(CORES) trim --corner $(firstword $(subst -, ,$*)) --samples 0 \
	  --at temp=$(lastword $(subst -, ,$*)) --out $(@D)

$(RUNS)-wake-%/run.txt: | netlist venv core
	$(RECORD) run $(@D) -- signoff sim signoff/risbi.toml$(CORES) wake --corner $* --samples 0 --out $(@D)

$(RUNS)-noise-%/run.txt: | netlist venv core
	$(RECORD) run $(@D) -- signoff sim signoff/risbi.toml$(CORES) noise --corner $* --samples 0 --out $(@D)

$(RUNS)-stress-%/run.txt: | netlist venv core
	$(RECORD) run $(@D) -- signoff sim signoff/risbi.toml$(CORES) stress --corner $* --samples 0 --out $(@D)

record-runs: $(TRIM_RUNS) $(RUNS)-wake-tt_3v3_27/run.txt $(RUNS)-noise-tt_3v3_27/run.txt \
  $(RUNS)-stress-ff_3v6_70/run.txt

# Each corner's response at its own temperature
record-response: $(foreach corner,$(RECORD_CORNERS),$(RUNS)-trim-$(corner)-$(call own_temp,$(corner))/run.txt)
	for corner in $(RECORD_CORNERS); do \
	  $(RECORD) ac $(RUNS)-trim-$$corner-$${corner##*_} --to $(RECORDS)/ac_$$corner.csv || exit 1; done

record-f0: $(TRIM_RUNS)
	$(RECORD) f0 $(TRIM_RUNS:/run.txt=) --to $(RECORDS)/f0_code.csv

record-wake: $(RUNS)-wake-tt_3v3_27/run.txt
	$(RECORD) wake $(<D) --to $(RECORDS)/wake_tt_3v3_27.csv

record-noise: $(RUNS)-noise-tt_3v3_27/run.txt
	$(RECORD) noise $(<D) --to $(RECORDS)/noise_tt_3v3_27.csv

record-stress: $(RUNS)-stress-ff_3v6_70/run.txt
	$(RECORD) stress $(<D) --to $(RECORDS)/stress_ff_3v6_70.csv

# The rows of a whole sign-off run: make record-rows REPORT=build/signoff/risbi/report.json
record-rows: venv
	@test -n "$(REPORT)" || { echo "record-rows: give REPORT=path/to/report.json of a signoff run" >&2; exit 1; }
	$(RECORD) rows $(REPORT) --to $(RECORDS)/rows.csv

# The model against the transistors at typical, printed. make record-model runs it at every corner.
model: netlist venv core
	signoff sim signoff/risbi.toml$(CORES) model --corner tt_3v3_27 --samples 0 --out build/signoff/model-tt_3v3_27
	$(PYTHON) -m risbi.model build/signoff/model-tt_3v3_27

MODEL_RUNS := $(foreach corner,$(RECORD_CORNERS),$(RUNS)-model-$(corner)/run.txt)
THD_RUNS := $(foreach corner,$(RECORD_CORNERS),$(RUNS)-thd-$(corner)/run.txt)

$(RUNS)-model-%/run.txt: | netlist venv core
	$(RECORD) run $(@D) -- signoff sim signoff/risbi.toml$(CORES) model --corner $* --samples 0 --out $(@D)

$(RUNS)-thd-%/run.txt: | netlist venv core
	$(RECORD) run $(@D) -- signoff sim signoff/risbi.toml$(CORES) thd --corner $* --samples 0 --out $(@D)

record-model: $(MODEL_RUNS)
	$(RECORD) model $(MODEL_RUNS:/run.txt=) --to $(RECORDS)

# THD and phase on the model at every corner, with the transistor tones that check it (about 15 minutes a
# corner; make -j3 runs the corners at once)
thd-sweep: $(THD_RUNS)
	$(RECORD) thd $(THD_RUNS:/run.txt=) --to $(RECORDS)

records: record-response record-f0 record-wake record-noise record-stress record-model thd-sweep

# Only from the records in doc/records; it runs no simulation
datasheet: venv
	$(PYTHON) -m risbi.datasheet

test: netlist venv
	$(PYTHON) -m pytest -q tests

signoff: netlist venv core
	signoff run signoff/resonator.toml$(CORES)
	signoff run signoff/risbi.toml$(CORES)

clean:
	rm -rf build
