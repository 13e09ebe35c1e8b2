# duqshift: double-height level shifters, isolation cells and a quadrature clock for IHP SG13G2

CELLS := duq_lsup_1 duq_lsdn_1 duq_isolo_1 duq_div2q_1 duq_nor25_1
# kit cells that the benches run beside ours: buffers beside the shifters, a flip-flop
# beside the divider
REFERENCES := sg13g2_buf_1 sg13g2_buf_2 sg13g2_buf_4 sg13g2_dfrbp_1
# the specification's CI corners, whose Liberty files signoff reads
CORNERS := tt ss

PYTHON ?= python3
KLAYOUT ?= klayout
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)

ifeq ($(PDK_ROOT),)
$(error PDK_ROOT must name the folder that holds ihp-sg13g2)
endif

export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PYTHONDONTWRITEBYTECODE := 1

BUILD := build
TEMPLATE := template/duq_template.json
LAYOUT_HELPERS := duqshift/draw.py duqshift/place.py duqshift/route.py duqshift/frame.py

.PHONY: all views cdl gds lef template extract characterise lib verilog schematics update test \
	unit wells hvgate signoff abut-flipped clk-drive mismatch-study clean

all: views lib verilog

views: $(BUILD)/template/duq_template.json cdl gds lef

cdl: $(CELLS:%=$(BUILD)/cdl/%.cdl)
gds: $(CELLS:%=$(BUILD)/gds/%.gds)
lef: $(CELLS:%=$(BUILD)/lef/%.lef) $(BUILD)/lef/duq_double.lef
template: $(BUILD)/template/duq_template.json
extract: $(CELLS:%=$(BUILD)/extracted/%.spice) $(REFERENCES:%=$(BUILD)/extracted/%.spice)
CHARACTERISED := $(foreach corner,$(CORNERS),$(CELLS:%=$(BUILD)/char/$(corner)/%.json))
characterise: $(CHARACTERISED)
lib: $(BUILD)/lib/stamp
verilog: $(CELLS:%=$(BUILD)/verilog/%.v)
schematics: $(CELLS:%=$(BUILD)/doc/%.svg)

# template from the kit's LEF, GDS and rule values
$(BUILD)/template/duq_template.json: template/make_template.py duqshift/kit.py
	$(PYTHON) template/make_template.py -o $@

# CDL from the schematic
$(BUILD)/cdl/%.cdl: xschem/%.sch duqshift/cdl.py
	$(PYTHON) -m duqshift.cdl $< -o $@

# printed schematic
$(BUILD)/doc/%.svg: xschem/%.sch duqshift/schematic.py duqshift/cdl.py
	$(PYTHON) -m duqshift.schematic $< -o $@

# layout from its script. The kit's PCell library writes a module to the temporary folder
# under a fixed name and deletes it after loading, so each run gets a folder of its own, or
# runs started together (signoff's fault builds) take the file from under each other.
$(BUILD)/gds/%.gds: layout/%.py $(LAYOUT_HELPERS) $(TEMPLATE)
	@mkdir -p $(dir $@)
	@scratch=$$(mktemp -d) && TMPDIR=$$scratch $(KLAYOUT) -zz -rd output=$@ -r $<; \
	  status=$$?; rm -rf $$scratch; exit $$status

# LEF from the layout
$(BUILD)/lef/%.lef: $(BUILD)/gds/%.gds cdl/%.cdl duqshift/lef.py $(TEMPLATE)
	$(PYTHON) -m duqshift.lef --gds $< --cdl cdl/$*.cdl --cell $* -o $@

$(BUILD)/lef/duq_double.lef: duqshift/lef.py $(TEMPLATE)
	$(PYTHON) -m duqshift.lef --site -o $@

# the netlist that signoff simulates again, which is the one we characterise
$(BUILD)/extracted/%.spice: $(BUILD)/gds/%.gds cdl/%.cdl signoff/duqshift.toml
	$(SIGNOFF) extract signoff/duqshift.toml $*

$(BUILD)/extracted/sg13g2_%.spice: signoff/duqshift.toml
	$(SIGNOFF) extract signoff/duqshift.toml sg13g2_$*

# tables of one cell at one corner, from its extracted netlist
.SECONDEXPANSION:
$(BUILD)/char/%.json: $(BUILD)/extracted/$$(notdir $$*).spice duqshift/characterise.py \
		duqshift/library.py duqshift/corners.py signoff/duqshift.limits.toml
	$(PYTHON) -m duqshift.characterise $(notdir $*) $(patsubst %/,%,$(dir $*)) \
		--netlist $< --work $(BUILD)/char/runs --jobs $(JOBS) -o $@

