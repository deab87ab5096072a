# Test command of the project: make check
EPTICK := target/release/eptick
JOB := jobs/ci.toml
BUILD := build
LIB := $(BUILD)/lib/tt/eptick_tt_025C_1v80.lib
CONTOUR_LIB := $(BUILD)/lib/contours/eptick_tt_025C_1v80_contours.lib
JOBS ?= $(shell nproc)
SIGNOFF ?= signoff
SIGNOFF_CONFIG ?= signoff/eptick.toml
DEFAULT_JOB := jobs/default.toml

.PHONY: check build unit characterise second verify budget readcheck mapcheck sdfcheck signoff report pending bench default

check: build unit characterise second verify budget readcheck mapcheck sdfcheck signoff report pending

build:
	cargo build --release --locked

unit: build
	cargo test --release --locked

# the CI sample, afresh (the deck cache is emptied first), with the example paths and rings
# timed against the library it writes
characterise: build
	rm -rf $(BUILD)/cache $(BUILD)/work $(BUILD)/models $(BUILD)/lib $(BUILD)/counts
	$(EPTICK) -j $(JOBS) run $(JOB)

# direct runs either side of hold, inside the pushout fit, near the capture boundary and at
# one tccq point
second: build
	$(EPTICK) -j $(JOBS) second $(JOB)

# direct runs at points the characteriser never measured, whole rings and whole paths
verify: build
	$(EPTICK) -j $(JOBS) verify clock-to-q $(JOB)
	$(EPTICK) -j $(JOBS) verify contour $(JOB)
	$(EPTICK) -j $(JOBS) verify rings $(JOB) tests/cases/rings/*.toml
	$(EPTICK) -j $(JOBS) verify paths $(JOB) tests/cases/paths/*.toml

# the counts the characterisation and the direct checks left in build/counts/, against the
# job's budget
budget: build
	$(EPTICK) budget $(JOB)

readcheck:
	EPTICK_LIB=$(LIB) sta -no_init -exit tcl/read_lib.tcl
	yosys -q -s yosys/read_lib.ys -p "read_liberty -lib $(LIB)"
	EPTICK_LIB=$(CONTOUR_LIB) sta -no_init -exit tcl/read_lib.tcl
	yosys -q -s yosys/read_lib.ys -p "read_liberty -lib $(CONTOUR_LIB)"
	@echo "OpenSTA and Yosys read both libraries without a warning"

# Yosys maps tests/cases/pipeline/ onto the library
mapcheck:
	EPTICK_LIB=$(LIB) yosys -q -c yosys/map_pipeline.tcl

# OpenSTA times every path with its SDF; each NAME.sdf needs NAME.v, NAME.sdc, NAME.offpath
# (arcs the path never uses) and NAME.arrival (the latest arrival at the capturing D in ns)
sdfcheck:
	@ls $(BUILD)/sdf/*.sdf > /dev/null 2>&1 || { echo "no SDF in $(BUILD)/sdf"; exit 1; }
	@failed=0; for sdf in $(BUILD)/sdf/*.sdf; do \
	  base=$${sdf%.sdf}; \
	  for part in v sdc offpath arrival; do test -f $$base.$$part || { echo "$$sdf: no $$base.$$part"; failed=1; continue 2; }; done; \
	  EPTICK_LIB=$(LIB) EPTICK_VERILOG=$$base.v EPTICK_SDC=$$base.sdc EPTICK_SDF=$$sdf EPTICK_OFFPATH=$$base.offpath EPTICK_ARRIVAL="$$(cat $$base.arrival)" \
	    sta -no_init -no_splash -exit tcl/sdf_check.tcl || failed=1; \
	done; \
	test $$failed = 0 || { echo "sdfcheck failed"; exit 1; }

# signed off only when signoff exits 0 and the first two words of its last line are SIGNOFF PASS
signoff:
	@mkdir -p $(BUILD)
	$(SIGNOFF) run $(SIGNOFF_CONFIG) > $(BUILD)/signoff.log 2>&1; status=$$?; cat $(BUILD)/signoff.log; \
	  last=$$(tail -n 1 $(BUILD)/signoff.log); \
	  if [ $$status -ne 0 ]; then why="it exited with status $$status"; \
	  elif [ ! -s $(BUILD)/signoff.log ]; then why="it printed nothing (exit status 0)"; \
	  elif printf '%s\n' "$$last" | awk '{ exit !($$1 == "SIGNOFF" && $$2 == "PASS") }'; then exit 0; \
	  else why="its last line, \"$$last\", is not SIGNOFF PASS (exit status 0)"; fi; \
	  printf 'signoff did not pass: %s\n' "$$why"; exit 1

# kit errors by arc class from signoff's reference table, with its two kit medians as report.json gives them
report: build
	$(EPTICK) report --signoff $(BUILD)/signoff/$(notdir $(basename $(SIGNOFF_CONFIG)))

# the pending list against the libraries, contours and misses this build wrote; JOB_ROWS
# names the job whose rows it is held to, where that is not the CI job
pending: build
	$(EPTICK) pending signoff/pending $(if $(JOB_ROWS),--job $(JOB_ROWS)) --lib $(LIB) --lib $(CONTOUR_LIB) --contours $(BUILD)/lib/tt/contours.csv \
	  $(BUILD)/reports/misses.txt $(BUILD)/reports/misses_verify_clock_to_q.txt $(BUILD)/reports/misses_verify_contour.txt \
	  $(BUILD)/reports/misses_verify_paths.txt

# the default job's checks, after the README's main command: the run resumes from the cache
# (so a stopped one is finished), then the direct checks, the readers, signoff on the default
# library and the pending rows of the default job
default: build
	$(EPTICK) -j $(JOBS) run
	$(MAKE) second verify readcheck mapcheck sdfcheck JOB=$(DEFAULT_JOB)
	$(MAKE) signoff report SIGNOFF_CONFIG=signoff/default.toml
	$(MAKE) pending JOB_ROWS=default

bench: build
	rm -rf $(BUILD)/bench
	/usr/bin/time -f "wall %e s" taskset -c 0,1 $(EPTICK) -j 2 --build $(BUILD)/bench characterise $(JOB)
