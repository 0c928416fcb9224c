CELLS := cml_buf_1 cml_buf_2 cml_buf_4 cml_bias_1 cml_latch_1 cml_ef_1 cml_div2_1 cml_fill_1 cml_fill_2 cml_fill_4
CONFIG := signoff/escml.toml
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
SYNTH := $(wildcard synth/*.tcl synth/*.py)

GDS := $(CELLS:%=build/gds/%.gds)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
CORNERS := tt ss

.PHONY: all cells extract char crosscheck lib verilog block unit coupling signoff emitter followers libcheck between test update clean
.DELETE_ON_ERROR:

all: cells extract block char

cells: $(GDS)

build/gds/%.gds build/lef/%.lef: cells/%.spice $(SYNTH)
	@mkdir -p build/log
	ESCML_CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) synth/synth.tcl > build/log/$*.synth.txt 2>&1 \
		|| { tail -n 5 build/log/$*.synth.txt; exit 1; }
	@grep -a '^synth:' build/log/$*.synth.txt

# a cell drawn from instances of other cells reads their schematics too
build/gds/cml_div2_1.gds: cells/cml_latch_1.spice

extract: $(EXTRACTED)

$(EXTRACTED) &: $(GDS)
	signoff extract $(CONFIG) $(CELLS)

# every characterisation job leaves its kind and its CPU time under build/char/cost/, in a file
# named after its target or the given one
record = bash char/cost.sh $1 $(or $2,$@)

# the datasheet: the divider's rate one corner a job, every cell one cell and corner a job, then
# the kit's buffers at the input transition and loads of each drive at tt, and its flip-flop at the
# transition and stated load of cml_buf_1
DATASHEET_CELLS := cml_buf_1 cml_buf_2 cml_buf_4 cml_latch_1 cml_ef_1 cml_bias_1 cml_div2_1
CELL_JOBS := $(foreach cell,$(DATASHEET_CELLS),$(CORNERS:%=build/doc/cells_$(cell)_%.csv))
char: build/doc/datasheet.csv build/doc/datasheet.rst

build/doc/rate_%.csv: build/extracted/cml_div2_1.spice build/extracted/cml_bias_1.spice char/divider.tcl char/rate.tcl
	$(call record,datasheet) tclsh char/rate.tcl $* $@

$(CELL_JOBS): build/doc/cells_%.csv: char/cells.tcl char/divider.tcl $(DATASHEET_CELLS:%=build/extracted/%.spice) \
		$(DATASHEET_CELLS:%=build/lef/%.lef)
	$(call record,datasheet) tclsh char/cells.tcl $(patsubst %_$(lastword $(subst _, ,$*)),%,$*) $(lastword $(subst _, ,$*)) $@

build/doc/kit.csv: build/doc/cells_cml_buf_1_tt.csv build/doc/cells_cml_buf_2_tt.csv build/doc/cells_cml_buf_4_tt.csv \
		char/kit.tcl
	figure() { awk -F, -v cell=cml_buf_$$1 -v figure=$$2 '$$1 == cell && $$3 == figure {print $$4}' \
		build/doc/cells_cml_buf_$$1_tt.csv; }; \
	$(call record,datasheet) tclsh char/kit.tcl $@ \
		--slew-ps "$$(figure 1 input_slew_ps)" --load-ff "$$(figure 1 load_ff)" --load4-ff "$$(figure 1 load4_ff)" \
		--slew-ps-2 "$$(figure 2 input_slew_ps)" --load-ff-2 "$$(figure 2 load_ff)" --load4-ff-2 "$$(figure 2 load4_ff)" \
		--slew-ps-4 "$$(figure 4 input_slew_ps)" --load-ff-4 "$$(figure 4 load_ff)" --load4-ff-4 "$$(figure 4 load4_ff)"

# the reference schematic's fmax and supply at the rate of this build
build/doc/ref_%.csv: build/doc/rate_%.csv build/extracted/cml_div2_1.spice build/extracted/cml_bias_1.spice \
		char/divider.tcl char/rate.tcl char/reference.tcl benches/reference/div2_reference.spice cells/cml_bias_1.spice
	$(call record,datasheet) tclsh char/reference.tcl $* $@ build/doc/rate_$*.csv

build/doc/datasheet.csv: $(CORNERS:%=build/doc/rate_%.csv) $(CORNERS:%=build/doc/ref_%.csv) $(CORNERS:%=build/doc/sens_%.csv) \
		$(CELL_JOBS) build/doc/kit.csv
	@for file in $^; do head -n 1 $$file | grep -qx 'cell,corner,figure,value' || { echo "$$file: no datasheet header"; exit 1; }; done
	{ echo cell,corner,figure,value; \
	for cell in $(DATASHEET_CELLS); do for corner in $(CORNERS); do \
		if [ $$cell = cml_div2_1 ]; then for part in rate ref sens; do tail -n +2 build/doc/$${part}_$$corner.csv; done; fi; \
		tail -n +2 build/doc/cells_$${cell}_$$corner.csv; \
	done; done; \
	tail -n +2 build/doc/kit.csv; } > $@

build/doc/datasheet.rst: build/doc/datasheet.csv char/datasheet.tcl char/cells.tcl char/rate.tcl char/divider.tcl char/reference.tcl \
		char/sens.tcl char/constraint.tcl char/arcs.tcl
	tclsh char/datasheet.tcl $< $@

# the datasheet's figures against hand calculations and second simulations, and the divider's
# free-running frequency against a second reading
crosscheck: build/doc/datasheet.csv build/doc/sensitivity.csv
	tclsh char/crosscheck.tcl $<

# Liberty: the index ends of each corner, then one job a table point of each drive of each cell
# with arcs, the capacitance, energy and supply current of its pins, and one search a point of the
# latch's setup and hold and of the divider's least pulse widths
TIMED := cml_buf_1 cml_buf_2 cml_buf_4 cml_ef_1 cml_latch_1 cml_div2_1
DRIVES_cml_buf_1 := A
DRIVES_cml_buf_2 := A
DRIVES_cml_buf_4 := A
DRIVES_cml_ef_1 := A
DRIVES_cml_latch_1 := D CK
DRIVES_cml_div2_1 := CK
INDEX := 0 1 2 3 4
LOAD_INDEX := 0 1 2 3 4 5
CHECK_INDEX := 0 1 2
ARCS := char/arcs.tcl char/measure.tcl char/cells.tcl char/divider.tcl build/extracted/cml_bias_1.spice
LIBS := $(CORNERS:%=build/lib/escml_%.lib)
char: lib verilog
lib: $(LIBS)

build/char/limits/%.txt: $(ARCS) $(TIMED:%=build/extracted/%.spice) doc/datasheet.csv
	$(call record,limits) tclsh char/arcs.tcl limits $* $@

corner_of = $(word 2,$(subst /, ,$1))
point_kind = $(if $(filter CK,$(word 3,$(subst /, ,$1))),ck_point,point)
space := $(subst ,, )
.SECONDEXPANSION:
build/char/arcs/%.txt: $(ARCS) build/extracted/$$(firstword $$(subst /, ,$$*)).spice \
		build/char/limits/$$(call corner_of,$$*)/fastest.txt \
		build/char/limits/$$(call corner_of,$$*)/$$(firstword $$(subst /, ,$$*)).txt
	$(call record,$(call point_kind,$*)) tclsh char/arcs.tcl point $* $@

build/char/pins/%.txt: $(ARCS) build/extracted/$$(firstword $$(subst /, ,$$*)).spice
	$(call record,limits) tclsh char/arcs.tcl pins $* $@

SEARCH := char/constraint.tcl $(ARCS) build/extracted/cml_latch_1.spice build/extracted/cml_div2_1.spice
build/char/constraint/%.txt: $(SEARCH) build/char/limits/$$(call corner_of,$$*)/fastest.txt
	$(call record,search) tclsh char/constraint.tcl $(firstword $(subst /, ,$*)) $(subst $(space),/,$(wordlist 2,9,$(subst /, ,$*))) $@

points_of = $(foreach drive,$(DRIVES_$1),$(foreach slew,$(INDEX),$(foreach load,$(LOAD_INDEX),build/char/arcs/$1/$2/$(drive)/$(slew)_$(load).txt)))
searches_of = $(foreach kind,setup hold,$(foreach edge,rise fall,$(foreach related,$(CHECK_INDEX),$(foreach constrained,$(CHECK_INDEX),\
	build/char/constraint/$(kind)/$1/$(edge)/$(related)_$(constrained).txt)))) \
	$(foreach level,high low,$(foreach related,$(CHECK_INDEX),build/char/constraint/pulse/$1/$(level)/$(related).txt))

# the stage Liberty of each corner holds the central and sequential cells alone, for the verdict of
# the sequential stage, and must hold exactly the cells of that stage's configuration
STAGE_CONFIG := signoff/escml_stage.toml
build/lib/escml_%.lib build/stage/escml_%.lib: char/liberty.tcl $(ARCS) build/char/limits/%/fastest.txt \
		$$(foreach cell,$(TIMED),build/char/limits/$$*/$$(cell).txt build/char/pins/$$(cell)/$$*.txt \
			$$(call points_of,$$(cell),$$*)) $$(call searches_of,$$*) \
		$(CELLS:%=build/lef/%.lef) char/stagecheck.tcl $(STAGE_CONFIG)
	tclsh char/liberty.tcl $* build/lib/escml_$*.lib build/stage/escml_$*.lib
	tclsh char/stagecheck.tcl $(STAGE_CONFIG) build/stage/escml_$*.lib

