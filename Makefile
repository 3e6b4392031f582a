# ZIRAD library build

CELLS := zi_mq_inv_1 zi_mq_nand2_1 zi_mq_xor2_1 zi_tap_1
# cells with Liberty, characterised at the CI corners
CHAR_CELLS := zi_mq_inv_1 zi_mq_nand2_1 zi_mq_xor2_1
CORNERS := tt_027C_1v80 ss_n40C_1v80 tt_125C_1v80
BUILD := $(CURDIR)/build
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG := signoff/zirad.toml

GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
LEF := $(CELLS:%=$(BUILD)/lef/%.lef)
NETLISTS := $(CELLS:%=$(BUILD)/extracted/%.spice)
# the kit's cells that the energy bench sets beside ours
KIT_CELLS := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__xor2_1
KIT_NETLISTS := $(KIT_CELLS:%=$(BUILD)/extracted/%.spice)
LIB := $(CORNERS:%=$(BUILD)/lib/zirad__%.lib)
VERILOG := $(CHAR_CELLS:%=$(BUILD)/verilog/%.v)
CHAR := char/characterise.tcl char/queue.tcl char/measure.tcl char/config.tcl \
	char/edges.tcl char/decks.tcl char/mqserl.tcl char/liberty.tcl char/specify.tcl

.PHONY: all build check test signoff corners views extract lib char-compare char-walk clean max-capacitance plots sizing mismatch
.DELETE_ON_ERROR:

all: build signoff

# each stage timed, so that CI can hold them to the budget
check:
	@for stage in build test signoff; do \
	    start=$$(date +%s); \
	    $(MAKE) --no-print-directory $$stage || exit 1; \
	    echo "stage $$stage: $$(( $$(date +%s) - start )) s"; \
	done

build: $(GDS) $(LEF) lib $(KIT_NETLISTS)

LAYOUT_LIBRARY := layout/template.tcl layout/params.tcl layout/run_cell.tcl layout/build_cell.sh

define cell_rule
$(BUILD)/gds/$(1).gds: cells/$(1)/$(1).tcl cells/$(1)/$(1).params $(LAYOUT_LIBRARY)
	mkdir -p $(BUILD)
	layout/build_cell.sh $(1) $(BUILD) >$(BUILD)/layout_$(1).log 2>&1 || { cat $(BUILD)/layout_$(1).log; exit 1; }
endef
$(foreach cell,$(CELLS),$(eval $(call cell_rule,$(cell))))

$(BUILD)/lef/%.lef: $(BUILD)/gds/%.gds layout/write_lef.tcl layout/lef_post.tcl
	$(MAGIC) layout/write_lef.tcl $* $(BUILD) </dev/null >$(BUILD)/lef_$*.log 2>&1 || { cat $(BUILD)/lef_$*.log; exit 1; }
	tclsh layout/lef_post.tcl $(BUILD)/lef/$*.raw.lef $@ $*

# netlists that the characteriser, the benches and sign-off simulate
$(NETLISTS) &: $(GDS) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).cdl) $(CONFIG) signoff/library.toml
	signoff extract $(CONFIG) >$(BUILD)/extract.log 2>&1 || { cat $(BUILD)/extract.log; exit 1; }

$(KIT_NETLISTS) &: $(CONFIG) signoff/library.toml
	mkdir -p $(BUILD)
	signoff extract $(CONFIG) --out $(BUILD)/signoff/kit_extract $(KIT_CELLS) \
	    >$(BUILD)/extract_kit.log 2>&1 || { cat $(BUILD)/extract_kit.log; exit 1; }

# Liberty at the CI corners and Verilog with specify blocks
lib: $(LIB) $(VERILOG)

$(LIB) $(VERILOG) &: $(NETLISTS) $(CHAR) $(foreach cell,$(CHAR_CELLS),cells/$(cell)/$(cell).char) \
		$(foreach cell,$(CHAR_CELLS),cells/$(cell)/$(cell).v cells/$(cell)/$(cell).slowest) \
		$(CHAR_CELLS:%=lef/%.lef) signoff/library.toml
	tclsh char/characterise.tcl $(CHAR_CELLS)

