PYTHON_SYSTEM ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
MIM_ARRAYS := mim_array_u2 mim_array_u4 mim_array_u8
VARACTORS := varactor_u4 varactor_u8 varactor_u16 varactor_u2048 varactor_w2_u1536
SCHEMATICS := vco_core bias
TESTBENCHES := tb_opamp_ac tb_opamp_step
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CORE_NETLIST := build/xschem/vco_core.spice
TUNING_JSON := build/studies/core_tuning/tuning.json
CORE_STARTUP_RUNS := build/studies/core_startup/runs.json
STUDY_WORKERS ?= 3
STUDY_FLAGS ?=

.PHONY: all cells netlist checks reduced signoff test pytest analysis schematic-figures studies study-mim-plate study-reduction study-varactor-wiring \
	study-res-temperature study-core-tuning study-core-swing study-core-startup study-core-startup-vtune study-core-faults study-core-powerdown study-core-settling study-gate-bias \
	study-bias-reference study-bias-startup study-bias-mismatch study-bias-topology study-tile-startup clean

all: cells netlist checks reduced signoff

$(VENV)/installed: pyproject.toml
	$(PYTHON_SYSTEM) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

cells: $(VENV)/installed
	$(PYTHON) -m nemo_tiles.build --out build

# SCHEMATIC NETLISTS
# xschem gets a home of its own with .xschem made first, because it crashes with HOME unset and has
# exited without a netlist where .xschem was missing. Undo in memory keeps runs started together apart.
netlist: $(VENV)/installed
	mkdir -p build/xschem/home/.xschem
	for cell in $(SCHEMATICS); do \
		rm -f build/xschem/$$cell.spice; \
		HOME=$(CURDIR)/build/xschem/home XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem \
			xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
			-o build/xschem -N $$cell.spice xschem/$$cell.sch || exit 1; \
		$(PYTHON) -m nemo_tiles.checks.ideal build/xschem/$$cell.spice || exit 1; \
	done
	for bench in $(TESTBENCHES); do \
		rm -f build/xschem/$$bench.spice; \
		HOME=$(CURDIR)/build/xschem/home XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem \
			xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
			-o build/xschem -N $$bench.spice xschem/$$bench.sch || exit 1; \
		test -s build/xschem/$$bench.spice || { echo "netlist: xschem wrote no $$bench.spice" >&2; exit 1; }; \
	done

checks: cells
	$(PYTHON) -m nemo_tiles.checks.symmetry build/gds/pair_*.gds
	$(PYTHON) -m nemo_tiles.checks.symmetry --halves VP VN build/gds/varactor_u8.gds build/gds/varactor_u16.gds \
		build/gds/varactor_u2048.gds build/gds/varactor_w2_u1536.gds
	$(PYTHON) -m nemo_tiles.checks.ring signoff/primitives.toml

# REDUCED NETLISTS OF THE TANK ARRAYS, WHICH SIGNOFF READS AS THEIR EXTRACTION
reduced: cells
	$(PYTHON) -m nemo_tiles.extract --mode rc --out build/extract --schematics build/spice $(MIM_ARRAYS:%=build/gds/%.gds)
	for cell in $(MIM_ARRAYS); do \
		$(PYTHON) -m nemo_tiles.reduce build/extract/$$cell/$$cell.spice -o build/reduced/$$cell.spice || exit 1; \
	done
	$(PYTHON) -m nemo_tiles.extract --mode c --out build/extract --schematics build/spice $(VARACTORS:%=build/gds/%.gds)
	for cell in $(VARACTORS); do \
		$(PYTHON) -m nemo_tiles.wiring build/wiring/$$cell.spice build/extract/$$cell/$$cell.spice \
			-o build/full/$$cell.spice || exit 1; \
		$(PYTHON) -m nemo_tiles.reduce build/full/$$cell.spice -o build/reduced/$$cell.spice || exit 1; \
	done