# the divider's sine sensitivity: one job a listed clock of this build's rate (a job past the
# last clock writes only that), then each corner's curve, free-running frequency and Q4 currents
# at the rate, and the plots of the divider study
SENS_POINTS := 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
SENS := char/sens.tcl char/divider.tcl build/extracted/cml_div2_1.spice build/extracted/cml_bias_1.spice
char: build/doc/sensitivity.csv build/doc/divider_sensitivity.svg build/doc/divider_q4.svg

build/char/sens/%.txt: $(SENS) build/doc/rate_$$(firstword $$(subst /, ,$$*)).csv
	$(call record,datasheet) tclsh char/sens.tcl point $(subst /, ,$*) build/doc/rate_$(firstword $(subst /, ,$*)).csv $@

build/doc/sens_%.csv build/doc/sensitivity_%.csv build/doc/q4_%.txt: $(SENS) build/doc/rate_%.csv \
		$$(addprefix build/char/sens/$$*/,$$(addsuffix .txt,$(SENS_POINTS)))
	$(call record,datasheet,build/doc/sens_$*.csv) tclsh char/sens.tcl corner $* build/doc/rate_$*.csv \
		build/doc/sens_$*.csv build/doc/sensitivity_$*.csv build/doc/q4_$*.txt $(filter build/char/sens/%,$^)

