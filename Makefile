# =============================================================================
# Makefile  Netlists, benches, tests and sign-off of coolbeam-frontend
# =============================================================================

CELLS    := amplifier follower feedback bias
CONFIGS  := $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))
BENCHES  := chain ac_high ac_low ac_high_noboot ac_low_noboot loop_high loop_low loop_ref \
            noise_high noise_low thd_high offset power headroom linearity startup step_tail \
            model logic flow
PYTHON   ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
XSCHEMRC  = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC   = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
NETLISTS  = $(CELLS:%=build/cells/%.spice)
LAYOUTS   = $(filter-out layout/primitives.tcl,$(wildcard layout/*.tcl))
GDS       = $(LAYOUTS:layout/%.tcl=build/layout/%.gds)

export PDK_ROOT ?= /opt/pdk

.PHONY: all setup netlists layouts cosim pictures schematic-pictures curves link patterns datasheet results crossings flow test signoff check clean

all: netlists layouts cosim model

# -----------------------------------------------------------------------------
# Set-up
# -----------------------------------------------------------------------------

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@for tool in ngspice xschem magic iverilog vvp openvaf yosys openroad signoff; do \
	  command -v $$tool >/dev/null || { echo "$$tool is not on PATH" >&2; exit 1; }; done
	@test -d $(PDK_ROOT)/ihp-sg13g2 || { echo "no ihp-sg13g2 under $(PDK_ROOT)" >&2; exit 1; }
	@$(PYTHON_EXE) -c "import klayout.db" || { echo "$(PYTHON_EXE) has no klayout module" >&2; exit 1; }

# -----------------------------------------------------------------------------
# Netlists
# -----------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem folder
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' -o build/cells -N $*.spice $<
	@test -s $@

# -----------------------------------------------------------------------------
# Layouts
# -----------------------------------------------------------------------------

layouts: $(GDS)

# each script writes build/layout/NAME.gds from the kit's device generators
build/layout/%.gds: layout/%.tcl layout/primitives.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@
	$(if $(wildcard layout/markers.py),$(PYTHON_EXE) layout/markers.py $@)

# pictures for the documents, committed with their generators; each AC
# bench runs at every corner, because signoff sim empties its folder first
AC_BENCHES   := ac_high ac_high_noboot ac_low ac_low_noboot
PLOT_CORNERS := tt ss_hot ff_hot

pictures: netlists $(GDS)
	@for gds in $(GDS); do \
	  $(PYTHON_EXE) scripts/layout_png.py $$gds doc/$$(basename $$gds .gds)_layout.png || exit 1; done
	@for bench in $(AC_BENCHES); do \
	  signoff sim signoff/coolbeam.toml $$bench | sed -n 1p || exit 1; done
	$(PYTHON) scripts/plot_ac.py build/signoff doc/transimpedance.png --corner $(PLOT_CORNERS) \
	  --title "four blocks extracted"

# datasheet curves, each from a named run of the extracted core; every
# bench has an --out folder of its own under build/curves
CURVES := build/curves

curves: netlists $(GDS)
	signoff sim signoff/coolbeam.toml psrr --corner tt,ss_hot,ff_hot --out $(CURVES)/psrr | sed -n 1p
	signoff sim signoff/coolbeam.toml bw_photodiode --corner tt,ss_hot --out $(CURVES)/bw_photodiode | sed -n 1p
	signoff sim signoff/coolbeam.toml noise_high --corner tt --out $(CURVES)/noise_high | sed -n 1p
	signoff sim signoff/coolbeam.toml noise_low --corner tt --out $(CURVES)/noise_low | sed -n 1p
	signoff sim signoff/coolbeam.toml link_100m --corner tt --out $(CURVES)/link_100m | sed -n 1p
	$(PYTHON) scripts/plot_curves.py psrr $(CURVES) doc/psrr.png --corner tt ss_hot ff_hot \
	  --title "supply ripple into OUT - REF, dark, extraction"
	$(PYTHON) scripts/plot_curves.py photodiode $(CURVES) doc/bandwidth_photodiode.png \
	  --corner tt ss_hot --title "high range, bootstrap on, extraction"
	$(PYTHON) scripts/plot_curves.py noise $(CURVES) doc/noise_density.png --corner tt \
	  --title "input-referred noise, tt, extraction"
	$(PYTHON) scripts/plot_curves.py eye $(CURVES) doc/eye_100m.png --corner tt \
	  --title "PRBS7 at 100 Mb/s, 0.5 uA to 5.5 uA, tt, extraction"

# PRBS7 light patterns of the link benches, committed with their generator
patterns:
	$(PYTHON) scripts/prbs.py --rate 50e6 --periods 2 --low 0.5e-6 --high 5.5e-6 --edge 1e-9 \
	  --seed 90 --out benches/link/prbs7_50m.pwl
	$(PYTHON) scripts/prbs.py --rate 100e6 --periods 2 --low 0.5e-6 --high 5.5e-6 --edge 1e-9 \
	  --seed 90 --out benches/link/prbs7_100m.pwl

# the optical-link benches at every corner, outside CI; the openings are
# recorded in doc/link_runs.txt
LINK_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot,ff_hot_low

link: netlists $(GDS)
	signoff sim signoff/coolbeam.toml link_50m link_100m --corner $(LINK_CORNERS) -j 4 \
	  --out build/link > build/link.txt || true
	@echo "# written by make link: signoff sim of link_50m and link_100m at every corner," > doc/link_runs.txt
	@echo "# four blocks extracted, commit $$(git rev-parse --short HEAD), $$(date -u +%F)" >> doc/link_runs.txt
	grep -h "^link_" build/link.txt >> doc/link_runs.txt
	@test $$(grep -c "^link_" doc/link_runs.txt) -eq 12 || { echo "make link: not every corner ran" >&2; exit 1; }

# pictures of the leaf schematics; xschem writes SVG without a display and
# ImageMagick turns it into PNG on white. ImageMagick's own SVG reader gives
# up at about 400 shapes ("vector graphics nested too deeply"), which the
# bias sheet nearly reaches, so it draws no junction dots.
schematic-pictures: $(CELLS:%=doc/%_schematic.png)

doc/%_schematic.png: cells/%.sch
	@mkdir -p build/pictures $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -q -x --tcl 'set undo_type memory; set dark_colorscheme 0' \
	  --svg --plotfile $(CURDIR)/build/pictures/$*.svg $<
	convert -density 110 -font DejaVu-Sans build/pictures/$*.svg -background white -flatten \
	  -colors 64 PNG8:$@

# -----------------------------------------------------------------------------
# Logic in the chain
# -----------------------------------------------------------------------------

COSIM = build/logic/range_ctrl_cosim.vvp

cosim: $(COSIM)

# the chain bench runs range_ctrl in Icarus through ngspice's d_cosim
$(COSIM): rtl/range_ctrl_cosim.sv rtl/range_ctrl.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ $^

# -----------------------------------------------------------------------------
# Main job: every bench at typical, with the results table
# -----------------------------------------------------------------------------

# signoff sim exits 1 on a missed row, so the loop goes on and the table
# shows the miss
results: setup netlists layouts cosim model
	@for bench in $(BENCHES); do \
	  signoff sim signoff/coolbeam.toml $$bench --corner tt | sed -n 1p; done
	@echo
	@echo "| Bench | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
	@echo "|---|---|---|---|---|---|---|---|---|"
	@for bench in $(BENCHES); do \
	  test -f build/signoff/coolbeam.sim.$$bench/spec/table.md || { echo "$$bench gave no table" >&2; exit 1; }; \
	  grep -v -e '^| Row' -e '^|---' -e 'not measured' build/signoff/coolbeam.sim.$$bench/spec/table.md \
	    | sed "s/^/| $$bench /"; done

# tables of the datasheet from the last whole sign-off run of coolbeam
RUN ?= signoff run signoff/coolbeam.toml

datasheet:
	@test -s build/signoff/coolbeam/spec/values.csv || { echo "run make signoff first" >&2; exit 1; }
	$(PYTHON) scripts/datasheet_tables.py build/signoff/coolbeam/spec/values.csv \
	  signoff/coolbeam.toml doc/datasheet_rows.rst --run "$(RUN)"

# -----------------------------------------------------------------------------
# Crossings of the operating ranges, run once outside CI
# -----------------------------------------------------------------------------

CROSSING_BENCHES := ac_high ac_low loop_high loop_low loop_ref loop_ref_low psrr headroom linearity startup

crossings: netlists layouts cosim
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
	  signoff sim crossings/crossings.toml $$bench > build/crossings/$$bench.txt || true; \
	  grep -q "^$$bench " build/crossings/$$bench.txt || { echo "$$bench gave no figures" >&2; exit 1; }; \
	  grep "^$$bench " build/crossings/$$bench.txt; done

# -----------------------------------------------------------------------------
# Behavioural model
# -----------------------------------------------------------------------------

OSDI := build/model/coolbeam_frontend.osdi

.PHONY: model model-sweeps

model: $(OSDI)

$(OSDI): model/coolbeam_frontend.va
	@mkdir -p build/model
	openvaf $< -o $@

# THD and dynamic-range sweeps on the model at tt, outside CI; they write
# doc/model_runs.rst and doc/model_thd.png
model-sweeps: model netlists layouts
	signoff sim signoff/coolbeam.toml model --corner tt
	signoff sim signoff/coolbeam.toml noise_high --corner tt
	signoff sim signoff/coolbeam.toml noise_low --corner tt
	$(PYTHON) model/sweeps.py
	$(PYTHON) model/plot_thd.py

# -----------------------------------------------------------------------------
# Range-control logic
# -----------------------------------------------------------------------------

.PHONY: logic

# bench, reset test and the d_cosim view, built in build/logic
logic:
	$(PYTHON) scripts/logic.py

# -----------------------------------------------------------------------------
# OpenROAD flow of range_ctrl
# -----------------------------------------------------------------------------

flow:
	$(PYTHON) flow/run.py

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists layouts cosim model
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; done; exit $$status

check: setup netlists layouts cosim model test signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