# Both configurations run, and the target fails when either fails.
signoff: cells reduced netlist
	status=0; \
	$(SIGNOFF) run signoff/primitives.toml || status=1; \
	$(SIGNOFF) run signoff/vco.toml || status=1; \
	exit $$status

pytest: cells netlist reduced signoff
	$(PYTHON) -m pytest -q

test: signoff pytest checks

# The schematic figures that the analysis compares with, from the start-up and tuning studies' records.
schematic-figures: $(CORE_STARTUP_RUNS) $(TUNING_JSON)
	$(PYTHON) -m nemo_tiles.studies.schematic_figures --startup $(CORE_STARTUP_RUNS) --tuning $(TUNING_JSON)

# HAND ANALYSIS, WRITTEN TO doc/analysis.md
analysis: reduced netlist signoff
	$(PYTHON) -m nemo_tiles.analysis.report --out build/analysis --report doc/analysis.md --workers $(STUDY_WORKERS)

# STUDIES, OUTSIDE CI
studies: study-mim-plate study-reduction study-varactor-wiring study-res-temperature study-core-tuning \
	study-core-swing study-core-startup study-core-startup-vtune study-core-faults study-core-powerdown study-core-settling study-gate-bias \
	study-bias-reference study-bias-startup study-bias-mismatch study-bias-topology study-tile-startup

study-mim-plate: cells
	$(PYTHON) -m nemo_tiles.studies.mim_plate --out build/studies/mim_plate --report doc/studies/mim_plate.md

study-reduction: reduced
	$(PYTHON) -m nemo_tiles.studies.reduction --out build/studies/reduction --report doc/studies/reduced_netlists.md

study-varactor-wiring: cells
	$(PYTHON) -m nemo_tiles.studies.varactor_wiring --out build/studies/varactor_wiring \
		--report doc/studies/varactor_wiring.md

study-res-temperature: cells
	$(PYTHON) -m nemo_tiles.studies.res_temperature --out build/studies/res_temperature \
		--report doc/studies/res_temperature.md

# The core studies run on the core's netlist with the varactor array's reduced extraction, STUDY_WORKERS
# ngspice runs at a time. STUDY_FLAGS=--reuse measures finished runs of the same point again.
study-core-tuning: reduced netlist
	$(PYTHON) -m nemo_tiles.studies.core_tuning --out build/studies/core_tuning --workers $(STUDY_WORKERS) \
		--report doc/studies/core_tuning.md $(STUDY_FLAGS)

$(TUNING_JSON):
	$(MAKE) study-core-tuning

study-core-swing: reduced netlist $(TUNING_JSON)
	$(PYTHON) -m nemo_tiles.studies.core_swing --tuning $(TUNING_JSON) --out build/studies/core_swing \
		--workers $(STUDY_WORKERS) --report doc/studies/core_swing_saturation.md --plot doc/studies/core_swing.svg \
		$(STUDY_FLAGS)

# The fault and power-down studies take the good core's points from the start-up study's runs.json.
study-core-startup: reduced netlist $(TUNING_JSON)
	$(PYTHON) -m nemo_tiles.studies.core_startup --tuning $(TUNING_JSON) --out build/studies/core_startup \
		--workers $(STUDY_WORKERS) --report doc/studies/core_startup.md $(STUDY_FLAGS)

$(CORE_STARTUP_RUNS):
	$(MAKE) study-core-startup

# The core's start-up at 2400 MHz with VTUNE driven through 1 kohm, the source the tile note states.
study-core-startup-vtune: reduced netlist $(TUNING_JSON)
	$(PYTHON) -m nemo_tiles.studies.core_startup --tuning $(TUNING_JSON) --out build/studies/core_startup_vtune_1k \
		--targets 2400 --vtune-ohm 1000 --workers $(STUDY_WORKERS) --report doc/studies/core_startup_vtune_1k.md \
		$(STUDY_FLAGS)