build/doc/sensitivity.csv: $(CORNERS:%=build/doc/sensitivity_%.csv)
	{ echo cell,corner,clock_ghz,least_mv; cat $^; } > $@

fosc_of = $$(awk -F, '$$1 == "cml_div2_1" && $$2 == "$1" && $$3 == "fosc_ghz" {print $$4}' build/doc/datasheet.csv)
build/doc/divider_sensitivity.svg: build/doc/sensitivity.csv build/doc/datasheet.csv char/plots/sensitivity.gp
	gnuplot -e "data='$<'; fosc_tt=$(call fosc_of,tt); fosc_ss=$(call fosc_of,ss); out='$@'" char/plots/sensitivity.gp
	sed -i '1a <!-- generated by char/plots/sensitivity.gp from doc/sensitivity.csv: make char -->' $@

build/doc/divider_q4.svg: $(CORNERS:%=build/doc/q4_%.txt) char/plots/q4.gp
	gnuplot -e "typical='build/doc/q4_tt.txt'; slow='build/doc/q4_ss.txt'; out='$@'" char/plots/q4.gp
	sed -i '1a <!-- generated by char/plots/q4.gp from the Q4 currents of char/sens.tcl at the reported rate: make char -->' $@

# the cost of every characterisation job by kind, and its sum projected for the twelve cells of
# the plan against the characterisation line
CHAR_JOBS = $(foreach corner,$(CORNERS),build/char/limits/$(corner)/fastest.txt \
	$(foreach cell,$(TIMED),build/char/limits/$(corner)/$(cell).txt build/char/pins/$(cell)/$(corner).txt \
		$(call points_of,$(cell),$(corner))) $(call searches_of,$(corner)) \
	build/doc/rate_$(corner).csv build/doc/ref_$(corner).csv build/doc/sens_$(corner).csv \
	$(SENS_POINTS:%=build/char/sens/$(corner)/%.txt)) $(CELL_JOBS) build/doc/kit.csv
char:
	@tclsh char/cost.tcl $(CHAR_JOBS:build/%=build/char/cost/%.cost)

