PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python
PDK_ROOT ?= /opt/pdk
CONFIG := signoff/wisref.toml
CORNER ?= tt
BENCH ?= chop

.PHONY: all main tables core layout picture test signoff sim mismatch-split crossings solver-check model-records ripple-unloaded process-combinations saddle bow-split datasheet logic flow clean

all: tables layout

# The main job on a fresh clone: tables, the drawn core and its extraction, then the chopped run at tt
main: tables layout
	signoff sim $(CONFIG) chop --corner tt --samples 0

tables: build/gmid/nmos_l1.00.csv

build/gmid/nmos_l1.00.csv: sizing/gmid.py
	$(PYTHON) sizing/gmid.py build/gmid

# The committed core and trim netlists are typed out by its sizing script; tests/test_sizing.py checks that they agree.
core:
	$(PYTHON) sizing/core.py --netlist circuits/wisref_core.sp --trim-netlist circuits/wisref_trim.sp

# The drawn core: KLayout draws it from the core netlist, Magic extracts it (signoff extract), and the benches
# simulate that extraction with the schematic's selft=0 restored
layout: build/core/wisref_core.spice

build/gds/wisref_core.gds: layout/wisref_core.py circuits/wisref_core.sp
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/wisref_core.py --picture ""

build/core/wisref_core.spice: build/gds/wisref_core.gds layout/extraction.py
	signoff extract layout/magic.toml
	$(PYTHON) layout/extraction.py build/extracted/wisref_core.spice $@

picture: build/gds/wisref_core.gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/wisref_core.py

test: tables
	$(PYTHON) -m pytest -q tests

signoff: tables layout logic
	signoff run $(CONFIG)

# The RTL compiled for the d_cosim bench logic_chop
logic: build/logic/wisref_ctrl_cosim.vvp

build/logic/wisref_ctrl_cosim.vvp: rtl/wisref_ctrl.sv benches/logic/wisref_ctrl_cosim.sv
	mkdir -p build/logic
	iverilog -g2012 -s wisref_ctrl_cosim -o $@ $^

# The control logic through the stock OpenROAD flow, as the bench flow runs it
flow:
	$(PYTHON) flow/run.py

# Outside CI: the mismatch spread of VOUT split by device group, recorded in doc/mismatch_split.rst
mismatch-split:
	$(PYTHON) benches/mismatch_split.py

# Outside CI: each block's shortest benches at the crossings that the corners leave out, recorded in doc/crossings.rst
CROSSINGS := ss_hot,ff_cold,tt_wcs_passives,tt_bcs_passives
CROSSING_BENCHES := core_tc vout tempco line stb op_zero start_off chop startup_hold supply_step model

crossings: tables layout
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim crossings/wisref.toml $$bench --corner $(CROSSINGS) --samples 0 --out build/crossings/$$bench \
	    | tee build/crossings/$$bench.txt; \
	done

# Outside CI: the DC benches again with a second set of solver settings, recorded in doc/solver_check.rst
solver-check: tables layout
	$(PYTHON) benches/solver_check.py --run "$$(git rev-parse --short HEAD) on $$(date +%F)"

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Outside CI: the chopped ripple with VREF unloaded over 20 mismatch samples at each corner, recorded in
# doc/ripple_unloaded.rst
ripple-unloaded: tables layout
	-signoff sim $(CONFIG) chop --corner tt,slow_cold,fast_hot --samples 20 --at cload=0 --out build/ripple_unloaded
	$(PYTHON) benches/ripple_record.py build/ripple_unloaded/spec/chop --out doc/ripple_unloaded.rst \
	  --run "run $$(git rev-parse --short HEAD) on $$(date +%F)"

# Outside CI: vout, tempco and line at the nine combinations of the resistor and HBT corners with tt MOS, recorded
# in doc/process_combinations.rst; the datasheet's untrimmed accuracy reads this run too
PROCESS_COMBINATIONS := res_wcs_hbt_wcs,res_wcs_hbt_typ,res_wcs_hbt_bcs,res_typ_hbt_wcs,res_typ_hbt_typ,res_typ_hbt_bcs,res_bcs_hbt_wcs,res_bcs_hbt_typ,res_bcs_hbt_bcs

process-combinations: tables layout
	signoff sim crossings/process.toml vout tempco line --corner $(PROCESS_COMBINATIONS) --samples 0 --out build/process -j 2
	$(PYTHON) benches/process_record.py build/process --run "$$(git rev-parse --short HEAD) on $$(date +%F)"

# Outside CI: the bow of VOUT split into its parts at each corner (doc/bow_split.rst)
bow-split: tables layout
	for corner in tt slow_cold fast_hot; do \
		signoff sim crossings/bow_split.toml model hot_leaks --corner $$corner --samples 0 --out build/bow_split/$$corner || exit 1; \
	done
	$(PYTHON) benches/bow_split.py build/bow_split --run "$$(git rev-parse --short HEAD), $$(date +%F)" --out doc/bow_split.rst

# Outside CI: the start-up circuit held on its half-released point at fast_hot, undisturbed and kicked both ways,
# recorded in doc/design_review.rst
saddle: tables layout
	signoff sim crossings/saddle.toml saddle --corner fast_hot --samples 0 --out build/saddle

# Outside CI: the model's long records (VOUT at every trim code and temperature, ripple over duty cycle and
# clock, yield against sigma) from one model run at tt, committed in model/records with the run's name
model-records: tables layout
	signoff sim $(CONFIG) model --corner tt --out build/model
	$(PYTHON) model/records.py build/model/spec/model/tt/model_fit.json model/records --name "$$(git rev-parse --short HEAD) at tt"

# The datasheet from the last sign-off runs of both configurations and the process combinations (make
# process-combinations); RUN and PROCESS_RUN name the commits they were made at
datasheet:
	$(if $(RUN),,$(error give RUN=<commit of the sign-off run>))
	$(if $(PROCESS_RUN),,$(error give PROCESS_RUN=<commit of the process-combination run>))
	$(PYTHON) doc/make_datasheet.py --run $(RUN) build/signoff/wisref build/signoff/wisref_core \
	  --process build/process --process-run "$(PROCESS_RUN)"

clean:
	rm -rf build
