BUILD := build
CELLS := csh_core dcfa_amp bias clkgen
NETLISTS := $(CELLS:%=$(BUILD)/cells/%.spice)

csh_core_parts := cells/copier.spice cells/buffer.spice cells/switches.spice cells/csh_core.spice
dcfa_amp_parts := cells/dcfa_amp.spice
bias_parts := cells/bias.spice
clkgen_parts := cells/clkgen.spice

.PHONY: all netlists layout extracted picture rules test signoff check pending plots clean
all: netlists layout extracted

netlists: $(NETLISTS)

# the wire estimates go in just before the block's own .ends
.SECONDEXPANSION:
$(BUILD)/cells/%.spice: $$($$*_parts) cells/%.wires
	@mkdir -p $(@D)
	awk -v wires=cells/$*.wires -v name=$* \
	  'tolower($$1) == ".ends" && $$2 == name { while ((getline line < wires) > 0) print line } { print }' \
	  $($*_parts) > $@.tmp
	grep -q '^cw_' $@.tmp
	mv $@.tmp $@

# the drawn core; the kit's PCells come from its own python folder
PYTHON_EXE ?= python3
layout: $(BUILD)/layout/csh_core.gds

$(BUILD)/layout/csh_core.gds: layout/csh_core.py $(csh_core_parts)
	$(PYTHON_EXE) layout/csh_core.py $@ cells

# magic's extraction, through signoff, with the fingers of each device merged into one instance.
# signoff extract refuses a configuration whose own extraction is still missing, so it reads a
# copy without that key
extracted: $(BUILD)/layout/csh_core.pex.spice

$(BUILD)/layout/csh_core.pex.spice: $(BUILD)/layout/csh_core.gds layout/merge_fingers.py signoff/isocash_core.toml
	@mkdir -p $(@D)
	grep -v '^extracted = ' signoff/isocash_core.toml > $(BUILD)/layout/magic.toml
	signoff extract $(BUILD)/layout/magic.toml csh_core
	python3 layout/merge_fingers.py $(BUILD)/extracted/csh_core.spice $@

# doc/layout.png, committed, drawn from the GDS by layout/picture.py
picture: $(BUILD)/layout/csh_core.gds
	klayout -zz -r layout/picture.py -rd gds=$< -rd png=doc/layout.png \
	  -rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

# the project's own measurement of LU.b and the wide-metal spacing on the core
rules: $(BUILD)/layout/csh_core.gds
	python3 layout/rules.py $<

test:
	python3 -m pytest -q tests

# every configuration in signoff/, whole; the limits files are included by them
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# the configurations run side by side, each into its own log, which is printed when both are done.
# the analog one holds four short runs, so it takes two cores and the rest go to the whole circuit
CORES := $(shell nproc)
JOBS_isocash_core := 2

signoff: netlists layout extracted
	@status=0; pids=; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  case $$name in isocash_core) jobs=$(JOBS_isocash_core) ;; *) jobs=$(CORES) ;; esac; \
	  signoff run -j $$jobs $$config > $(BUILD)/$$name.signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat $(BUILD)/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

pending:
	@echo "signoff/pending, the figures and parts not yet met or built:"
	@cat signoff/pending

check: netlists layout extracted
	@status=0; $(MAKE) --no-print-directory test || status=1; \
	$(MAKE) --no-print-directory rules || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending || status=1; exit $$status

# the datasheet's plots, from the last whole run (needs matplotlib)
plots:
	python3 doc/plots.py $(BUILD)/signoff/isocash/spec doc

clean:
	rm -rf $(BUILD)/cells $(BUILD)/layout
