SHELL      := /bin/bash
CONFIG     := signoff/cyclic_adc.toml
CORNER     ?= tt
SAMPLES    ?= 3
IVERILOG   := iverilog -g2012
export TMPDIR ?= /tmp
export PDK_ROOT ?= /opt/pdk

# deck slots shared by the converter benches
export ADC_DECK_POOL ?= $(CURDIR)/build/deckpool
export ADC_DECK_SLOTS ?= 5

LOGIC_SRC  := rtl/sequencer.sv benches/tester_top.sv
# deck progress of long runs
PROGRESS   := tclsh benches/progress.tcl

.PHONY: all logic layout typ corners mc testmode core model flow plots test unit signoff pending clean

all: logic

# Icarus images for d_cosim
logic: build/logic/tester_ready4.vvp build/logic/recombine_tb.vvp

build/logic/tester_ready4.vvp: $(LOGIC_SRC)
	@mkdir -p $(@D)
	$(IVERILOG) -Ptester_top.READY_CYCLES=4 -o $@ $(LOGIC_SRC)

build/logic/recombine_tb.vvp: rtl/recombine.sv benches/recombine_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ benches/recombine_tb.sv rtl/recombine.sv

# whole converter at tt
typ: logic layout
	$(PROGRESS) build/typ -- signoff sim $(CONFIG) convert --corner tt --out build/typ

# slow and fast corners, op-amp headroom
corners: logic layout
	$(PROGRESS) build/corners -- signoff sim $(CONFIG) convert --corner ss,ff --out build/corners
	$(PROGRESS) build/headroom -- signoff sim benches/schematic.toml headroom --corner tt,ss,ff --out build/headroom

# mismatch samples
mc: logic layout
	$(PROGRESS) build/mc/offset -- signoff sim $(CONFIG) offset --corner tt --samples 30 --out build/mc/offset
	$(PROGRESS) build/mc/ripple -- signoff sim $(CONFIG) ripple --corner tt,ss --samples $(SAMPLES) --out build/mc/ripple
	CONVERT_PROGRAM=both $(PROGRESS) build/mc/convert -- \
	  signoff sim benches/convert_mc.toml convert_mc --corner tt --out build/mc/convert

# test mode after ready and after twenty conversions
testmode: logic layout
	CONVERT_PROGRAM=r5 $(PROGRESS) build/testmode/$(CORNER) -- \
	  signoff sim $(CONFIG) convert --corner $(CORNER) --out build/testmode/$(CORNER)

# drawn MDAC core
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -t

layout: build/layout/mdac_core.gds

build/layout/mdac_core.gds: layout/mdac_core.py cells/mdac_core.sp cells/opamp.sp cells/bootswitch.sp
	$(KLAYOUT) -r layout/mdac_core.py

core: layout
	$(PROGRESS) build/signoff/mdac_core -- signoff run signoff/mdac_core.toml

doc/mdac_core_layout.png: layout/mdac_core.py cells/mdac_core.sp cells/opamp.sp cells/bootswitch.sp
	$(KLAYOUT) -rd png=$@ -r layout/mdac_core.py

# real-number model at ss
model: logic layout
	$(PROGRESS) build/model -- signoff sim $(CONFIG) model --corner ss --out build/model
	@cat build/model/spec/model/ss/command.log

# the logic through the stock OpenROAD flow at slow and fast
flow:
	signoff sim $(CONFIG) flow --out build/flow

# datasheet plots at ss: the model, the residue step and the loop gain, drawn by gnuplot into doc/.
# A sim whose other rows miss still leaves its data, and plots.tcl fails on any file missing.
plots: logic layout
	rm -rf build/plots
	-signoff sim $(CONFIG) model --corner ss --out build/plots/model
	-signoff sim signoff/mdac_core.toml settle --corner ss --out build/plots/settle
	-signoff sim $(CONFIG) loop --corner ss --out build/plots/loop
	tclsh benches/plots.tcl build/plots doc
	$(KLAYOUT) -rd png=doc/mdac_core_layout.png -r layout/mdac_core.py

# unit tests and sign-off
unit: logic
	@tclsh tests/run_unit.tcl

test: unit signoff

signoff: logic layout
	@rm -rf $(ADC_DECK_POOL)
	@for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  n=$$(basename $$c .toml); start=$$(date +%s); echo "== signoff run $$c"; \
	  signoff run $$c; rc=$$?; \
	  tclsh benches/wall_times.tcl build/signoff/$$n || true; \
	  echo "signoff run $$c: $$(( $$(date +%s) - start )) s"; [ $$rc -eq 0 ] || exit $$rc; done
	@echo "== signoff/pending (open items, printed by every run)"; cat signoff/pending

pending:
	@cat signoff/pending

clean:
	rm -rf build
