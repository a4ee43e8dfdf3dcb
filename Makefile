# ------------------------------------------------------------------
# Makefile   kosmash builds
# ------------------------------------------------------------------

PDK_ROOT  ?= /opt/pdk
STDCELL   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY   := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KIT_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice
KIT_V     := $(STDCELL)/verilog/sg13g2_stdcell.v
KIT_UDP   := $(STDCELL)/verilog/sg13g2_udp.v

IVERILOG  ?= iverilog
YOSYS     ?= yosys
PYTHON    ?= python3

BUILD     := build/rtl
RTL       := rtl/kos_digital.sv
COSIM_TOP := tb/kos_digital_cosim.sv
KIT_CELLS := sg13g2_lgcp_1 sg13g2_nand2b_1 sg13g2_inv_1

# abc fails with a long TMPDIR
YOSYS_ENV := TMPDIR=/tmp

.PHONY: all rtl test convert clean

all: rtl layout flow

# ------------------------------------------------------------------
# Test and sign-off
# ------------------------------------------------------------------

# Both configurations run even when the first fails, so that CI prints
# every verdict.
test: all
	$(PYTHON) -m pytest -q tests
	status=0; \
	for config in signoff/kos_int1.toml signoff/kosmash.toml; do \
	    signoff run $$config || status=1; \
	done; \
	exit $$status

# ------------------------------------------------------------------
# Main job: the tone converted at the typical corner
# ------------------------------------------------------------------

TOP_RUN := build/signoff/kosmash.sim.top/spec/top/typical

convert: all
	signoff sim signoff/kosmash.toml top --corner typical -j 1
	$(PYTHON) -m kosmash.plot_top $(TOP_RUN) doc/top_typical.png "typical, kos_int1 extracted, make convert"

# ------------------------------------------------------------------
# Co-simulation image
# ------------------------------------------------------------------

rtl: $(BUILD)/kos_digital.vvp

# The kit's model file is cut down to the cells the RTL instantiates,
# because Icarus rejects its other specify blocks with many warnings.
$(BUILD)/kit_cells.v: $(KIT_V) Makefile | $(BUILD)
	echo '`timescale 1ns/1ns' > $@
	for cell in $(KIT_CELLS); do \
	    sed -n "/^module $$cell /,/^endmodule/p" $(KIT_V) > $@.cell; \
	    test -s $@.cell || { echo "$$cell not in $(KIT_V)" >&2; rm -f $@.cell $@; exit 1; }; \
	    cat $@.cell >> $@; \
	done
	rm -f $@.cell

$(BUILD)/kos_digital.vvp: $(RTL) $(COSIM_TOP) $(BUILD)/kit_cells.v $(KIT_UDP)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s kos_digital_cosim -o $@ $^

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD) $(LAYOUT) $(FLOW)

# ------------------------------------------------------------------
# Place and route of kos_digital
# ------------------------------------------------------------------
# flow/run.sh takes the RTL through the kit's OpenROAD flow from an empty
# folder. The routed netlist is then written as SPICE for the powerdown
# bench, without the fill cells, which have no devices. write_spice gives
# Liberty pin order and no supply pins, so the SPICE view is written from
# the JSON netlist in the kit's own port order.

FLOW         := build/flow
FLOW_RESULTS := $(FLOW)/results/ihp-sg13g2/kos_digital/base
FLOW_INPUTS  := $(RTL) flow/run.sh flow/config.mk flow/kos_digital.sdc \
                flow/tracks.tcl flow/fastroute.tcl flow/post_cts.tcl

.PHONY: flow sequencer

flow: $(FLOW)/kos_digital.spice

$(FLOW_RESULTS)/6_final.v: $(FLOW_INPUTS)
	flow/run.sh $(FLOW)

$(FLOW)/kos_digital.json: $(FLOW_RESULTS)/6_final.v
	$(YOSYS_ENV) $(YOSYS) -q -l $(FLOW)/yosys.log -p " \
	    read_liberty -lib $(LIBERTY); \
	    read_verilog $<; \
	    hierarchy -check -top kos_digital; \
	    check -assert; \
	    write_json $@"