study-core-faults: reduced netlist $(CORE_STARTUP_RUNS)
	$(PYTHON) -m nemo_tiles.studies.core_faults --startup $(CORE_STARTUP_RUNS) --out build/studies/core_faults \
		--workers $(STUDY_WORKERS) --report doc/studies/core_faults.md $(STUDY_FLAGS)

study-core-powerdown: reduced netlist $(CORE_STARTUP_RUNS)
	$(PYTHON) -m nemo_tiles.studies.core_powerdown --startup $(CORE_STARTUP_RUNS) --out build/studies/core_powerdown \
		--workers $(STUDY_WORKERS) --report doc/studies/core_powerdown.md $(STUDY_FLAGS)

# Long runs, the projection check and the supply cases, at the start-up study's 2400 MHz points.
study-core-settling: reduced netlist $(CORE_STARTUP_RUNS)
	$(PYTHON) -m nemo_tiles.studies.core_settling --startup $(CORE_STARTUP_RUNS) --out build/studies/core_settling \
		--workers $(STUDY_WORKERS) --report doc/studies/core_settling.md

# Each option of the varactor's gate bias is a variant netlist of the core with a tuning study of its own.
GATE_BIAS := build/studies/gate_bias
study-gate-bias: reduced netlist $(TUNING_JSON)
	$(PYTHON) -m nemo_tiles.studies.gate_bias variants --out $(GATE_BIAS)
	for option in dc coupled; do \
		$(PYTHON) -m nemo_tiles.studies.core_tuning --core $(GATE_BIAS)/$$option.spice --out $(GATE_BIAS)/$$option \
			--workers $(STUDY_WORKERS) $(STUDY_FLAGS) > $(GATE_BIAS)/$$option.log || exit 1; \
	done
	$(PYTHON) -m nemo_tiles.studies.gate_bias report --out $(GATE_BIAS) --workers $(STUDY_WORKERS) \
		--report doc/studies/core_gate_bias.md

# The bias studies run on the bias's netlist, BIAS_WORKERS ngspice runs at a time, into a stand-in of the
# core's reference diode. BIAS_NETLIST names another form of the same subcircuits.
BIAS_NETLIST ?= build/xschem/bias.spice
BIAS_WORKERS ?= 4
study-bias-reference: netlist
	$(PYTHON) -m nemo_tiles.studies.bias_reference --bias $(BIAS_NETLIST) --out build/studies/bias_reference \
		--workers $(BIAS_WORKERS) --report doc/studies/bias_reference.md

study-bias-startup: netlist
	$(PYTHON) -m nemo_tiles.studies.bias_startup --bias $(BIAS_NETLIST) --out build/studies/bias_startup \
		--workers $(BIAS_WORKERS) --report doc/studies/bias_startup.md

study-bias-mismatch: netlist
	$(PYTHON) -m nemo_tiles.studies.bias_mismatch --bias $(BIAS_NETLIST) --out build/studies/bias_mismatch \
		--workers $(BIAS_WORKERS) --report doc/studies/bias_mismatch.md
	$(PYTHON) -m nemo_tiles.studies.bias_mismatch --bias $(BIAS_NETLIST) --out build/studies/bias_mismatch_ss \
		--corner ss_125C_1v62 --workers $(BIAS_WORKERS) --report doc/studies/bias_mismatch_ss.md
# The core on the drawn bias from an EN edge, at cold and high supply and at the locked corners.
study-tile-startup: cells reduced netlist
	$(PYTHON) -m nemo_tiles.studies.tile_startup --bias $(BIAS_NETLIST) --out build/studies/tile_startup \
		--workers $(STUDY_WORKERS) --report doc/studies/tile_startup.md

# The two forms of the bias reference with ideal op-amps, on the kit's devices alone.
study-bias-topology: $(VENV)/installed
	$(PYTHON) -m nemo_tiles.studies.bias_topology --out build/studies/bias_topology --workers $(STUDY_WORKERS) \
		--report doc/studies/bias_topology.md

clean:
	rm -rf build
