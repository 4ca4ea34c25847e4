# ------------------------------------------------------------------------------
# Makefile  --  build, demo, tests and sign-off of lirreg
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/lirreg.toml
DEMO    := build/demo

.PHONY: all build layout demo test signoff crossings open-loop model-records extracted curves clean

all: build

# ---- sequencer for d_cosim, the model, and the drawn blocks (below) -----------------------
build: build/sim/lirreg_sequencer.vvp build/model/lirreg.osdi layout

build/sim/lirreg_sequencer.vvp: rtl/lirreg_sequencer.sv scripts/build_sequencer.sh
	bash scripts/build_sequencer.sh

# ---- regulator model ------------------------------------------------------------
build/model/lirreg.osdi: model/lirreg.va
	mkdir -p build/model
	openvaf model/lirreg.va -o $@

# ---- drawn blocks, each from its Magic script -------------------------------------
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN   := lirreg_erroramp lirreg_buffer lirreg_adaptive
# blocks whose schematic writes each device as one multi-finger instance: their
# own analog configuration extracts them, and their unit fingers are merged back
# into one device each for signoff/lirreg.toml (see the script)
MERGED  := lirreg_buffer lirreg_adaptive

layout: $(DRAWN:%=build/layout/%.mag) $(MERGED:%=build/layout/%.merged.spice)

build/layout/%.mag: layout/%.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl </dev/null
	test -s $@

build/layout/%.merged.spice: build/layout/%.mag spice/%.spice scripts/merge_parallel.tcl
	signoff extract signoff/$*.toml $*
	tclsh scripts/merge_parallel.tcl build/extracted/$*.spice $@

# ---- main job: the regulator waking and regulating at typical ---------------
demo: build
	signoff sim $(CONFIG) wakeup --corner tt --out $(DEMO) | tee $(DEMO).log
	$(PYTHON) scripts/plot_wake.py $(DEMO)/spec/wakeup/tt/wake.dat $(DEMO)/wakeup_tt.png
	@echo "wake-up plot: $(DEMO)/wakeup_tt.png"

# ---- tests of the project's own measurement code ------------------------------
test: build
	tclsh tests/all.tcl
	$(PYTHON) -m pytest -q tests

# ---- whole sign-off -------------------------------------------------------------
signoff: build
	signoff run $(CONFIG)

# ---- block benches at the crossings, outside CI --------------------------------
crossings: build
	tclsh scripts/crossings.tcl

# ---- cases that open the loop, over mismatch, outside CI ------------------------
open-loop: build
	tclsh scripts/open_loop.tcl

# ---- records of the fitted model at three corners, outside CI ------------------
model-records: build
	tclsh scripts/model_records.tcl

# ---- every row on the schematic, beside the last whole sign-off -----------------
# Run after `make signoff`, whose build/signoff/lirreg/spec/table.md is the
# extracted side.
BENCHES   := regulate loop headroom trim trim_steps step small_step psrr iq powerdown \
             wakeup bias pgood shifter sequencer short
SCHEMATIC := build/schematic
STARTED   := $(shell date -u '+%Y-%m-%d %H:%M')
COMMIT    := $(shell git rev-parse --short HEAD 2>/dev/null)
SCHEMATIC_RUN ?= signoff sim of every bench with --schematic on commit $(COMMIT), started $(STARTED) UTC by make extracted
EXTRACTED_RUN ?= the last signoff run of signoff/lirreg.toml, read from build/signoff/lirreg

extracted: build
	test -s build/signoff/lirreg/spec/table.md
	signoff sim $(CONFIG) $(BENCHES) --schematic -j 8 --out $(SCHEMATIC) > $(SCHEMATIC).log 2>&1 || true
	tclsh scripts/extracted_record.tcl \
	    $(SCHEMATIC)/spec/table.md "$(SCHEMATIC_RUN)" \
	    build/signoff/lirreg/spec/table.md "$(EXTRACTED_RUN)" doc/extracted.md

# ---- datasheet curves from a whole sign-off run --------------------------------
# RUN names the run in each plot's caption. PSRR_DIR and WAKE_DIR, each with
# its own PSRR_RUN or WAKE_RUN, take those two benches from a signoff sim
# folder in place of SIGNOFF_DIR.
#   make curves RUN="run S, CI of 04a500a" SIGNOFF_DIR=/path/to/build/signoff/lirreg
SIGNOFF_DIR ?= build/signoff/lirreg

curves:
	@test -n "$(RUN)" || { echo "make curves: RUN must name the sign-off run" >&2; exit 1; }
	$(PYTHON) scripts/plot_curves.py --config $(CONFIG) --signoff "$(SIGNOFF_DIR)" --run "$(RUN)" \
	    $(if $(PSRR_DIR),--psrr "$(PSRR_DIR)" --psrr-run "$(PSRR_RUN)") \
	    $(if $(WAKE_DIR),--wakeup "$(WAKE_DIR)" --wakeup-run "$(WAKE_RUN)") \
	    --out doc

clean:
	rm -rf build