# Liberty of the characteriser at COMPARE_REF against the current one. The
# old char/ runs in its own root beside copies of the current cells, sign-off
# settings and LEF, and on the current netlists, so that only the decks differ.
COMPARE_REF ?= e01bf2c
COMPARE := $(BUILD)/compare

# Every timing point at the CI corners, which writes the slowest-state
# tables that make lib then follows. Run it after a cell, its levels or the
# decks change; make lib runs every point of a cell whose table is stale.
char-walk: $(NETLISTS)
	tclsh char/characterise.tcl -walk $(CHAR_CELLS)

char-compare: $(LIB) $(NETLISTS)
	rm -rf $(COMPARE)
	mkdir -p $(COMPARE)/old/build
	git archive $(COMPARE_REF) char | tar -x -C $(COMPARE)/old
	cp -R cells signoff lef $(COMPARE)/old/
	ln -s $(BUILD)/extracted $(COMPARE)/old/build/extracted
	tclsh $(COMPARE)/old/char/characterise.tcl $(CHAR_CELLS) >$(COMPARE)/characterise.log 2>&1 \
	    || { cat $(COMPARE)/characterise.log; exit 1; }
	tclsh char/compare.tcl $(foreach corner,$(CORNERS),$(COMPARE)/old/build/lib/zirad__$(corner).lib \
	    $(BUILD)/lib/zirad__$(corner).lib) >$(COMPARE)/report.txt 2>&1; \
	    status=$$?; cat $(COMPARE)/report.txt; exit $$status

# copy rebuilt views over the committed ones after a change, so that the
# rebuilt check holds the new ones
views: $(LEF) $(LIB) $(VERILOG)
	cp $(LEF) lef/
	mkdir -p lib verilog
	cp $(LIB) lib/
	cp $(VERILOG) verilog/

test:
	tclsh tests/all.tcl

signoff: build
	signoff run $(CONFIG)

# all fifteen corners, outside CI
corners: build
	signoff run signoff/zirad_corners.toml

extract: $(NETLISTS) $(KIT_NETLISTS)

# Studies outside CI. max-capacitance sweeps the load of the full-sine bench
# at each CI corner for every characterised cell, or for one with
# CELL=NAME; plots remakes the energy plot of the datasheet.
CELL ?= $(CHAR_CELLS)

max-capacitance: $(NETLISTS)
	@for cell in $(CELL); do \
	    for corner in $(CORNERS); do \
	        echo "$$cell $$corner"; \
	        tclsh benches/full_sine.tcl -sweep -cell $$cell -corner $$corner || exit 1; \
	    done; \
	done

# Held levels under the kit's mismatch models, 30 samples, at the corner and
# rate that set each level of the stated swing in the swing bench's
# fifteen-corner envelope: the low at sf 125 C, the high at fs 125 C
MISMATCH_POINTS := sf_125C_1v80 fs_125C_1v80

mismatch: $(NETLISTS)
	@for cell in $(CELL); do \
	    for corner in $(MISMATCH_POINTS); do \
	        tclsh benches/mismatch.tcl -cell $$cell -corner $$corner -frequency 4e6 -load 5e-15 || exit 1; \
	    done; \
	done

# Widths of the MQSERL cells on their schematics, over all fifteen corners.
# The inverter goes first, because it drives the inputs of the others.
sizing:
	tclsh benches/sizing.tcl -cell zi_mq_inv_1
	tclsh benches/sizing.tcl -cell zi_mq_nand2_1
	tclsh benches/sizing.tcl -cell zi_mq_xor2_1

plots: $(NETLISTS) $(KIT_NETLISTS)
	tclsh benches/energy.tcl -cell zi_mq_inv_1 -corner tt_027C_1v80 -out $(BUILD)/plots/energy
	gnuplot -e "table='$(BUILD)/plots/energy/energy.txt'; output='doc/cells/zi_mq_inv_1_energy.png'; corner='tt, 27 C'" \
	    benches/energy_plot.gp

clean:
	rm -rf $(BUILD)
