CELLS := cml_buf_1 cml_bias_1 cml_latch_1 cml_ef_1
CONFIG := signoff/escml.toml
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
SYNTH := $(wildcard synth/*.tcl synth/*.py)

GDS := $(CELLS:%=build/gds/%.gds)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)

.PHONY: all cells extract unit signoff emitter followers test update clean
.DELETE_ON_ERROR:

all: cells extract

cells: $(GDS)

build/gds/%.gds build/lef/%.lef: cells/%.spice $(SYNTH)
	@mkdir -p build/log
	ESCML_CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) synth/synth.tcl > build/log/$*.synth.txt 2>&1 \
		|| { tail -n 5 build/log/$*.synth.txt; exit 1; }
	@grep -a '^synth:' build/log/$*.synth.txt

extract: $(EXTRACTED)

$(EXTRACTED) &: $(GDS)
	signoff extract $(CONFIG) $(CELLS)

unit:
	tclsh tests/all.tcl

signoff: all
	signoff run $(CONFIG)

emitter:
	tclsh char/emitter_current.tcl build/signoff/escml/spec/stack/*/run.log

followers:
	tclsh char/pulldown.tcl build/signoff/escml/spec/stack/*/run.log

# stage times are printed for CI's budget
test: all
	@for step in unit signoff emitter followers; do \
		begin=$$(date +%s); \
		$(MAKE) --no-print-directory $$step || exit 1; \
		echo "== $$step took $$(( $$(date +%s) - begin )) s"; \
	done

clean:
	rm -rf build

# the committed abstracts are refreshed from a build only on request
update: cells
	cp build/lef/*.lef lef/
