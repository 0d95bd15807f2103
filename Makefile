# =============================================================================
# Makefile  Netlists, tests and sign-off of coolbeam-frontend
# =============================================================================

CELLS   := amplifier follower feedback bias
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS = $(CELLS:%=build/cells/%.spice)

.PHONY: all netlists test signoff clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem folder
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' -o build/cells -N $*.spice $<
	@test -s $@

test:
	python3 -m pytest -q tests

signoff: netlists
	signoff run signoff/coolbeam.toml

clean:
	rm -rf build
