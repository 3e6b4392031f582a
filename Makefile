# ZIRAD library build

CELLS := zi_mq_inv_1 zi_tap_1
BUILD := $(CURDIR)/build
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG := signoff/zirad.toml

GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
LEF := $(CELLS:%=$(BUILD)/lef/%.lef)

.PHONY: all build check test signoff corners views extract clean
.DELETE_ON_ERROR:

all: build signoff

# each stage timed, so that CI can hold them to the budget
check:
	@for stage in build test signoff; do \
	    start=$$(date +%s); \
	    $(MAKE) --no-print-directory $$stage || exit 1; \
	    echo "stage $$stage: $$(( $$(date +%s) - start )) s"; \
	done

build: $(GDS) $(LEF)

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

# copy rebuilt abstracts over the committed ones after a layout change, so that
# the rebuilt check holds the new ones
views: $(LEF)
	cp $(LEF) lef/

test:
	tclsh tests/all.tcl

signoff: build
	signoff run $(CONFIG)

# all fifteen corners, outside CI
corners: build
	signoff run signoff/zirad_corners.toml

extract: build
	signoff extract $(CONFIG)

clean:
	rm -rf $(BUILD)