# the models' specify delays from the typical corner's Liberty
MODELS := $(wildcard verilog/*.v)
verilog: $(MODELS:verilog/%=build/verilog/%)

$(MODELS:verilog/%=build/verilog/%) &: build/lib/escml_tt.lib $(MODELS) char/specify.tcl char/kit.tcl
	tclsh char/specify.tcl build/lib/escml_tt.lib verilog build/verilog

# the demo block: the supply landing currents of each cell, then OpenROAD, then the routed DEF
# merged with the cells' GDS, and OpenSTA on the routed block at each corner
ROW_CELLS := $(filter-out cml_fill_%,$(CELLS))
TECH_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
block: build/block/cml_demo.gds $(CORNERS:%=build/block/timing_%.txt)

build/block/landings.csv build/doc/landings.csv &: $(GDS) char/landings.tcl char/divider.tcl
	@mkdir -p build/block build/doc
	tclsh char/landings.tcl build/block/landings.csv build/doc/landings.csv $(ROW_CELLS)

build/block/cml_demo.odb build/block/cml_demo.def build/block/cml_demo.spef &: block/cml_demo.v block/flow.tcl block/checks.tcl build/block/landings.csv $(GDS) char/divider.tcl signoff/escml.toml
	openroad -exit -no_init block/flow.tcl > build/block/flow.txt 2>&1 || { tail -n 20 build/block/flow.txt; exit 1; }
	@grep -a '^vb:\|^rails:\|^sweep:\|^load:' build/block/flow.txt

build/block/cml_demo.gds: build/block/cml_demo.def block/merge.py $(GDS)
	klayout -zz -r block/merge.py -rd routed=$< -rd out=$@ -rd gds_dir=build/gds \
		-rd lefs="$(TECH_LEF) build/lef/escml_site.lef $(CELLS:%=build/lef/%.lef)"

build/block/timing_%.txt: build/block/cml_demo.odb build/block/cml_demo.spef lib/escml_%.lib block/sta.tcl block/checks.tcl \
		char/divider.tcl doc/datasheet.csv
	ESCML_CORNER=$* ESCML_LIBERTY=lib/escml_$*.lib openroad -exit -no_init block/sta.tcl > build/block/sta_$*.txt 2>&1 \
		|| { tail -n 20 build/block/sta_$*.txt; exit 1; }
	@grep -a '^timing:' build/block/sta_$*.txt

# OpenSTA's CK to Q delay of the first divider against ngspice on the extracted divider
.PHONY: stacheck
stacheck: $(CORNERS:%=build/block/timing_%.txt) block/stacheck.tcl char/measure.tcl char/divider.tcl \
		build/extracted/cml_div2_1.spice build/extracted/cml_bias_1.spice
	@status=0; for corner in $(CORNERS); do tclsh block/stacheck.tcl $$corner build/block/timing_$$corner.txt || status=1; done; exit $$status

unit:
	tclsh tests/all.tcl

signoff: all
	signoff run $(CONFIG)

emitter:
	tclsh char/emitter_current.tcl build/signoff/escml/spec/stack/*/run.log

followers:
	tclsh char/pulldown.tcl build/signoff/escml/spec/stack/*/run.log

# the Liberty figures that sign-off does not simulate: energy, max_capacitance and VB
libcheck: $(LIBS)
	@status=0; for corner in $(CORNERS); do tclsh char/libcheck.tcl $$corner build/lib/escml_$$corner.lib || status=1; done; exit $$status

# the delay and transition tables between their index points: every drive of every timed cell
# run again at the middle of every interval of both indices of its Liberty table
BETWEEN := $(foreach cell,$(TIMED),$(foreach corner,$(CORNERS),$(foreach drive,$(DRIVES_$(cell)),build/check/between/$(cell)/$(corner)/$(drive).txt)))
build/check/between/%.txt: char/between.tcl char/kit.tcl $(ARCS) build/extracted/$$(firstword $$(subst /, ,$$*)).spice \
		build/lib/escml_$$(call corner_of,$$*).lib
	tclsh char/between.tcl point $* build/lib/escml_$(call corner_of,$*).lib $@

between: $(LIBS) $(BETWEEN) signoff/pending
	tclsh char/between.tcl check -pending signoff/pending $(LIBS) $(BETWEEN)

# stage times are printed for CI's budget
test: all
	@for step in unit coupling signoff emitter followers libcheck crosscheck stacheck between; do \
		begin=$$(date +%s); \
		$(MAKE) --no-print-directory $$step || exit 1; \
		echo "== $$step took $$(( $$(date +%s) - begin )) s"; \
	done

# the coupling between the two wires of every pair of every built cell, against the row
# template's limit, and the divider's collector budget
coupling: $(EXTRACTED) char/coupling.tcl doc/template.rst signoff/pending
	tclsh char/coupling.tcl check -template doc/template.rst -pending signoff/pending $(EXTRACTED)
	tclsh char/coupling.tcl budget build/extracted/cml_div2_1.spice

clean:
	rm -rf build

# the committed abstracts, Liberty, models, datasheet and landing currents are refreshed from a
# build only on request
update: cells char build/doc/landings.csv
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	cp build/doc/datasheet.csv build/doc/datasheet.rst build/doc/landings.csv build/doc/sensitivity.csv doc/
	cp build/doc/divider_sensitivity.svg build/doc/divider_q4.svg doc/