# one Liberty file a corner, named by the specification
$(BUILD)/lib/stamp: $(CHARACTERISED) $(CELLS:%=$(BUILD)/lef/%.lef) duqshift/liberty.py
	@for corner in $(CORNERS); do \
	  $(PYTHON) -m duqshift.liberty $$corner \
	    $(CELLS:%=$(BUILD)/char/$$corner/%.json) --into $(BUILD)/lib || exit 1; done
	@touch $@

# specify delays from the typical Liberty
$(BUILD)/verilog/%.v: verilog/%.v $(BUILD)/lib/stamp duqshift/verilog.py
	$(PYTHON) -m duqshift.verilog $< --corner tt --libs $(BUILD)/lib -o $@

# copy the rebuilt generated views over the committed ones
update: views lib verilog
	cp $(BUILD)/template/duq_template.json template/
	cp $(CELLS:%=$(BUILD)/cdl/%.cdl) cdl/
	cp $(CELLS:%=$(BUILD)/lef/%.lef) $(BUILD)/lef/duq_double.lef lef/
	@mkdir -p lib
	cp $(BUILD)/lib/*.lib lib/
	cp $(CELLS:%=$(BUILD)/verilog/%.v) verilog/

# some tests simulate the extracted netlists
unit: extract
	$(PYTHON) -m pytest -q tests

# NW.b1 between wells of different supplies, which the kit deck does not see inside a cell
wells: gds
	@for cell in $(CELLS); do $(PYTHON) -m duqshift.wells $(BUILD)/gds/$$cell.gds $$cell || exit 1; done

# thick oxide at its rated length on every net that can reach 3.3 V
hvgate: $(CELLS:%=$(BUILD)/extracted/%.spice)
	@counts=$$($(PYTHON) -m duqshift.hvgate $^) || exit 1; echo "$$counts"; \
	  ! echo "$$counts" | grep -q ' = [1-9]'

# every cell against its copy flipped about the middle rail (FS and S), which signoff's own
# abutment never lays; signoff/flipped.toml must name each copy
FLIPPED := $(foreach cell,$(CELLS),$(foreach view,gds cdl lef,$(BUILD)/flipped/$(cell)_fs.$(view)))

$(BUILD)/flipped/%_fs.gds $(BUILD)/flipped/%_fs.cdl: $(BUILD)/gds/%.gds cdl/%.cdl duqshift/flip.py
	$(PYTHON) -m duqshift.flip $* --gds $< --cdl cdl/$*.cdl --into $(BUILD)/flipped

$(BUILD)/flipped/%_fs.lef: $(BUILD)/flipped/%_fs.gds $(BUILD)/flipped/%_fs.cdl duqshift/lef.py $(TEMPLATE)
	$(PYTHON) -m duqshift.lef --gds $< --cdl $(BUILD)/flipped/$*_fs.cdl --cell $*_fs -o $@

abut-flipped: gds $(FLIPPED)
	@for cell in $(CELLS); do grep -q "^name = \"$${cell}_fs\"" signoff/flipped.toml || \
	  { echo "signoff/flipped.toml has no [[cell]] $${cell}_fs"; exit 1; }; done
	$(SIGNOFF) run signoff/flipped.toml --only abutment

signoff: views lib verilog
	$(SIGNOFF) run signoff/duqshift.toml

# quad and chain figures of the extracted cells with the NOR's NMOS and PMOS and the divider's
# output inverters scaled by these factors, for the table of the design notes: the NOR's NMOS at
# 0.37, 0.41, 0.415 (drawn) and 0.42 um
SCALED := 0.892:1:1 0.988:1:1 1:1:1 1.012:1:1
mismatch-study: extract
	$(PYTHON) -m duqshift.scaled $(SCALED) --work $(BUILD)/scaled --jobs $(JOBS)

# the quad bench at tt with CLK from each kit buffer, for the CLK drive table of the design notes
CLK_DRIVERS := sg13g2_buf_1 sg13g2_buf_2 sg13g2_buf_4 sg13g2_buf_8 sg13g2_buf_16
clk-drive: views
	@for driver in $(CLK_DRIVERS); do \
	  $(SIGNOFF) sim signoff/clk_drive.toml quad_$$driver --corner tt || exit 1; done

test: views lib verilog unit wells abut-flipped signoff

clean:
	rm -rf $(BUILD)