$(FLOW)/kos_digital.spice: $(FLOW)/kos_digital.json rtl/kos_digital_spice.py $(KIT_SPICE)
	$(PYTHON) rtl/kos_digital_spice.py $< kos_digital $(KIT_SPICE) $@.tmp
	mv $@.tmp $@

# The self-checking bench and the reset test, outside signoff
sequencer:
	$(PYTHON) -m kosmash.sequencer build/sequencer

# ------------------------------------------------------------------
# Layout of the first integrator
# ------------------------------------------------------------------
# Magic runs the script in an empty folder, so that no stale .mag file
# is read in place of a generated cell. Magic exits 0 after a Tcl error,
# and the device generators print their own errors and go on, so the log
# is checked for both.

MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT     := build/layout
LAYOUT_PNG := doc/kos_int1_layout.png

.PHONY: layout layout-png

layout: $(LAYOUT)/kos_int1.gds $(LAYOUT)/kos_int1.pex.spice

$(LAYOUT)/kos_int1.gds: layout/kos_int1.tcl
	rm -rf $(LAYOUT)/magic
	mkdir -p $(LAYOUT)/magic
	cd $(LAYOUT)/magic && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(CURDIR)/layout/kos_int1.tcl < /dev/null > magic.log 2>&1
	! grep -nE "^Error|wrong # args|invalid command name|can't read \"|expected (integer|floating)" \
	    $(LAYOUT)/magic/magic.log
	test -s $(LAYOUT)/magic/kos_int1.gds
	mv $(LAYOUT)/magic/kos_int1.gds $@

# The benches simulate signoff's own Magic extraction with the fingers
# of each MOS merged back into one device, which evaluates the model once
# instead of once a finger (81 devices against 271).
$(LAYOUT)/kos_int1.pex.spice: $(LAYOUT)/kos_int1.gds layout/merge_fingers.py signoff/kos_int1.toml \
                            ip/kos_int1.spice ip/kos_ota.spice ip/kos_cmfb.spice ip/kos_bootswitch.spice
	signoff extract signoff/kos_int1.toml kos_int1 -D merged= --to $(LAYOUT) --out build/signoff/kos_int1.extract
	$(PYTHON) layout/merge_fingers.py $(LAYOUT)/kos_int1.spice $@

layout-png: $(LAYOUT)/kos_int1.gds layout/render.py
	klayout -zz -r layout/render.py -rd gds=$< -rd png=$(LAYOUT_PNG)

# ------------------------------------------------------------------
# Crossings and transfer spread, outside CI
# ------------------------------------------------------------------
# Both rerun the schematic benches and rewrite their documents in doc/.
# signoff sim takes every core unless told, so each run is given -j.

CROSSINGS      := build/crossings
SPREAD         := build/transfer_spread
SPREAD_SAMPLES ?= 40

.PHONY: crossings transfer-spread

crossings:
	$(PYTHON) -m kosmash.crossings run $(CROSSINGS) -j 2
	$(PYTHON) -m kosmash.crossings write $(CROSSINGS) doc/crossings.rst

transfer-spread:
	$(PYTHON) -m kosmash.runs $(SPREAD) -- signoff sim tb/transfer_spread.toml transfer \
	    --corner slow --samples $(SPREAD_SAMPLES) --seed 0 -j 2 --out $(SPREAD)
	$(PYTHON) -m kosmash.transfer_spread $(SPREAD) doc/transfer_spread.rst

# ------------------------------------------------------------------
# Datasheet and model budget from a sign-off run
# ------------------------------------------------------------------
# RUN is the output folder of `signoff run signoff/kosmash.toml` and
# LABEL names that run in the plots and tables. No row runs the clockgen
# bench, so its three corners are run here for the duty-cycle table.

RUN   ?= build/signoff/kosmash
LABEL ?= the last sign-off run
CLOCK := build/datasheet/clockgen

.PHONY: datasheet model-budget

datasheet:
	for corner in typical slow fast; do \
	    signoff sim signoff/kosmash.toml clockgen --corner $$corner -j 1 --out $(CLOCK)/$$corner || exit 1; \
	done
	$(PYTHON) -m kosmash.datasheet $(RUN) $(CLOCK) doc/datasheet "$(LABEL)"

model-budget:
	$(PYTHON) -m kosmash.model_budget $(RUN) doc/model_budget.rst "$(LABEL)"
