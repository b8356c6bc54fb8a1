# paced-cyclic-adc: build and run targets. `make typ` runs the main job, `make test` the tests and
# the sign-off run. signoff is a tool the project needs (see README.md); only SIGNOFF PASS is
# signed off.

SHELL      := /bin/bash
CONFIG     := signoff/cyclic_adc.toml
CORNER     ?= tt
SAMPLES    ?= 3
IVERILOG   := iverilog -g2012
export TMPDIR ?= /tmp
export PDK_ROOT ?= /opt/pdk

# the whole-converter benches of one make run share a pool of seven deck slots (benches/adcrun.tcl)
export ADC_DECK_POOL ?= $(CURDIR)/build/deckpool
export ADC_DECK_SLOTS ?= 7

LOGIC_SRC  := rtl/sequencer.sv benches/tester_top.sv
# long runs print each whole-converter deck's progress, then their wall and CPU time
PROGRESS   := tclsh benches/progress.tcl

.PHONY: all logic layout typ corners mc testmode core model test unit signoff pending clean

all: logic

# Icarus images of the logic that decks run through d_cosim (built from source, never committed)
logic: build/logic/tester_ready4.vvp build/logic/recombine_tb.vvp

build/logic/tester_ready4.vvp: $(LOGIC_SRC)
	@mkdir -p $(@D)
	$(IVERILOG) -Ptester_top.READY_CYCLES=4 -o $@ $(LOGIC_SRC)

build/logic/recombine_tb.vvp: rtl/recombine.sv benches/recombine_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ benches/recombine_tb.sv rtl/recombine.sv

# the whole converter on transistors at typical: eight held inputs and the test mode
typ: logic layout
	$(PROGRESS) build/typ -- signoff sim $(CONFIG) convert --corner tt --out build/typ

# the same at the slow and fast corners, and the op-amp's saturation margin on the schematic
corners: logic layout
	$(PROGRESS) build/corners -- signoff sim $(CONFIG) convert --corner ss,ff --out build/corners
	$(PROGRESS) build/headroom -- signoff sim benches/schematic.toml headroom --corner tt,ss,ff --out build/headroom

# mismatch: comparator offset, supply ripple, and the whole converter on mismatch samples with
# their own test-mode weights
mc: logic layout
	$(PROGRESS) build/mc/offset -- signoff sim $(CONFIG) offset --corner tt --samples 30 --out build/mc/offset
	$(PROGRESS) build/mc/ripple -- signoff sim $(CONFIG) ripple --corner tt,ss --samples $(SAMPLES) --out build/mc/ripple
	$(PROGRESS) build/mc/convert -- signoff sim benches/convert_mc.toml convert_mc --corner tt --out build/mc/convert

# the tester sequence on transistors: the test mode at once after ready and again after twenty
# conversions, with G_A, G_B and the weight word of each
testmode: logic layout
	CONVERT_PROGRAM=r5 $(PROGRESS) build/testmode/$(CORNER) -- \
	  signoff sim $(CONFIG) convert --corner $(CORNER) --out build/testmode/$(CORNER)

# the drawn MDAC core: KLayout script, then DRC, LVS and the extracted settling row
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -t

layout: build/layout/mdac_core.gds

build/layout/mdac_core.gds: layout/mdac_core.py cells/mdac_core.sp cells/opamp.sp cells/bootswitch.sp
	$(KLAYOUT) -r layout/mdac_core.py

core: layout
	$(PROGRESS) build/signoff/mdac_core -- signoff run signoff/mdac_core.toml

doc/mdac_core_layout.png: layout/mdac_core.py cells/mdac_core.sp cells/opamp.sp cells/bootswitch.sp
	$(KLAYOUT) -rd png=$@ -r layout/mdac_core.py

model:
	@echo "make model: not built yet. The real-number SystemVerilog model does not exist yet"
	@echo "(signoff/pending lists the model and its rows)."
	@exit 1

# unit tests of the project's own code, then the whole sign-off run
unit: logic
	@bash tests/run_unit.sh

test: unit signoff

signoff: logic layout
	@rm -rf $(ADC_DECK_POOL)
	@for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  n=$$(basename $$c .toml); start=$$(date +%s); echo "== signoff run $$c"; \
	  signoff run $$c; rc=$$?; \
	  python3 benches/wall_times.py build/signoff/$$n || true; \
	  echo "signoff run $$c: $$(( $$(date +%s) - start )) s"; [ $$rc -eq 0 ] || exit $$rc; done
	@echo "== signoff/pending (open items, printed by every run)"; cat signoff/pending

pending:
	@cat signoff/pending

clean:
	rm -rf build
